# ======================================================================
# steps.py  time step of each chain search
# ======================================================================

import argparse
import concurrent.futures
import csv
import dataclasses
import io
import math
import re
import sys
import tomllib
from pathlib import Path

from sweepflop import bench, harness

ROOT     = Path(__file__).resolve().parent.parent
BRACKETS = ROOT / "sweepflop" / "step_brackets.toml"
TABLE    = ROOT / "sweepflop" / "step_comparison.csv"
RST      = ROOT / "doc" / "steps_figures.rst"
NETLISTS = Path("build/extracted")
OUT      = Path("build/steps/compare")
COMMAND  = "python3 -m sweepflop.steps compare (make steps)"

CHAIN    = "10mhz"          # max_transition's bisection
SEARCHES = ("10khz", "1mhz", "100mhz", CHAIN)
COARSE   = 50               # steps per period where the comparison agrees
FINE     = 1000             # steps per period elsewhere
SHARES   = (COARSE, FINE)
CELLS    = ("sweep5v_flop_r", "sweep5v_flop_i", "sweep5v_flop_ii")
RAMPS    = ("lower", "upper")
CASES    = ("bracket", "ends")
COLUMNS  = ("search", "cell", "corner", "case", "ramp", "ramp_ns", "per_period", "step_ns", "bits_lost", "cpu_s")

# The docs print a bracket's ramps to 0.01 ns at the coarsest, and a
# ramp such as 43.125 ns prints as 43.12, so a little more than half of
# that is allowed.
PRINTED  = 0.006e-9


class StepsError(RuntimeError):
    pass


def corner_names():
    return tuple(corner.name for corner in harness.ci_corners())


# ----------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    search:      str
    cell:        str
    corner:      str
    case:        str
    ramp:        str
    ramp_ns:     float
    per_period:  int
    step_ns:     float
    bits_lost:   int
    cpu_s:       float


def read_table(path=TABLE):
    """Rows of a comparison table, each with every column readable."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StepsError(f"can't read {path}: {error.strerror}") from None
    if not text.startswith(HEADER):
        raise StepsError(f"{path}: the first line does not name the command that wrote the table")
    reader = csv.DictReader(io.StringIO(text.removeprefix(HEADER)))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise StepsError(f"{path}: the columns are not {', '.join(COLUMNS)}")

    rows = []
    for number, fields in enumerate(reader, start=2):
        where = f"{path} line {number}"
        if None in fields or None in fields.values():
            raise StepsError(f"{where}: {len(COLUMNS)} columns are wanted")
        try:
            row = Row(fields["search"], fields["cell"], fields["corner"], fields["case"], fields["ramp"],
                      float(fields["ramp_ns"]), int(fields["per_period"]), float(fields["step_ns"]),
                      int(fields["bits_lost"]), float(fields["cpu_s"]))
        except ValueError as error:
            raise StepsError(f"{where}: {error}") from None
        if row.ramp not in RAMPS or row.case not in CASES or row.per_period not in SHARES:
            raise StepsError(f"{where}: ramp, case or steps per period is none of "
                             f"{RAMPS}, {CASES} and {SHARES}")
        if row.bits_lost < 0 or not all(math.isfinite(value) and value > 0
                                        for value in (row.ramp_ns, row.step_ns)) \
                or not (math.isfinite(row.cpu_s) and row.cpu_s >= 0):
            raise StepsError(f"{where}: a ramp, step, count or time out of range")
        rows.append(row)
    if not rows:
        raise StepsError(f"{path} holds no row")
    return rows


def agrees(name, rows, cells=CELLS, corners=None):
    """Whether every row of one search passes and fails alike at both steps.

    Every cell, corner and ramp needs its row at each step, and a pass
    is a run that lost no bit.
    """
    corners = corners or corner_names()
    found = {}
    for row in rows:
        if row.search != name:
            continue
        key = (row.cell, row.corner, row.ramp, row.per_period)
        if key in found:
            raise StepsError(f"{name}: two rows of {row.cell} at {row.corner}, {row.ramp} ramp, "
                             f"1/{row.per_period} of the period")
        found[key] = row

    alike = True
    for cell in cells:
        for corner in corners:
            for ramp in RAMPS:
                pair = []
                for share in SHARES:
                    if (cell, corner, ramp, share) not in found:
                        raise StepsError(f"{name}: no row of {cell} at {corner}, {ramp} ramp, "
                                         f"1/{share} of the period")
                    pair.append(found[(cell, corner, ramp, share)])
                if not math.isclose(pair[0].ramp_ns, pair[1].ramp_ns, rel_tol=1e-9):
                    raise StepsError(f"{name}: {cell} at {corner} ran its {ramp} ramp at "
                                     f"{pair[0].ramp_ns:g} and {pair[1].ramp_ns:g} ns")
                alike = alike and (pair[0].bits_lost == 0) == (pair[1].bits_lost == 0)
    return alike


def largest_step(name, period, path=None):
    """A fiftieth of the period where the search's comparison agrees, else a thousandth.

    path is the comparison table, by default the committed one.
    """
    return period / (COARSE if agrees(name, read_table(path or TABLE)) else FINE)


# ----------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Bracket:
    search:  str
    cell:    str
    corner:  str
    case:    str
    lower:   float
    upper:   float
    source:  str
    reason:  str


def searches():
    """Each chain search by name; the comparison takes only its ramps.

    The characteriser and the edges benches read their steps from this
    module when they load, so they are loaded here, where they are used.
    """
    from sweepflop import characterise, edges

    found = {frequency.name: edges.search(frequency, frequency.period / FINE) for frequency in edges.FREQUENCIES}
    found[CHAIN] = dataclasses.replace(characterise.CHAIN_SEARCH, step=characterise.CHAIN_PERIOD / FINE)
    return found


def grid(search, value):
    """The index and ramp, among those of the search's last halving, of a printed ramp."""
    count = 2 ** search.steps

    def ramp(index):
        share = index / count
        if search.geometric:
            return search.shortest * (search.longest / search.shortest) ** share
        return search.shortest + (search.longest - search.shortest) * share

    index = min(range(count + 1), key=lambda index: abs(ramp(index) - value))
    if abs(ramp(index) - value) > PRINTED:
        raise StepsError(f"{value * 1e9:g} ns is no ramp of the search, whose nearest is "
                         f"{ramp(index) * 1e9:.4f} ns")
    return index, ramp(index)


def read_brackets(path=BRACKETS, cells=CELLS, corners=None):
    """Each search's bracket by (search, cell, corner), every one of them given once."""
    corners = corners or corner_names()
    known = searches()
    try:
        with open(path, "rb") as handle:
            entries = tomllib.load(handle).get("bracket", [])
    except OSError as error:
        raise StepsError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StepsError(f"{path} is not TOML: {error}") from None

    found = {}
    for entry in entries:
        try:
            name, cell, corner, source = entry["search"], entry["cell"], entry["corner"], entry["source"]
            case = entry.get("case", "bracket")
            where = f"{path}: {name} of {cell} at {corner}"
            if name not in known or cell not in cells or corner not in corners or case not in CASES:
                raise StepsError(f"{where}: unknown search, cell, corner or case")
            if (name, cell, corner) in found:
                raise StepsError(f"{where} is given twice")
            search = known[name]
            if case == "ends":
                bracket = Bracket(name, cell, corner, case, search.shortest, search.longest, source,
                                  entry["reason"])
            else:
                lower, low = grid(search, entry["lower_ns"] * 1e-9)
                upper, high = grid(search, entry["upper_ns"] * 1e-9)
                if upper != lower + 1:
                    raise StepsError(f"{where}: {entry['lower_ns']} and {entry['upper_ns']} ns are not "
                                     "neighbours of the search's last halving")
                bracket = Bracket(name, cell, corner, case, low, high, source, "")
        except (KeyError, TypeError) as error:
            raise StepsError(f"{path}: a bracket lacks or garbles {error}") from None
        found[(name, cell, corner)] = bracket

    missing = [" ".join(key) for key in ((name, cell, corner) for name in known for cell in cells
                                         for corner in corners) if key not in found]
    if missing:
        raise StepsError(f"{path}: no bracket for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------
# Comparison runs
# ----------------------------------------------------------------------

def run_name(search, ramp, share):
    return f"run_{search}_{ramp}_{share}"


def job(cell, netlist, corner, brackets, clock):
    """Both ramps at both steps of every search that drives this form of clock, for one cell and corner.

    rusage prints the session's analysis time after each run, so that
    each run's CPU seconds are the difference from the one before.
    """
    from sweepflop import characterise, edges

    half = characterise._n(corner.vdd / 2)
    control, names = list(characterise.CONTROL_HEAD), []
    for name, search in searches().items():
        if search.clock != clock:
            continue
        bracket = brackets[(name, cell, corner.name)]
        control += ["", "* " + "-" * 70, f"* {name}, {bracket.case}", "* " + "-" * 70,
                    f"alter @vdata[pwl] = {characterise._pwl(bench.chain_data(search.period))}"]
        for ramp, value in zip(RAMPS, (bracket.lower, bracket.upper)):
            for share in SHARES:
                result = run_name(name, ramp, share)
                control += ["", f"* {ramp} ramp, 1/{share} of the period", "setplot const",
                            f"let compare_ramp = {characterise._n(value)}"]
                control += characterise.chain_trial(half, "compare_ramp", search.period / share, search.period,
                                                    clock, search.loads)
                control += characterise._recorded([result], ["errors"]) + ["rusage time"]
                names.append(result)
    circuit = characterise.chain_circuit(cell, edges.FREQUENCIES[0].period, clock)
    return harness.Job(f"steps_{cell}_{corner.name}_{clock}", str(netlist), corner, 0, circuit,
                       "\n".join(control), tuple(names))


ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)$")


def cpu_seconds(text, names, where):
    """CPU seconds of each named run, from the analysis time that rusage prints after it."""
    totals, current = {}, None
    for line in text.splitlines():
        match = harness.RESULT.match(line)
        if match and match.group(1) in names:
            current = match.group(1)
            continue
        if not line.lstrip().startswith("Total analysis time"):
            continue
        found = ANALYSIS.match(line.strip())
        if not found or not harness.NUMBER.match(found.group(1)):
            raise StepsError(f"{where}: can't read {line.strip()!r}")
        if current is None or current in totals:
            raise StepsError(f"{where}: an analysis time follows no run of its own")
        totals[current] = float(found.group(1))

    missing = [name for name in names if name not in totals]
    if missing:
        raise StepsError(f"{where}: no analysis time after {', '.join(missing)}")
    seconds, before = {}, 0.0
    for name in names:
        if totals[name] < before:
            raise StepsError(f"{where}: the analysis time falls at {name}")
        seconds[name] = totals[name] - before
        before = totals[name]
    return seconds


def execute(job, out):
    """One deck's bits lost and CPU seconds by run name."""
    results = harness.execute(job, out)
    log = Path(out) / "runs" / job.name / "run.log"
    return results, cpu_seconds(log.read_text(errors="replace"), job.results, str(log))


def compare(netlists, brackets, workers, out=OUT):
    """Every row of the comparison for the cells of netlists, in the order of searches, cells, corners, ramps and steps."""
    from sweepflop import characterise

    corners = harness.ci_corners()
    clocks = (characterise.PULSE_CLOCK, characterise.POINTS_CLOCK)
    cells = list(netlists)
    jobs = {(cell, corner.name, clock): job(cell, netlists[cell], corner, brackets, clock)
            for cell in cells for corner in corners for clock in clocks}
    found, errors = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(execute, each, out): key for key, each in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            try:
                found[futures[future]] = future.result()
            except (harness.JobError, StepsError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise StepsError("\n".join(sorted(errors)))

    rows = []
    for name, search in searches().items():
        for cell in cells:
            for corner in corners:
                results, seconds = found[(cell, corner.name, search.clock)]
                bracket = brackets[(name, cell, corner.name)]
                for ramp, value in zip(RAMPS, (bracket.lower, bracket.upper)):
                    for share in SHARES:
                        result = run_name(name, ramp, share)
                        rows.append(Row(name, cell, corner.name, bracket.case, ramp, value * 1e9, share,
                                        search.period / share * 1e9, int(results[result]), seconds[result]))
    return rows


def merged(kept, fresh):
    """The rows of both in the comparison's order, where fresh holds the cells that were run again."""
    again = {row.cell for row in fresh}
    rows = [row for row in kept if row.cell not in again] + list(fresh)
    corners = list(corner_names())

    def place(row):
        return (SEARCHES.index(row.search), CELLS.index(row.cell), corners.index(row.corner),
                RAMPS.index(row.ramp), SHARES.index(row.per_period))

    return sorted(rows, key=place)


# ----------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------

HEADER = f"# Written by {COMMAND}; change sweepflop/steps.py or run it again, not this file.\n"


def csv_text(rows):
    handle = io.StringIO()
    handle.write(HEADER)
    writer = csv.writer(handle, lineterminator="\n")
    writer.writerow(COLUMNS)
    for row in rows:
        writer.writerow([row.search, row.cell, row.corner, row.case, row.ramp, f"{row.ramp_ns:.6f}",
                         row.per_period, f"{row.step_ns:.6g}", row.bits_lost, f"{row.cpu_s:.3f}"])
    return handle.getvalue()


WORDS = {"10khz": "10 kHz", "1mhz": "1 MHz", "100mhz": "100 MHz", CHAIN: "10 MHz, max_transition"}


def _time(seconds):
    value = seconds * 1e9
    return f"{value / 1000:g} us" if value >= 1000 else f"{value:g} ns" if value >= 1 else f"{value * 1000:g} ps"


def rst(rows, brackets, command):
    """The comparison's rows by search, cell and corner, and the step that each search takes."""
    lines = [f".. Written by {command} from the runs under {OUT};",
             ".. change sweepflop/steps.py or rerun make steps, not this file.", "",
             "The first table gives, for each search, cell and corner, the two ramps that were run, the bits",
             "lost at each with the largest time step at a fiftieth and at a thousandth of the period, and",
             "the CPU seconds of each pair of runs. A row is alike where each ramp passes at both steps or",
             "fails at both. Where a search found no bracket, its two ends were run.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Search", "     - Cell", "     - Corner", "     - Ramps (ns)",
             "     - Bits lost at 1/50", "     - Bits lost at 1/1000",
             "     - CPU s at 1/50", "     - CPU s at 1/1000", "     - Alike"]
    table = {(row.search, row.cell, row.corner, row.ramp, row.per_period): row for row in rows}
    names = list(dict.fromkeys(row.search for row in rows))
    for name in names:
        for cell in CELLS:
            for corner in dict.fromkeys(row.corner for row in rows):
                pairs = {share: [table[(name, cell, corner, ramp, share)] for ramp in RAMPS] for share in SHARES}
                bracket = brackets[(name, cell, corner)]
                ramps = " / ".join(f"{row.ramp_ns:.3f}" for row in pairs[COARSE])
                if bracket.case == "ends":
                    ramps += f", the ends, as {bracket.reason}"
                alike = all((coarse.bits_lost == 0) == (fine.bits_lost == 0)
                            for coarse, fine in zip(pairs[COARSE], pairs[FINE]))
                lines += [f"   * - {WORDS[name]}", f"     - {cell}", f"     - {corner}", f"     - {ramps}"]
                lines += [f"     - {' / '.join(str(row.bits_lost) for row in pairs[share])}" for share in SHARES]
                lines += [f"     - {sum(row.cpu_s for row in pairs[share]):.1f}" for share in SHARES]
                lines.append(f"     - {'yes' if alike else 'no'}")

    periods = {name: search.period for name, search in searches().items()}
    lines += ["", "The second table gives the largest time step that each search takes by the rule of",
              "sweepflop/steps.py, and the CPU seconds of all its runs at each step.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Search", "     - Ramps alike", "     - CPU s at 1/50", "     - CPU s at 1/1000",
              "     - Largest time step"]
    for name in names:
        own = [row for row in rows if row.search == name]
        alike = agrees(name, rows)
        step = periods[name] / (COARSE if alike else FINE)
        count = sum((coarse.bits_lost == 0) == (fine.bits_lost == 0)
                    for coarse in own if coarse.per_period == COARSE
                    for fine in own if fine.per_period == FINE and
                    (fine.cell, fine.corner, fine.ramp) == (coarse.cell, coarse.corner, coarse.ramp))
        lines += [f"   * - {WORDS[name]}", f"     - {count} of {len(own) // 2}"]
        lines += [f"     - {sum(row.cpu_s for row in own if row.per_period == share):.1f}" for share in SHARES]
        lines.append(f"     - {_time(step)}, 1/{COARSE if alike else FINE} of the period")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.steps")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("compare", help="run every search's bracket at both steps")
    run.add_argument("--jobs", type=int, default=1)
    run.add_argument("--netlists", default=str(NETLISTS), help="folder of the extracted slices")
    run.add_argument("--brackets", default=str(BRACKETS))
    run.add_argument("--out", default=str(OUT), help="run folders")
    run.add_argument("--table", default=str(TABLE), help="CSV of the rows, which the step rule reads")
    run.add_argument("--rst", default=str(RST))
    run.add_argument("--cells", nargs="+", choices=CELLS, default=list(CELLS),
                     help="cells to run again; the other cells keep their rows of --table")
    show = commands.add_parser("show", help="print the largest time step of each search")
    show.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)

    if args.command == "show":
        try:
            for name, search in searches().items():
                step = largest_step(name, search.period, args.table)
                print(f"{name} = {step:.6g}")
        except (StepsError, harness.JobError) as error:
            print(f"steps: {error}", file=sys.stderr)
            return 1
        return 0

    netlists = {cell: Path(args.netlists) / f"{cell}.spice" for cell in dict.fromkeys(args.cells)}
    try:
        for cell, netlist in netlists.items():
            if not netlist.is_file():
                raise StepsError(f"no netlist of {cell} at {netlist}")
        brackets = read_brackets(args.brackets)
        kept = read_table(args.table) if len(netlists) < len(CELLS) else []
        fresh = compare(netlists, brackets, args.jobs, args.out)
        rows = merged(kept, fresh)
        for name in searches():
            agrees(name, rows)
    except (StepsError, harness.JobError) as error:
        print(f"steps: {error}", file=sys.stderr)
        return 1
    for row in fresh:
        print(f"{row.search} {row.cell} {row.corner} {row.ramp} {row.ramp_ns:.3f} ns "
              f"1/{row.per_period}: {row.bits_lost} bits lost, {row.cpu_s:.2f} CPU s")
    Path(args.table).write_text(csv_text(rows))
    Path(args.rst).write_text(rst(rows, brackets, COMMAND))
    for name, search in searches().items():
        alike = agrees(name, rows)
        print(f"{name}: {'alike' if alike else 'differs'}, largest step 1/{COARSE if alike else FINE} "
              "of the period")
    return 0


if __name__ == "__main__":
    sys.exit(main())
