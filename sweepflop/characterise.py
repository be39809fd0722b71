# ======================================================================
# characterise.py  Liberty tables of a slice from its extracted netlist
# ======================================================================

import argparse
import dataclasses
import json
import math
import shutil
import sys
import time
from pathlib import Path

from sweepflop import bench, harness, steps

# ----------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------

SLEW_LOW      = 0.2             # the kit's Liberty thresholds
SLEW_HIGH     = 0.8
RAMP_SHARE    = SLEW_HIGH - SLEW_LOW
LIMIT_SHARE   = 0.75            # of the longest good ramp, architecture section 6

FIRST_SLEW    = 0.1e-9
SLEW_COUNT    = 4
CONSTRAINT_AT = (0, 2, 3)       # slew indices of the setup and hold tables
LOADS         = (0.005e-12, 0.02e-12, 0.05e-12, 0.1e-12, 0.15e-12)
ELECTRODE     = 0.1e-12

# Q of circuit I rises through a PMOS-passed slave node that creeps down,
# so its clock-to-Q reaches tens of ns at 3 V; each window waits this long
# after its edge.
SETTLE        = 60e-9
DATA_RAMP     = 0.1e-9
STEP          = 10e-12
LARGEST_STEP  = 200e-12
RELTOL        = 1e-4

# Each table run goes on 37 ps past the end of its windows. Its
# breakpoints lie on the decimal grid of the slews, and a run of I's hold
# search at sf_025C_5v00 that ended 306.5 steps of 200 ps after its last
# data point stopped with ngspice's time step too small at its final
# point. 37 ps is no multiple of the 10 ps print step.
RUN_TAIL      = 37e-12

PUSH_OUT          = 0.10        # setup and hold: clock-to-Q grows by this share
CONSTRAINT_LOAD   = 0.1e-12
CONSTRAINT_STEPS  = 11
CONSTRAINT_MARGIN = 5e-9        # beyond the clock ramp, at either end of the search

# Circuit I's slave nodes creep towards their rails below threshold for
# milliseconds, so leakage is read from 9 to 10 ms, where the steps have
# grown long and the current is no longer charge moving.
LEAKAGE_START  = 9e-3
LEAKAGE_STOP   = 10e-3
LEAKAGE_STEP   = 20e-6
LEAKAGE_GMIN   = 1e-15
LEAKAGE_ABSTOL = 1e-15
DEFAULT_GMIN   = 1e-12          # ngspice's own
DEFAULT_ABSTOL = 1e-12

CHAIN_SHORTEST = 2e-9
CHAIN_LONGEST  = 49e-9          # leaves the clock 1 ns flat at 10 MHz
CHAIN_STEPS    = 6              # after both ends, so 8 runs
PULSE_CLOCK    = "pulse"        # the chain's clock as a PULSE source
POINTS_CLOCK   = "points"       # as a PWL source whose points the control block computes
CHAIN_CLOCK    = POINTS_CLOCK

# The chain is the one of the slice benches' shift row, whose load the
# circuit carries. The search runs it at both ends of the Liberty's load
# axis, the lighter first, since that end loses bits first on a slow edge
# and the heavier then need not run. The nominal check at the limit runs
# every load of the axis.
CHAIN_PERIOD   = bench.PERIOD
CHAIN_LOAD     = bench.LOAD
CHAIN_LOADS    = (LOADS[0], LOADS[-1])
CHECK_LOADS    = LOADS
CHAIN_SLICES   = bench.SLICES
CHAIN_BITS     = bench.BITS

# The search's largest time step, which the max_transition check takes
# too, is the one that the comparison of the chain searches' steps allows
# (sweepflop/steps.py, architecture section 7).
CHAIN_STEP     = steps.largest_step(steps.CHAIN, CHAIN_PERIOD)

# Both ramps that bracket the limit run again on a finer integrator
# (architecture section 6), the longest end alone with the step halved.
RERUN_STEP     = CHAIN_STEP / 2
RERUN_RELTOL   = RELTOL / 10
NOT_RUN        = -1             # a bisection step or rerun that the deck skipped

SAMPLES = 4                     # mismatch samples at each typical corner

# A stage that never switches is given this delay, which every maximum
# then ranks as the worst.
FAILED = 1.0

class CharacteriseError(RuntimeError):
    pass


def corners(kind="ci"):
    """The corners that the characteriser writes Liberty for."""
    if kind == "ci":
        return harness.ci_corners()
    if kind == "other":
        return harness.OTHER_CORNERS
    raise CharacteriseError(f"no corner set {kind!r}; use ci or other")


def ramp(slew):
    """Full 0 to 100% ramp of a 20 to 80% slew."""
    return slew / RAMP_SHARE


def max_transition(longest_ramp):
    """The CLK_N limit, in Liberty's 20 to 80% measure, of the longest good ramp.

    It is rounded down to the picosecond, so that the written limit never
    lies above the figure.
    """
    return math.floor(LIMIT_SHARE * RAMP_SHARE * longest_ramp * 1e12) / 1e12


def slews(limit):
    """The CLK_N slew axis, geometric from FIRST_SLEW to the limit."""
    if limit <= FIRST_SLEW:
        raise CharacteriseError(f"max_transition {limit * 1e9:.3f} ns is below the first slew")
    ratio = (limit / FIRST_SLEW) ** (1 / (SLEW_COUNT - 1))
    axis = [FIRST_SLEW * ratio ** index for index in range(SLEW_COUNT - 1)]
    return tuple(axis + [limit])


def _n(value):
    return f"{value:.12g}"


def _pwl(points):
    return "[ " + " ".join(f"{_n(time)} {_n(level)}" for time, level in points) + " ]"


# ----------------------------------------------------------------------
# One slice
# ----------------------------------------------------------------------

CELL_CIRCUIT = """\
VPWR        vpwr        0  {{vdd}}
VGND        vgnd        0  0
Vclock      clock_unit  0  PWL(0 1)
Vdata       data_unit   0  PWL(0 0)
Eclock      clk_n       0  clock_unit 0 {{vdd}}
Edata       d           0  data_unit  0 {{vdd}}
Xcell       d  clk_n  q  vpwr  vgnd  {cell}
Cload       q           0  1e-15
"""

CONTROL_HEAD = [
    "option numdgt=12",
    "",
    "* Gear integration with tight error control, as in the slice benches.",
    f"option method=gear reltol={RELTOL:g} trtol=1",
]


@dataclasses.dataclass(frozen=True)
class Edge:
    tag:    str
    start:  float       # the clock or data ramp starts
    middle: float       # it crosses mid-supply
    stop:   float       # the window ends
    output: str         # "rise", "fall" or "" where Q must stay


def timing_run(limit_slews, slew_index, load_index, prefix="", held=True):
    """Clock, data and windows of one run at one CLK_N slew and Q load.

    The run writes 1, then captures 0 (Q falls), then 1 (Q rises), then
    clocks with D equal to Q, then moves D with the clock low. Without
    held it ends once Q has risen.
    """
    full = ramp(limit_slews[slew_index])
    gap = full + SETTLE
    clock = [(0.0, 1.0)]
    data = [(0.0, 1.0)]
    edges = []
    time = 1e-9

    def window(name, start, middle, output=""):
        edges.append(Edge(f"{prefix}s{slew_index}_l{load_index}_{name}", start, middle, time + gap, output))

    def clock_edge(level, name=None, output=""):
        clock.extend([(time, 1.0 - level), (time + full, level)])
        if name:
            window(name, time, time + full / 2, output)

    def data_edge(start, level, name):
        data.extend([(start, 1.0 - level), (start + DATA_RAMP, level)])
        window(name, start, start + DATA_RAMP / 2)

    # Each phase lasts one gap. D moves 1 ns after a clock rise, while the
    # master is open, and later with the clock low.
    clock_edge(0.0)                                             # write 1
    time += gap
    clock_edge(1.0)
    data_edge(time + full + 1e-9, 0.0, "data_fall_open")
    time += gap
    clock_edge(0.0, "fall", "fall")                             # Q falls
    time += gap
    clock_edge(1.0)
    data_edge(time + full + 1e-9, 1.0, "data_rise_open")
    time += gap
    clock_edge(0.0, "rise", "rise")                             # Q rises
    time += gap
    if not held:
        # A flat point where the whole run's next clock edge starts keeps
        # that breakpoint, so ngspice steps as in the whole run up to it.
        clock.append((time, 0.0))
        return clock, data, edges, time + 1e-9
    clock_edge(1.0, "clock_rise")                               # D equals Q
    time += gap
    clock_edge(0.0, "clock_fall")
    time += gap
    data_edge(time, 0.0, "data_fall_shut")                      # D moves, clock low
    time += gap
    data_edge(time, 1.0, "data_rise_shut")
    time += gap

    # The run goes on past the last window, which ngspice's measures need.
    return clock, data, edges, time + 1e-9


def edge_measures(edge, vdd):
    """Control lines that print one window's figures."""
    half, low, high = vdd / 2, SLEW_LOW * vdd, SLEW_HIGH * vdd
    t = edge.tag
    window = f"from={_n(edge.start)} to={_n(edge.stop)}"
    lines = [f"meas tran supply integ i(vpwr) {window}",
             f"meas tran clock_charge integ i(eclock) {window}",
             f"meas tran data_charge integ i(edata) {window}",
             f"let {t}_energy = -{_n(vdd)} * supply",
             f"let {t}_clock_charge = -clock_charge",
             f"let {t}_data_charge = -data_charge",
             f"print {t}_energy {t}_clock_charge {t}_data_charge",
             f"meas tran before find v(q) at={_n(edge.start)}",
             f"meas tran after find v(q) at={_n(edge.stop)}"]
    if not edge.output:
        # Q must stay where it was.
        lines += [f"let {t}_crossings = 2 * ((before gt {_n(half)}) ne (after gt {_n(half)}))",
                  f"print {t}_crossings"]
        return lines
    rising = edge.output == "rise"
    # Q switched when it went from one slew threshold past the other, so
    # that every crossing below lies in the window.
    switched = (f"(before lt {_n(low)}) * (after gt {_n(high)})" if rising
                else f"(before gt {_n(high)}) * (after lt {_n(low)})")
    lines += [
        f"let switched = {switched}",
        "if switched",
        f"  meas tran first when v(q)={_n(half)} cross=1 {window}",
        f"  meas tran last when v(q)={_n(half)} cross=last {window}",
        f"  meas tran lower when v(q)={_n(low)} cross=last {window}",
        f"  meas tran upper when v(q)={_n(high)} cross=last {window}",
        f"  let {t}_delay = last - {_n(edge.middle)}",
        f"  let {t}_slew = abs(upper - lower)",
        f"  let {t}_crossings = 1 + (last gt first)",
        "else",
        f"  let {t}_delay = {_n(FAILED)}",
        f"  let {t}_slew = {_n(FAILED)}",
        f"  let {t}_crossings = 0",
        "end",
        f"print {t}_delay {t}_slew {t}_crossings",
    ]
    return lines


def edge_results(edge):
    names = [f"{edge.tag}_energy", f"{edge.tag}_clock_charge", f"{edge.tag}_data_charge"]
    if edge.output:
        names += [f"{edge.tag}_delay", f"{edge.tag}_slew"]
    return names + [f"{edge.tag}_crossings"]


def timing_block(corner, limit_slews, prefix=""):
    """Clock-to-Q, output slew, pin charge and switching energy over the table."""
    control, results = [], []
    for slew_index in range(len(limit_slews)):
        for load_index, load in enumerate(LOADS):
            # The windows with Q held give the clock's energy and the pin
            # capacitances, which are read at the least load alone, so the
            # other loads' runs end once Q has risen.
            held = load_index == 0
            clock, data, edges, stop = timing_run(limit_slews, slew_index, load_index, prefix, held)
            control += ["",
                        f"* CLK_N slew {limit_slews[slew_index] * 1e9:.4g} ns, load {load * 1e12:g} pF",
                        f"alter @cload[capacitance] = {_n(load)}",
                        f"alter @vclock[pwl] = {_pwl(clock)}",
                        f"alter @vdata[pwl] = {_pwl(data)}",
                        f"tran {_n(STEP)} {_n(stop + RUN_TAIL)} 0 {_n(LARGEST_STEP)} uic"]
            for edge in edges:
                control += edge_measures(edge, corner.vdd)
                results += edge_results(edge)
            control.append("destroy")
    return control, results


# ----------------------------------------------------------------------
# Setup and hold
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Constraint:
    kind:       str     # setup or hold
    slew:       float   # of CLK_N, the related pin
    data:       str     # the constrained edge of D, as Liberty names it
    tag:        str
    data_slew:  float   # of D, the constrained pin

    @property
    def captured(self):
        """The value that the clock edge must capture.

        D's constrained edge comes before the clock for setup, into the
        captured value, and after it for hold, out of the captured value.
        """
        rising = self.data == "rise"
        return float(rising if self.kind == "setup" else not rising)

    @property
    def full(self):
        return ramp(self.slew)

    @property
    def data_full(self):
        return ramp(self.data_slew)

    @property
    def longest(self):
        return max(self.full, self.data_full)

    def bounds(self):
        """Times from the clock's middle that must fail (first) and pass (second).

        At either end D's edge lies wholly apart from the clock's, by the margin.
        """
        reach = (self.full + self.data_full) / 2 + CONSTRAINT_MARGIN
        return -reach, reach

    def timing(self):
        """Preset start, clock rise, capture middle and end of the capture window.

        The phases are spaced by the longer of the two ramps, so that D's
        edges fit whichever pin is slower.
        """
        full, longest = self.full, self.longest
        rise = 1e-9 + full + SETTLE
        capture = rise + full + 3.5 * longest + SETTLE + CONSTRAINT_MARGIN
        stop = capture + 2 * longest + SETTLE + CONSTRAINT_MARGIN
        return rise, capture, stop


def constraint_trial(item, vdd, value):
    """Control lines of one run at the offset held in the vector `value`."""
    full, data_full = item.full, item.data_full
    new = item.captured
    old = 1.0 - new
    rise, capture, stop = item.timing()
    clock = [(0.0, 1.0), (1e-9, 1.0), (1e-9 + full, 0.0), (rise, 0.0), (rise + full, 1.0),
             (capture - full / 2, 1.0), (capture + full / 2, 0.0)]
    half = vdd / 2
    lines = [f"alter @vclock[pwl] = {_pwl(clock)}"]
    if item.kind == "setup":
        lines += [f"let edge_start = {_n(capture - data_full / 2)} - {value}",
                  f"let edge_stop = {_n(capture + data_full / 2)} - {value}",
                  f"alter @vdata[pwl] = [ 0 {old:g} $&edge_start {old:g} $&edge_stop {new:g} ]"]
    else:
        early = capture - 2 * item.longest - 10e-9 - CONSTRAINT_MARGIN
        lines += [f"let edge_start = {_n(capture - data_full / 2)} + {value}",
                  f"let edge_stop = {_n(capture + data_full / 2)} + {value}",
                  f"alter @vdata[pwl] = [ 0 {old:g} {_n(early - data_full / 2)} {old:g} "
                  f"{_n(early + data_full / 2)} {new:g} $&edge_start {new:g} $&edge_stop {old:g} ]"]
    window = f"from={_n(capture - full / 2)} to={_n(stop)}"
    settled = f"(after gt {_n(half)})" if new else f"(after lt {_n(half)})"
    lines += [
        f"tran {_n(STEP)} {_n(stop + RUN_TAIL)} 0 {_n(LARGEST_STEP)} uic",
        f"meas tran after find v(q) at={_n(stop - 1e-9)}",
        f"let settled = {settled}",
        "if settled",
        f"  meas tran last when v(q)={_n(half)} cross=last {window}",
        f"  let trial_delay = last - {_n(capture)}",
        "else",
        f"  let trial_delay = {_n(FAILED)}",
        "end",
        'set trial = "$&trial_delay"',
        "destroy",
        "setplot const",
        "let trial_delay = $trial",
    ]
    return lines


def constraint_measures(item, vdd):
    """The passing end, then a bisection towards the failing one; prints the passing value.

    The failing end is not run. The search is bracketed when the passing
    end passes and a trial of the bisection fails, which then lies one
    step short of the value printed.
    """
    fail, good = item.bounds()
    t = item.tag
    lines = ["", f"* {item.kind} of D {item.data} at CLK_N slew {item.slew * 1e9:.4g} ns, "
                 f"D slew {item.data_slew * 1e9:.4g} ns",
             "setplot const", f"let value = {_n(good)}"]
    lines += constraint_trial(item, vdd, "value")
    lines += ["let reference = trial_delay",
              f"let limit = reference * {_n(1 + PUSH_OUT)}",
              f"let {t}_reference = reference",
              "let failed = 0",
              f"let fail = {_n(fail)}",
              f"let good = {_n(good)}",
              f"repeat {CONSTRAINT_STEPS}",
              "  setplot const",
              "  let value = (fail + good) / 2"]
    lines += ["  " + line for line in constraint_trial(item, vdd, "value")]
    lines += ["  if trial_delay le limit",
              "    let good = value",
              "  else",
              "    let fail = value",
              "    let failed = 1",
              "  end",
              "end",
              f"let {t}_bracketed = (reference lt {_n(FAILED / 2)}) * failed",
              f"let {t}_value = good",
              f"let {t}_step = good - fail",
              f"print {t}_value {t}_reference {t}_bracketed {t}_step"]
    return lines


def constraint_items(limit_slews, kind, prefix=""):
    """One search for each CLK_N slew, D slew and D edge; D's slews are CLK_N's own."""
    items = []
    for index in CONSTRAINT_AT:
        for data_index in CONSTRAINT_AT:
            for data in ("rise", "fall"):
                tag = f"{prefix}{kind}_s{index}_d{data_index}_{data}"
                items.append(Constraint(kind, limit_slews[index], data, tag, limit_slews[data_index]))
    return items


def constraint_block(corner, limit_slews, kind, prefix=""):
    control = ["", f"alter @cload[capacitance] = {_n(CONSTRAINT_LOAD)}"]
    results = []
    for item in constraint_items(limit_slews, kind, prefix):
        control += constraint_measures(item, corner.vdd)
        results += [f"{item.tag}_{name}" for name in ("value", "reference", "bracketed", "step")]
    return control, results


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

STATES = tuple((clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1))


def state_name(state, prefix=""):
    clock, data, stored = state
    return f"{prefix}leakage_c{clock}_d{data}_q{stored}"


def leakage_block(corner, prefix=""):
    """Power drawn from every source in each held state of CLK_N, D and Q."""
    control = [
        "",
        "* Leakage is picoamperes, so the current tolerance and the",
        "* conductance ngspice adds across each junction are both lowered",
        "* here and given back their defaults after the last state.",
        f"option gmin={_n(LEAKAGE_GMIN)} abstol={_n(LEAKAGE_ABSTOL)}",
    ]
    results = []
    for state in STATES:
        clock_level, data_level, stored = state
        clock = [(0.0, 1.0), (1e-9, 1.0), (1.1e-9, 0.0)]
        if clock_level:
            clock += [(1.1e-9 + SETTLE, 0.0), (1.2e-9 + SETTLE, 1.0)]
        data = [(0.0, float(stored)), (5e-9, float(stored)), (5.1e-9, float(data_level))]
        name = state_name(state, prefix)
        control += ["",
                    f"* CLK_N {clock_level}, D {data_level}, Q {stored}",
                    f"alter @vclock[pwl] = {_pwl(clock)}",
                    f"alter @vdata[pwl] = {_pwl(data)}",
                    f"tran {_n(STEP)} {_n(LEAKAGE_STOP)} 0 {_n(LEAKAGE_STEP)} uic",
                    "let drawn = -(v(vpwr) * i(vpwr) + v(clk_n) * i(eclock) + v(d) * i(edata))",
                    f"meas tran power avg drawn from={_n(LEAKAGE_START)} to={_n(LEAKAGE_STOP)}",
                    f"meas tran output find v(q) at={_n(LEAKAGE_STOP)}",
                    f"let {name} = power",
                    f"let {name}_q = output / {_n(corner.vdd)}",
                    f"print {name} {name}_q",
                    "destroy"]
        results += [name, f"{name}_q"]
    control += ["", f"option gmin={_n(DEFAULT_GMIN)} abstol={_n(DEFAULT_ABSTOL)}"]
    return control, results


# ----------------------------------------------------------------------
# Three-slice chain
# ----------------------------------------------------------------------

def chain_circuit(cell, period=CHAIN_PERIOD, clock=CHAIN_CLOCK):
    if clock == PULSE_CLOCK:
        source = f"PULSE(1 0 {_n(period)} 1n 1n {_n(period / 2 - 1e-9)} {_n(period)})"
    else:
        source = f"PWL({_pwl(bench.chain_clock(1e-9, period))[2:-2]})"
    lines = ["VPWR        vpwr        0  {vdd}",
             "VGND        vgnd        0  0",
             f"Vclock      clock_unit  0  {source}",
             f"Vdata       data_unit   0  PWL({_pwl(bench.chain_data(period))[2:-2]})",
             "Eclock      clk_n       0  clock_unit 0 {vdd}",
             "Edata       d           0  data_unit  0 {vdd}"]
    return "\n".join(lines + bench.chain_lines(cell, CHAIN_LOAD)) + "\n"


def chain_checks():
    """(edge number, slice, expected bit): slice k holds bit m - k just before edge m."""
    checks = []
    for edge in range(2, len(CHAIN_BITS) + CHAIN_SLICES + 1):
        for slice_number in range(1, CHAIN_SLICES + 1):
            bit = edge - slice_number
            if 1 <= bit <= len(CHAIN_BITS):
                checks.append((edge, slice_number, CHAIN_BITS[bit - 1]))
    return checks


# ngspice's compose reads "2 -1" as one value, 1, so a slice that holds
# no bit yet is marked with 2, which matches neither level.
NO_BIT = 2


def chain_expectations():
    """Edge numbers, and each slice's bit just before each edge, NO_BIT where it holds none."""
    checks = chain_checks()
    edges = sorted({edge for edge, _, _ in checks})
    bits = {(edge, slice_number): bit for edge, slice_number, bit in checks}
    expected = [[bits.get((edge, slice_number), NO_BIT) for edge in edges]
                for slice_number in range(1, CHAIN_SLICES + 1)]
    return edges, expected


def clock_points(period):
    """Control lines that set a PWL clock to ramps of trial_ramp, centred as bench.chain_clock centres them."""
    lines, points = [], ["0", "1"]
    centres = [(number * period + shift, level) for number in range(1, int(bench.CHAIN_SPAN) + 1)
               for shift, level in ((0.0, 0), (period / 2, 1))]
    for index, (centre, level) in enumerate(centres):
        lines += [f"let clock_{index}_start = {_n(centre)} - clock_offset",
                  f"let clock_{index}_end = {_n(centre)} + clock_offset"]
        points += [f"$&clock_{index}_start", str(1 - level), f"$&clock_{index}_end", str(level)]
    return lines + ["alter @vclock[pwl] = [ " + " ".join(points) + " ]"]


def clock_pulse(period):
    """Control lines that set a PULSE clock to ramps of trial_ramp."""
    return [f"let clock_delay = {_n(period)} - clock_offset",
            f"let clock_width = {_n(period / 2)} - trial_ramp",
            "alter @vclock[pulse] = [ 1 0 $&clock_delay $&trial_ramp $&trial_ramp $&clock_width "
            f"{_n(period)} ]"]


# ngspice writes a vector into a command with six significant digits.
# The points of a PWL clock then keep the width of a 1 ns ramp only
# where the run lasts under 10 us or so, and the edges searches at
# 10 kHz and 1 MHz drive a PULSE clock instead, whose delay, ramp and
# width are each written as a number of their own. With a PULSE clock
# two of the source's own breakpoints fell 6e-23 s apart at the end of
# the 18th falling ramp of R's chain at tt_025C_3v30, at the 50 ps step
# of the 10 MHz bisection's rerun, and the run stopped with "Timestep
# too small". A PWL clock has no breakpoints but its points, so the
# 10 MHz chain of max_transition drives one.
CLOCK_LINES = {PULSE_CLOCK: clock_pulse, POINTS_CLOCK: clock_points}


def chain_trial(half, ramp_vector, step=CHAIN_STEP, period=CHAIN_PERIOD, clock=CHAIN_CLOCK, loads=None):
    """Control lines of chain runs at the ramp held in a const vector; sets `errors`.

    half is the mid-supply level as deck text; None reads it from the
    run's own supply, for a deck that serves every corner. The bits are
    read in a loop over the sampled edges, each Q at each edge. Without
    loads the chain runs once with the circuit's own. With loads it runs
    with each in turn until one loses a bit, whose count `errors` then
    holds, and the circuit's own load is set again after the last run.
    """
    edges, expected = chain_expectations()
    slices = range(1, CHAIN_SLICES + 1)
    lines = ["compose chain_edges values " + " ".join(str(edge) for edge in edges)]
    lines += [f"compose expected_{number} values " + " ".join(str(bit) for bit in bits)
              for number, bits in zip(slices, expected)]
    lines += [f"let trial_ramp = {ramp_vector}", "let clock_offset = trial_ramp / 2"]
    lines += CLOCK_LINES[clock](period)
    lines += [f"let sample_shift = {ramp_vector} / 2 + 2e-9"]
    if loads is None:
        return lines + chain_run(half, step, period)

    lines += bench.load_lines(loads[0]) + chain_run(half, step, period)
    for load in loads[1:]:
        lines += ["if errors eq 0"] + _indented(bench.load_lines(load) + chain_run(half, step, period)) + ["end"]
    return lines + bench.load_lines(CHAIN_LOAD)


def chain_run(half, step, period):
    """One transient of the chain and its count of wrong bits, into `errors`."""
    edges, _ = chain_expectations()
    slices = range(1, CHAIN_SLICES + 1)
    lines = [f"tran {_n(STEP)} {_n(bench.CHAIN_SPAN * period)} 0 {_n(step)} uic",
             "let wrong = 0",
             "let check = 0"]
    if half is None:
        lines.append("let half = mean(v(vpwr)) / 2")
        half = "half"
    body = [f"let sample_time = chain_edges[check] * {_n(period)} - sample_shift"]
    for number in slices:
        body.append(f"meas tran level_{number} find v(q{number}) at=$&sample_time")
    for number in slices:
        body.append(f"let wrong = wrong + (expected_{number}[check] eq 1) * (level_{number} lt {half})"
                    f" + (expected_{number}[check] eq 0) * (level_{number} gt {half})")
    body.append("let check = check + 1")
    lines += [f"repeat {len(edges)}"] + _indented(body) + ["end"]
    lines += ['set wrongs = "$&wrong"', "destroy", "setplot const", "let errors = $wrongs"]
    return lines


def _indented(lines):
    return ["  " + line if line else line for line in lines]


def _recorded(names, values):
    """Lines that store and print the named results from const vectors."""
    lines = [f"let {name} = {value}" for name, value in zip(names, values)]
    return lines + ["print " + " ".join(names)]


@dataclasses.dataclass(frozen=True)
class Search:
    """A chain bisection between two ramps at one clock period."""
    period:      float
    shortest:    float
    longest:     float
    steps:       int            # after both ends
    step:        float          # largest time step
    geometric:   bool = False   # halve the ratio of the bracket, not its width
    top_reltol:  bool = False   # the longest end's rerun tightens reltol too
    clock:       str = CHAIN_CLOCK
    loads:       tuple = None   # Q loads that a ramp must shift at, else the circuit's own

    @property
    def runs(self):
        return self.steps + 2

    @property
    def rerun_step(self):
        return self.step / 2


# max_transition's search at 10 MHz (architecture section 6).
CHAIN_SEARCH = Search(CHAIN_PERIOD, CHAIN_SHORTEST, CHAIN_LONGEST, CHAIN_STEPS, CHAIN_STEP, loads=CHAIN_LOADS)


def search_block(search, half, title, prefix=""):
    """Both ends, the halvings between them, and the reruns of the bracket.

    The halvings run only when the shortest ramp shifts and the longest
    does not. When the longest shifts too, it alone runs again with the
    step halved; otherwise both bracketing ramps run again with the step
    halved and reltol ten times tighter. A skipped run prints NOT_RUN.
    """
    p = prefix

    def trial(ramp_vector, step=search.step):
        return chain_trial(half, ramp_vector, step, search.period, search.clock, search.loads)

    control = ["", f"* {title}", "setplot const",
               f"let good = {_n(search.shortest)}",
               f"let fail = {_n(search.longest)}"]
    results = []
    for number, which in enumerate(("good", "fail")):
        names = [f"{p}chain_ramp_{number}", f"{p}chain_errors_{number}"]
        control += ["", f"* chain run {number}, the {'shortest' if number == 0 else 'longest'} ramp",
                    "setplot const"]
        control += trial(which)
        control += [f"let end_errors_{number} = errors"] + _recorded(names, [which, "errors"])
        results += names
    control += ["let searching = (end_errors_0 eq 0) * (end_errors_1 gt 0)",
                "let longest_shifts = (end_errors_0 eq 0) * (end_errors_1 eq 0)"]

    middle = "sqrt(good * fail)" if search.geometric else "(good + fail) / 2"
    for number in range(2, search.runs):
        names = [f"{p}chain_ramp_{number}", f"{p}chain_errors_{number}"]
        step = [f"let middle = {middle}"] + trial("middle")
        step += ["let step_ramp = middle", "let step_errors = errors",
                 "if errors eq 0", "  let good = middle", "else", "  let fail = middle", "end"]
        control += ["", f"* chain run {number}", "setplot const", "let step_ramp = 0",
                    f"let step_errors = {NOT_RUN}", "if searching"] + _indented(step) + ["end"]
        control += _recorded(names, ["step_ramp", "step_errors"])
        results += names

    names = [f"{p}rerun_ramp_0", f"{p}rerun_errors_0", f"{p}rerun_ramp_1", f"{p}rerun_errors_1"]
    tighten, loosen = f"option reltol={_n(RERUN_RELTOL)}", f"option reltol={_n(RELTOL)}"
    bracket = [tighten]
    bracket += trial("good", search.rerun_step) + ["let rerun_good = errors"]
    bracket += trial("fail", search.rerun_step) + ["let rerun_fail = errors"]
    bracket += [loosen, "let rerun_good_ramp = good", "let rerun_fail_ramp = fail"]
    longest = trial("fail", search.rerun_step) + ["let rerun_good = errors", "let rerun_good_ramp = fail"]
    if search.top_reltol:
        longest = [tighten] + longest + [loosen]
    control += ["", "* reruns on a finer integrator", "setplot const",
                "let rerun_good_ramp = 0", f"let rerun_good = {NOT_RUN}",
                "let rerun_fail_ramp = 0", f"let rerun_fail = {NOT_RUN}",
                "if searching"] + _indented(bracket) + ["end",
                "setplot const",
                "if longest_shifts"] + _indented(longest) + ["end", "setplot const"]
    control += _recorded(names, ["rerun_good_ramp", "rerun_good", "rerun_fail_ramp", "rerun_fail"])
    results += names
    return control, results


def bisection_block(corner, prefix=""):
    """max_transition's chain bisection at one corner."""
    return search_block(CHAIN_SEARCH, _n(corner.vdd / 2), f"chain bisection at {corner.name}", prefix)


def check_names(loads, prefix=""):
    return [f"{prefix}check_errors_{index}" for index in range(len(loads))]


def load_checks(corner, loads):
    """The chain at check_ramp with each load in turn, each count into check_errors_N."""
    control = []
    for index, load in enumerate(loads):
        control += [f"* {load * 1e12:g} pF on each Q"]
        control += chain_trial(_n(corner.vdd / 2), "check_ramp", loads=(load,))
        control += [f"let check_errors_{index} = errors"]
    return control


def check_block(corner, ramp, prefix=""):
    """The chain at one ramp with each of CHAIN_LOADS, for the test of max_transition."""
    names = check_names(CHAIN_LOADS, prefix)
    control = ["", f"* chain at {ramp * 1e9:.4g} ns ramps at {corner.name}", "setplot const",
               f"let check_ramp = {_n(ramp)}"]
    control += load_checks(corner, CHAIN_LOADS)
    control += _recorded(names, check_names(CHAIN_LOADS))
    return control, names


def found_check_block(corner, prefix=""):
    """The nominal chain at max_transition / 0.6, run in the bisection's deck after its search.

    It runs once with each of CHECK_LOADS. The ramp comes from the longest
    good ramp as read_bisection takes it, read from the vectors that
    search_block leaves: searching, good, fail, longest_shifts and
    rerun_good. Where the search found none, the chain does not run and
    each count is NOT_RUN. The ramp is printed, so that the characteriser
    can hold it to limit_ramp of the printed search.
    """
    counts = check_names(CHECK_LOADS)
    names = [f"{prefix}check_ramp"] + check_names(CHECK_LOADS, prefix)

    # The floor is max_transition's. The added 1e-6 ps keeps a product that
    # is a whole picosecond from falling a rounding error below it.
    control = ["", f"* chain at max_transition / 0.6 at {corner.name}", "setplot const",
               "let found_ramp = searching * good + longest_shifts * (rerun_good eq 0) * fail",
               f"let check_ramp = floor({_n(LIMIT_SHARE * RAMP_SHARE)} * found_ramp * 1e12 + 1e-6) "
               f"/ 1e12 / {_n(RAMP_SHARE)}",
               *(f"let {count} = {NOT_RUN}" for count in counts),
               "if found_ramp gt 0"]
    control += _indented(load_checks(corner, CHECK_LOADS))
    control += ["end", "setplot const"] + _recorded(names, ["check_ramp"] + counts)
    return control, names


@dataclasses.dataclass
class Bisection:
    ramps:    list
    errors:   list
    longest:  float     # longest ramp that shifted every bit, or None
    failing:  float     # the ramp one step past it, or None when the longest end passed
    reruns:   list = dataclasses.field(default_factory=list)    # [ramp, errors] on the finer integrator
    note:     str = ""  # what the reruns found, for the report

    @property
    def agrees(self):
        """Whether every rerun gave the count of the run it repeats."""
        first = dict(zip(self.ramps, self.errors))
        return all(first.get(ramp) == count for ramp, count in self.reruns)


def read_bisection(results, search=CHAIN_SEARCH):
    """The outcome of a search's printed runs, which must follow its rules."""
    count = search.runs
    runs = [(results[f"chain_ramp_{number}"], int(results[f"chain_errors_{number}"])) for number in range(count)]
    if any(errors < NOT_RUN for _, errors in runs) or any(errors == NOT_RUN for _, errors in runs[:2]):
        raise CharacteriseError("the bisection printed a count below zero for a run it made")
    runs = [(ramp, errors) for ramp, errors in runs if errors != NOT_RUN]
    ramps, errors = [ramp for ramp, _ in runs], [errors for _, errors in runs]
    reruns = [[results[f"rerun_ramp_{number}"], int(results[f"rerun_errors_{number}"])] for number in (0, 1)]
    reruns = [pair for pair in reruns if pair[1] != NOT_RUN]

    if errors[0] > 0:
        if any(value == 0 for value in errors[1:]):
            raise CharacteriseError(f"the chain fails at the shortest ramp, {ramps[0] * 1e9:.3g} ns, "
                                    "but shifts at a longer one, so its errors do not grow with the ramp")
        if reruns:
            raise CharacteriseError("the chain fails at the shortest ramp, yet the deck ran reruns")
        return Bisection(ramps, errors, None, ramps[0])

    if errors[1] == 0:
        if len(ramps) != 2 or [ramp for ramp, _ in reruns] != [ramps[1]]:
            raise CharacteriseError("the chain shifts at the longest ramp, so the deck must stop there "
                                    "and run that ramp once more")
        lost = reruns[0][1]
        if lost:
            found = Bisection(ramps, errors, None, None, reruns,
                              f"the chain shifts every bit at {ramps[1] * 1e9:.3g} ns but loses {lost} "
                              "with the step halved")
            return found
        return Bisection(ramps, errors, ramps[1], None, reruns,
                         f"shifts every bit at {ramps[1] * 1e9:.3g} ns with the step halved too")

    if len(ramps) != count:
        raise CharacteriseError(f"the bisection ran {len(ramps)} of its {count} runs")
    good = max(value for value, lost in zip(ramps, errors) if lost == 0)
    failing = min(value for value, lost in zip(ramps, errors) if lost > 0)
    if failing <= good:
        raise CharacteriseError(f"the chain fails at {failing * 1e9:.3g} ns but shifts at "
                                f"{good * 1e9:.3g} ns, so its errors do not grow with the ramp")
    if [ramp for ramp, _ in reruns] != [good, failing]:
        raise CharacteriseError("the reruns are not of the two ramps that bracket the limit")
    found = Bisection(ramps, errors, good, failing, reruns)
    (_, good_lost), (_, failing_lost) = reruns
    if found.agrees:
        found.note = (f"the finer integrator agrees: {good_lost} bits lost at {good * 1e9:.3f} ns "
                      f"and {failing_lost} at {failing * 1e9:.3f} ns")
    else:
        # Either count changed, so the limit lies somewhere in the bracket
        # and is taken from its lower ramp, as it is anyway.
        found.note = (f"the finer integrator disagrees: {good_lost} bits lost at {good * 1e9:.3f} ns "
                      f"(bisection {errors[ramps.index(good)]}) and {failing_lost} at {failing * 1e9:.3f} ns "
                      f"(bisection {errors[ramps.index(failing)]}), so the limit lies between the two "
                      "and is taken from the lower")
    return found


# ----------------------------------------------------------------------
# Tables of one corner
# ----------------------------------------------------------------------

def _grid(results, limit_slews, figure, edge):
    return [[results[f"s{slew}_l{load}_{edge}_{figure}"] for load in range(len(LOADS))]
            for slew in range(len(limit_slews))]


def leakage_states(results):
    """Power in each held state, by its Liberty condition."""
    states = {}
    for state in STATES:
        clock, data, stored = state
        name = state_name(state)
        read = results[f"{name}_q"]
        if (read > 0.5) != bool(stored):
            raise CharacteriseError(f"{name}: Q reads {read:.2f} of VPWR, so the state was not held")
        if results[name] <= 0:
            raise CharacteriseError(f"{name}: the cell draws {results[name]:g} W, so the state had not settled")
        condition = "&".join(("" if level else "!") + pin
                             for pin, level in (("CLK_N", clock), ("D", data), ("Q", stored)))
        states[condition] = results[name]
    return states


def tables(cell, corner, bisection, limit_slews, timing, setup, hold, leakage):
    """Every figure that the Liberty writer needs, in SI units."""
    vdd = corner.vdd
    for name, value in timing.items():
        if name.endswith("_delay") and value >= FAILED / 2:
            raise CharacteriseError(f"{corner.name}: Q never switches in {name.removesuffix('_delay')}")
    for item in constraint_items(limit_slews, "setup") + constraint_items(limit_slews, "hold"):
        found = setup if item.kind == "setup" else hold
        if found[f"{item.tag}_bracketed"] != 1:
            raise CharacteriseError(f"{corner.name}: {item.tag} is not bracketed: the cell fails with "
                                    "D far from the clock edge, or works at every offset of the search")

    states = leakage_states(leakage)
    mean_leakage = sum(states.values()) / len(states)
    gap = {index: ramp(slew) + SETTLE for index, slew in enumerate(limit_slews)}

    def internal(name, slew_index, load=0.0):
        return timing[name] - load * vdd ** 2 - mean_leakage * gap[slew_index]

    slew_range = range(len(limit_slews))
    output_energy = {
        "rise": [[internal(f"s{slew}_l{load}_rise_energy", slew, LOADS[load]) for load in range(len(LOADS))]
                 for slew in slew_range],
        "fall": [[internal(f"s{slew}_l{load}_fall_energy", slew) for load in range(len(LOADS))]
                 for slew in slew_range],
    }
    clock_energy = {edge: [internal(f"s{slew}_l0_clock_{edge}_energy", slew) for slew in slew_range]
                    for edge in ("rise", "fall")}
    data_energy = {edge: internal(f"s0_l0_data_{edge}_shut_energy", 0) for edge in ("rise", "fall")}

    # Charge over swing, in every window of the fastest run where the pin moves.
    def charge(pin, windows):
        values = [abs(timing[f"s0_l0_{window}_{pin}_charge"]) / vdd for window in windows]
        return sum(values) / len(values)

    capacitance = {
        "CLK_N": {"rise": charge("clock", ["clock_rise"]),
                  "fall": charge("clock", ["clock_fall", "fall", "rise"])},
        "D":     {"rise": charge("data", ["data_rise_open", "data_rise_shut"]),
                  "fall": charge("data", ["data_fall_open", "data_fall_shut"])},
    }

    # A row for each CLK_N slew, a column for each D slew.
    def constraint(found, kind, edge):
        return [[found[f"{kind}_s{index}_d{data_index}_{edge}_value"] for data_index in CONSTRAINT_AT]
                for index in CONSTRAINT_AT]

    return {
        "cell":             cell,
        "corner":           dataclasses.asdict(corner),
        "chain":            dataclasses.asdict(bisection),
        "chain_loads":      list(CHAIN_LOADS),
        "max_transition":   limit_slews[-1],
        "slews":            list(limit_slews),
        "loads":            list(LOADS),
        "constraint_slews": [limit_slews[index] for index in CONSTRAINT_AT],
        "delay":            {edge: _grid(timing, limit_slews, "delay", edge) for edge in ("rise", "fall")},
        "transition":       {edge: _grid(timing, limit_slews, "slew", edge) for edge in ("rise", "fall")},
        "output_energy":    output_energy,
        "clock_energy":     clock_energy,
        "data_energy":      data_energy,
        "capacitance":      capacitance,
        "setup":            {edge: constraint(setup, "setup", edge) for edge in ("rise", "fall")},
        "hold":             {edge: constraint(hold, "hold", edge) for edge in ("rise", "fall")},
        "leakage":          states,
    }


# ----------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------

def groups(corner_list):
    """Corners that share a process and a temperature, in their order.

    Such corners differ only in their supply, which the control block
    sets, so one deck serves them all and loads the models once.
    """
    found = {}
    for corner in corner_list:
        found.setdefault((corner.process, corner.temp), []).append(corner)
    return [tuple(group) for group in found.values()]


def supply(corner):
    value = _n(corner.vdd)
    return ["", f"* supply of {corner.name}", f"alter vpwr dc = {value}",
            f"alter @eclock[gain] = {value}", f"alter @edata[gain] = {value}"]


def prefix(index):
    return f"c{index}_"


def split(results, index):
    """The results of one corner of a group's deck, without its prefix."""
    head = prefix(index)
    return {name[len(head):]: value for name, value in results.items() if name.startswith(head)}


def group_job(kind, netlist, cell, blocks, circuit, sample=0):
    """One deck over corners of one process and temperature, each block after its supply."""
    corners = [corner for corner, _ in blocks]
    if len({(corner.process, corner.temp) for corner in corners}) != 1:
        raise CharacteriseError(f"{kind} deck of {cell}: corners {[corner.name for corner in corners]} "
                                "do not share one process and temperature")
    control, results = list(CONTROL_HEAD), []
    for corner, (lines, names) in blocks:
        control += supply(corner) + lines
        results += names
    name = f"{cell}_{kind}_{'_'.join(corner.name for corner in corners)}"
    if kind == "check":
        name += f"_sample{sample}"
    return harness.Job(name, str(netlist), corners[0], sample, circuit, "\n".join(control), tuple(results))


def bisection_job(netlist, cell, group):
    """Each corner's chain bisection, then the nominal chain at its max_transition."""
    blocks = []
    for index, corner in enumerate(group):
        search, found = bisection_block(corner, prefix(index)), found_check_block(corner, prefix(index))
        blocks.append((corner, (search[0] + found[0], search[1] + found[1])))
    return group_job("chain", netlist, cell, blocks, chain_circuit(cell))


def tables_job(netlist, cell, entries):
    """Timing, setup, hold and leakage of each (corner, slew axis) entry; leakage last."""
    blocks = []
    for index, (corner, limit_slews) in enumerate(entries):
        lines, names = [], []
        for part in (timing_block(corner, limit_slews, prefix(index)),
                     constraint_block(corner, limit_slews, "setup", prefix(index)),
                     constraint_block(corner, limit_slews, "hold", prefix(index)),
                     leakage_block(corner, prefix(index))):
            lines += part[0]
            names += part[1]
        blocks.append((corner, (lines, names)))
    return group_job("tables", netlist, cell, blocks, CELL_CIRCUIT.format(cell=cell))


def limit_ramp(bisection):
    """The full ramp of max_transition, at which the chain must shift."""
    return max_transition(bisection.longest) / RAMP_SHARE


def read_checks(results, loads):
    """The count of each load's check run, in the order of loads."""
    return [int(results[name]) for name in check_names(loads)]


def read_found_check(results, bisection):
    """The bits that the nominal chain lost at max_transition / 0.6 with each of CHECK_LOADS.

    None where the search found no limit.
    """
    errors, checked = read_checks(results, CHECK_LOADS), results["check_ramp"]
    if bisection.longest is None:
        if any(count != NOT_RUN for count in errors):
            raise CharacteriseError("the bisection deck ran the chain at a limit that its search did not find")
        return None
    if any(count < 0 for count in errors):
        raise CharacteriseError("the bisection deck did not run the chain at the limit that its search found")
    expected = limit_ramp(bisection)
    if not math.isclose(checked, expected, rel_tol=1e-9):
        raise CharacteriseError(f"the bisection deck ran the chain at {checked * 1e9:.6f} ns ramps, "
                                f"not at max_transition / 0.6, {expected * 1e9:.6f} ns")
    return errors


def check_jobs(netlist, cell, entries):
    """The chain at max_transition / 0.6 for each (corner, bisection) entry of one group, per mismatch sample.

    The samples are taken at the typical corners alone. The nominal run
    is part of the bisection's deck.
    """
    if not entries or entries[0][0].process != "tt":
        return []
    blocks = [(corner, check_block(corner, limit_ramp(found), prefix(index)))
              for index, (corner, found) in enumerate(entries)]
    return [group_job("check", netlist, cell, blocks, chain_circuit(cell), sample)
            for sample in range(1, SAMPLES + 1)]


def cost_lines(costs, stages):
    """CPU seconds of each deck that ran, then their sums by cell and stage.

    stages gives each deck's (cell, stage) by name, and costs the CPU
    seconds of those that ran; a deck missing from costs came from the cache.
    """
    lines, sums = [], {}
    for name, (cell, stage) in stages.items():
        seconds, ran, cached = sums.get((cell, stage), (0.0, 0, 0))
        if name in costs:
            lines.append(f"CPU {costs[name]:8.1f} s  {name}")
            sums[(cell, stage)] = (seconds + costs[name], ran + 1, cached)
        else:
            lines.append(f"CPU      0.0 s  {name}, from the cache")
            sums[(cell, stage)] = (seconds, ran, cached + 1)
    for cell in dict.fromkeys(cell for cell, _ in stages.values()):
        total = 0.0
        for (owner, stage), (seconds, ran, cached) in sums.items():
            if owner == cell:
                total += seconds
                lines.append(f"CPU {seconds:8.1f} s  {cell} {stage}, {ran} decks run, {cached} from the cache")
        lines.append(f"CPU {total:8.1f} s  {cell} in all")
    return lines


@dataclasses.dataclass
class Outcome:
    corner:    harness.Corner
    tables:    dict         # None where no Liberty is written
    reason:    str          # why not


def characterise(slices, corner_list, workers, out=harness.OUT, log=print):
    """Chain bisection first, since it sets the slew axes, then every table.

    slices is a list of (cell, netlist); the answer gives each cell its
    outcomes in the order of corner_list.
    """
    corner_groups = groups(corner_list)
    costs, stages = {}, {}
    started = time.monotonic()
    jobs = {(cell, group): bisection_job(netlist, cell, group) for cell, netlist in slices for group in corner_groups}
    stages.update({job.name: (cell, "bisection") for (cell, _), job in jobs.items()})
    chain = harness.run(list(jobs.values()), workers, out, costs=costs)
    log(f"chain bisection: {time.monotonic() - started:.0f} s")

    bisections, nominal, outcomes = {}, {}, {}
    for (cell, group), job in jobs.items():
        for index, corner in enumerate(group):
            found = read_bisection(split(chain[job.name], index))
            bisections[(cell, corner.name)] = found
            nominal[(cell, corner.name)] = read_found_check(split(chain[job.name], index), found)
            tried = ", ".join(f"{value * 1e9:.3g} ns: {count}" for value, count in zip(found.ramps, found.errors))
            if found.longest is None:
                reason = found.note or f"the chain loses bits at every ramp tried ({tried})"
                outcomes[(cell, corner.name)] = Outcome(corner, None, reason)
                continue
            log(f"{cell} {corner.name}: longest good ramp {found.longest * 1e9:.3f} ns "
                f"(wrong bits by ramp {tried}); {found.note}")

    table_jobs, check_sets = {}, {}
    for cell, netlist in slices:
        for group in corner_groups:
            kept = [corner for corner in group if (cell, corner.name) not in outcomes]
            if not kept:
                continue
            entries = [(corner, slews(max_transition(bisections[(cell, corner.name)].longest))) for corner in kept]
            table_jobs[(cell, kept[0].name)] = (kept, tables_job(netlist, cell, entries))
            check_sets[(cell, kept[0].name)] = check_jobs(netlist, cell,
                                                          [(corner, bisections[(cell, corner.name)]) for corner in kept])
    later = [job for _, job in table_jobs.values()] + [job for jobs in check_sets.values() for job in jobs]
    stages.update({job.name: (key[0], "tables") for key, (_, job) in table_jobs.items()})
    stages.update({job.name: (key[0], "checks") for key, jobs in check_sets.items() for job in jobs})

    started = time.monotonic()
    results = harness.run(later, workers, out, costs=costs)
    log(f"tables and max_transition checks: {time.monotonic() - started:.0f} s")
    for line in cost_lines(costs, stages):
        log(line)

    for key, (kept, job) in table_jobs.items():
        cell = key[0]
        for index, corner in enumerate(kept):
            found = bisections[(cell, corner.name)]
            figures = split(results[job.name], index)
            limit_slews = slews(max_transition(found.longest))
            tables_found = tables(cell, corner, found, limit_slews, figures, figures, figures, figures)
            tables_found["checks"] = {"sample0": nominal[(cell, corner.name)]}
            tables_found["checks"].update({f"sample{check.sample}": read_checks(split(results[check.name], index),
                                                                                CHAIN_LOADS)
                                           for check in check_sets[key]})
            tables_found["check_loads"] = {sample: list(CHECK_LOADS if sample == "sample0" else CHAIN_LOADS)
                                           for sample in tables_found["checks"]}
            tables_found["check_ramps"] = [limit_ramp(found)]
            outcomes[(cell, corner.name)] = Outcome(corner, tables_found, "")
    return {cell: [outcomes[(cell, corner.name)] for corner in corner_list] for cell, _ in slices}


# ----------------------------------------------------------------------
# Datasheet tables
# ----------------------------------------------------------------------

def figure_rows(found):
    """(figure, value, unit) rows of one corner's datasheet table."""
    load = LOADS.index(ELECTRODE)
    chain = found["chain"]
    leakage = list(found["leakage"].values())
    tried = ", ".join(f"{value * 1e9:.2f}" for value, count in zip(chain["ramps"], chain["errors"])
                      if count == 0)
    past = f"{chain['failing'] * 1e9:.2f}" if chain["failing"] else "none, the longest ramp shifts"
    reruns = "; ".join(f"{ramp * 1e9:.2f} ns: {count}" for ramp, count in chain["reruns"])
    loads = " and ".join(f"{load * 1e12:g}" for load in found["chain_loads"])
    return [
        ("Clock-to-Q, Q rising, 0.1 pF, 0.1 ns CLK_N slew",  f"{found['delay']['rise'][0][load] * 1e9:.3f}", "ns"),
        ("Clock-to-Q, Q falling, 0.1 pF, 0.1 ns CLK_N slew", f"{found['delay']['fall'][0][load] * 1e9:.3f}", "ns"),
        ("Q slew, rising, 0.1 pF, 0.1 ns CLK_N slew",        f"{found['transition']['rise'][0][load] * 1e9:.3f}", "ns"),
        ("Q slew, falling, 0.1 pF, 0.1 ns CLK_N slew",       f"{found['transition']['fall'][0][load] * 1e9:.3f}", "ns"),
        ("Setup, D rising / falling, 0.1 ns CLK_N and D slews",
         f"{found['setup']['rise'][0][0] * 1e9:.3f} / {found['setup']['fall'][0][0] * 1e9:.3f}", "ns"),
        ("Hold, D rising / falling, 0.1 ns CLK_N and D slews",
         f"{found['hold']['rise'][0][0] * 1e9:.3f} / {found['hold']['fall'][0][0] * 1e9:.3f}", "ns"),
        ("Pin capacitance of D, rising / falling",
         f"{found['capacitance']['D']['rise'] * 1e15:.2f} / {found['capacitance']['D']['fall'] * 1e15:.2f}", "fF"),
        ("Pin capacitance of CLK_N, rising / falling",
         f"{found['capacitance']['CLK_N']['rise'] * 1e15:.2f} / "
         f"{found['capacitance']['CLK_N']['fall'] * 1e15:.2f}", "fF"),
        ("Internal energy of a Q rise / fall, 0.1 pF, 0.1 ns CLK_N slew",
         f"{found['output_energy']['rise'][0][load] * 1e15:.1f} / "
         f"{found['output_energy']['fall'][0][load] * 1e15:.1f}", "fJ"),
        ("Internal energy of a CLK_N rise / fall with Q held, 0.1 ns slew",
         f"{found['clock_energy']['rise'][0] * 1e15:.1f} / {found['clock_energy']['fall'][0] * 1e15:.1f}", "fJ"),
        ("Leakage, least / mean / greatest of 8 states",
         f"{min(leakage) * 1e12:.1f} / {sum(leakage) / len(leakage) * 1e12:.1f} / {max(leakage) * 1e12:.1f}", "pW"),
        (f"Longest good 0 to 100% CLK_N ramp of the chain, {loads} pF on each Q",
         f"{chain['longest'] * 1e9:.2f}", "ns"),
        ("Ramp one bisection step past it",                  past, "ns"),
        ("Bits lost on the finer integrator, by ramp",        reruns, ""),
        ("Ramps tried that shifted every bit",               tried, "ns"),
        ("max_transition on CLK_N, 0.45 of the ramp",        f"{found['max_transition'] * 1e9:.3f}", "ns"),
    ]


def comparison_rows(outcomes, areas):
    """(figure, corner, value per cell) rows that set the cells side by side at each corner."""
    load = LOADS.index(ELECTRODE)
    cells = list(outcomes)

    def pair(first, second, scale, digits):
        return f"{first * scale:.{digits}f} / {second * scale:.{digits}f}"

    figures = [
        ("Clock-to-Q at 0.1 pF, Q rising / falling (ns)",
         lambda found: pair(found["delay"]["rise"][0][load], found["delay"]["fall"][0][load], 1e9, 3)),
        ("Setup, the greater of D rising and falling (ns)",
         lambda found: f"{max(found['setup']['rise'][0][0], found['setup']['fall'][0][0]) * 1e9:.3f}"),
        ("Hold, the greater of D rising and falling (ns)",
         lambda found: f"{max(found['hold']['rise'][0][0], found['hold']['fall'][0][0]) * 1e9:.3f}"),
        ("Pin capacitance of D, rising / falling (fF)",
         lambda found: pair(found["capacitance"]["D"]["rise"], found["capacitance"]["D"]["fall"], 1e15, 2)),
        ("Pin capacitance of CLK_N, rising / falling (fF)",
         lambda found: pair(found["capacitance"]["CLK_N"]["rise"], found["capacitance"]["CLK_N"]["fall"], 1e15, 2)),
        ("max_transition on CLK_N (ns)",
         lambda found: f"{found['max_transition'] * 1e9:.3f}"),
        ("Internal energy of a Q rise / fall at 0.1 pF (fJ)",
         lambda found: pair(found["output_energy"]["rise"][0][load], found["output_energy"]["fall"][0][load], 1e15, 1)),
    ]
    rows = [("Area (um2)", "every corner", [f"{areas[cell]:.2f}" for cell in cells])]
    for index, outcome in enumerate(outcomes[cells[0]]):
        for figure, value in figures:
            rows.append((figure, outcome.corner.name,
                         [value(outcomes[cell][index].tables) if outcomes[cell][index].tables else "no Liberty"
                          for cell in cells]))
    return rows


def rst(outcomes, command, areas=None):
    """Datasheet tables of every cell at every corner, corner by corner, after their comparison."""
    lines = [f".. Written by {command} from the reports under build/characterise;",
             ".. change the characteriser or rerun make liberty, not this file.", ""]
    corner_names = [outcome.corner.name for outcome in next(iter(outcomes.values()))]
    if areas and len(outcomes) > 1:
        lines += ["Comparison", "^" * len("Comparison"), "",
                  "The table sets the cells side by side at each corner, at the 0.1 ns CLK_N slew.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Figure", "     - Corner"] + [f"     - {cell}" for cell in outcomes]
        for figure, corner, values in comparison_rows(outcomes, areas):
            lines += [f"   * - {figure}", f"     - {corner}"] + [f"     - {value}" for value in values]
        lines.append("")
    for index, title in enumerate(corner_names):
        lines += [title, "^" * len(title), ""]
        for cell, found in outcomes.items():
            outcome = found[index]
            if outcome.tables is None:
                lines += [f"No Liberty of {cell} is written at this corner, because {outcome.reason}.", ""]
                continue
            lines += [f"The table gives the figures of {cell} at this corner.", "",
                      ".. list-table::", "   :header-rows: 1", "",
                      "   * - Figure", "     - Value", "     - Unit"]
            for figure, value, unit in figure_rows(outcome.tables):
                lines += [f"   * - {figure}", f"     - {value}", f"     - {unit}"]
            lines.append("")
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def write_outputs(outcomes, areas, lib_folder, report_folder, command):
    """Liberty per corner with every cell characterised there, and a JSON report per cell and corner.

    Both folders are emptied first.
    """
    from sweepflop import liberty

    for folder in (lib_folder, report_folder):
        shutil.rmtree(folder, ignore_errors=True)
        Path(folder).mkdir(parents=True)
    by_corner = {}
    for cell, found in outcomes.items():
        (Path(report_folder) / cell).mkdir()
        for outcome in found:
            report = {"cell": cell, "corner": dataclasses.asdict(outcome.corner), "reason": outcome.reason,
                      "tables": outcome.tables}
            (Path(report_folder) / cell / f"{outcome.corner.name}.json").write_text(json.dumps(report, indent=1))
            by_corner.setdefault(outcome.corner.name, [])
            if outcome.tables is not None:
                by_corner[outcome.corner.name].append((outcome.tables, areas[cell]))
    for corner, cells in by_corner.items():
        if cells:
            text = liberty.library(cells, command)
            (Path(lib_folder) / liberty.file_name(corner)).write_text(text)


def summary(cell, outcome):
    if outcome.tables is None:
        return f"{cell} {outcome.corner.name:<14} no Liberty: {outcome.reason}"
    found = outcome.tables
    load = LOADS.index(ELECTRODE)
    return (f"{cell} {outcome.corner.name:<14} max_transition {found['max_transition'] * 1e9:6.3f} ns "
            f"(ramp {found['chain']['longest'] * 1e9:6.3f} ns), "
            f"clock-to-Q at 0.1 pF rise {found['delay']['rise'][0][load] * 1e9:.3f} ns "
            f"fall {found['delay']['fall'][0][load] * 1e9:.3f} ns, "
            f"setup {max(found['setup']['rise'][0][0], found['setup']['fall'][0][0]) * 1e9:.3f} ns, "
            f"hold {max(found['hold']['rise'][0][0], found['hold']['fall'][0][0]) * 1e9:.3f} ns")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.characterise",
                                     description="Liberty of slices at a set of corners.")
    parser.add_argument("--slice", nargs=3, action="append", required=True, metavar=("CELL", "NETLIST", "LEF"),
                        help="a cell, the netlist that signoff extract wrote of it, and its LEF for the area")
    parser.add_argument("--corners", default="ci", choices=("ci", "other"))
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--lib", required=True, help="folder for the Liberty files, emptied first")
    parser.add_argument("--report", required=True, help="folder for the JSON reports, emptied first")
    parser.add_argument("--out", default=str(harness.OUT), help="harness run and cache folder")
    parser.add_argument("--rst", help="datasheet tables of every corner, for doc/")
    args = parser.parse_args(argv)

    from sweepflop import liberty, views

    try:
        cells = [cell for cell, _, _ in args.slice]
        if len(set(cells)) != len(cells):
            raise CharacteriseError(f"a cell is given twice in {cells}")
        areas = {}
        for cell, netlist, lef in args.slice:
            if not Path(netlist).is_file():
                raise CharacteriseError(f"no netlist at {netlist}")
            width, height = views.lef_size(Path(lef).read_text(), cell)
            areas[cell] = width * height
        outcomes = characterise([(cell, netlist) for cell, netlist, _ in args.slice],
                                corners(args.corners), args.jobs, args.out)
    except (CharacteriseError, harness.JobError, views.ViewError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    command = "python3 -m sweepflop.characterise --corners " + args.corners
    try:
        write_outputs(outcomes, areas, args.lib, args.report, command)
    except liberty.LibertyError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    if args.rst:
        Path(args.rst).write_text(rst(outcomes, command, areas))
    for cell, found in outcomes.items():
        for outcome in found:
            print(summary(cell, outcome))
    return 0


if __name__ == "__main__":
    sys.exit(main())
