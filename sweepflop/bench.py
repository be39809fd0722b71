# ======================================================================
# bench.py  slice bench decks and their measurement
# ======================================================================

import argparse
import dataclasses
import os
import re
import subprocess
import sys

from sweepflop import harness, measure

# ----------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Circuit:
    letter:  str
    cell:    str
    about:   str
    storage: tuple      # (net, stage, follows): the net is high when its stage holds a 1 and follows is True


STAGE_NETS_I = (("ma", "master", True), ("mb", "master", True), ("m", "master", False),
                ("sa", "slave", False), ("sb", "slave", False))

CIRCUITS = {
    "r":  Circuit("r", "sweep5v_flop_r", "circuit R",
                  (("ma", "master", True), ("m", "master", False), ("mf", "master", True),
                   ("sa", "slave", False), ("sf", "slave", False))),
    "i":  Circuit("i", "sweep5v_flop_i", "circuit I", STAGE_NETS_I),
    "ii": Circuit("ii", "sweep5v_flop_ii", "circuit II", STAGE_NETS_I),
}

# ----------------------------------------------------------------------
# Bench conditions
# ----------------------------------------------------------------------

PERIOD      = 100e-9                # 10 MHz
FAST_EDGE   = 2e-9
SLOW_EDGE   = 25e-9
DATA_EDGE   = 1e-9
LOAD        = 0.1e-12
SLICES      = 3
BITS        = (0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0)
CHAIN_SPAN  = 18.5                  # periods in one chain run
CHAIN_STOP  = CHAIN_SPAN * PERIOD
CHAIN_STEP  = 500e-12               # largest time step; ngspice refines it at each edge

LEVEL_HOLD  = 25e-9                 # flat clock time beside each 25 ns edge, so the period is 100 ns
LEVEL_STEP  = 100e-12
RAMP_HOLD   = 200e-9                # flat clock time beside each quasi-static ramp
RAMPS       = (2.5e-6, 25e-6, 250e-6, 2.5e-3)
RAMP_POINTS = 1000                  # least points per ramp

# The levels of one quasi-static ramp, read whether or not the sequence
# has settled, give a second agreement figure. Where the levels never
# settle, the agreement row only shows its failing value, and this one
# still tells how far the 25 ns levels lie from the slow ones.
AGREEMENT_RAMP = 250e-6

KICK_CHARGE   = 10e-15
KICK_FLAT     = 80e-12
KICK_SLOPE    = 10e-12              # the kick lasts 0.1 ns in all
OPPOSE        = 10e-9
OPPOSE_START  = 500e-9
OPPOSE_SETTLE = 5e-6
KICK_SPACING  = 50e-9
QUIET         = (400e-9, 500e-9)
STATIC_LIMIT  = 0.1e-6              # supply current per slice in a held state
HOLD_STEP     = 5e-9

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------
# Every clock and data waveform is a list of (time, share of VPWR)
# points, scaled to the corner's supply by the deck's E sources.

def chain_clock(edge, period=PERIOD):
    """Falling edge n centred on n periods, rising edges half a period later."""
    stop = CHAIN_SPAN * period
    points = [(0.0, 1.0)]
    for number in range(1, int(CHAIN_SPAN) + 1):
        fall = number * period
        rise = fall + period / 2
        points += [(fall - edge / 2, 1.0), (fall + edge / 2, 0.0),
                   (rise - edge / 2, 0.0), (rise + edge / 2, 1.0)]
    return [point for point in points if point[0] <= stop]


def chain_data(period=PERIOD):
    """Bit n is set a quarter period after falling edge n - 1 and captured by edge n."""
    points = [(0.0, float(BITS[0]))]
    level = BITS[0]
    for number, bit in enumerate(BITS[1:] + (0,), start=2):
        if bit == level:
            continue
        change = (number - 1) * period + period / 4
        points += [(change, float(level)), (change + DATA_EDGE, float(bit))]
        level = bit
    return points


@dataclasses.dataclass(frozen=True)
class Windows:
    master: tuple       # (start, stop) for D rising, then for D falling
    slave:  tuple


def level_timing(ramp, hold):
    """Clock, data and the D-rising and D-falling windows of a level run.

    The clock starts high with D low, so the first falling edge presets
    both stages to 0. D rises in the next low phase and falls in the
    low phase after that, and each change is followed by a rising and
    a falling ramp.
    """
    clock = [(0.0, 1.0)]
    time = hold
    for _ in range(2):
        clock += [(time, 1.0), (time + ramp, 0.0), (time + ramp + hold, 0.0), (time + 2 * ramp + hold, 1.0)]
        time += 2 * (ramp + hold)
    clock += [(time, 1.0), (time + ramp, 0.0)]
    stop = time + ramp + hold

    rise_at = hold + ramp + hold / 2
    fall_at = rise_at + 2 * (ramp + hold)
    data = [(0.0, 0.0), (rise_at, 0.0), (rise_at + DATA_EDGE, 1.0),
            (fall_at, 1.0), (fall_at + DATA_EDGE, 0.0)]

    # The slave's first window runs on to the rising ramp after D falls,
    # because a slow slave may cross after D has already moved, and it
    # can't take the falling D before that ramp opens the master.
    opens = fall_at + hold / 2
    windows = Windows(master=((rise_at, fall_at), (fall_at, stop)),
                      slave=((rise_at, opens), (opens, stop)))
    return clock, data, windows, stop


@dataclasses.dataclass
class HoldCase:
    name:   str
    stored: int         # the value that the slice holds
    parked: int         # the level at which CLK_N is parked


HOLD_CASES = [HoldCase(f"hold_{stored}{'high' if parked else 'low'}", stored, parked)
              for stored in (0, 1) for parked in (0, 1)]


def hold_timing(case, nets):
    """Clock, data, opposing currents, kicks and check times of one retention case.

    Two clock cycles write the stored value, CLK_N is parked, and D then
    moves to the other value so that the open stage carries the
    opposite data.
    """
    clock = [(0.0, 1.0), (50e-9, 1.0), (52e-9, 0.0), (100e-9, 0.0), (102e-9, 1.0),
             (150e-9, 1.0), (152e-9, 0.0)]
    if case.parked:
        clock += [(200e-9, 0.0), (202e-9, 1.0)]
    data = [(0.0, float(case.stored)), (250e-9, float(case.stored)), (250e-9 + DATA_EDGE, float(1 - case.stored))]

    levels = {}
    for net, stage, follows in nets:
        value = case.stored if stage == "slave" or not case.parked else 1 - case.stored
        levels[net] = bool(value) == follows
    levels["q1"] = bool(case.stored)

    opposing = {}
    kicks = {}
    current = KICK_CHARGE / (KICK_FLAT + KICK_SLOPE)
    first_check = OPPOSE_START + OPPOSE_SETTLE
    checks = [first_check]
    for number, net in enumerate(levels):
        sign = 1.0 if levels[net] else -1.0
        opposing[net] = [(0.0, 0.0), (OPPOSE_START, 0.0), (OPPOSE_START + 1e-9, sign * OPPOSE)]
        start = first_check + number * KICK_SPACING + 5e-9
        kicks[net] = [(0.0, 0.0), (start, 0.0), (start + KICK_SLOPE, sign * current),
                      (start + KICK_SLOPE + KICK_FLAT, sign * current),
                      (start + 2 * KICK_SLOPE + KICK_FLAT, 0.0)]
        checks.append(first_check + (number + 1) * KICK_SPACING)
    stop = checks[-1] + 5e-9
    return clock, data, levels, opposing, kicks, checks, stop


def node(net):
    return "q1" if net == "q1" else f"x1.{net}"


def column_name(net):
    return f"v({node(net)})"


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def _number(value):
    return f"{value:.12g}"


def _vector(points):
    return " ".join(f"{_number(time)} {_number(value)}" for time, value in points)


def _alter(source, points):
    return f"alter @{source}[pwl] = [ {_vector(points)} ]"


def chain_lines(cell, load=LOAD):
    """The chain's slices, each Q to the next D, then a load on each Q."""
    lines = []
    for number in range(1, SLICES + 1):
        data = "d" if number == 1 else f"q{number - 1}"
        lines.append(f"X{number}          {data:<11} clk_n  q{number}  vpwr  vgnd  {cell}")
    for number in range(1, SLICES + 1):
        lines.append(f"C{number}          q{number}          0      {_number(load)}")
    return lines


def load_lines(load):
    """Control lines that set the load on each Q of the chain."""
    return [f"alter c{number} = {_number(load)}" for number in range(1, SLICES + 1)]


# Supplies and unit sources of a bench deck, which the energy decks share.
SOURCES = (
    "* " + "-" * 70,
    "* Supplies and sources",
    "* " + "-" * 70,
    "* The clock and data sources run from 0 to 1 and are scaled to the",
    "* corner's supply, so that each run below only replaces their points.",
    "VPWR        vpwr        0  {vdd}",
    "VGND        vgnd        0  0",
    "Vclock      clock_unit  0  PWL(0 0)",
    "Vdata       data_unit   0  PWL(0 0)",
    "Eclock      clk_n       0  clock_unit 0 {vdd}",
    "Edata       d           0  data_unit  0 {vdd}",
)


# Files that signoff writes into a command bench's run folder: the
# corner's models and parameters, and the cells.
RUN_FILES = ("header.spice", "cells.spice")

# The integrator of every run, set again for the one-slice circuit,
# since an option holds for the circuit that was current when it was set.
OPTIONS = ("option numdgt=15", "option method=gear reltol=1e-4 trtol=1")


def one_slice(circuit):
    """The circuit of the quasi-static ramps, as circbyline lines: slice 1 alone, with its load."""
    lines = [f"slice_{circuit.letter} one slice", *(f".include {name}" for name in RUN_FILES)]
    lines += [line for line in SOURCES if not line.startswith("*")]
    lines += [f"X1          d           clk_n  q1  vpwr  vgnd  {circuit.cell}",
              f"C1          q1          0      {_number(LOAD)}", ".end"]
    return [f"circbyline {line}" for line in lines]


def deck(circuit):
    nets = [net for net, _, _ in circuit.storage] + ["q1"]
    probes = " ".join(column_name(net) for net in nets)
    lines = [
        f"slice_{circuit.letter}: three-slice chain, one slice, switching levels and retention of {circuit.about}",
        "* " + "=" * 70,
        f"* slice_{circuit.letter}.sp  chain, levels and retention of {circuit.about}",
        "* " + "=" * 70,
        "",
        "* Written by python3 -m sweepflop.bench; change the generator, not this file.",
        "",
        "* python3 -m sweepflop.bench run puts the includes of header.spice and",
        "* cells.spice, which signoff writes into the run folder, below the title.",
        "",
        *SOURCES,
        "",
        "* " + "-" * 70,
        "* Three-slice chain",
        "* " + "-" * 70,
        *chain_lines(circuit.cell),
    ]

    lines += [
        "",
        "* " + "-" * 70,
        "* Retention sources on slice 1",
        "* " + "-" * 70,
        "* Each stored net gets an opposing current and a charge kick, both",
        "* zero until a retention run gives them their points.",
    ]
    for net in nets:
        lines.append(f"{'Ioppose_' + net:<12}{node(net):<12}0  PWL(0 0)")
        lines.append(f"{'Ikick_' + net:<12}{node(net):<12}0  PWL(0 0)")

    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        OPTIONS[0],
        "",
        "* Gear integration with tight error control in every run. The",
        "* trapezoidal rule rings after a latch flips and on the supply current",
        "* of a held slice, and looser Gear steps jump a latch between states",
        "* within one step of a slow ramp. Either would cross mid-supply twice.",
        OPTIONS[1],
        "",
        "* Every run starts from its sources' first values without an operating",
        "* point, which on a latch would land on either state, and its preset",
        "* phase then writes the state.",
    ]

    # chain runs
    for name, edge in (("chain_2ns", FAST_EDGE), ("chain_25ns", SLOW_EDGE)):
        lines += [
            "",
            f"* {name.replace('_', ' at ').replace('ns', ' ns edges')}",
            _alter("vclock", chain_clock(edge)),
            _alter("vdata", chain_data()),
            f"tran {_number(CHAIN_STEP)} {_number(CHAIN_STOP)} 0 {_number(CHAIN_STEP)} uic",
            f"wrdata {name}.txt v(vpwr) v(clk_n) v(d) v(q1) v(q2) v(q3)",
        ]

    lines += level_run("levels_25ns", SLOW_EDGE, LEVEL_HOLD)

    # retention runs
    for case in HOLD_CASES:
        clock, data, _, opposing, kicks, _, stop = hold_timing(case, circuit.storage)
        lines += ["", f"* retention, {case.stored} stored, CLK_N parked {'high' if case.parked else 'low'}",
                  _alter("vclock", clock), _alter("vdata", data)]
        for net in nets:
            lines.append(_alter(f"ioppose_{net}", opposing[net]))
            lines.append(_alter(f"ikick_{net}", kicks[net]))
        lines += [
            f"tran 1n {_number(stop)} 0 {_number(HOLD_STEP)} uic",
            f"wrdata {case.name}.txt v(vpwr) v(clk_n) i(vpwr) {probes}",
        ]

    # quasi-static runs
    lines += [
        "",
        "* " + "-" * 70,
        "* One slice for the quasi-static ramps",
        "* " + "-" * 70,
        "* The ramps run on slice 1 alone, with its 0.1 pF load and without the",
        "* next slice's input, at a third of the chain's cost. Its circuit loads",
        "* the same header, whose seed gives slice 1 the same mismatch here as",
        "* in the chain, since that slice's devices are drawn first.",
        *one_slice(circuit),
        *OPTIONS,
    ]
    for ramp in RAMPS:
        lines += level_run(f"levels_{ramp_name(ramp)}", ramp, RAMP_HOLD)

    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def level_run(name, ramp, hold):
    clock, data, _, stop = level_timing(ramp, hold)
    step = LEVEL_STEP if ramp == SLOW_EDGE else ramp / RAMP_POINTS
    return [
        "",
        f"* levels with {ramp_words(ramp)} clock ramps",
        _alter("vclock", clock),
        _alter("vdata", data),
        f"tran {_number(step)} {_number(stop)} 0 {_number(step)} uic",
        f"wrdata {name}.txt v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)",
    ]


def ramp_name(ramp):
    return f"{ramp * 1e6:g}us".replace(".", "p")


def ramp_words(ramp):
    return f"{ramp * 1e9:g} ns" if ramp < 1e-6 else f"{ramp * 1e6:g} us"


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

# ngspice carries on after these lines, and signoff voids a deck's run
# on them, so a run of this bench is void on them too.
FAULT = re.compile(r"^\s*(Error|Fatal)\b|^\s*error:|simulation\(s\) aborted|timestep too small|"
                   r"^Warning(?: from checkvalid|: (?:upper|lower) limit| : IC on non-existent node)", re.I)
ANALYSIS = re.compile(r"^Doing analysis at TEMP = (\S+)")


def run_text(deck_text):
    """The deck as it runs in signoff's run folder, with the corner's models and the cells below the title."""
    title, body = deck_text.split("\n", 1)
    return "\n".join([title, *(f".include {name}" for name in RUN_FILES), body])


def simulate(deck_path, folder):
    """ngspice on the deck in the run folder, with its log in run.log; its exit status."""
    with open(deck_path) as handle:
        text = run_text(handle.read())
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(text)
    with open(os.path.join(folder, "run.log"), "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    return done.returncode


def simulation_faults(log_text, temp=None):
    """What in an ngspice log voids the run: a fallback, an error, or an analysis at another temperature."""
    faults = []
    line = harness.fallback(log_text)
    if line:
        faults.append(f"ngspice fell back from a direct operating point: {line}")
    errors = [text.strip() for text in log_text.splitlines() if FAULT.search(text)]
    if errors:
        faults.append(f"ngspice: {errors[0]}" + f", and {len(errors) - 1} more" * (len(errors) > 1))
    if temp is not None:
        temperatures = {float(match.group(1)) for match in map(ANALYSIS.match, log_text.splitlines()) if match}
        if not temperatures:
            faults.append("ngspice ran no analysis")
        elif any(abs(value - temp) > 0.01 for value in temperatures):
            faults.append(f"ngspice ran at {sorted(temperatures)} C, not {temp:g} C")
    return faults


@dataclasses.dataclass(frozen=True)
class CommandBench:
    prog:     str
    title:    str
    liberty:  str           # Liberty of the corner, with {corner} in its name
    deck:     str           # file name of the deck in the run folder
    read:     object        # (lib, cell) to what the deck needs from the Liberty
    write:    object        # (cell, corner, that) to the deck's text
    measure:  object        # (folder, that, temp) to the figures
    failure:  type          # what read, write and measure raise

    def main(self, argv=None):
        return command_bench(self, argv)


def read_log(folder, failure):
    """The text of a run folder's run.log, or failure where it is missing."""
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            return handle.read()
    except OSError as error:
        raise failure(f"can't read {log}: {error.strerror}") from None


def clean_log(folder, temp, failure):
    """The text of a run folder's run.log, or failure where it is missing or the run is void."""
    text = read_log(folder, failure)
    faults = simulation_faults(text, temp)
    if faults:
        raise failure("; ".join(faults))
    return text


def command_bench(command, argv=None):
    """Command line of a bench that signoff runs for one cell at each corner; prints its figures or exits 1."""
    parser = argparse.ArgumentParser(prog=command.prog)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", default=command.liberty, help="Liberty of the corner, with {corner} in its name")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    corner = os.environ.get("SIGNOFF_CORNER")
    if not args.folder or not corner:
        parser.error("run in signoff's run folder: SIGNOFF_DIR and SIGNOFF_CORNER must be set")
    try:
        temp = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        parser.error("the corner's temperature must be in SIGNOFF_TEMP, as signoff sets it")

    try:
        found = command.read(args.lib.format(corner=corner), args.cell)
        path = os.path.join(args.folder, command.deck)
        with open(path, "w") as handle:
            handle.write(command.write(args.cell, corner, found))
        status = simulate(path, args.folder)
        if status:
            raise command.failure(f"ngspice exited {status}")
        figures = command.measure(args.folder, found, temp)
    except command.failure as error:
        print(f"{command.title} of {args.cell} at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def supply(table, path):
    volts = measure.column(table, "v(vpwr)", path)[0]
    if volts <= 0:
        raise measure.MeasureError(f"{path}: VPWR is {volts} V")
    return volts


def chain_figures(folder):
    figures = {}
    for name, edge, figure in (("chain_2ns", FAST_EDGE, "shift_errors"),
                               ("chain_25ns", SLOW_EDGE, "shift_errors_25ns")):
        path = os.path.join(folder, f"{name}.txt")
        table = measure.read_table(path)
        errors, checked = measure.shift_errors(table, supply(table, path), BITS, PERIOD, edge, SLICES, path)
        if checked != len(BITS) * SLICES:
            raise measure.MeasureError(f"{path}: {checked} bits checked, not {len(BITS) * SLICES}")
        figures[figure] = errors
    return figures


def run_levels(folder, name, ramp, hold):
    path = os.path.join(folder, f"{name}.txt")
    table = measure.read_table(path)
    vdd = supply(table, path)
    _, _, windows, _ = level_timing(ramp, hold)
    return vdd, measure.stage_levels(table, vdd, windows, path=path)


def level_figures(folder):
    """Levels at 25 ns edges, the quasi-static ones, both agreements, and what failed.

    A level measurement that fails gives its levels their failing values
    and a message, and the agreement then fails too. A run that can't be
    read raises MeasureError, which voids it.
    """
    failures = []
    path = os.path.join(folder, "levels_25ns.txt")
    table = measure.read_table(path)
    vdd = supply(table, path)
    _, _, windows, _ = level_timing(SLOW_EDGE, LEVEL_HOLD)
    try:
        fast = measure.stage_levels(table, vdd, windows, path=path)
    except measure.LevelError as error:
        fast = measure.failed_levels(vdd)
        failures.append(f"levels at 25 ns edges: {error}")

    ramp = None
    try:
        ramp, static = measure.settled(
            RAMPS, lambda ramp: run_levels(folder, f"levels_{ramp_name(ramp)}", ramp, RAMP_HOLD)[1])
    except measure.LevelError as error:
        static = measure.failed_levels(vdd)
        failures.append(f"quasi-static levels: {error}")

    label = ramp_name(AGREEMENT_RAMP)
    try:
        one_ramp = run_levels(folder, f"levels_{label}", AGREEMENT_RAMP, RAMP_HOLD)[1]
    except measure.LevelError as error:
        one_ramp = measure.failed_levels(vdd)
        failures.append(f"levels on the {ramp_words(AGREEMENT_RAMP)} ramp: {error}")

    figures = {f"{name}_v": fast[name].volts for name in measure.LEVEL_NAMES}
    figures["deadband_v"] = measure.dead_band(fast)
    figures["static_deadband_v"] = measure.dead_band(static)
    figures["agreement_frac"] = measure.agreement(fast, static, vdd)
    figures[f"deadband_{label}_v"] = measure.dead_band(one_ramp)
    figures[f"agreement_{label}_frac"] = measure.agreement(fast, one_ramp, vdd)
    figures.update({f"static_{name}_v": static[name].volts for name in measure.LEVEL_NAMES})
    if ramp is not None:
        figures["static_ramp_us"] = ramp * 1e6
    figures["levels_unswitched"] = sum(not level.switched for levels in (fast, static) for level in levels.values())
    return figures, failures


def hold_figures(folder, circuit):
    results = []
    for case in HOLD_CASES:
        _, _, levels, _, _, checks, _ = hold_timing(case, circuit.storage)
        path = os.path.join(folder, f"{case.name}.txt")
        table = measure.read_table(path)
        vdd = supply(table, path)
        expected = {column_name(net): high for net, high in levels.items()}
        results.append(measure.held(table, vdd, expected, checks, QUIET, output="v(q1)",
                                    current_limit=STATIC_LIMIT * SLICES, path=path))
    figures = {
        "held": int(all(result.held for result in results)),
        "held_cases": sum(result.held for result in results),
        "static_current_na": measure.greatest(result.current_a for result in results) * 1e9,
    }
    reasons = [f"{case.name}: {result.reason}" for case, result in zip(HOLD_CASES, results) if not result.held]
    return figures, reasons


@dataclasses.dataclass
class Report:
    figures: dict
    void:    list       # what voids the run: the simulation failed or left no readable result
    levels:  list       # level measurements that failed, each with its cause
    unheld:  list       # retention cases that did not hold


def figures(folder, circuit, temp=None):
    """Every figure of a slice bench run, and what failed.

    Only a failed simulation voids the run. A level measurement that
    fails leaves the chain and retention figures standing. With temp,
    every analysis must have run at that temperature.
    """
    report = Report({}, [], [], [])
    log = os.path.join(folder, "run.log")
    try:
        with open(log) as handle:
            report.void += simulation_faults(handle.read(), temp)
    except OSError as error:
        report.void.append(f"can't read {log}: {error.strerror}")
    if report.void:
        return report

    try:
        report.figures.update(chain_figures(folder))
    except measure.MeasureError as error:
        report.void.append(str(error))

    try:
        found, report.levels = level_figures(folder)
        report.figures.update(found)
    except measure.MeasureError as error:
        report.void.append(str(error))

    try:
        found, report.unheld = hold_figures(folder, circuit)
        report.figures.update(found)
    except measure.MeasureError as error:
        report.void.append(str(error))
    return report


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.bench")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("write", help="write the bench deck of a circuit")
    write.add_argument("--circuit", choices=sorted(CIRCUITS), required=True)
    write.add_argument("--deck", required=True)
    run = commands.add_parser("run", help="run the deck in signoff's run folder, then print and keep its figures")
    run.add_argument("--circuit", choices=sorted(CIRCUITS), required=True)
    run.add_argument("--deck", required=True)
    run.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    post = commands.add_parser("measure", help="print the figures of a finished run")
    post.add_argument("--circuit", choices=sorted(CIRCUITS), required=True)
    post.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)

    circuit = CIRCUITS[args.circuit]
    if args.command == "write":
        with open(args.deck, "w") as handle:
            handle.write(deck(circuit))
        return 0

    if not args.folder:
        parser.error("no run folder: give --folder or set SIGNOFF_DIR")
    temp = status = None
    if args.command == "run":
        try:
            temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError):
            parser.error("run needs the corner's temperature in SIGNOFF_TEMP, as signoff sets it")
        status = simulate(args.deck, args.folder)

    report = Report({}, [f"ngspice exited {status}"], [], []) if status else figures(args.folder, circuit, temp)
    printed = [format_figure(name, value) for name, value in report.figures.items()]
    told = ([f"slice_{circuit.letter}: not held, {note}" for note in report.unheld]
            + [f"slice_{circuit.letter}: level failed, {message}" for message in report.levels]
            + [f"slice_{circuit.letter}: measurement failed, {message}" for message in report.void])
    for line in printed:
        print(line)
    for line in told:
        print(line, file=sys.stderr)

    # The readers of signoff's runs find the figures in post.log, as a
    # deck bench's post leaves them.
    if args.command == "run":
        with open(os.path.join(args.folder, "post.log"), "w") as handle:
            handle.write("".join(line + "\n" for line in printed + told))
    return 1 if report.void else 0


if __name__ == "__main__":
    sys.exit(main())
