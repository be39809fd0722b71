# ======================================================================
# limit_chain.py  the chain at a Liberty's CLK_N and load limits
# ======================================================================

import dataclasses
import math
import os
import sys

from sweepflop import bench, measure, verilog

LIBERTY = "build/lib/sweep5v__{corner}.lib"
DECK    = "limit.sp"
RUNS    = ("least_load", "greatest_load")


class LimitError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Liberty limits
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Limits:
    ramp:      float    # full 0 to 100% CLK_N ramp whose slew is max_transition, s
    least:     float    # least Q load of the delay tables, F
    greatest:  float    # max_capacitance of Q, F


def positive(group, key, where):
    value = verilog.attribute(group, key, where)
    if value is None:
        raise LimitError(f"{where} gives no {key}")
    try:
        found = float(verilog.text(value))
    except ValueError:
        raise LimitError(f"{where}: can't read {key} {verilog.text(value)!r}") from None
    if not (math.isfinite(found) and found > 0):
        raise LimitError(f"{where}: {key} {found:g} is not a positive number")
    return found


def threshold_span(library, path):
    """Share of the supply between the library's slew thresholds, for both edges."""
    spans = set()
    for edge in ("rise", "fall"):
        lower = positive(library, f"slew_lower_threshold_pct_{edge}", path)
        upper = positive(library, f"slew_upper_threshold_pct_{edge}", path)
        if not lower < upper <= 100:
            raise LimitError(f"{path}: slew thresholds {lower:g} and {upper:g} % of a {edge} are out of order")
        spans.add((upper - lower) / 100)
    if len(spans) != 1:
        raise LimitError(f"{path}: rising and falling slews are measured between different thresholds")
    return spans.pop()


def read_limits(path, cell):
    """CLK_N's limit ramp and the Q load range that one cell's Liberty allows."""
    try:
        library = verilog.read_library(path)
        group = verilog.select_cell(library, cell, path)
        flop = verilog.read_flop(group, cell)
        seconds = verilog.time_scale(library, path) * 1e-9
        farads = verilog.load_scale(library, path) * 1e-12
        pins = {verilog.text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
        where = f"{path} cell {cell} pin"
        limit = positive(pins[flop.clock], "max_transition", f"{where} {flop.clock}") * seconds
        greatest = positive(pins[flop.output], "max_capacitance", f"{where} {flop.output}") * farads
        arc = verilog.timing_group(pins[flop.output], flop.clock,
                                   "falling_edge" if flop.edge == "negedge" else "rising_edge",
                                   f"{where} {flop.output}")
        loads = [verilog.read_table(library, arc, name, verilog.DELAY_VARIABLES, f"{where} {flop.output}")
                 .indices[1] for name in ("cell_rise", "cell_fall")]
        span = threshold_span(library, path)
    except verilog.VerilogError as error:
        raise LimitError(str(error)) from None

    if loads[0] != loads[1]:
        raise LimitError(f"{where} {flop.output}: cell_rise and cell_fall have different load axes")
    least = loads[0][0] * farads
    if not 0 < least < greatest:
        raise LimitError(f"{where} {flop.output}: the least load, {least * 1e12:g} pF, is not positive "
                         f"and below max_capacitance, {greatest * 1e12:g} pF")
    return Limits(limit / span, least, greatest)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def deck(cell, corner, limits):
    """The slice benches' chain at the limit ramp, once with each end of the load range."""
    lines = [
        f"limit chain of {cell} at {corner}",
        "* " + "=" * 70,
        f"* {DECK}  chain of {cell} at the limits of its Liberty",
        "* " + "=" * 70,
        "",
        *bench.SOURCES,
        "",
        *bench.chain_lines(cell, limits.least),
    ]

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", *bench.OPTIONS,
              f"* CLK_N ramps of {limits.ramp * 1e9:.4f} ns, whose slew is max_transition",
              bench._alter("vclock", bench.chain_clock(limits.ramp)),
              bench._alter("vdata", bench.chain_data())]
    for name, load in zip(RUNS, (limits.least, limits.greatest)):
        lines += ["", f"* {load * 1e12:g} pF on each Q"]
        lines += bench.load_lines(load)
        lines += [f"tran {bench._number(bench.CHAIN_STEP)} {bench._number(bench.CHAIN_STOP)} 0 "
                  f"{bench._number(bench.CHAIN_STEP)} uic",
                  f"wrdata {name}.txt v(vpwr) v(clk_n) v(q1) v(q2) v(q3)"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def figures(folder, limits, temp=None):
    """Wrong bits at each end of the load range; raises where the run can't be read."""
    text = bench.clean_log(folder, temp, LimitError)

    found = {}
    for name in RUNS:
        path = os.path.join(folder, f"{name}.txt")
        try:
            table = measure.read_table(path)
            errors, checked = measure.shift_errors(table, bench.supply(table, path), bench.BITS, bench.PERIOD,
                                                   limits.ramp, bench.SLICES, path)
        except measure.MeasureError as error:
            raise LimitError(str(error)) from None
        if checked != len(bench.BITS) * bench.SLICES:
            raise LimitError(f"{path}: {checked} bits checked, not {len(bench.BITS) * bench.SLICES}")
        found[f"{name}_errors"] = errors
    return found


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

COMMAND = bench.CommandBench("python3 -m sweepflop.limit_chain", "limit chain", LIBERTY, DECK,
                             read_limits, deck, figures, LimitError)
main    = COMMAND.main


if __name__ == "__main__":
    sys.exit(main())
