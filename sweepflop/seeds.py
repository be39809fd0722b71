# ======================================================================
# seeds.py  least-change seed search for circuits I and II
# ======================================================================

import argparse
import concurrent.futures
import contextlib
import dataclasses
import hashlib
import io
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from sweepflop import bench, frame as frames, harness, netlist, place, readings

ROOT     = readings.ROOT
OUT      = "build/seeds"
CIRCUITS = ("i", "ii")
MARKER   = readings.SEEDS_MARKER

# Rows that the seed must meet, the last of which the fallback may miss.
ROWS     = ("shift_errors", "held", "agreement_frac")
FALLBACK = ("shift_errors", "held")


class SearchError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Option:
    group:      str
    label:      str
    parameters: tuple       # (name, value) pairs of .param defaults


def options(parameters):
    """Each group's options besides the seed, in the order of architecture Section 2."""
    double, triple = frames.longest_gate(2), frames.longest_gate(3)
    found = {
        "keepers": [
            Option("keepers", f"overpowered keepers at {double:.2f} um", (("lkeep_write", double),)),
            Option("keepers", f"overpowered keepers at {triple:.2f} um", (("lkeep_write", triple),)),
            Option("keepers", f"all keepers at {double:.2f} um", (("lkeep_write", double), ("lkeep_hold", double))),
            Option("keepers", f"all keepers at {triple:.2f} um", (("lkeep_write", triple), ("lkeep_hold", triple))),
        ],
        "pass pair": [Option("pass pair", "pass pair at 1.68 um", (("wpass", 1.68),))],
        "forward inverters": [Option("forward inverters", f"forward inverters at {width:.2f} um",
                                     (("wfwd", width),) + ((("wdown", width),) if "wdown" in parameters else ()))
                              for width in (2.52, 3.36)],
    }
    if "wclk" in parameters:
        found["clock inverter"] = [Option("clock inverter", f"clock inverter at {width:.2f} um", (("wclk", width),))
                                   for width in (0.63, 0.84)]
    return found


@dataclasses.dataclass(frozen=True)
class Candidate:
    reading: readings.Reading
    changes: tuple          # Options, keeper option first
    area:    float          # added gate area, um2

    @property
    def parameters(self):
        return dict(pair for option in self.changes for pair in option.parameters)

    @property
    def label(self):
        return ", ".join(option.label for option in self.changes) or "the study's sizing"


def schematic(reading):
    return ROOT / "cells" / f"{reading.schematic}.cdl"


def cell(reading):
    return bench.CIRCUITS[reading.circuit].cell


def study_sizing(reading):
    return readings.study_sizing(reading.schematic)


def added_area(reading, parameters):
    """Gate area that a change adds, from the schematic's devices."""
    base = netlist.read(schematic(reading), cell(reading), study_sizing(reading))
    changed = netlist.read(schematic(reading), cell(reading), {**study_sizing(reading), **parameters})
    return round(sum(changed.devices[name].width * changed.devices[name].length
                     - device.width * device.length for name, device in base.devices.items()), 4)


def candidates(reading):
    """The study's sizing, every single-group change, then every keeper option with one other group's option.

    Within each change count the list runs by added gate area, and
    options of equal area keep the order of architecture Section 2.
    """
    groups = options(netlist.read(schematic(reading), cell(reading)).parameters)
    singles = [(option,) for group in groups.values() for option in group]
    pairs = [(keeper, other) for keeper in groups["keepers"]
             for name, group in groups.items() if name != "keepers" for other in group]
    found = [Candidate(reading, (), 0.0)]
    for changes in (singles, pairs):
        made = [Candidate(reading, change, added_area(reading, dict(pair for option in change
                                                                       for pair in option.parameters)))
                for change in changes]
        found += sorted(made, key=lambda candidate: candidate.area)
    return found


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Fit:
    status:  str            # OPTIMAL, or the solver's status, or REFUSED
    columns: dict           # row: last gate column it covers, where placed
    detail:  str
    needed:  dict = dataclasses.field(default_factory=dict)    # row: gate columns its devices cover

    @property
    def placed(self):
        return self.status == "OPTIMAL"


def fit(reading, parameters, limit=place.PLACE_CONFLICTS):
    """Place a candidate in the frame; only OPTIMAL counts as a fit.

    The placer prints as it goes, so run this in a process of its own
    when other placements run beside it.
    """
    circuit = netlist.read(schematic(reading), cell(reading), {**study_sizing(reading), **parameters})
    try:
        needed = {kind: sum(finger.span for finger in place.fingers(circuit, kind)) for kind in "np"}
    except place.SolverError:
        needed = {}
    try:
        with contextlib.redirect_stdout(io.StringIO()):
            layout, _, _ = place.place(circuit, cell(reading), str(schematic(reading)), limit)
    except place.SolverError as error:
        return Fit(error.status, {}, str(error), needed)
    last = {}
    for column in layout.columns:
        for kind in "np":
            name = getattr(column, kind)
            if name:
                last[kind] = max(last.get(kind, 0), column.gate + layout.span(circuit.device(name)) - 1)
    return Fit("OPTIMAL", last, "", needed)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def sized_text(reading, parameters):
    try:
        return readings.sized_text(reading.schematic, parameters)
    except ValueError as error:
        raise SearchError(str(error)) from None


@dataclasses.dataclass(frozen=True)
class Job:
    reading:    readings.Reading
    parameters: tuple       # sorted (name, value) pairs
    corner:     str
    samples:    int


class Runner:
    """signoff sim jobs on a pool, each in a folder named by the hash of its inputs.

    A folder that holds a finished run of the same inputs is read again
    rather than run, so that a search can be repeated after a change of
    its report alone.
    """

    def __init__(self, out, jobs):
        self.out = Path(out)
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.runs = 0
        self.reused = 0
        self.lock = threading.Lock()

    def folder(self, job):
        text = sized_text(job.reading, dict(job.parameters))
        key = hashlib.sha256("\n".join([
            text, (ROOT / "benches" / f"slice_{job.reading.circuit}.sp").read_text(),
            (ROOT / "sweepflop" / "bench.py").read_text(), (ROOT / "sweepflop" / "measure.py").read_text(),
            job.corner, str(job.samples)]).encode()).hexdigest()[:16]
        return self.out / "runs" / key, text

    def run(self, job):
        folder, text = self.folder(job)
        done = folder / "done"
        if done.exists():
            with self.lock:
                self.reused += 1
            return folder
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        (folder / "cell.cdl").write_text(text)
        reading_path = os.path.relpath(folder / "cell", ROOT / "cells")
        command = ["signoff", "sim", readings.CONFIG, f"slice_{job.reading.circuit}", "--schematic",
                   "--samples", str(job.samples), "--corner", job.corner, "-j", "1", "--out", str(folder / "sim"),
                   "-D", f"reading_{job.reading.circuit}={reading_path}"]
        with open(folder / "sim.txt", "w") as log:
            subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)

        # A run that left a post.log missing is not kept, so that it runs again next time.
        if all(path.exists() for _, path in self.posts(job, folder)):
            done.write_text(" ".join(command) + "\n")
        with self.lock:
            self.runs += 1
        return folder

    @staticmethod
    def posts(job, folder):
        """(sample, post.log) of each run of a job, sample 0 for the nominal run."""
        bench_folder = folder / "sim" / "spec" / f"slice_{job.reading.circuit}"
        if not job.samples:
            return [(0, bench_folder / job.corner / "post.log")]
        return [(sample, bench_folder / f"{job.corner}_sample_{sample}" / "post.log")
                for sample in range(1, job.samples + 1)]

    def results(self, reading, parameters, corners, samples):
        """{(corner, sample): readings.Result}, sample 0 for the nominal run."""
        jobs = [Job(reading, tuple(sorted(parameters.items())), corner, samples) for corner in corners]
        folders = list(self.pool.map(self.run, jobs))
        return {(job.corner, sample): readings.read_post(path)
                for job, folder in zip(jobs, folders) for sample, path in self.posts(job, folder)}


# ----------------------------------------------------------------------
# Judgement
# ----------------------------------------------------------------------

def typical(corners):
    """The corners of the typical process, where the mismatch samples run."""
    processes = {corner.name: corner.process for corner in harness.ci_corners(readings.LIMITS)}
    return tuple(corner for corner in corners if processes[corner] == "tt")


def verdict(results, rows, limits):
    """Whether every run meets every row; a run with no figures fails the search."""
    for (corner, sample), result in sorted(results.items()):
        if result.failures or not result.figures:
            where = corner if not sample else f"{corner} sample {sample}"
            causes = "; ".join(result.failures) or "no figures"
            raise SearchError(f"no result at {where}: {causes}")
    return all(readings.meets(result, row, limits) for result in results.values() for row in rows)


@dataclasses.dataclass
class Outcome:
    candidate: Candidate
    fit:       Fit
    screen:    dict = None      # {(corner, 0): Result}
    sampled:   dict = None      # {(corner, sample): Result}


@dataclasses.dataclass
class Search:
    reading:  readings.Reading
    outcomes: list
    seed:     Outcome = None
    full:     bool = False      # the seed meets agreement too

    @property
    def change(self):
        return (len(self.seed.candidate.changes), self.seed.candidate.area)


def search(reading, candidates, place_of, results_of, corners, samples, limits):
    """The first candidate meeting every row at every corner and sample, else the fallback seed.

    place_of(candidate) gives its Fit and results_of(candidate, corners,
    samples) its runs; both are passed in so that the choice can be
    tested without the solver or the simulator.
    """
    found = Search(reading, [])
    kept = []
    for candidate in candidates:
        outcome = Outcome(candidate, place_of(candidate))
        found.outcomes.append(outcome)
        if not outcome.fit.placed:
            continue
        outcome.screen = results_of(candidate, corners, 0)
        if verdict(outcome.screen, ROWS, limits):
            outcome.sampled = results_of(candidate, typical(corners), samples)
            if verdict(outcome.sampled, ROWS, limits):
                found.seed, found.full = outcome, True
                return found
        if verdict(outcome.screen, FALLBACK, limits):
            kept.append(outcome)

    for outcome in kept:
        if outcome.sampled is None:
            outcome.sampled = results_of(outcome.candidate, typical(corners), samples)
        if verdict(outcome.sampled, FALLBACK, limits):
            found.seed = outcome
            return found
    return found


def choose(searches, order):
    """The circuit's seed: full before fallback, then least change, then the reading nearest the study."""
    met = [found for found in searches if found.seed]
    if not met:
        return None
    return min(met, key=lambda found: (not found.full, *found.change, order.index(found.reading.name)))


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def cell_text(result, row):
    value = result.figures.get(row)
    if value is None:
        return "n/m"
    return f"{value:.3f}" if isinstance(value, float) else f"{value}"


CAUSES = (
    (r"quasi-static levels: the levels have not settled at a ([0-9.]+) us ramp: (\w+) moved ([0-9.]+) V.*",
     r"static levels unsettled at \1 us, \2 moved \3 V"),
    (r"quasi-static levels: (\S+) in levels_([0-9p]+)us\.txt crosses mid-supply (\d+) times.*",
     r"static \1 crosses \3 times on the \2 us ramp"),
    (r"quasi-static levels: (.*) never switches on the (.*) ramp", r"static \1 never switches on the \2 ramp"),
    (r"levels at 25 ns edges: (\S+) in \S+ crosses mid-supply (\d+) times.*", r"\1 crosses \2 times at 25 ns edges"),
)


def cause(message):
    """A failed level's message in the few words that a table cell holds."""
    message = readings.shorten(message)
    for pattern, words in CAUSES:
        shorter = re.sub(pattern, words, message)
        if shorter != message:
            return shorter.replace("2p5", "2.5")
    return message


def corner_text(result):
    words = "/".join(cell_text(result, row) for row in ROWS)
    causes = [cause(message) for message in result.failures + result.level_failures]
    return words + (f" ({'; '.join(causes)})" if causes else "")


def worst(results, row, limits):
    values = [result.figures[row] for result in results.values() if row in result.figures]
    sense, _ = limits[row]
    return (max if sense == "max" else min)(values)


def placement_text(fit):
    """The placer's status with the last column of each row, or the columns the devices need."""
    if fit.placed:
        return f"OPTIMAL, N {fit.columns.get('n', 0)} and P {fit.columns.get('p', 0)} columns"
    if fit.needed:
        return f"{fit.status}, devices cover N {fit.needed['n']} and P {fit.needed['p']} of {frames.LAST_GATE} columns"
    return f"{fit.status}, {fit.detail}"


RUN_FIGURES = ("shift_errors", "shift_errors_25ns", "held", "deadband_v", "static_deadband_v", "agreement_frac")
RUN_COLUMNS = tuple(column for column in readings.COLUMNS if column[0] in RUN_FIGURES)


def runs_table(found):
    """Every run of a seed, beside the study's sizing of the same reading."""
    study = next((outcome for outcome in found.outcomes if not outcome.candidate.changes), None)
    rows = [("study's sizing", corner, result) for (corner, _), result in ((study and study.screen) or {}).items()]
    if found.seed is not study:
        rows += [("seed", corner, result) for (corner, _), result in found.seed.screen.items()]
    rows += [("seed", f"{corner} sample {sample}", result) for (corner, sample), result in sorted(
        found.seed.sampled.items(), key=lambda item: (readings.CORNERS.index(item[0][0]), item[0][1]))]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Sizing", "     - Corner"]
    lines += [f"     - {title}" for _, title, _ in RUN_COLUMNS]
    for sizing, corner, result in rows:
        lines += [f"   * - {sizing}", f"     - {corner}"]
        for figure, _, form in RUN_COLUMNS:
            value = result.figures.get(figure)
            lines.append(f"     - {'n/m' if value is None else form.format(value)}")
    return lines


def rst(searches, chosen, corners, samples, limits, command, seconds, runs=None):
    """The seeds part of the figures file; limits holds each circuit's binding rows."""
    made = f"{seconds / 60:.1f} minutes on {os.cpu_count()} cores"
    if runs:
        made += f", with {runs[0]} bench runs made and {runs[1]} read again from earlier runs of the same inputs"
    lines = [MARKER, ".. change the generator or rerun make seeds, not this part.", "",
             "Seeds of circuits I and II", "^^^^^^^^^^^^^^^^^^^^^^^^^^", "",
             f"The tables below were written by ``{command}``, which took {made}. "
             "Each corner's cell gives shift_errors, held and agreement_frac without mismatch, followed by the "
             "cause of a failed level measurement. A candidate that the placer did not prove to fit is listed "
             "with the solver's status and the gate columns that its devices cover in each row, before any "
             "diffusion break, and was not simulated. A placed one is listed with the last gate column of each "
             "row. The sampled column gives the worst of each figure over the "
             f"{samples} mismatch samples at each typical corner, where they were run.", ""]
    for found in searches:
        title = f"Reading {found.reading.name}"
        lines += [title, "~" * len(title), "",
                  f"The table lists the candidates of reading {found.reading.name} in the order they were tried.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Change", "     - Gate area (um2)", "     - Placement"]
        lines += [f"     - {corner}" for corner in corners] + ["     - Sampled"]
        for outcome in found.outcomes:
            candidate = outcome.candidate
            lines += [f"   * - {candidate.label}", f"     - +{candidate.area:.2f}", f"     - {placement_text(outcome.fit)}"]
            for corner in corners:
                result = (outcome.screen or {}).get((corner, 0))
                lines.append(f"     - {corner_text(result) if result else 'not run'}")
            if outcome.sampled:
                words = "/".join(f"{worst(outcome.sampled, row, limits[found.reading.circuit]):g}" for row in ROWS)
                lines.append(f"     - {words}")
            else:
                lines.append("     - not run")
        lines.append("")
        if found.seed:
            kind = "meets every row" if found.full else "meets shift and retention but not agreement"
            lines += [f"The first candidate of reading {found.reading.name} that {kind} at every corner and sample "
                      f"is {found.seed.candidate.label}.", ""]
        else:
            lines += [f"No candidate of reading {found.reading.name} meets shift and retention at every corner "
                      "and sample.", ""]
    for circuit, found in chosen.items():
        title = f"Seed of circuit {circuit.upper()}"
        lines += [title, "~" * len(title), ""]
        if not found:
            lines += [f"Circuit {circuit.upper()} has no seed.", ""]
            continue
        lines += [f"Circuit {circuit.upper()} takes reading {found.reading.name} with "
                  f"{found.seed.candidate.label}. The table gives every run of the seed, "
                  "beside the study's sizing of the same reading at each corner.", ""]
        lines += runs_table(found) + [""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.seeds")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--rst", help="write the seeds table into this figures file")
    parser.add_argument("--readings", nargs="+", metavar="READING", help="search these readings only")
    args = parser.parse_args(argv)

    names = {reading.name: reading for reading in readings.READINGS if reading.circuit in CIRCUITS}
    unknown = [name for name in args.readings or [] if name not in names]
    if unknown:
        parser.error(f"no reading {', '.join(unknown)}")
    chosen_readings = [names[name] for name in args.readings] if args.readings else list(names.values())

    corners, limits = readings.CORNERS, readings.BINDING
    samples = readings.SAMPLES
    runner = Runner(args.out, args.jobs)
    placer = concurrent.futures.ProcessPoolExecutor(max_workers=args.jobs,
                                                    mp_context=multiprocessing.get_context("spawn"))
    started = time.monotonic()

    def one(reading):
        listed = candidates(reading)
        return search(
            reading, listed,
            lambda candidate: placer.submit(fit, reading, candidate.parameters).result(),
            lambda candidate, corners, samples: runner.results(reading, candidate.parameters, corners, samples),
            corners, samples, limits[reading.circuit])

    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(chosen_readings)) as threads:
            searches = list(threads.map(one, chosen_readings))
    except SearchError as error:
        sys.exit(f"seeds: {error}")
    seconds = time.monotonic() - started

    order = [reading.name for reading in readings.READINGS]
    chosen = {circuit: choose([found for found in searches if found.reading.circuit == circuit], order)
              for circuit in CIRCUITS if any(found.reading.circuit == circuit for found in searches)}
    command = "make seeds" if not args.readings else f"python3 -m sweepflop.seeds --readings {' '.join(args.readings)}"
    text = rst(searches, chosen, corners, samples, limits, command, seconds, (runner.runs, runner.reused))
    if args.rst:
        readings.write_figures(args.rst, text, seeds=True)
    else:
        print(text)
    print(f"seeds: {runner.runs} runs, {runner.reused} read again, {seconds:.0f} s", file=sys.stderr)
    for circuit, found in chosen.items():
        print(f"seeds: circuit {circuit.upper()}: "
              + (f"{found.reading.name}, {found.seed.candidate.label}" if found else "no seed"), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
