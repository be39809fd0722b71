# ======================================================================
# fast_data.py  a Liberty's setup and hold met by a fast D
# ======================================================================

import argparse
import dataclasses
import math
import os
import sys
from pathlib import Path

from sweepflop import bench, harness, limit_chain, verilog

LIBERTY     = "build/lib/sweep5v__{corner}.lib"
DECK        = "fast_data.sp"
DATA_SLEW   = 0.3e-9            # 20 to 80% slew of D's constrained edge
LOAD        = 0.1e-12           # on Q, the electrode load
SHARE       = 0.05              # the safe-side offset, a share of the value
LEAST       = 2e-12             # or this, where it is larger
SETTLE      = 60e-9
STEP        = 10e-12
LARGEST     = 200e-12
TAIL        = 1e-9              # the run goes on past its last reading
VARIABLES   = ("related_pin_transition", "constrained_pin_transition")
CHECKS      = tuple((kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall"))


class FastDataError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Check:
    kind:   str         # setup or hold
    edge:   str         # D's constrained edge, rise or fall
    value:  float       # the table's value at the clock slew and D's slew, s

    @property
    def name(self):
        return f"{self.kind}_{self.edge}"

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
    for number in range(len(index) - 1):
        low, high = index[number], index[number + 1]
        if point <= high:
            share = (point - low) / (high - low)
            return values[number] + share * (values[number + 1] - values[number])
    return values[-1]


def template_variables(library, group, name, where):
    """The variables of a constraint table's template, as far as it names them."""
    tables = group.get_groups(name)
    if len(tables) != 1 or not tables[0].args:
        raise FastDataError(f"{where} has {len(tables)} {name} tables with a template where one is expected")
    templates = library.get_groups("lu_table_template", verilog.text(tables[0].args[0]))
    if len(templates) != 1:
        raise FastDataError(f"{where} {name}: its template is defined {len(templates)} times")
    found = [verilog.attribute(templates[0], f"variable_{number}", where) for number in (1, 2, 3)]
    return tuple(verilog.text(variable) for variable in found if variable is not None)


def table_value(library, group, name, data_slew, where):
    """A constraint table's last related index, and its value there at D's slew.

    A table whose template has only the related pin's transition holds
    one value for every D, as a timer reads it.
    """
    variables = template_variables(library, group, name, where)
    if variables not in (VARIABLES, VARIABLES[:1]):
        raise FastDataError(f"{where} {name}: template variables {', '.join(variables) or 'none'} are neither "
                            f"{VARIABLES[0]} alone nor {VARIABLES[0]} then {VARIABLES[1]}")
    table = verilog.read_table(library, group, name, variables, where)
    if len(variables) == 1:
        return table.indices[0][-1], table.rows[0][-1]
    return table.indices[0][-1], interpolated(table.indices[1], table.rows[-1], data_slew, f"{where} {name}")


def read_constraints(path, cell, data_slew=DATA_SLEW):
    """The four constraints at the largest CLK_N slew of a cell's tables, read for D's slew."""
    try:
        library = verilog.read_library(path)
        group = verilog.select_cell(library, cell, path)
        flop = verilog.read_flop(group, cell)
        seconds = verilog.time_scale(library, path) * 1e-9
        span = limit_chain.threshold_span(library, path)
        pins = {verilog.text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
        where = f"{path} cell {cell} pin {flop.data}"
        clocks, checks = set(), []
        for kind, edge in CHECKS:
            timing_type = f"{kind}_{'falling' if flop.edge == 'negedge' else 'rising'}"
            timing = verilog.timing_group(pins[flop.data], flop.clock, timing_type, where)
            clock, value = table_value(library, timing, f"{edge}_constraint", data_slew / seconds,
                                       f"{where} {timing_type}")
            clocks.add(clock)
            checks.append(Check(kind, edge, value * seconds))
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


def deck(cell, corner, constraints, data_slew=DATA_SLEW):
    clock_ramp = constraints.clock / constraints.span
    data_ramp = data_slew / constraints.span
    lines = [
        f"fast data of {cell} at {corner}",
        "* " + "=" * 70,
        f"* {DECK}  setup and hold of {cell} with a fast D",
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
        f"* CLK_N ramps of {clock_ramp * 1e9:.4f} ns and D ramps of {data_ramp * 1e9:.4f} ns",
    ]
    for check in constraints.checks:
        clock, data, before, after = trial_points(check, clock_ramp, data_ramp)
        lines += ["", f"* {check.kind} of D {check.edge}, the table's {check.value * 1e9:.4f} ns "
                      f"placed at {check.placed * 1e9:.4f} ns",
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
    """A wrong capture (1) or a right one (0) for each check, and their sum."""
    log = os.path.join(folder, "run.log")
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise FastDataError(f"can't read {log}: {error.strerror}") from None
    faults = bench.simulation_faults(text, temp)
    if faults:
        raise FastDataError("; ".join(faults))
    names = [f"{check.name}_{reading}" for check in constraints.checks for reading in ("before", "after", "supply")]
    try:
        found = harness.parse(text, names, log)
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
    result["wrong_captures"] = sum(result.values())
    return result


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.fast_data")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--lib", default=LIBERTY, help="Liberty of the corner, with {corner} in its name")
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
        constraints = read_constraints(args.lib.format(corner=corner), args.cell)
        path = os.path.join(args.folder, DECK)
        Path(path).write_text(deck(args.cell, corner, constraints))
        status = bench.simulate(path, args.folder)
        if status:
            raise FastDataError(f"ngspice exited {status}")
        found = figures(args.folder, constraints, temp)
    except FastDataError as error:
        print(f"fast data of {args.cell} at {corner}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(bench.format_figure(name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
