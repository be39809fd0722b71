# ======================================================================
# verilog.py  flip-flop models with specify timing from Liberty
# ======================================================================

import argparse
import dataclasses
import math
import shlex
import sys
import textwrap
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

ELECTRODE_LOAD_PF = 0.1     # Q load of one scan electrode

STATED_ENTRY = (
    "The clock-to-Q rise and fall delays are the cell_rise and cell_fall "
    "entries at the smallest clock transition index and at the 0.1 pF "
    "output load index, the electrode load. Setup and hold are the entries "
    "at the smallest clock transition index, and at the smallest D "
    "transition index where the tables have one, each the greater of "
    "rise_constraint and fall_constraint."
)

TIME_UNITS_NS = {"1ps": 0.001, "10ps": 0.01, "100ps": 0.1, "1ns": 1.0}
LOAD_UNITS_PF = {"ff": 0.001, "pf": 1.0}

DELAY_VARIABLES      = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")


class VerilogError(ValueError):
    pass


@dataclasses.dataclass
class Table:
    name:    str
    indices: list           # one list of index values per variable
    rows:    list           # one row per index_1 value


@dataclasses.dataclass
class Flop:
    cell:   str
    data:   str
    clock:  str
    edge:   str             # posedge or negedge
    output: str
    ports:  list            # (name, direction) in port order


@dataclasses.dataclass
class Timing:
    rise:       float       # ns
    fall:       float
    setup:      float
    hold:       float
    transition: float       # clock transition of the entries, ns
    load:       float       # output load of the delays, pF


# ----------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------

def text(value):
    if isinstance(value, EscapedString):
        return str(value.value)
    return str(value)


def attribute(group, key, where, default=None):
    """One attribute's value. The package asserts on a repeated one, so this refuses it first."""
    values = group.get_attributes(key)
    if len(values) > 1:
        raise VerilogError(f"{where} gives {key} {len(values)} times")
    return values[0] if values else default


def read_library(path):
    try:
        data = Path(path).read_text()
    except OSError as error:
        raise VerilogError(f"can't read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise VerilogError(f"{path} is not a text file") from None
    try:
        library = parse_liberty(data)
    except LibertyParserError as error:
        raise VerilogError(f"{path} is not valid Liberty: {error}") from None
    if library.group_name != "library":
        raise VerilogError(f"{path} holds a {library.group_name} group, not a library")
    return library


def time_scale(library, path):
    """Nanoseconds per Liberty time unit."""
    unit = attribute(library, "time_unit", path)
    if unit is None:
        raise VerilogError(f"{path} gives no time_unit")
    scale = TIME_UNITS_NS.get(text(unit).strip().lower())
    if scale is None:
        raise VerilogError(f"{path}: time_unit {text(unit)!r} is not one of {', '.join(TIME_UNITS_NS)}")
    return scale


def load_scale(library, path):
    """Picofarads per Liberty load unit."""
    unit = attribute(library, "capacitive_load_unit", path)
    if not isinstance(unit, list) or len(unit) != 2:
        raise VerilogError(f"{path} gives no capacitive_load_unit (number, unit)")
    size, name = unit
    scale = LOAD_UNITS_PF.get(text(name).strip().lower())
    if scale is None or not isinstance(size, (int, float)) or size <= 0:
        raise VerilogError(f"{path}: can't read capacitive_load_unit ({text(size)}, {text(name)})")
    return size * scale


def numbers(value, what):
    """Floats of one comma-separated Liberty string."""
    strings = value if isinstance(value, list) else [value]
    if len(strings) != 1:
        raise VerilogError(f"{what} holds {len(strings)} strings where one is expected")
    fields = text(strings[0]).replace("\\\n", "").split(",")
    try:
        found = [float(field) for field in fields]
    except ValueError:
        raise VerilogError(f"{what}: can't read {text(strings[0])!r}") from None
    if not all(math.isfinite(number) for number in found):
        raise VerilogError(f"{what}: a value is not finite")
    return found


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def template_of(library, table, variables, what):
    """The table's lu_table_template, held to the expected variables."""
    if not table.args:
        raise VerilogError(f"{what} names no template")
    name = text(table.args[0])
    templates = library.get_groups("lu_table_template", name)
    if len(templates) != 1:
        raise VerilogError(f"{what}: template {name} is defined {len(templates)} times")
    template = templates[0]

    found = tuple(text(attribute(template, f"variable_{number}", what, "")) for number in range(1, 4))
    expected = variables + ("",) * (3 - len(variables))
    if found != expected:
        named = ", ".join(variable for variable in found if variable) or "none"
        raise VerilogError(f"{what}: template {name} has variables {named}, not {', '.join(variables)}")
    return template


def read_table(library, group, name, variables, where):
    what = f"{where} {name}"
    tables = group.get_groups(name)
    if len(tables) != 1:
        raise VerilogError(f"{where} has {len(tables)} {name} tables where one is expected")
    table = tables[0]
    template = template_of(library, table, variables, what)

    # Index values in the table override its template's.
    indices = []
    for number in range(1, len(variables) + 1):
        key = f"index_{number}"
        value = attribute(table, key, what)
        if value is None:
            value = attribute(template, key, what)
        if value is None:
            raise VerilogError(f"{what} has no {key}")
        index = numbers(value, f"{what} {key}")
        if any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise VerilogError(f"{what} {key} does not increase")
        indices.append(index)

    strings = attribute(table, "values", what)
    if strings is None:
        raise VerilogError(f"{what} has no values")
    if not isinstance(strings, list):
        strings = [strings]
    rows = [numbers(string, f"{what} values") for string in strings]

    # A 1-D table is one row across index_1.
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise VerilogError(f"{what} values are not {shape[0]} by {shape[1]}")
    return Table(name, indices, rows)


def read_constraint(library, group, name, where):
    """A setup or hold table over the clock's transition, and over D's where its template adds it."""
    tables = group.get_groups(name)
    if len(tables) != 1 or not tables[0].args:
        raise VerilogError(f"{where} has {len(tables)} {name} tables naming a template where one is expected")
    templates = library.get_groups("lu_table_template", text(tables[0].args[0]))
    if len(templates) != 1:
        raise VerilogError(f"{where} {name}: template {text(tables[0].args[0])} is defined "
                           f"{len(templates)} times")
    second = attribute(templates[0], "variable_2", f"{where} {name}")
    variables = CONSTRAINT_VARIABLES if second is not None else CONSTRAINT_VARIABLES[:1]
    return read_table(library, group, name, variables, where)


def timing_group(pin, related, kind, where):
    groups = [group for group in pin.get_groups("timing")
              if text(attribute(group, "related_pin", where, "")) == related
              and text(attribute(group, "timing_type", where, "")) == kind]
    if len(groups) != 1:
        raise VerilogError(f"{where} has {len(groups)} {kind} timing groups on {related} "
                           f"where one is expected")
    return groups[0]


# ----------------------------------------------------------------------
# Flip-flop cells
# ----------------------------------------------------------------------

def select_cell(library, cell, path):
    cells = library.get_groups("cell", cell)
    if not cells:
        names = ", ".join(text(group.args[0]) for group in library.get_groups("cell") if group.args)
        raise VerilogError(f"{path} has no cell {cell} (it holds {names or 'no cells'})")
    if len(cells) > 1:
        raise VerilogError(f"{path} defines cell {cell} {len(cells)} times")
    return cells[0]


def clock_edge(expression):
    expression = expression.replace(" ", "")
    if expression.startswith("!"):
        return expression[1:], "negedge"
    if expression.endswith("'"):
        return expression[:-1], "negedge"
    return expression, "posedge"


def read_flop(group, cell):
    where = f"cell {cell}"
    registers = group.get_groups("ff")
    if len(registers) != 1 or len(registers[0].args) != 2:
        raise VerilogError(f"{where} is not a flip-flop with one ff (state, inverse) group")
    register = registers[0]
    state = text(register.args[0])
    clocked_on = attribute(register, "clocked_on", where)
    next_state = attribute(register, "next_state", where)
    if clocked_on is None or next_state is None:
        raise VerilogError(f"{where} ff lacks clocked_on or next_state")
    if any(key in register for key in ("clear", "preset", "clocked_on_also")):
        raise VerilogError(f"{where} ff has a clear, preset or second clock, which the model lacks")
    clock, edge = clock_edge(text(clocked_on))
    data = text(next_state).strip()

    pins = {text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
    directions = {name: text(attribute(pin, "direction", f"{where} pin {name}", ""))
                  for name, pin in pins.items()}
    inputs  = [name for name, direction in directions.items() if direction == "input"]
    outputs = [name for name, direction in directions.items() if direction == "output"]
    if sorted(inputs) != sorted([data, clock]) or clock == data:
        raise VerilogError(f"{where}: inputs {', '.join(inputs)} are not the ff's "
                           f"next_state {data!r} and clock {clock!r}")
    if len(outputs) != 1 or len(pins) != 3:
        raise VerilogError(f"{where} has pins {', '.join(pins)}, not two inputs and one output")
    output = outputs[0]
    function = text(attribute(pins[output], "function", f"{where} pin {output}", "")).strip()
    if function != state:
        raise VerilogError(f"{where}: output {output} has function {function or 'none'}, not {state}")

    # Ports follow the schematics: data, clock, output, power, ground.
    supplies = {"primary_power": [], "primary_ground": []}
    for pin in group.get_groups("pg_pin"):
        if not pin.args:
            raise VerilogError(f"{where} has a pg_pin without a name")
        kind = text(attribute(pin, "pg_type", f"{where} pg_pin", ""))
        if kind not in supplies:
            raise VerilogError(f"{where}: pg_pin {text(pin.args[0])} has pg_type {kind!r}")
        supplies[kind].append(text(pin.args[0]))
    ports = [(data, "input"), (clock, "input"), (output, "output")]
    ports += [(name, "inout") for name in supplies["primary_power"] + supplies["primary_ground"]]
    return Flop(cell, data, clock, edge, output, ports)


# ----------------------------------------------------------------------
# Stated entries
# ----------------------------------------------------------------------

def read_timing(library, group, flop, path):
    """The specify values of one flip-flop, in ns, at the stated entry."""
    where = f"cell {flop.cell}"
    nanoseconds = time_scale(library, path)
    picofarads = load_scale(library, path)
    falling = flop.edge == "negedge"
    pins = {text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}

    arc = timing_group(pins[flop.output], flop.clock, "falling_edge" if falling else "rising_edge",
                       f"{where} pin {flop.output}")
    delays = [read_table(library, arc, name, DELAY_VARIABLES, f"{where} pin {flop.output}")
              for name in ("cell_rise", "cell_fall")]

    # Both delay tables must offer the electrode load as an index.
    columns = []
    for table in delays:
        loads = [index for index, load in enumerate(table.indices[1])
                 if math.isclose(load * picofarads, ELECTRODE_LOAD_PF, rel_tol=1e-6)]
        if len(loads) != 1:
            shown = ", ".join(f"{load * picofarads:g}" for load in table.indices[1])
            raise VerilogError(f"{where} pin {flop.output} {table.name}: no load index is "
                               f"{ELECTRODE_LOAD_PF:g} pF (index_2 is {shown} pF)")
        columns.append(loads[0])
    rise, fall = (table.rows[0][column] * nanoseconds for table, column in zip(delays, columns))

    limits = []
    constraints = []
    for check in ("setup", "hold"):
        kind = f"{check}_{'falling' if falling else 'rising'}"
        timing = timing_group(pins[flop.data], flop.clock, kind, f"{where} pin {flop.data}")
        tables = [read_constraint(library, timing, name, f"{where} pin {flop.data} {kind}")
                  for name in ("rise_constraint", "fall_constraint")]
        limits.append(max(table.rows[0][0] for table in tables) * nanoseconds)
        constraints += tables
    setup, hold = limits

    # The banner names one transition, so all six tables must start at it,
    # and so must D's index where the constraints have one.
    transitions = {table.indices[0][0] for table in delays + constraints}
    transitions |= {table.indices[1][0] for table in constraints if len(table.indices) == 2}
    if len(transitions) != 1:
        shown = ", ".join(f"{transition:g}" for transition in sorted(transitions))
        raise VerilogError(f"{where}: the delay and constraint tables start at different "
                           f"clock or D transitions ({shown})")

    for name, value in (("clock-to-Q rise", rise), ("clock-to-Q fall", fall)):
        if value <= 0:
            raise VerilogError(f"{where}: the {name} delay of {value:g} ns is not positive")

    # A negative limit goes to $setuphold rather than becoming 0, which the
    # tables don't hold; that check needs a window of positive width.
    if setup + hold <= 0:
        raise VerilogError(f"{where}: setup {setup:g} ns and hold {hold:g} ns leave no window in which "
                           "D must be stable")

    return Timing(rise, fall, setup, hold, transitions.pop() * nanoseconds,
                  delays[0].indices[1][columns[0]] * picofarads)


# ----------------------------------------------------------------------
# Model text
# ----------------------------------------------------------------------

def number(value):
    """Shortest text that reads back as the same float, so no entry is rounded."""
    return repr(float(value))


def comment(paragraph):
    return ["// " + line for line in textwrap.wrap(paragraph, 68)]


def constraint_lines(flop, timing, edge):
    """$setup and $hold, or $setuphold where either limit is negative, which it alone takes."""
    if min(timing.setup, timing.hold) < 0:
        return [f"        $setuphold({edge}, {flop.data}, {number(timing.setup)}, {number(timing.hold)});"]
    return [f"        $setup({flop.data}, {edge}, {number(timing.setup)});",
            f"        $hold({edge}, {flop.data}, {number(timing.hold)});"]


def model(flop, timing, command, source, library):
    edge = f"{flop.edge} {flop.clock}"
    delays = f"{number(timing.rise)}, {number(timing.fall)}"
    lines = [
        "// " + "=" * 70,
        f"// {flop.cell}.v  functional model of {flop.cell} with timing",
        "// " + "=" * 70,
        "",
        *comment(f"Generated by the command below from library {library} in {source}. "
                 f"Edit the Liberty or sweepflop/verilog.py, not this file."),
        "//",
        f"//     {command}",
        "//",
        *comment(STATED_ENTRY + f" For this cell they are read at a transition of "
                 f"{timing.transition:g} ns and a load of {timing.load:g} pF."),
        "",
        "`timescale 1ns/1ps",
        "",
        f"module {flop.cell} ({', '.join(name for name, _ in flop.ports)});",
        *(f"    {direction:<6} {name};" for name, direction in flop.ports),
        "",
        f"    reg {flop.output};",
        "",
        f"    always @({edge})",
        f"        {flop.output} <= {flop.data};",
        "",
        "    specify",
        f"        ({edge} => ({flop.output} +: {flop.data})) = ({delays});",
        *constraint_lines(flop, timing, edge),
        "    endspecify",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def generate(lib, cell, out):
    library = read_library(lib)
    group = select_cell(library, cell, lib)
    flop = read_flop(group, cell)
    timing = read_timing(library, group, flop, lib)
    command = shlex.join(["python3", "-m", "sweepflop.verilog", "--lib", str(lib), "--cell", cell,
                          "--out", str(out)])
    name = text(library.args[0]) if library.args else "(unnamed)"
    try:
        Path(out).write_text(model(flop, timing, command, lib, name))
    except OSError as error:
        raise VerilogError(f"can't write {out}: {error.strerror}") from None
    return timing


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.verilog")
    parser.add_argument("--lib", required=True, help="Liberty file")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--out", required=True, help="Verilog model to write")
    options = parser.parse_args(argv)
    try:
        generate(options.lib, options.cell, options.out)
    except VerilogError as error:
        sys.exit(f"verilog: {error}")


if __name__ == "__main__":
    main()
