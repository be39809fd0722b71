# ======================================================================
# energy.py  energy bench decks of one slice
# ======================================================================

import argparse
import sys

from sweepflop import bench

# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

PERIOD     = bench.PERIOD            # 10 MHz
EDGE       = bench.FAST_EDGE         # the binding chain's clock edge
DATA_EDGE  = bench.DATA_EDGE
LOAD       = bench.LOAD
WARM_UP    = 4                       # cycles before the window
CYCLES     = 8                       # cycles in the window, an even count
STEP       = 50e-12                  # largest time step
CHARGE_CAP = 1e-12                  # holds VPWR's delivered charge
TAIL       = 10e-9                   # run on past the window

# The window opens and closes in the middle of a high clock phase, a
# quarter period before a falling edge, where CLK_N, D and Q are all flat.
START = (WARM_UP + 0.75) * PERIOD
END   = START + CYCLES * PERIOD
STOP  = END + TAIL
EDGES = WARM_UP + CYCLES            # falling clock edges in the run

FIGURES = ("cycle_pj", "clock_pj")


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------
# As in the slice benches, each waveform is a list of (time, share of
# VPWR) points that the deck's E sources scale to the corner's supply.

def clock():
    """CLK_N starts high. Falling edge n is centred on n periods and its rising edge half a period later."""
    points = [(0.0, 1.0)]
    for number in range(1, EDGES + 1):
        fall = number * PERIOD
        rise = fall + PERIOD / 2
        points += [(fall - EDGE / 2, 1.0), (fall + EDGE / 2, 0.0),
                   (rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0)]
    return points


def toggling_data():
    """D low for the first edge, which presets 0, then a new value a quarter period after every falling edge."""
    points = [(0.0, 0.0)]
    for number in range(1, EDGES + 1):
        change = number * PERIOD + PERIOD / 4
        level = float(number % 2)
        points += [(change, 1.0 - level), (change + DATA_EDGE, level)]
    return points


def constant_data():
    return [(0.0, 0.0), (STOP, 0.0)]


def output_after(edge, data):
    """Q after falling edge `edge`, which captures the value that D holds at that edge."""
    time = edge * PERIOD
    level = data[0][1]
    for at, value in data:
        if at <= time:
            level = value
    return int(level)


def moves(data):
    """Rises and falls of Q in the window, and its level at the end of the run."""
    last_before = int(START / PERIOD)
    levels = [output_after(edge, data) for edge in range(last_before, EDGES + 1)]
    rises = sum(after > before for before, after in zip(levels, levels[1:]))
    falls = sum(after < before for before, after in zip(levels, levels[1:]))
    return rises, falls, levels[-1]


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def _alter(source, points):
    vector = " ".join(f"{_number(time)} {_number(value)}" for time, value in points)
    return f"alter @{source}[pwl] = [ {vector} ]"


def circuit_text(circuit):
    lines = [
        *bench.SOURCES,
        "",
        "* " + "-" * 70,
        "* One slice with its electrode load",
        "* " + "-" * 70,
        f"X1          d           clk_n  q  vpwr  vgnd  {circuit.cell}",
        f"Cload       q           0      {_number(LOAD)}",
        "",
        "* " + "-" * 70,
        "* Charge drawn from VPWR",
        "* " + "-" * 70,
        "* VPWR's current charges Ccharge through Fcharge, so v(charge) is the",
        "* charge that VPWR has delivered, integrated on the circuit's own steps.",
        "* Integrating v(vpwr) * i(vpwr) over the stored points afterwards left",
        "* an error of 3e-4 pJ per window on I, whose clock energy is 3e-5 pJ.",
        f"Fcharge     charge      0      VPWR  1",
        f"Ccharge     charge      0      {_number(CHARGE_CAP)}",
    ]
    return "\n".join(lines) + "\n"


def figure_block(figure, data):
    """Control lines of one run, which print its figure only when the run is whole and Q moved as D asks."""
    rises, falls, last = moves(data)
    return [
        _alter("vdata", data),
        "destroy all",
        f"tran {_number(STEP)} {_number(STOP)} 0 {_number(STEP)} uic",
        "let samples = length(time)",
        "let reached = time[samples - 1]",
        "let high = v(q) gt 0.5 * v(vpwr)",
        f"let inside = (time gt {_number(START)}) * (time le {_number(END)})",
        "let change = (high[1, samples - 1] - high[0, samples - 2]) * inside[1, samples - 1]",
        "let q_rises = mean(change gt 0) * (samples - 1)",
        "let q_falls = mean(change lt 0) * (samples - 1)",
        "let q_last = high[samples - 1]",
        f"let whole = (reached ge {_number(STOP)} - 1e-12) * (abs(q_rises - {rises}) lt 0.5)"
        f" * (abs(q_falls - {falls}) lt 0.5) * (q_last eq {last})",
        "if whole",
        f"  meas tran {figure}_charge_start find v(charge) at={_number(START)}",
        f"  meas tran {figure}_charge_end find v(charge) at={_number(END)}",
        f"  meas tran {figure}_supply find v(vpwr) at={_number(START)}",
        f"  let {figure} = {figure}_supply * ({figure}_charge_end - {figure}_charge_start)"
        f" * {_number(CHARGE_CAP)} / {CYCLES} * 1e12",
        f"  print {figure}",
        "else",
        f"  echo {figure} is not printed, since the run reached $&reached s and Q rose $&q_rises and "
        f"fell $&q_falls times in the window, where D asks for {rises} and {falls}",
        "end",
    ]


def control_text():
    lines = [
        "option numdgt=15",
        "",
        "* Gear integration with the slice benches' error control. The",
        "* trapezoidal rule rings on the supply current after a latch flips.",
        "option method=gear reltol=1e-4 trtol=1",
        "",
        "* Each run starts from its sources' first values without an operating",
        "* point, which on a latch would land on either state. CLK_N starts",
        "* high with D low, so the first falling edge writes 0 into both stages.",
        "* Both runs share the clock.",
        _alter("vclock", clock()),
        "",
        f"* Only VPWR's charge counts, over {CYCLES} whole cycles after {WARM_UP} warm-up",
        "* cycles, so that Q rises and falls equally often. The ideal D and",
        "* CLK_N sources feed their pins, which the driving logic pays for.",
        "* A run that stopped early, or a slice whose Q did not move as D asks,",
        "* prints no figure rather than a low one. Each run first drops the",
        "* vectors of the run before, so that a run that never started is not",
        "* read from them.",
        "",
        "* D toggling every cycle",
    ]
    lines += figure_block("cycle_pj", toggling_data())
    lines += [
        "",
        "* D held low, as in most slices of a scan row, which pass a single token",
    ]
    lines += figure_block("clock_pj", constant_data())
    return "\n".join(lines) + "\n"


def deck(circuit):
    command = f"python3 -m sweepflop.energy write --circuit {circuit.letter} --deck benches/energy_{circuit.letter}.sp"
    lines = [
        f"energy_{circuit.letter}: supply energy per 10 MHz cycle of {circuit.about}",
        "* " + "=" * 70,
        f"* energy_{circuit.letter}.sp  supply energy per cycle of {circuit.about}",
        "* " + "=" * 70,
        "",
        f"* Written by {command}; change the generator, not this file.",
        "",
        circuit_text(circuit).rstrip(),
        "",
        ".control",
        "set num_threads=1",
        control_text().rstrip(),
        ".endc",
        "",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.energy")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the energy deck of a circuit")
    write.add_argument("--circuit", choices=sorted(bench.CIRCUITS), required=True)
    write.add_argument("--deck", required=True)
    args = parser.parse_args(argv)

    with open(args.deck, "w") as handle:
        handle.write(deck(bench.CIRCUITS[args.circuit]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
