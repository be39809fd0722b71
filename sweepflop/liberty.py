# ======================================================================
# liberty.py  Liberty writer for the sweep5v slices
# ======================================================================

import math

LIBRARY = "sweep5v"

NS = 1e9            # time_unit 1ns
PF = 1e12           # capacitive_load_unit 1pF
PJ = 1e12           # internal power in pF V^2
NW = 1e9            # leakage_power_unit 1nW


class LibertyError(ValueError):
    pass


def file_name(corner):
    """The kit's naming of a library file at one corner."""
    return f"{LIBRARY}__{corner}.lib"


def _v(value):
    return f"{value:.6g}"


def _list(values, scale):
    return ", ".join(_v(value * scale) for value in values)


def _rows(rows, scale, indent):
    text = [f'"{_list(row, scale)}"' for row in rows]
    return (", \\\n" + " " * indent).join(text)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append(("    " * self.depth + text) if text else "")

    def open(self, text):
        self.line(text + " {")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def text(self):
        return "\n".join(self.lines) + "\n"


# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------

def header(writer, figures, command):
    corner = figures["corner"]
    name = corner["name"]
    slews = figures["slews"]
    writer.line("/* " + "=" * 66)
    writer.line(f"   {file_name(name)}  sweep5v slices at {name}")
    writer.line("   " + "=" * 66 + " */")
    writer.line()
    writer.line(f"/* Written by {command}; change the characteriser, not this file.")
    writer.line("   Characterised with ngspice on the netlist that signoff extract writes. */")
    writer.line()
    writer.open(f'library ("{LIBRARY}__{name}")')
    for key, value in (("technology", '("cmos")'),):
        writer.line(f"{key} {value};")
    for key, value in (
            ("delay_model",             '"table_lookup"'),
            ("time_unit",               '"1ns"'),
            ("voltage_unit",            '"1V"'),
            ("current_unit",            '"1mA"'),
            ("leakage_power_unit",      '"1nW"'),
            ("pulling_resistance_unit", '"1kohm"')):
        writer.attribute(key, value)
    writer.line('capacitive_load_unit (1, "pf");')
    for key, value in (
            ("nom_process",                   "1"),
            ("nom_temperature",               _v(corner["temp"])),
            ("nom_voltage",                   _v(corner["vdd"])),
            ("default_operating_conditions",  f'"{name}"'),
            ("input_threshold_pct_rise",      "50"),
            ("input_threshold_pct_fall",      "50"),
            ("output_threshold_pct_rise",     "50"),
            ("output_threshold_pct_fall",     "50"),
            ("slew_lower_threshold_pct_rise", "20"),
            ("slew_lower_threshold_pct_fall", "20"),
            ("slew_upper_threshold_pct_rise", "80"),
            ("slew_upper_threshold_pct_fall", "80"),
            ("slew_derate_from_library",      "1"),
            ("default_max_transition",        _v(figures["max_transition"] * NS))):
        writer.attribute(key, value)
    writer.open(f'operating_conditions ("{name}")')
    writer.attribute("process", "1")
    writer.attribute("temperature", _v(corner["temp"]))
    writer.attribute("voltage", _v(corner["vdd"]))
    writer.close()
    writer.line(f'voltage_map ("VPWR", {_v(corner["vdd"])});')
    writer.line('voltage_map ("VGND", 0);')

    slew_axis = (slews, NS)
    load_axis = (figures["loads"], PF)
    constraint_axis = (figures["constraint_slews"], NS)
    for kind, name, axes in (
            ("lu_table_template",  "delay_template",         [("input_net_transition", slew_axis),
                                                               ("total_output_net_capacitance", load_axis)]),
            ("lu_table_template",  "constraint_template",    [("related_pin_transition", constraint_axis),
                                                               ("constrained_pin_transition", constraint_axis)]),
            ("power_lut_template", "output_energy_template", [("input_transition_time", slew_axis),
                                                               ("total_output_net_capacitance", load_axis)]),
            ("power_lut_template", "input_energy_template",  [("input_transition_time", slew_axis)])):
        writer.open(f'{kind} ("{name}")')
        for number, (variable, _) in enumerate(axes, start=1):
            writer.attribute(f"variable_{number}", f'"{variable}"')
        for number, (_, (values, scale)) in enumerate(axes, start=1):
            writer.line(f'index_{number} ("{_list(values, scale)}");')
        writer.close()


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def table(writer, kind, template, indices, rows, scale):
    writer.open(f'{kind} ("{template}")')
    for number, (values, index_scale) in enumerate(indices, start=1):
        writer.line(f'index_{number} ("{_list(values, index_scale)}");')
    if rows and isinstance(rows[0], list):
        writer.line(f"values ({_rows(rows, scale, writer.depth * 4 + 8)});")
    else:
        writer.line(f'values ("{_list(rows, scale)}");')
    writer.close()


def input_pin(writer, name, capacitance, clock=False):
    """Opens an input pin's group with its capacitance and supplies."""
    writer.open(f'pin ("{name}")')
    writer.attribute("direction", '"input"')
    if clock:
        writer.attribute("clock", '"true"')
    writer.attribute("capacitance", _v((capacitance["rise"] + capacitance["fall"]) / 2 * PF))
    writer.attribute("rise_capacitance", _v(capacitance["rise"] * PF))
    writer.attribute("fall_capacitance", _v(capacitance["fall"] * PF))
    writer.attribute("related_power_pin", '"VPWR"')
    writer.attribute("related_ground_pin", '"VGND"')


def cell(writer, figures, area):
    slews, loads = figures["slews"], figures["loads"]
    leakage = figures["leakage"]
    writer.open(f'cell ("{figures["cell"]}")')
    writer.attribute("area", _v(area))
    writer.attribute("cell_leakage_power", _v(sum(leakage.values()) / len(leakage) * NW))
    for condition, power in leakage.items():
        writer.open("leakage_power ()")
        writer.attribute("value", _v(power * NW))
        writer.attribute("when", f'"{condition}"')
        writer.close()
    writer.open('ff ("IQ", "IQ_N")')
    writer.attribute("clocked_on", '"!CLK_N"')
    writer.attribute("next_state", '"D"')
    writer.close()
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground")):
        writer.open(f'pg_pin ("{name}")')
        writer.attribute("pg_type", f'"{kind}"')
        writer.attribute("voltage_name", f'"{name}"')
        writer.close()

    # clock
    input_pin(writer, "CLK_N", figures["capacitance"]["CLK_N"], clock=True)
    writer.attribute("max_transition", _v(figures["max_transition"] * NS))
    writer.open("internal_power ()")
    for edge in ("rise", "fall"):
        table(writer, f"{edge}_power", "input_energy_template", [(slews, NS)],
              figures["clock_energy"][edge], PJ)
    writer.close()
    writer.close()

    # data
    input_pin(writer, "D", figures["capacitance"]["D"])
    writer.open("internal_power ()")
    for edge in ("rise", "fall"):
        writer.open(f'{edge}_power ("scalar")')
        writer.line(f'values ("{_v(figures["data_energy"][edge] * PJ)}");')
        writer.close()
    writer.close()
    for kind in ("setup", "hold"):
        writer.open("timing ()")
        writer.attribute("related_pin", '"CLK_N"')
        writer.attribute("timing_type", f'"{kind}_falling"')
        for edge in ("rise", "fall"):
            table(writer, f"{edge}_constraint", "constraint_template",
                  [(figures["constraint_slews"], NS)] * 2, figures[kind][edge], NS)
        writer.close()
    writer.close()

    # output
    writer.open('pin ("Q")')
    writer.attribute("direction", '"output"')
    writer.attribute("function", '"IQ"')
    writer.attribute("max_capacitance", _v(loads[-1] * PF))
    writer.attribute("related_power_pin", '"VPWR"')
    writer.attribute("related_ground_pin", '"VGND"')
    writer.open("internal_power ()")
    writer.attribute("related_pin", '"CLK_N"')
    for edge in ("rise", "fall"):
        table(writer, f"{edge}_power", "output_energy_template", [(slews, NS), (loads, PF)],
              figures["output_energy"][edge], PJ)
    writer.close()
    writer.open("timing ()")
    writer.attribute("related_pin", '"CLK_N"')
    writer.attribute("timing_type", '"falling_edge"')
    writer.attribute("timing_sense", '"non_unate"')
    for kind, source, edge in (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
                               ("rise_transition", "transition", "rise"),
                               ("fall_transition", "transition", "fall")):
        table(writer, kind, "delay_template", [(slews, NS), (loads, PF)], figures[source][edge], NS)
    writer.close()
    writer.close()
    writer.close()


# ----------------------------------------------------------------------
# Figures in
# ----------------------------------------------------------------------

STATES = 8          # CLK_N, D and Q


def _numbers(values, shape, what):
    """Finite numbers in the given shape, rows by columns or a flat count."""
    rows = values if isinstance(shape, tuple) else [values]
    widths = [shape[1]] * shape[0] if isinstance(shape, tuple) else [shape]
    if not isinstance(values, list) or len(rows) != len(widths):
        raise LibertyError(f"{what} is not {shape} figures")
    for row, width in zip(rows, widths):
        if not isinstance(row, list) or len(row) != width:
            raise LibertyError(f"{what} is not {shape} figures")
        for value in row:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise LibertyError(f"{what} holds {value!r}, not a finite number")


def check(figures):
    """Refuse a report that would write a wrong or partial Liberty."""
    if not isinstance(figures, dict):
        raise LibertyError("no tables to write: the corner has no characterisation")
    try:
        slews, loads, constraint = figures["slews"], figures["loads"], figures["constraint_slews"]
        _numbers(slews, len(slews), "the slew axis")
        _numbers(loads, len(loads), "the load axis")
        _numbers(constraint, len(constraint), "the constraint slew axis")
        _numbers([figures["max_transition"]], 1, "max_transition")
        grid = (len(slews), len(loads))
        for edge in ("rise", "fall"):
            _numbers(figures["delay"][edge], grid, f"the {edge} delay table")
            _numbers(figures["transition"][edge], grid, f"the {edge} transition table")
            _numbers(figures["output_energy"][edge], grid, f"the {edge} output energy table")
            _numbers(figures["clock_energy"][edge], len(slews), f"the {edge} clock energy")
            _numbers([figures["data_energy"][edge]], 1, f"the {edge} data energy")
            for kind in ("setup", "hold"):
                _numbers(figures[kind][edge], (len(constraint), len(constraint)), f"the {edge} {kind} table")
            for pin in ("CLK_N", "D"):
                _numbers([figures["capacitance"][pin][edge]], 1, f"the {edge} capacitance of {pin}")
        leakage = figures["leakage"]
        if not isinstance(leakage, dict) or len(leakage) != STATES:
            given = f"{len(leakage)} states" if isinstance(leakage, dict) else f"a {type(leakage).__name__}"
            raise LibertyError(f"leakage gives {given}, not a power for each of the {STATES} states of "
                               "CLK_N, D and Q")
        _numbers(list(leakage.values()), STATES, "leakage")
        corner = figures["corner"]
        _numbers([corner["vdd"], corner["temp"]], 2, "the corner's conditions")
        if not isinstance(figures["cell"], str) or not isinstance(corner["name"], str):
            raise LibertyError("the report names no cell or corner")
    except KeyError as error:
        raise LibertyError(f"the report has no {error.args[0]}") from None
    except TypeError as error:
        raise LibertyError(f"the report is garbled: {error}") from None


def library(cells, command):
    """The Liberty text of one corner from each cell's (figures, area).

    Each table carries its own indices, since every cell's slew axis ends
    at its own max_transition; the templates take the first cell's axes,
    and the library's default limit is the least of the cells'.
    """
    if not cells:
        raise LibertyError("no cell to write")
    for figures, _ in cells:
        check(figures)
    names = [figures["cell"] for figures, _ in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"a cell is written twice: {names}")
    if len({figures["corner"]["name"] for figures, _ in cells}) != 1:
        raise LibertyError("the cells come from different corners")
    first = dict(cells[0][0], max_transition=min(figures["max_transition"] for figures, _ in cells))
    writer = Writer()
    header(writer, first, command)
    for figures, area in cells:
        cell(writer, figures, area)
    writer.close()
    return writer.text()
