# ======================================================================
# readings.py  schematic study of the readings of circuits I and II
# ======================================================================

import argparse
import concurrent.futures
import dataclasses
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from sweepflop import bench, harness

ROOT    = Path(__file__).resolve().parent.parent
LIMITS  = ROOT / "signoff" / "sweep5v.limits.toml"
OUT     = "build/readings"
CONFIG  = "signoff/sweep5v.toml"


def specification(path=LIMITS):
    """The CI corners, each circuit's binding limits on its slice bench, and their mismatch samples."""
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = tuple(corner.name for corner in harness.ci_corners(path))
    binding, samples = {}, set()
    for row in data["spec"]:
        bench_name, figure = row["figure"].split(".", 1)
        if row.get("stretch") or not bench_name.startswith("slice_"):
            continue
        limit = ("max", row["max"]) if "max" in row else ("min", row["min"])
        binding.setdefault(bench_name.removeprefix("slice_"), {})[figure] = limit
        samples.add(row.get("samples", 0))
    if len(samples) != 1:
        raise ValueError(f"{path}: the binding rows of the slice benches ask for {sorted(samples)} samples")
    return corners, binding, samples.pop()


CORNERS, BINDING, SAMPLES = specification()


@dataclasses.dataclass(frozen=True)
class Reading:
    name:        str
    circuit:     str        # key of bench.CIRCUITS
    schematic:   str        # under cells/, without .cdl
    transistors: int


READINGS = (
    Reading("r",      "r",  "flop_r",               18),
    Reading("i_a",    "i",  "flop_i",               14),
    Reading("i_b",    "i",  "readings/flop_i_b",    14),
    Reading("i_c",    "i",  "readings/flop_i_c",    14),
    Reading("ii_one", "ii", "flop_ii",              16),
    Reading("ii_two", "ii", "readings/flop_ii_two", 18),
)

# The study's sizing (architecture Section 2), from which the seeds move.
STUDY_SIZING = {"wpass": 0.84, "wgate": 0.84, "wkeep": 0.42, "wfwd": 1.68, "lgate": 0.5,
                "lkeep_write": 0.5, "lkeep_hold": 0.5}
STUDY_CLOCK  = {"wclk": 0.42}
STUDY_DOWN   = {"wdown": 1.68, "ldown": 0.5}
STUDY_SLAVE  = {"wkeep_slave": 0.42}

# Table 1 of the study, 2 um CMOS at 5 V, 10 MHz and 25 ns edges.
STUDY = {
    "r":  {"master_high_v": 2.70, "master_low_v": 2.80, "slave_high_v": 2.06, "slave_low_v": 2.13},
    "i":  {"master_high_v": 4.06, "master_low_v": 4.73, "slave_high_v": 1.00, "slave_low_v": 0.70},
    "ii": {"master_high_v": 4.50, "master_low_v": 4.76, "slave_high_v": 0.30, "slave_low_v": 0.00},
}

COLUMNS = (
    ("shift_errors",      "Shift, 2 ns",   "{:d}"),
    ("shift_errors_25ns", "Shift, 25 ns",  "{:d}"),
    ("held",              "Held",          "{:d}"),
    ("master_high_v",     "Master, D up",  "{:.2f}"),
    ("master_low_v",      "Master, D down", "{:.2f}"),
    ("slave_high_v",      "Slave, Q up",   "{:.2f}"),
    ("slave_low_v",       "Slave, Q down", "{:.2f}"),
    ("deadband_v",        "Dead band",     "{:.2f}"),
    ("static_deadband_v", "Static band",   "{:.2f}"),
    ("agreement_frac",    "Agreement",     "{:.3f}"),
)

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def study_sizing(schematic):
    """The study's sizing of a reading's .param defaults."""
    header = re.search(r"^\.subckt [^\n]*", (ROOT / "cells" / f"{schematic}.cdl").read_text(), re.M)
    defaults = set(re.findall(r"\b(\w+)=", header.group(0) if header else ""))
    found = dict(STUDY_SIZING)
    for group in (STUDY_CLOCK, STUDY_DOWN, STUDY_SLAVE):
        if defaults & group.keys():
            found.update(group)
    return found


def sized_text(schematic, parameters):
    """A reading's schematic at the study's sizing with parameters over it."""
    text = (ROOT / "cells" / f"{schematic}.cdl").read_text()
    for name, value in {**study_sizing(schematic), **parameters}.items():
        text, count = re.subn(rf"(\.subckt [^\n]*\b{name}=)[0-9.]+", rf"\g<1>{value:g}", text)
        if count != 1:
            raise ValueError(f"{schematic}.cdl has no default {name} on its .subckt line")
    return text


def sim_command(reading, out, corner=None, jobs=1):
    bench_name = f"slice_{reading.circuit}"
    command = ["signoff", "sim", CONFIG, bench_name, "--schematic", "--samples", "0",
               "-j", str(jobs), "--out", out]
    if reading.circuit != "r":
        command += ["-D", f"reading_{reading.circuit}={reading.schematic}"]
    if corner:
        command += ["--corner", corner]
    return command


def at_study_sizing(reading, out):
    """A copy of the reading at the study's sizing, under out, since the library's schematics hold their seeds."""
    if reading.circuit == "r":
        return reading
    path = os.path.join(out, f"{reading.name}_study.cdl")
    with open(path, "w") as handle:
        handle.write(sized_text(reading.schematic, {}))
    return dataclasses.replace(reading, schematic=os.path.relpath(path[:-len(".cdl")], ROOT / "cells"))


def simulate(reading, out, corner=None, jobs=1):
    """One reading's bench into out/NAME, with signoff's output in out/NAME.txt."""
    folder = os.path.join(out, reading.name)
    with open(folder + ".txt", "w") as log:
        subprocess.run(sim_command(reading, folder, corner, jobs), stdout=log, stderr=subprocess.STDOUT)


def run_all(readings, out, jobs, study=False):
    """Run every reading's bench, spreading the cores over the readings."""
    per_run = max(1, jobs // max(1, len(readings)))
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)
    if study:
        readings = [at_study_sizing(reading, out) for reading in readings]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda reading: simulate(reading, out, jobs=per_run), readings))


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

FIGURE = re.compile(r"^([a-z_0-9]+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")


@dataclasses.dataclass
class Result:
    figures:        dict
    failures:       list    # what voided the run
    notes:          list    # reasons a retention case did not hold
    level_failures: list = dataclasses.field(default_factory=list)


def read_post(path):
    """Figures and messages of one post.log of the slice bench."""
    result = Result({}, [], [])
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError:
        result.failures.append("the run left no measurement")
        return result
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            value = float(match.group(2))
            result.figures[match.group(1)] = int(value) if value.is_integer() and "." not in match.group(2) else value
        elif "level failed, " in line:
            result.level_failures.append(line.split("level failed, ", 1)[1])
        elif "measurement failed, " in line:
            result.failures.append(line.split("measurement failed, ", 1)[1])
        elif "not held, " in line:
            result.notes.append(line.split("not held, ", 1)[1])
        elif line.strip():
            result.failures.append(f"unread line in {path}: {line.strip()}")
    return result


def collect(reading, out, corners=CORNERS):
    folder = os.path.join(out, reading.name, "spec", f"slice_{reading.circuit}")
    return {corner: read_post(os.path.join(folder, corner, "post.log")) for corner in corners}


def meets(result, figure, limits):
    """Whether a binding figure is met; a figure not measured is not met."""
    if figure not in result.figures:
        return False
    sense, limit = limits[figure]
    value = result.figures[figure]
    return value <= limit if sense == "max" else value >= limit


def binding_misses(results, limits):
    """(figure, corner) of every binding miss."""
    return [(figure, corner) for corner, result in results.items() for figure in limits
            if not meets(result, figure, limits)]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def shorten(message):
    return re.sub(r"\S*/(levels_[0-9p]+(?:ns|us)\.txt)", r"\1", message)


def table(reading, results):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
    ]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for corner, result in results.items():
        lines.append(f"   * - {corner}")
        for figure, _, form in COLUMNS:
            value = result.figures.get(figure)
            lines.append(f"     - {'n/m' if value is None else form.format(value)}")
    study = STUDY[reading.circuit]
    lines.append("   * - Study, 2 um")
    for figure, _, _ in COLUMNS:
        lines.append(f"     - {study[figure]:.2f}" if figure in study else "     -")
    return lines


def rst(readings, out):
    lines = [
        ".. Written by python3 -m sweepflop.readings from the runs under build/readings;",
        ".. change the generator or rerun make readings, not this file.",
        "",
    ]
    for reading in readings:
        results = collect(reading, out)
        title = f"Reading {reading.name}, {reading.schematic}.cdl, {reading.transistors} transistors"
        lines += [title, "^" * len(title), ""]
        lines += [f"The table gives every figure of bench slice_{reading.circuit} for this reading "
                  "at each CI corner, with the study's levels at 5 V below it as 2 um context.", ""]
        lines += table(reading, results)
        lines.append("")
        misses = binding_misses(results, BINDING[reading.circuit])
        if misses:
            rows = ", ".join(f"{figure} at {corner}" for figure, corner in misses)
            lines += [f"Binding misses: {rows}.", ""]
        else:
            lines += ["Every binding figure is met at every CI corner.", ""]
        messages = [(corner, text) for corner, result in results.items()
                    for text in result.failures + result.level_failures + result.notes]
        if messages:
            lines += ["The runs reported the following.", ""]
            lines += [f"- {corner}: {shorten(text)}" for corner, text in messages]
            lines.append("")
    return "\n".join(lines)


SEEDS_MARKER = ".. Seeds of circuits I and II, written by python3 -m sweepflop.seeds"


def write_figures(path, text, seeds=False):
    """Write the readings part or the seeds part of the figures file, keeping the other."""
    path = Path(path)
    old = path.read_text() if path.exists() else ""
    cut = old.index(SEEDS_MARKER) if SEEDS_MARKER in old else len(old)
    parts = [old[:cut], old[cut:]]
    parts[1 if seeds else 0] = text
    kept = [part.strip("\n") + "\n" for part in parts if part.strip()]
    path.write_text("\n".join(kept))


def text(readings, out):
    """The same figures as plain columns, for a build log."""
    lines = []
    names = [title for _, title, _ in COLUMNS]
    widths = [max(8, len(name)) for name in names]
    for reading in readings:
        results = collect(reading, out)
        lines += ["", f"slice_{reading.circuit} on {reading.schematic}.cdl (reading {reading.name})",
                  f"{'corner':<14}" + "".join(f"{name:>{width + 2}}" for name, width in zip(names, widths))]
        for corner, result in results.items():
            cells = []
            for (figure, _, form), width in zip(COLUMNS, widths):
                value = result.figures.get(figure)
                cells.append(f"{'n/m' if value is None else form.format(value):>{width + 2}}")
            lines.append(f"{corner:<14}" + "".join(cells))
        for corner, result in results.items():
            lines += [f"  {corner}: {shorten(message)}"
                      for message in result.failures + result.level_failures + result.notes]
        misses = binding_misses(results, BINDING[reading.circuit])
        lines.append("  binding misses: " + (", ".join(f"{figure} at {corner}" for figure, corner in misses)
                                             if misses else "none"))
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Width sweep
# ----------------------------------------------------------------------

SWEEP_CORNER = "tt_025C_5v00"
SWEEP_WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.84, 1.26, 1.68, 2.52, 3.36)
SWEEP_GROUPS = ("wkeep", "wpass")


def sized(schematic, parameter, width, folder):
    """A copy of a reading at the study's sizing with one default width changed, under folder."""
    try:
        text = sized_text(schematic, {parameter: width})
    except ValueError as error:
        raise SystemExit(str(error)) from None
    name = f"{os.path.basename(schematic)}_{parameter}_{width:g}".replace(".", "p")
    with open(os.path.join(folder, name + ".cdl"), "w") as handle:
        handle.write(text)
    return Reading(name, "", os.path.relpath(os.path.join(folder, name), ROOT / "cells"), 0)


def sweep(reading, out, jobs):
    folder = os.path.join(out, "sweep_" + reading.name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    cases = []
    for parameter in SWEEP_GROUPS:
        for width in SWEEP_WIDTHS:
            copy = sized(reading.schematic, parameter, width, folder)
            cases.append((parameter, width, dataclasses.replace(copy, circuit=reading.circuit)))

    def one(case):
        _, _, copy = case
        simulate(copy, folder, SWEEP_CORNER)
        return collect(copy, folder, (SWEEP_CORNER,))[SWEEP_CORNER]

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, cases))
    return [(parameter, width, result) for (parameter, width, _), result in zip(cases, results)]


def sweep_rst(reading, rows):
    title = f"Width sweep of reading {reading.name} at {SWEEP_CORNER}"
    lines = [title, "^" * len(title), "",
             "The table gives the chain errors and retention with one device group's width "
             "changed from the study's sizing and every other width at the study's sizing.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Group", "     - W (um)", "     - Shift, 2 ns", "     - Shift, 25 ns", "     - Held"]
    for parameter, width, result in rows:
        lines += [f"   * - {parameter}", f"     - {width:.2f}"]
        for figure in ("shift_errors", "shift_errors_25ns", "held"):
            value = result.figures.get(figure)
            lines.append(f"     - {'n/m' if value is None else value}")
    lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.readings")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--rst", help="write the figure tables here")
    parser.add_argument("--readings", nargs="+", metavar="READING", help="run these readings only")
    parser.add_argument("--text", action="store_true", help="print plain tables for a build log")
    parser.add_argument("--no-run", action="store_true", help="tabulate the runs already in --out")
    parser.add_argument("--study", action="store_true",
                        help="run I and II at the study's sizing rather than at the seeds of their schematics")
    parser.add_argument("--sweep", nargs="*", default=[], metavar="READING",
                        help="also sweep keeper and pass widths of these readings")
    args = parser.parse_args(argv)

    names = {reading.name: reading for reading in READINGS}
    unknown = [name for name in args.sweep + (args.readings or []) if name not in names]
    if unknown:
        parser.error(f"no reading {', '.join(unknown)}")
    chosen = [names[name] for name in args.readings] if args.readings else list(READINGS)

    if not args.no_run:
        run_all(chosen, args.out, args.jobs, args.study)
    output = text(chosen, args.out) if args.text else rst(chosen, args.out)
    for name in args.sweep:
        output += "\n" + sweep_rst(names[name], sweep(names[name], args.out, args.jobs))

    missing = [(reading.name, corner) for reading in chosen
               for corner, result in collect(reading, args.out).items() if not result.figures]
    if args.rst:
        write_figures(args.rst, output)
    else:
        print(output)
    if missing:
        print("no figures from " + ", ".join(f"{name} at {corner}" for name, corner in missing), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
