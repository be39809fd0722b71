# ======================================================================
# fast_data.py  a Liberty's setup and hold against fast and slow D
# ======================================================================

import dataclasses
import math
import sys

from sweepflop import bench, harness, limit_chain, verilog

LIBERTY     = "build/lib/sweep5v__{corner}.lib"
DECK        = "fast_data.sp"
FAST        = 0.3e-9            # 20 to 80% slew of a fast D edge
BETWEEN     = "between"         # D's slew geometrically midway between the tables' last two
SETS        = (("", FAST), ("between_", BETWEEN))
LOAD        = 0.1e-12           # on Q, the electrode load
SHARE       = 0.05              # the safe-side offset, a share of the value
LEAST       = 2e-12             # or this, where it is larger
SETTLE      = 60e-9
STEP        = 10e-12
LARGEST     = 200e-12
TAIL        = 1e-9              # the run goes on past its last reading
CHECKS      = tuple((kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall"))


class FastDataError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Check:
    kind:       str     # setup or hold
    edge:       str     # D's constrained edge, rise or fall
    value:      float   # the table's value at the clock slew and D's slew, s
    data_slew:  float   # 20 to 80% slew of D's edges, s
    prefix:     str = ""

    @property
    def name(self):
        return f"{self.prefix}{self.kind}_{self.edge}"

    @property
    def captured(self):
        """The level that the clock edge must store.

        Setup's edge of D leads into the stored level and hold's leads out
        of it.
        """
        rising = self.edge == "rise"
        return float(rising if self.kind == "setup" else not rising)

    @property
    def placed(self):
        """The constrained edge's distance from the clock's middle, on the safe side of the value."""
        return self.value + max(SHARE * abs(self.value), LEAST)


@dataclasses.dataclass(frozen=True)
class Constraints:
    clock:  float       # 20 to 80% CLK_N slew of the tables' last related index, s
    span:   float       # share of the supply between the slew thresholds
    checks: tuple


def interpolated(index, values, point, what):
    """The linear reading of one row at a point inside its index."""
    if len(index) == 1:
        return values[0]

    # Units turn 0.1 ns into 0.09999... of a table's 0.1, so ends match closely.
    for end in (index[0], index[-1]):
        if math.isclose(point, end, rel_tol=1e-9):
            point = end
    if not index[0] <= point <= index[-1]:
        raise FastDataError(f"{what}: D's slew of {point:g} lies outside the index {index[0]:g} to {index[-1]:g}")
    number = next(number for number in range(len(index) - 1) if point <= index[number + 1])
    low, high = index[number], index[number + 1]
    share = (point - low) / (high - low)
    return values[number] + share * (values[number + 1] - values[number])


def table_value(library, group, name, data_slew, where):
    """A constraint table's last related index, D's slew and the table's value there, in its units.

    A table without D's transition as an index holds one value for every
    D, as a timer reads it, and has no slews to lie between.
    """
    what = f"{where} {name}"
    table = verilog.read_constraint(library, group, name, where)
    if data_slew == BETWEEN:
        if len(table.indices) == 1 or len(table.indices[1]) < 2:
            raise FastDataError(f"{what} has no two D slews to lie between")
        data_slew = math.sqrt(table.indices[1][-2] * table.indices[1][-1])
    if len(table.indices) == 1:
        return table.indices[0][-1], data_slew, table.rows[0][-1]
    return table.indices[0][-1], data_slew, interpolated(table.indices[1], table.rows[-1], data_slew, what)


def read_constraints(path, cell, sets=SETS):
    """The four constraints at the largest CLK_N slew of a cell's tables, for each (prefix, D slew) set."""
    try:
        library = verilog.read_library(path)
        group = verilog.select_cell(library, cell, path)
        flop = verilog.read_flop(group, cell)
        seconds = verilog.time_scale(library, path) * 1e-9
        span = limit_chain.threshold_span(library, path)
        pins = {verilog.text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
        where = f"{path} cell {cell} pin {flop.data}"
        clocks, checks = set(), []
        for prefix, slew in sets:
            for kind, edge in CHECKS:
                timing_type = f"{kind}_{'falling' if flop.edge == 'negedge' else 'rising'}"
                timing = verilog.timing_group(pins[flop.data], flop.clock, timing_type, where)
                wanted = slew if slew == BETWEEN else slew / seconds
                clock, data_slew, value = table_value(library, timing, f"{edge}_constraint", wanted,
                                                      f"{where} {timing_type}")
                clocks.add(clock)
                checks.append(Check(kind, edge, value * seconds, data_slew * seconds, prefix))
    except (verilog.VerilogError, limit_chain.LimitError) as error:
        raise FastDataError(str(error)) from None
    if len(clocks) != 1:
        raise FastDataError(f"{where}: the setup and hold tables end at different CLK_N slews")
    clock = clocks.pop() * seconds
    if not clock > 0:
        raise FastDataError(f"{where}: the last CLK_N slew of the tables, {clock:g} s, is not positive")
    return Constraints(clock, span, tuple(checks))


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def trial_points(check, clock_ramp, data_ramp):
    """CLK_N and D points of one trial, and the times at which Q is read before and after the capture.

    A first falling CLK_N edge stores the level opposite to the one that
    the capture edge must store, and CLK_N then rises. For hold, D moves
    to the captured level while CLK_N is high and leaves it again after
    the capture edge by the placed time.
    """
    new = check.captured
    old = 1.0 - new
    first = 1e-9
    rise = first + clock_ramp + SETTLE
    capture = rise + 2 * clock_ramp + SETTLE + clock_ramp / 2
    stop = capture + clock_ramp + SETTLE
    clock = [(0.0, 1.0), (first, 1.0), (first + clock_ramp, 0.0), (rise, 0.0), (rise + clock_ramp, 1.0),
             (capture - clock_ramp / 2, 1.0), (capture + clock_ramp / 2, 0.0), (stop, 0.0)]

    if check.kind == "setup":
        middle = capture - check.placed
        data = [(0.0, old), (middle - data_ramp / 2, old), (middle + data_ramp / 2, new), (stop, new)]
    else:
        early = rise + clock_ramp + 10e-9
        middle = capture + check.placed
        data = [(0.0, old), (early, old), (early + data_ramp, new),
                (middle - data_ramp / 2, new), (middle + data_ramp / 2, old), (stop, old)]
    if not all(later[0] > earlier[0] for earlier, later in zip(data, data[1:])):
        raise FastDataError(f"{check.name} of {check.value * 1e9:.4g} ns puts D's edges out of order "
                            "in the trial")
    return clock, data, capture - clock_ramp / 2 - 1e-9, stop


def deck(cell, corner, constraints):
    clock_ramp = constraints.clock / constraints.span
    lines = [
        f"fast data of {cell} at {corner}",
        "* " + "=" * 70,
        f"* {DECK}  setup and hold of {cell} with fast and slow D edges",
        "* " + "=" * 70,
        "",
        *bench.SOURCES,
        "",
        f"X1          d           clk_n  q  vpwr  vgnd  {cell}",
        f"C1          q           0      {bench._number(LOAD)}",
        "",
        ".control",
        "set num_threads=1",
        *bench.OPTIONS,
        f"* CLK_N ramps of {clock_ramp * 1e9:.4f} ns",
    ]
    for check in constraints.checks:
        data_ramp = check.data_slew / constraints.span
        clock, data, before, after = trial_points(check, clock_ramp, data_ramp)
        lines += ["", f"* {check.kind} of D {check.edge} with D ramps of {data_ramp * 1e9:.4f} ns, "
                      f"the table's {check.value * 1e9:.4f} ns placed at {check.placed * 1e9:.4f} ns",
                  bench._alter("vclock", clock),
                  bench._alter("vdata", data),
                  f"tran {bench._number(STEP)} {bench._number(after + TAIL)} 0 {bench._number(LARGEST)} uic",
                  f"meas tran {check.name}_before find v(q) at={bench._number(before)}",
                  f"meas tran {check.name}_after find v(q) at={bench._number(after)}",
                  f"meas tran {check.name}_supply find v(vpwr) at={bench._number(after)}",
                  "destroy"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def figures(folder, constraints, temp=None):
    """A wrong capture (1) or a right one (0) for each check, and their sum for each set."""
    text = bench.clean_log(folder, temp, FastDataError)
    names = [f"{check.name}_{reading}" for check in constraints.checks for reading in ("before", "after", "supply")]
    try:
        found = harness.parse(text, names, f"{folder}/run.log")
    except harness.JobError as error:
        raise FastDataError(str(error)) from None

    result = {}
    for check in constraints.checks:
        supply = found[f"{check.name}_supply"]
        if not supply > 0:
            raise FastDataError(f"{check.name}: VPWR is {supply:g} V")
        before = found[f"{check.name}_before"] / supply
        after = found[f"{check.name}_after"] / supply
        if (before > 0.5) == bool(check.captured) or 0.1 < before < 0.9:
            raise FastDataError(f"{check.name}: Q is at {before:.2f} of VPWR before the capture edge, "
                                "so the first edge did not store the opposite level")
        right = (after > 0.5) == bool(check.captured) and not 0.1 < after < 0.9
        result[f"{check.name}_errors"] = 0 if right else 1
    for prefix in dict.fromkeys(check.prefix for check in constraints.checks):
        result[f"{prefix}wrong_captures"] = sum(result[f"{check.name}_errors"] for check in constraints.checks
                                                if check.prefix == prefix)
    return result


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

COMMAND = bench.CommandBench("python3 -m sweepflop.fast_data", "fast data", LIBERTY, DECK,
                             read_constraints, deck, figures, FastDataError)
main    = COMMAND.main


if __name__ == "__main__":
    sys.exit(main())
