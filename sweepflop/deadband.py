# ======================================================================
# deadband.py  slice benches at every CI corner and sample
# ======================================================================

import argparse
import dataclasses
import json
import os
import re
import resource
import shlex
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from sweepflop import bench, harness, measure, readings

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/sweep5v.toml"
LIMITS   = readings.LIMITS
PENDING  = ROOT / "signoff" / "pending"
LIBRARY  = "sweep5v"
OUT      = "build/deadband"
DRAWN    = ("slice_r", "slice_i", "slice_ii")
TYPICAL  = "tt"

# Every run must print these, since the tables and the judgement read them.
NEEDED = ("shift_errors", "shift_errors_25ns", "held", "master_high_v", "master_low_v",
          "slave_high_v", "slave_low_v", "deadband_v", "static_deadband_v", "agreement_frac",
          "agreement_250us_frac")


# ----------------------------------------------------------------------
# Limits and pending rows
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Limit:
    row:   str
    sense: str          # "max" or "min"
    value: float

    def met(self, value):
        return value <= self.value if self.sense == "max" else value >= self.value

    def words(self):
        return f"{'at most' if self.sense == 'max' else 'at least'} {self.value:g}"


def binding_limits(path=LIMITS):
    """Each circuit's binding rows on its slice bench, by figure, from the locked limits."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    found = {}
    for row in data["spec"]:
        bench_name, figure = row["figure"].split(".", 1)
        if row.get("stretch") or not bench_name.startswith("slice_"):
            continue
        sense = "max" if "max" in row else "min"
        found.setdefault(bench_name.removeprefix("slice_"), {})[figure] = Limit(row["name"], sense, row[sense])
    if not found:
        raise ValueError(f"{path} holds no binding row of a slice bench")
    return found


def pending_rows(path=PENDING):
    """The item names that stand in the pending file."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


def pending_name(row):
    return f"{LIBRARY}:spec:{row}"


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    cell:    str
    circuit: str
    corner:  str
    sample:  int        # 0 for the nominal run
    folder:  str
    result:  readings.Result = None
    signoff: bool = False   # the run of signoff's spec check, read from its folder

    @property
    def place(self):
        return f"{self.corner}, {'nominal' if self.sample == 0 else f'sample {self.sample}'}"


def typical_corners(corners):
    return [corner.name for corner in corners if corner.process == TYPICAL]


def planned(circuits, corners, samples, out, typical_only=False):
    """Every run of the stage in table order: a cell's corners, each with its nominal run and then its samples."""
    typical = typical_corners(corners)
    runs = []
    for circuit in circuits:
        for corner in corners:
            if not typical_only:
                runs.append(Run(bench.CIRCUITS[circuit].cell, circuit, corner.name, 0,
                                os.path.join(out, "nominal", "spec", f"slice_{circuit}", corner.name)))
            if corner.name not in typical:
                continue
            for sample in range(1, samples + 1):
                runs.append(Run(bench.CIRCUITS[circuit].cell, circuit, corner.name, sample,
                                os.path.join(out, "samples", "spec", f"slice_{circuit}",
                                             f"{corner.name}_sample_{sample}")))
    return runs


def signoff_share(path=LIMITS):
    """(circuit, corner, sample) of every slice bench run that signoff's spec check makes.

    A row with samples runs them at its corners or, with none named, at
    the first typical corner, as signoff picks it, with the seeds 1 to
    N that signoff sim --samples N also gives. A row without samples runs
    the nominal run at its corners or at every corner.
    """
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = harness.ci_corners(path)
    first_typical = typical_corners(corners)[:1]
    share = set()
    for row in data["spec"]:
        bench_name = row["figure"].split(".", 1)[0]
        if not bench_name.startswith("slice_"):
            continue
        circuit = bench_name.removeprefix("slice_")
        samples = row.get("samples", 0)
        names = row.get("corners") or (first_typical if samples else [corner.name for corner in corners])
        share |= {(circuit, name, sample) for name in names for sample in (range(1, samples + 1) if samples else [0])}
    return share


def signoff_folder(signoff_out, circuit, corner, sample):
    """Where signoff leaves a run: spec/BENCH/CORNER, or spec/BENCH/CORNER_sample_SEED."""
    place = corner if sample == 0 else f"{corner}_sample_{sample}"
    return os.path.join(signoff_out, "spec", f"slice_{circuit}", place)


def hand_over(runs, share, signoff_out):
    """Point every run that signoff's spec check makes at signoff's folder."""
    for run in runs:
        if (run.circuit, run.corner, run.sample) in share:
            run.folder = signoff_folder(signoff_out, run.circuit, run.corner, run.sample)
            run.signoff = True
    return runs


def passes(circuits, corners, samples, typical_only, share=frozenset()):
    """The signoff sim passes of the stage's own runs, as (name, corners, samples).

    A pass runs every circuit at each of its corners, so a corner joins
    a pass unless signoff makes all of that pass's runs there. A pass
    that would still make a run of signoff's raises ValueError.
    """
    found = []
    if not typical_only:
        found.append(("nominal", [corner.name for corner in corners], 0))
    if samples:
        found.append(("samples", typical_corners(corners), samples))
    own = []
    for name, names, count in found:
        numbers = range(1, count + 1) if count else [0]
        names = [corner for corner in names
                 if not all((circuit, corner, number) in share for circuit in circuits for number in numbers)]
        twice = [(circuit, corner, number) for circuit in circuits for corner in names for number in numbers
                 if (circuit, corner, number) in share]
        if twice:
            circuit, corner, number = twice[0]
            raise ValueError(f"the {name} pass would run slice_{circuit} at {corner}, {sample_words(number)} again, "
                             "which signoff's spec check already runs")
        if names:
            own.append((name, names, count))
    return own


def sim_command(circuits, corners, samples, jobs, out):
    return (["signoff", "sim", CONFIG] + [f"slice_{circuit}" for circuit in circuits]
            + ["--corner", ",".join(corners), "--samples", str(samples), "-j", str(jobs), "--out", out])


def simulate(command, log):
    """signoff sim with its output in log and its exit status beside it; the status and output."""
    run = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    Path(log).write_text(run.stdout)
    Path(log).with_suffix(".status").write_text(f"{run.returncode}\n")
    return run.returncode, run.stdout


def recorded(log):
    """The exit status and output of an earlier pass, from its log and status files."""
    try:
        output = Path(log).read_text()
        status = Path(log).with_suffix(".status").read_text().strip()
    except OSError as error:
        raise measure.MeasureError(f"no record of the pass {log}: {error.strerror}, {error.filename}") from None
    if not status.lstrip("-").isdigit():
        raise measure.MeasureError(f"{Path(log).with_suffix('.status')} holds no exit status: {status!r}")
    return int(status), output


def deck_of(run, benches=ROOT / "benches"):
    """A failure when the run's run.sp is not the committed deck as bench run writes it."""
    deck = benches / f"slice_{run.circuit}.sp"
    try:
        made = Path(run.folder, "run.sp").read_text()
        wanted = bench.run_text(deck.read_text())
    except OSError as error:
        return [f"can't read {error.filename}: {error.strerror}"]
    return [] if made == wanted else [f"{run.folder}/run.sp is not {deck} as it stands"]


def read_run(run):
    """The run's post.log, with every figure that the stage needs or a failure for each one missing."""
    run.result = readings.read_post(os.path.join(run.folder, "post.log"))
    if not run.result.failures:
        run.result.failures += [f"post.log gives no {figure}" for figure in NEEDED if figure not in run.result.figures]
    return run


# ----------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Miss:
    cell:    str
    row:     str
    corner:  str
    sample:  int
    value:   float
    limit:   str
    pending: str        # the pending row that holds the miss, or None


def judge(run, limits, pending):
    """Misses of a run's binding rows, each with the pending row that holds it, if any."""
    misses = []
    for figure, limit in limits[run.circuit].items():
        if figure not in run.result.figures:
            raise measure.MeasureError(f"{run.cell} at {run.place} gives no {figure}")
        value = run.result.figures[figure]
        if limit.met(value):
            continue
        name = pending_name(limit.row)
        misses.append(Miss(run.cell, limit.row, run.corner, run.sample, value, limit.words(),
                           name if name in pending else None))
    return misses


def unexplained(status, output, misses):
    """Where signoff sim's exit status and judged rows disagree with the misses found here."""
    judged = re.findall(r"(?m)^row (\S+), (met|missed|measured|not measured)\b", output)
    missed = {row for row, state in judged if state == "missed"}
    found = {miss.row for miss in misses}
    problems = [f"signoff sim finds row {row} not measured" for row, state in judged if state == "not measured"]
    if judged:
        problems += [f"signoff sim finds row {row} missed, which this stage does not" for row in sorted(missed - found)]
        problems += [f"this stage finds row {row} missed, which signoff sim does not" for row in sorted(found - missed)]
    if status != 0 and not missed:
        problems.append(f"signoff sim exited {status} with no missed row")
    return problems


def worst_cases(runs):
    """The least quasi-static dead band of each cell, as (run, volts)."""
    worst = {}
    for cell in dict.fromkeys(run.cell for run in runs):
        bands = [(run, run.result.figures.get("static_deadband_v")) for run in runs if run.cell == cell]
        worst[cell] = measure.worst_dead_band(bands)
    return worst


# ----------------------------------------------------------------------
# Figures file
# ----------------------------------------------------------------------
# figures.json holds these keys, which the datasheet generator reads.
#   command  the command that wrote the file
#   runs     one entry per run, in table order, with cell, circuit,
#            corner, sample (0 for the nominal run), folder, figures
#            (every "name = value" of its post.log), failures (what voided
#            it), level_failures (level measurements that failed, whose
#            figures carry their failing values) and notes (retention
#            cases that did not hold)
#   worst    by cell, static_deadband_v with the corner and sample of the
#            run that gave it
#   misses   every binding miss, with cell, row, corner, sample, value
#            and pending, the pending row that holds it or null
# The 25 ns waveforms of a nominal run lie in its folder as levels_25ns.txt.

def figures_data(runs, worst, misses, command):
    return {
        "command": command,
        "runs": [{"cell": run.cell, "circuit": run.circuit, "corner": run.corner, "sample": run.sample,
                  "folder": run.folder, "figures": run.result.figures, "failures": run.result.failures,
                  "level_failures": run.result.level_failures, "notes": run.result.notes}
                 for run in runs],
        "worst": {cell: {"static_deadband_v": volts, "corner": run.corner, "sample": run.sample}
                  for cell, (run, volts) in worst.items()},
        "misses": [{"cell": miss.cell, "row": miss.row, "corner": miss.corner, "sample": miss.sample,
                    "value": miss.value, "pending": miss.pending} for miss in misses],
    }


def write_json(path, runs, worst, misses, command):
    Path(path).write_text(json.dumps(figures_data(runs, worst, misses, command), indent=1) + "\n")


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

COLUMNS = (
    ("master_high_v",     "Master, D up (V)",    "{:.2f}"),
    ("master_low_v",      "Master, D down (V)",  "{:.2f}"),
    ("slave_high_v",      "Slave, Q up (V)",     "{:.2f}"),
    ("slave_low_v",       "Slave, Q down (V)",   "{:.2f}"),
    ("deadband_v",        "Dead band, 25 ns (V)", "{:.3f}"),
    ("static_deadband_v", "Quasi-static (V)",    "{:.3f}"),
    ("agreement_frac",    "Agreement",           "{:.3f}"),
    ("shift_errors",      "Shift, 2 ns",         "{:d}"),
    ("shift_errors_25ns", "Shift, 25 ns",        "{:d}"),
    ("held",              "Held",                "{:d}"),
)


def sample_words(sample):
    return "nominal" if sample == 0 else f"sample {sample}"


def run_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Run"]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for run in runs:
        lines.append(f"   * - {sample_words(run.sample).capitalize()}")
        for figure, _, form in COLUMNS:
            lines.append(f"     - {form.format(run.result.figures[figure])}")
    return lines


def title(text, rule="^"):
    return [text, rule * len(text), ""]


def runs_in_words(runs):
    samples = [run.sample for run in runs if run.sample]
    nominal = any(run.sample == 0 for run in runs)
    parts = ["the nominal run"] * nominal
    if samples:
        parts.append(f"mismatch samples {samples[0]} to {samples[-1]}" if len(samples) > 1 else f"sample {samples[0]}")
    return " and ".join(parts)


def rst(runs, worst, misses, command):
    lines = [".. Written by python3 -m sweepflop.deadband from the slice bench runs;",
             ".. change the generator or run the stage again, not this file.", ""]
    for cell, (worst_run, volts) in worst.items():
        circuit = next(run.circuit for run in runs if run.cell == cell)
        lines += title(f"{cell}, {bench.CIRCUITS[circuit].about}")
        corners = dict.fromkeys(run.corner for run in runs if run.cell == cell)
        for corner in corners:
            here = [run for run in runs if run.cell == cell and run.corner == corner]
            theirs = [run for run in here if run.signoff]
            given = f", of which {runs_in_words(theirs)} come from signoff's spec check" * bool(theirs)
            lines += [f"The table gives the figures of bench slice_{circuit} at {corner} in {runs_in_words(here)}"
                      f"{given}, with the switching levels at 25 ns clock edges.", ""]
            lines += run_table(here) + [""]
        count = sum(run.cell == cell for run in runs)
        failing = ", the failing value of a level measurement that failed" * level_failed(worst_run)
        lines += [f"The worst-case dead band of {cell}, the least quasi-static dead band of its {count} runs, "
                  f"is {volts:.3f} V at {worst_run.corner}, {sample_words(worst_run.sample)}{failing}.", ""]
        messages = [(run, text) for run in runs if run.cell == cell
                    for text in run.result.level_failures + run.result.notes]
        if messages:
            lines += ["The runs reported the following, and each failed level carries its failing value above.", ""]
            lines += [f"- {run.place}: {readings.shorten(text)}" for run, text in messages]
            lines.append("")

    lines += title("Binding misses")
    if misses:
        lines += ["The table lists every run that misses a binding row, with the pending row that holds the miss.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Row", "     - Corner", "     - Run", "     - Value", "     - Limit", "     - Pending row"]
        for miss in misses:
            lines += [f"   * - {miss.row}", f"     - {miss.corner}", f"     - {sample_words(miss.sample)}",
                      f"     - {miss.value:g}", f"     - {miss.limit}", f"     - {miss.pending or 'none'}"]
        lines.append("")
    else:
        lines += ["Every run meets every binding row.", ""]
    lines += [f"These tables were written by ``{command}``.", ""]
    return "\n".join(lines)


def level_failed(run):
    return bool(run.result.level_failures) or run.result.figures.get("levels_unswitched", 0) > 0


def summary_rst(runs, worst, command, cost=""):
    """Per cell and typical corner, the spread of the quasi-static dead band over the mismatch samples."""
    lines = [".. Written by python3 -m sweepflop.deadband from the mismatch runs;",
             ".. change the generator or run make montecarlo again, not this file.", ""]
    lines += title("Mismatch spread of the quasi-static dead band")
    lines += ["The table gives, for each cell and typical corner, the quasi-static dead band over the "
              "mismatch samples. The least is taken over every run, and a run whose levels failed counts "
              "there at its failing value of -5 VPWR. The mean and the greatest are taken over the runs "
              "whose levels were measured.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Cell", "     - Corner", "     - Samples", "     - Levels failed",
              "     - Least (V)", "     - Least at", "     - Mean (V)", "     - Greatest (V)"]
    for cell in worst:
        corners = dict.fromkeys(run.corner for run in runs if run.cell == cell and run.sample)
        for corner in corners:
            here = [run for run in runs if run.cell == cell and run.corner == corner and run.sample]
            least_run, least = measure.worst_dead_band((run, run.result.figures["static_deadband_v"]) for run in here)
            measured = [run.result.figures["static_deadband_v"] for run in here if not level_failed(run)]
            lines += [f"   * - {cell}", f"     - {corner}", f"     - {len(here)}",
                      f"     - {sum(map(level_failed, here))}", f"     - {least:.3f}",
                      f"     - sample {least_run.sample}",
                      f"     - {statistics.fmean(measured):.3f}" if measured else "     - none measured",
                      f"     - {measure.greatest(measured):.3f}" if measured else "     - none measured"]
    lines += ["", f"The table was written by ``{command}``.{' ' + cost if cost else ''}", ""]
    return "\n".join(lines)


def cost_words(wall, cpu, jobs):
    """The simulation's wall and CPU time as a sentence of the summary."""
    return (f"Its simulations took {wall / 60:.1f} minutes on {jobs} jobs and "
            f"{cpu / 60:.1f} CPU-minutes.")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.deadband")
    parser.add_argument("--benches", nargs="+", default=list(DRAWN),
                        choices=[f"slice_{circuit}" for circuit in bench.CIRCUITS])
    parser.add_argument("--samples", type=int, default=readings.SAMPLES,
                        help="mismatch samples at each typical corner, 0 or at least 2")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--json", help="write the figures file here")
    parser.add_argument("--rst", help="write the table of every run here")
    parser.add_argument("--summary-rst", help="write the mismatch spread of each typical corner here")
    parser.add_argument("--typical-only", action="store_true",
                        help="run the mismatch samples at the typical corners and no nominal runs")
    parser.add_argument("--signoff-out", metavar="FOLDER",
                        help="the output folder of signoff run, whose spec check makes some of the runs: "
                             "leave those to it and read them from there")
    modes = parser.add_mutually_exclusive_group()
    modes.add_argument("--runs-only", action="store_true",
                       help="run the stage's own share and judge nothing, as beside the signoff run")
    modes.add_argument("--gather", action="store_true",
                       help="run nothing, and judge the runs of an earlier --runs-only with signoff's")
    modes.add_argument("--no-run", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    if args.samples == 1 or args.samples < 0:
        parser.error("--samples takes 0, or 2 or more, as signoff sim does")
    if args.typical_only and not args.samples:
        parser.error("--typical-only needs mismatch samples")
    if (args.runs_only or args.gather) and not args.signoff_out:
        parser.error("--runs-only and --gather share the runs with signoff: give --signoff-out")

    command = shlex.join(["python3", "-m", "sweepflop.deadband", *argv])
    circuits = [name.removeprefix("slice_") for name in dict.fromkeys(args.benches)]
    corners = harness.ci_corners(LIMITS)
    limits = binding_limits(LIMITS)
    pending = pending_rows(PENDING)
    share = signoff_share(LIMITS) if args.signoff_out else frozenset()
    try:
        own = passes(circuits, corners, args.samples, args.typical_only, share)
    except ValueError as error:
        parser.error(str(error))
    runs = hand_over(planned(circuits, corners, args.samples, args.out, args.typical_only), share,
                     args.signoff_out)
    for path in (args.json, args.rst, args.summary_rst):
        if path and os.path.exists(path):
            os.remove(path)

    # Simulation
    errors, statuses = [], {}
    started, cost = time.monotonic(), ""
    if not (args.no_run or args.gather):
        os.makedirs(args.out, exist_ok=True)
        for name, names, samples in own:
            folder = os.path.abspath(os.path.join(args.out, name))
            sim = sim_command(circuits, names, samples, args.jobs, folder)
            print(shlex.join(sim), flush=True)
            try:
                statuses[name] = simulate(sim, folder + ".log")
            except OSError as error:
                print(f"can't run signoff sim: {error}", file=sys.stderr)
                return 1
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cost = cost_words(time.monotonic() - started, usage.ru_utime + usage.ru_stime, args.jobs)
        print(cost)
    if args.runs_only:
        print(f"{sum(not run.signoff for run in runs)} runs of this stage under {args.out}, "
              f"{sum(run.signoff for run in runs)} left to signoff's spec check in {args.signoff_out}")
        return 0
    if args.gather:
        try:
            statuses = {name: recorded(os.path.join(args.out, name) + ".log") for name, _, _ in own}
        except measure.MeasureError as error:
            print(f"{error}, so no figures are written", file=sys.stderr)
            return 1
        if not os.path.isdir(os.path.join(args.signoff_out, "spec")):
            print(f"no spec runs of signoff in {args.signoff_out}, so no figures are written", file=sys.stderr)
            return 1

    # Reading and judgement
    for run in runs:
        read_run(run)
        if args.gather:
            run.result.failures += deck_of(run)
        errors += [f"{run.cell} at {run.place}{' (signoff)' * run.signoff}: {text}" for text in run.result.failures]
    if errors:
        print("\n".join(errors), file=sys.stderr)
        for name, (status, _) in statuses.items():
            if status:
                print(f"signoff sim exited {status}, see {os.path.join(args.out, name)}.log", file=sys.stderr)
        print(f"{len(errors)} failures in the runs, so no figures are written", file=sys.stderr)
        return 1

    # signoff sim judged the rows of its own passes, and its judgement must
    # agree with this stage's; signoff run judges its share in its report.
    misses = [miss for run in runs for miss in judge(run, limits, pending)]
    for name, (status, output) in statuses.items():
        mine = {(run.cell, run.corner, run.sample) for run in runs if not run.signoff and (run.sample > 0) == (name == "samples")}
        these = [miss for miss in misses if (miss.cell, miss.corner, miss.sample) in mine]
        errors += [f"{os.path.join(args.out, name)}.log: {text}" for text in unexplained(status, output, these)]
    try:
        worst = worst_cases(runs)
    except measure.MeasureError as error:
        errors.append(str(error))
    if errors:
        print("\n".join(errors), file=sys.stderr)
        return 1

    # Outputs
    for path in (args.json, args.rst, args.summary_rst):
        if path:
            os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    if args.json:
        write_json(args.json, runs, worst, misses, command)
    if args.rst:
        Path(args.rst).write_text(rst(runs, worst, misses, command))
    if args.summary_rst:
        Path(args.summary_rst).write_text(summary_rst(runs, worst, command, cost))

    for cell, (run, volts) in worst.items():
        print(f"worst-case dead band of {cell}: {volts:.4f} V at {run.place}")
    for miss in misses:
        held = f"held by {miss.pending}" if miss.pending else "not in signoff/pending"
        print(f"{miss.row} missed at {miss.corner}, {sample_words(miss.sample)}: {miss.value:g}, "
              f"{miss.limit}, {held}")
    uncovered = [miss for miss in misses if not miss.pending]
    print(f"{len(runs)} runs, {sum(run.signoff for run in runs)} of them signoff's, "
          f"{len(misses)} binding misses, {len(uncovered)} of them not pending")
    return 1 if uncovered else 0


if __name__ == "__main__":
    sys.exit(main())
