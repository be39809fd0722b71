# ======================================================================
# edges.py  longest tolerated clock edge of a three-slice chain
# ======================================================================

import argparse
import dataclasses
import os
import sys

from sweepflop import bench, characterise, harness, steps

SHORTEST   = 1e-9
TOP_GAP    = 1e-12          # flat clock left at the top edge


@dataclasses.dataclass(frozen=True)
class Frequency:
    name:    str            # as the figures name it
    words:   str
    period:  float
    steps:   int            # bisection steps after both ends


# Each step count is the least that leaves a bracket of at most 1.23,
# (top / SHORTEST) ** (1 / 2 ** steps), between the two edges found.
FREQUENCIES = (
    Frequency("10khz",  "10 kHz",  1e-4, 6),
    Frequency("1mhz",   "1 MHz",   1e-6, 5),
    Frequency("100mhz", "100 MHz", 1e-8, 3),
)


class EdgesError(RuntimeError):
    pass


def search(frequency, step=None):
    """The chain search of one frequency, from SHORTEST to half the period.

    Its largest time step is by default the one that the comparison of
    the searches' steps allows (sweepflop/steps.py). A pulse of no width
    is read by ngspice as one as long as the run, so the top edge leaves
    the clock flat for TOP_GAP at each level.
    """
    period = frequency.period
    if step is None:
        step = steps.largest_step(frequency.name, period)
    return characterise.Search(period, SHORTEST, period / 2 - TOP_GAP, frequency.steps,
                               step, geometric=True, top_reltol=True, clock=characterise.PULSE_CLOCK)


def resolution(frequency):
    """Ratio of the ramps that bracket a found limit."""
    found = search(frequency)
    return (found.longest / found.shortest) ** (1 / 2 ** found.steps)


def prefix(frequency):
    return f"f{frequency.name}_"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def control(table=None):
    """Every frequency's search in one control block, so the models load once."""
    lines, results = ["set num_threads=1"] + list(characterise.CONTROL_HEAD), []
    for frequency in FREQUENCIES:
        data = characterise._pwl(bench.chain_data(frequency.period))
        lines += ["", "* " + "-" * 70, f"* {frequency.words}", "* " + "-" * 70,
                  f"alter @vdata[pwl] = {data}"]
        step = steps.largest_step(frequency.name, frequency.period, table)
        block, names = characterise.search_block(search(frequency, step), None,
                                                 f"chain bisection at {frequency.words}", prefix(frequency))
        lines += block
        results += names
    return lines, results


def deck(circuit, table=None):
    lines = [
        f"edges_{circuit.letter}: longest tolerated clock edge of {circuit.about}",
        "* " + "=" * 70,
        f"* edges_{circuit.letter}.sp  longest tolerated clock edge of {circuit.about}",
        "* " + "=" * 70,
        "",
        "* Written by python3 -m sweepflop.edges; change the generator, not this file.",
        "* Each search's largest time step is the one that the comparison in",
        "* sweepflop/step_comparison.csv allows (python3 -m sweepflop.steps).",
        "",
        "* " + "-" * 70,
        "* Three-slice chain",
        "* " + "-" * 70,
        "* The slice benches' chain, with 0.1 pF on each Q and the same bits.",
        "* Each run sets the clock's ramps and period, and each frequency",
        "* its data times.",
        characterise.chain_circuit(circuit.cell, FREQUENCIES[0].period, characterise.PULSE_CLOCK).rstrip(),
        "",
        ".control",
    ]
    lines += control(table)[0]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def job(cell, netlist, corner):
    """The deck's chain and control as a harness job, for a run outside signoff."""
    lines, results = control()
    return harness.Job(f"edges_{cell}_{corner.name}", str(netlist), corner, 0,
                       characterise.chain_circuit(cell, FREQUENCIES[0].period, characterise.PULSE_CLOCK),
                       "\n".join(line for line in lines if line != "set num_threads=1"), tuple(results))


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def _ns(seconds):
    return round(seconds * 1e9, 6)


def outcome(results, frequency):
    """The bisection of one frequency from the deck's printed results."""
    head = prefix(frequency)
    own = {name[len(head):]: value for name, value in results.items() if name.startswith(head)}
    try:
        return characterise.read_bisection(own, search(frequency))
    except characterise.CharacteriseError as error:
        raise EdgesError(f"{frequency.words}: {error}") from None


def figures(results):
    """Printed figures of every frequency, and a note of each search.

    A limit is printed only when it lies between the ends. When the top
    edge shifts, or the shortest loses a bit, the flags say so and no
    longest edge is printed.
    """
    found, notes = {}, []
    for frequency in FREQUENCIES:
        bisection = outcome(results, frequency)
        ends = search(frequency)
        name = frequency.name
        found[f"shortest_{name}_ns"] = _ns(ends.shortest)
        found[f"top_{name}_ns"] = _ns(ends.longest)
        found[f"no_limit_{name}"] = int(bisection.errors[1] == 0)
        found[f"fails_shortest_{name}"] = int(bisection.errors[0] > 0)
        found[f"reruns_agree_{name}"] = int(bisection.agrees)
        if bisection.longest is not None and bisection.failing is not None:
            found[f"longest_{name}_ns"] = _ns(bisection.longest)
            found[f"failing_{name}_ns"] = _ns(bisection.failing)
        if bisection.note:
            notes.append(f"{frequency.words}: {bisection.note}")
    return found, notes


def read_run(folder):
    """Figures and notes of one finished run of an edges deck."""
    text = bench.read_log(folder, EdgesError)
    line = harness.fallback(text)
    if line:
        raise EdgesError(f"ngspice fell back from a direct operating point: {line}")
    names = control()[1]
    try:
        results = harness.parse(text, names, os.path.join(folder, "run.log"))
    except harness.JobError as error:
        raise EdgesError(str(error)) from None
    return figures(results)


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.edges")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the edges deck of a circuit")
    write.add_argument("--circuit", choices=sorted(bench.CIRCUITS), required=True)
    write.add_argument("--deck", required=True)
    post = commands.add_parser("measure", help="print the figures of a finished run")
    post.add_argument("--circuit", choices=sorted(bench.CIRCUITS), required=True)
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    circuit = bench.CIRCUITS[args.circuit]
    if args.command == "write":
        with open(args.deck, "w") as handle:
            handle.write(deck(circuit))
        return 0

    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    try:
        found, notes = read_run(args.folder)
    except EdgesError as error:
        print(f"edges_{circuit.letter}: measurement failed, {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(format_figure(name, value))
    for note in notes:
        print(f"edges_{circuit.letter}: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
