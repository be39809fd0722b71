# ======================================================================
# datasheet.py  one-page datasheets of the drawn slices
# ======================================================================

import argparse
import csv
import dataclasses
import json
import math
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["pdf.fonttype"] = 42    # TrueType text, so that the page's text can be read back

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.lines import Line2D
from pypdf import PdfReader
from pypdf.errors import PdfReadError

from sweepflop import bench, edges, frame, harness, liberty, measure, netlist, readings, verilog

ROOT       = Path(__file__).resolve().parent.parent
SCHEMATICS = ROOT / "cells"
COMMAND    = "python3 -m sweepflop.datasheet"
GENERATED  = f"Written by {COMMAND}; change the generator, not this file."
MONTECARLO = "doc/montecarlo_figures.rst"
COLD       = "signoff/sweep5v_cold.toml"
EDGE_LOAD  = f"{bench.LOAD * 1e12:g} pF"
SHAPE      = ("Characterisation of the sweep5v slices, Section 3.2, gives one-off runs of an RC-shaped "
              "edge of the same 20 to 80% time.")

# The pin table and the level plot are read at this corner.
TYPICAL = "tt_025C_5v00"


class DatasheetError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Cells and the study's figures
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Cell:
    name:        str
    circuit:     str        # key of bench.CIRCUITS
    about:       str        # what the cell is, first sentence
    transistors: int
    frequency:   str        # the study's maximum operating frequency
    edges:       dict       # the study's longest clock transition time per frequency key
    band:        str        # the study's dead band by the plan's definition


SLICE = ("It captures D on the falling edge of CLK_N, and one 15.36 x 7.20 um slice "
         "drives one scan electrode of a display row.")

CELLS = {
    "sweep5v_flop_r": Cell(
        "sweep5v_flop_r", "r",
        "sweep5v_flop_r is a 5 V static D flip-flop slice of circuit R, the conventional "
        "master-slave flip-flop that is the library's reference.",
        18, "500 MHz", {"10khz": "0.15 us", "1mhz": "90 (b)", "100mhz": "no limit"}, "0.57 (a)"),
    "sweep5v_flop_i": Cell(
        "sweep5v_flop_i", "i",
        "sweep5v_flop_i is a 5 V static D flip-flop slice of circuit I of the study, "
        "at its least-change seed with a narrow, long Q pull-down XN4, which lets the slave "
        "write a 1 at 3 V with cold or slow transistors.",
        14, "200 MHz", {"10khz": "1.5 us", "1mhz": "no limit", "100mhz": "no limit"}, "3.06 (a)"),
    "sweep5v_flop_ii": Cell(
        "sweep5v_flop_ii", "ii",
        "sweep5v_flop_ii is a 5 V static D flip-flop slice of circuit II of the study, "
        "at the study's sizing with long keepers N1 and N3 and a wider N3, which let its "
        "NMOS pass pairs write a high level at 3 V with cold slow transistors and keep the "
        "study sizing's slow clock edges at 5 V.",
        16, "200 MHz", {"10khz": "no limit", "1mhz": "no limit", "100mhz": "no limit"}, "4.20 (a)"),
}

# (key of the edges figures, words, clock frequency in Hz) of each search
FREQUENCIES = tuple((frequency.name, frequency.words, 1 / frequency.period) for frequency in edges.FREQUENCIES)

LEVELS = (("master_high_v", "Master level, D rising (V)"),
          ("master_low_v",  "Master level, D falling (V)"),
          ("slave_high_v",  "Slave level, Q rising (V)"),
          ("slave_low_v",   "Slave level, Q falling (V)"))

NOT_GIVEN = "not given"
FAILED    = "failed"
DISAGREE  = "\u2020"

# (mark, text) of each note below the study table
NOTES = {
    "band": ("(a)", "The study's dead band by the plan's definition, from the levels of its Table 1 "
                    "(R 2.70 - 2.13 V, I 4.06 - 1.00 V, II 4.50 - 0.30 V). The study's own text gives 0.53 V "
                    "for R beside the same pair and 3.36 V for I from 4.06 - 0.70 V, which pairs the master's "
                    "D-rising level with the slave's Q-falling one."),
    "ninety": ("(b)", "Table 1 of the study prints 90 for R at 1 MHz in a column headed in us, which is "
                      "longer than the 0.5 us half period. It is shown as printed."),
    "edges": ("", "An edge that shifts every bit at half the period means no limit. The edges are in ns, "
                  f"the study's in us. The edges benches run the chain with {EDGE_LOAD} on each Q, one "
                  "electrode, and a lighter load tolerates shorter edges."),
    "disagree": ("", f"{DISAGREE} marks an edge on which the finer integrator disagreed. A limit then lies "
                     "between the two ramps shown, and an edge of no limit lost bits when run again with "
                     "the step halved."),
    "failed": ("", "A failed level is a stage that crossed mid-supply twice, never switched or had not "
                   "settled at 2.5 ms, and it fails the agreement row."),
}


# ----------------------------------------------------------------------
# Sheet contents
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    figure: str
    run:    str         # short name of the run that made the numbers
    values: list        # text per corner, or one text for every corner
    study:  str         # the study's figure, 2 um context


@dataclasses.dataclass
class Edge:
    kind:     str       # limit, range, no_limit or fails_shortest
    shortest: float     # ns
    top:      float
    longest:  float = None
    failing:  float = None
    agree:    bool = True

    def text(self):
        mark = "" if self.agree else f" {DISAGREE}"
        if self.kind == "no_limit":
            return f"no limit ({significant(self.top)} ns shifts){mark}"
        if self.kind == "fails_shortest":
            return f"fails at {significant(self.shortest)} ns{mark}"
        if self.kind == "range":
            return f"{significant(self.longest)} to {significant(self.failing)}{mark}"
        return significant(self.longest)

    def plotted(self):
        """The edge drawn for this case, in ns."""
        return {"no_limit": self.top, "fails_shortest": self.shortest}.get(self.kind, self.longest)


@dataclasses.dataclass
class Sheet:
    cell:      Cell
    corners:   list     # harness.Corner of each CI corner
    pins:      list     # rows of the pin table
    operating: str      # where the supply and temperature ranges come from, in words
    timing:    list     # rows of the timing table, one per corner
    figures:   list     # Row of each study figure
    notes:     list
    misses:    list     # binding misses held in signoff/pending
    failures:  list     # (corner, message) of each failed level
    searches:  list     # (corner, note) of each edges search
    paths:     dict     # input: path, CORNER standing for each corner's name
    commit:    str
    waves:     dict     # trace name: (clock, output, level or None), and "vdd"
    edges:     dict     # cell: corner: frequency key: Edge, for every cell in the edge plot
    layout:    dict     # layer name: polygons, and "outline"
    lengths:   str      # gate lengths of the schematic's devices, in words
    spread:    bool     # whether the mismatch spread file holds the cell


def volts(value):
    return f"{value:.2f}"


def significant(value, digits=3):
    """A number to its significant digits, never in exponent form."""
    if value == 0:
        return "0"
    places = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{places}f}"


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"{what} is {value!r}, not a finite number")
    return float(value)


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def schematic(cell):
    return SCHEMATICS / f"flop_{cell.circuit}.cdl"


def shown_path(path):
    """A path from the project root where it lies inside it."""
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def numbered(name):
    """Sort key of a device by its number, so that N1, P2, N3 and P4 read in the plan's order."""
    found = re.search(r"(\d+)$", name)
    return (int(found[1]) if found else 0, name)


def gate_lengths(path, name, transistors):
    """The gate lengths of a schematic's devices in words, the most common length first."""
    try:
        circuit = netlist.read(path, name)
    except OSError as error:
        raise DatasheetError(f"can't read the schematic {path}: {error.strerror}") from None
    except ValueError as error:
        raise DatasheetError(f"can't read the device sizes of {name} in {path}: {error}") from None
    if len(circuit.devices) != transistors:
        raise DatasheetError(f"{path}: {name} has {len(circuit.devices)} devices, not {transistors}")

    groups = {}
    for device in circuit.devices.values():
        if not math.isfinite(device.length) or device.length <= 0:
            raise DatasheetError(f"{path}: {device.name} of {name} has length {device.length} um")
        groups.setdefault(f"{device.length:.2f}", []).append(device.name)
    common = max(groups, key=lambda length: (len(groups[length]), -float(length)))
    if len(groups) == 1:
        return f"L = {common} um for every device"
    others = [f"{listed(sorted(groups[length], key=numbered))} at {length} um"
              for length in sorted(groups, key=float) if length != common]
    return f"L = {common} um except " + ", and ".join(others)


def devices(sheet):
    """The design section's sentence on the transistors and their lengths."""
    return (f"The slice has {sheet.cell.transistors} transistors, each a sky130_fd_pr__nfet_g5v0d10v5 or "
            f"sky130_fd_pr__pfet_g5v0d10v5, and its schematic {sheet.paths['schematic']} gives "
            f"{sheet.lengths}.")


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

def liberty_figures(folder, cell, corner):
    """Clock-to-Q, setup, hold, max_transition and pin capacitance of one cell at one corner."""
    path = Path(folder) / liberty.file_name(corner)
    try:
        library = verilog.read_library(path)
        group = verilog.select_cell(library, cell, path)
        flop = verilog.read_flop(group, cell)
        if flop.edge != "negedge" or flop.clock != "CLK_N":
            raise DatasheetError(f"{path}: {cell} is clocked on {flop.edge} {flop.clock}, "
                                 "not the falling edge of CLK_N")
        timing = verilog.read_timing(library, group, flop, path)
        scale = verilog.time_scale(library, path)
        picofarads = verilog.load_scale(library, path)
        pins = {verilog.text(pin.args[0]): pin for pin in group.get_groups("pin") if pin.args}
        where = f"{path} cell {cell}"

        larger = {}
        for check in ("setup", "hold"):
            arc = verilog.timing_group(pins[flop.data], flop.clock, f"{check}_falling", f"{where} pin D")
            values = {}
            for table, edge in (("rise_constraint", "D rising"), ("fall_constraint", "D falling")):
                found = verilog.read_constraint(library, arc, table, f"{where} pin D")
                values[edge] = found.rows[0][0] * scale
            edge = max(values, key=values.get)
            larger[check] = (values[edge], edge)

        capacitance = {}
        for name in (flop.data, flop.clock):
            value = verilog.attribute(pins[name], "capacitance", f"{where} pin {name}")
            capacitance[name] = number(value, f"{where} pin {name} capacitance") * picofarads * 1e3
        limit = verilog.attribute(pins[flop.clock], "max_transition", f"{where} pin {flop.clock}")
        max_transition = number(limit, f"{where} pin {flop.clock} max_transition") * scale
        load = verilog.attribute(pins[flop.output], "max_capacitance", f"{where} pin {flop.output}")
        max_load = number(load, f"{where} pin {flop.output} max_capacitance") * picofarads * 1e3
    except verilog.VerilogError as error:
        raise DatasheetError(str(error)) from None
    return {"rise": timing.rise, "fall": timing.fall, "slew": timing.transition,
            "setup": larger["setup"], "hold": larger["hold"], "max_transition": max_transition,
            "capacitance": capacitance, "max_load": max_load}


def timing_row(corner, found):
    return [corner, f"{found['slew']:.3f}", f"{found['rise']:.3f}", f"{found['fall']:.3f}",
            f"{found['setup'][0]:.3f} ({found['setup'][1]})", f"{found['hold'][0]:.3f} ({found['hold'][1]})",
            f"{found['max_transition']:.3f}"]


TIMING_COLUMNS = ("Corner", "CLK_N slew (ns)", "Clock-to-Q, Q rising (ns)", "Clock-to-Q, Q falling (ns)",
                  "Setup, larger edge (ns)", "Hold, larger edge (ns)", "max_transition, CLK_N (ns)")

PIN_COLUMNS = ("Pin", "Direction", "Use", "Capacitance (fF)")


def degrees(value):
    return f"{value:g}"


def pin_rows(found, corners, every):
    """every holds each corner that any run of the project uses, for the temperature range."""
    volts = [corner.vdd for corner in corners]
    temps = [corner.temp for corner in every]
    supply = (f"supply, {min(volts):.2f} to {max(volts):.2f} V, "
              f"{degrees(min(temps))} to {degrees(max(temps))} C")
    return [
        ["D",     "input",  "data, captured on the falling CLK_N edge", f"{found['capacitance']['D']:.2f}"],
        ["CLK_N", "input",  "clock, acting on its falling edge",        f"{found['capacitance']['CLK_N']:.2f}"],
        ["Q",     "output", "flip-flop output to one scan electrode",   f"load up to {found['max_load']:.2f}"],
        ["VPWR",  "power",  supply,                                     "supply"],
        ["VGND",  "ground", "ground",                                   "supply"],
    ]


# ----------------------------------------------------------------------
# Operating range
# ----------------------------------------------------------------------

def cold_runs(cell, path=None):
    """The corners of make cold and the rows that it runs for one cell."""
    path = Path(path or ROOT / COLD)
    try:
        corners = list(harness.read_corners(path))
        with open(path, "rb") as handle:
            rows = [row["name"] for row in tomllib.load(handle).get("spec", []) if row["cell"] == cell]
    except harness.JobError as error:
        raise DatasheetError(str(error)) from None
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: a row lacks or garbles {error}") from None
    return corners, rows


def operating_words(cell, corners, cold, rows):
    """Which runs stand behind the pin table's supply and temperature ranges."""
    coldest = min(corner.temp for corner in harness.OTHER_CORNERS)
    colder = [corner.name for corner in harness.OTHER_CORNERS if corner.temp == coldest]
    volts = sorted({corner.vdd for corner in cold})
    words = (f"VPWR's supply range is that of the CI corners, which run at "
             f"{listed([degrees(temp) for temp in sorted({corner.temp for corner in corners})])} C. "
             f"Its temperature range reaches {degrees(coldest)} C through the Liberty that make corners "
             f"writes at {listed(colder)}. ")
    where = (f"{listed([corner.name for corner in cold])}, the cold or slow corners at "
             f"{volts[0]:.1f} to {volts[-1]:.1f} V")
    if rows:
        return words + f"make cold runs its rows {listed(rows)} at {where} ({COLD})."
    return words + f"make cold runs no row of {cell} at {where}."


# ----------------------------------------------------------------------
# Dead band runs
# ----------------------------------------------------------------------

def read_json(path):
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"no dead band figures at {path}; run python3 -m sweepflop.deadband") from None
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{path} holds no object of runs")
    return data


def nominal_run(data, cell, corner, path):
    """The one nominal run of a cell at a corner, which must have measured."""
    try:
        runs = [run for run in data["runs"]
                if run["cell"] == cell.name and run["corner"] == corner and run["sample"] == 0]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: a run lacks or garbles {error}") from None
    if len(runs) != 1:
        raise DatasheetError(f"{path} holds {len(runs)} nominal runs of {cell.name} at {corner}, not one")
    run = runs[0]
    if run.get("failures"):
        raise DatasheetError(f"{path}: the nominal run of {cell.name} at {corner} is void: "
                             + "; ".join(run["failures"]))
    if not isinstance(run.get("figures"), dict) or not isinstance(run.get("folder"), str):
        raise DatasheetError(f"{path}: the nominal run of {cell.name} at {corner} has no figures or folder")
    return run


def figure_of(run, name, path):
    if name not in run["figures"]:
        raise DatasheetError(f"{path}: the run of {run['cell']} at {run['corner']} has no {name}")
    return number(run["figures"][name], f"{path}: {name} of {run['cell']} at {run['corner']}")


def level_text(value, vdd):
    """A clock level, or failed for the failing value that lies outside the supply."""
    return volts(value) if -1e-6 * vdd <= value <= vdd * (1 + 1e-6) else FAILED


def band_text(value, vdd):
    """A measured dead band lies within plus and minus VPWR, and a failing one far below."""
    return volts(value) if value >= -vdd * (1 + 1e-6) else FAILED


def agreement_text(value):
    return f"{value:.3f}" if value < measure.AGREEMENT_FAILED else FAILED


def worst_text(data, cell, corners, path):
    try:
        worst = data["worst"][cell.name]
        value = number(worst["static_deadband_v"], f"{path}: worst dead band of {cell.name}")
        corner, sample = worst["corner"], worst["sample"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: the worst case of {cell.name} lacks or garbles {error}") from None
    vdd = {item.name: item.vdd for item in corners}
    if corner not in vdd or isinstance(sample, bool) or not isinstance(sample, int) or sample < 0:
        raise DatasheetError(f"{path}: the worst case of {cell.name} names corner {corner!r} sample {sample!r}")
    return f"{band_text(value, vdd[corner])} at {run_name(corner, sample)}"


def misses_of(data, cell, path):
    """(row, corner, sample, value, pending row) of each binding miss of the cell."""
    try:
        return [(miss["row"], miss["corner"], miss["sample"], miss["value"], miss["pending"])
                for miss in data.get("misses", []) if miss["cell"] == cell.name]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: a binding miss lacks or garbles {error}") from None


def run_name(corner, sample):
    return f"{corner}, " + ("nominal" if sample == 0 else f"sample {sample}")


def misses_in_brief(misses):
    """The misses of each row by corner and sample, for the page."""
    rows = {}
    for row, corner, sample, _, pending in misses:
        rows.setdefault((row, pending), {}).setdefault(corner, []).append(sample)
    parts = []
    for (row, pending), corners in rows.items():
        places = []
        for corner, samples in corners.items():
            runs = ["nominal" if sample == 0 else f"sample {sample}" for sample in sorted(samples)]
            places.append(f"{corner} ({', '.join(runs)})")
        parts.append(f"{row} at {'; '.join(places)}, held by {pending}")
    return "Binding misses in signoff/pending: " + ". ".join(parts) + "."


# ----------------------------------------------------------------------
# Sign-off runs
# ----------------------------------------------------------------------

def values_table(folder):
    """Rows of a whole signoff run's values.csv, by (row, where)."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not {"row", "where", "value", "unit"} <= set(reader.fieldnames or ()):
                raise DatasheetError(f"{path} lacks the columns row, where, value and unit")
            found = {}
            for line, entry in enumerate(reader, start=2):
                if None in entry or None in entry.values():
                    raise DatasheetError(f"{path}:{line}: not one field per column")
                place = (entry["row"], entry["where"])
                if place in found:
                    raise DatasheetError(f"{path}:{line}: {entry['row']} at {entry['where']} is given twice")
                found[place] = (entry["value"], entry["unit"], line)
    except FileNotFoundError:
        raise DatasheetError(f"no values at {path}; run signoff run signoff/sweep5v.toml") from None
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    return path, found


def value_of(table, row, where, unit):
    path, found = table
    if (row, where) not in found:
        raise DatasheetError(f"{path} has no {row} at {where}")
    text, given, line = found[(row, where)]
    if given != unit:
        raise DatasheetError(f"{path}:{line}: {row} is in {given!r}, not {unit}")
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}:{line}: can't read {row} value {text!r}") from None
    return number(value, f"{path}:{line}: {row}")


def edge_case(figures, key, path):
    """One frequency's longest tolerated edge from an edges bench post.log."""
    def flag(name):
        value = figures.get(f"{name}_{key}")
        if value not in (0, 1):
            raise DatasheetError(f"{path}: {name}_{key} is {value!r}, not 0 or 1")
        return value == 1

    def time_of(name, present=True):
        value = figures.get(f"{name}_{key}_ns")
        if not present:
            if value is not None:
                raise DatasheetError(f"{path}: {name}_{key}_ns is printed where no limit lies between the ends")
            return None
        if value is None:
            raise DatasheetError(f"{path} has no {name}_{key}_ns")
        if number(value, f"{path}: {name}_{key}_ns") <= 0:
            raise DatasheetError(f"{path}: {name}_{key}_ns is {value}, not a positive time")
        return float(value)

    shortest, top = time_of("shortest"), time_of("top")
    no_limit, fails, agree = flag("no_limit"), flag("fails_shortest"), flag("reruns_agree")
    if not shortest < top:
        raise DatasheetError(f"{path}: the shortest edge {shortest} ns is not below the top {top} ns")
    if no_limit and fails:
        raise DatasheetError(f"{path}: at {key} the top edge shifts every bit but the shortest loses one")
    if no_limit or fails:
        time_of("longest", present=False)
        time_of("failing", present=False)
        return Edge("no_limit" if no_limit else "fails_shortest", shortest, top, agree=agree)
    longest, failing = time_of("longest"), time_of("failing")
    if not shortest <= longest < failing <= top:
        raise DatasheetError(f"{path}: at {key} the edges {shortest}, {longest}, {failing} and {top} ns "
                             "are not in order")
    return Edge("limit" if agree else "range", shortest, top, longest, failing, agree)


def edges_post(path, circuit):
    """Figures and notes of an edges bench post.log, whose failed or unread line fails it."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path}: the run left no measurement; run signoff run signoff/sweep5v.toml") from None
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    own = f"edges_{circuit}: "
    figures, notes = {}, []
    for line in lines:
        text = line.strip()
        match = readings.FIGURE.match(text)
        if match:
            if match[1] in figures:
                raise DatasheetError(f"{path} prints {match[1]} twice")
            figures[match[1]] = float(match[2])
        elif text.startswith(own + "measurement failed, "):
            raise DatasheetError(f"{path}: {text}")
        elif text.startswith(own):
            notes.append(text[len(own):])
        elif text:
            raise DatasheetError(f"{path}: unread line {text!r}")
    return figures, notes


def edges_of(folder, cell, corners):
    """Each corner's edge cases and the notes of its searches."""
    found, notes = {}, []
    for corner in corners:
        path = Path(folder) / "spec" / f"edges_{cell.circuit}" / corner.name / "post.log"
        figures, said = edges_post(path, cell.circuit)
        found[corner.name] = {key: edge_case(figures, key, path) for key, _, _ in FREQUENCIES}
        notes += [(corner.name, note) for note in said]
    return found, notes


# ----------------------------------------------------------------------
# Waveforms and layout
# ----------------------------------------------------------------------

TRACES = (("master", "v(x1.m)", 0, "master, D rising"), ("master", "v(x1.m)", 1, "master, D falling"),
          ("slave",  "v(q1)",   0, "slave, Q rising"),  ("slave",  "v(q1)",   1, "slave, Q falling"))


def clock_ramps():
    """(start, stop) of each clock ramp of the 25 ns level run."""
    clock, _, windows, _ = bench.level_timing(bench.SLOW_EDGE, bench.LEVEL_HOLD)
    ramps = [(first[0], second[0]) for first, second in zip(clock, clock[1:]) if first[1] != second[1]]
    return ramps, windows


def level_waves(folder):
    """Each stage's output against the clock over the ramp on which it crosses VPWR/2."""
    path = Path(folder) / "levels_25ns.txt"
    try:
        table = measure.read_table(path)
        vdd = bench.supply(table, path)
        times = measure.column(table, "time", path)
        clock = measure.column(table, "v(clk_n)", path)
        ramps, windows = clock_ramps()
        waves = {"vdd": vdd}
        for stage, name, index, label in TRACES:
            output = measure.column(table, name, path)
            start, stop = getattr(windows, stage)[index]
            found = measure.crossings(times, output, vdd / 2, start, stop)
            inside = [ramp for ramp in ramps if ramp[1] > start and ramp[0] < stop]
            if found:
                chosen = [ramp for ramp in inside if ramp[0] <= found[0]][-1:] or inside[:1]
            else:
                chosen = inside[:1]
            if not chosen:
                raise DatasheetError(f"{path}: no clock ramp lies in the {label} window")
            # A stage that crosses after its ramp has ended is shown up to the crossing.
            first, last = chosen[0]
            if found:
                last = min(stop, max(last, found[0] + bench.SLOW_EDGE / 5))
            points = [point for point, moment in enumerate(times) if first <= moment <= last]
            if len(points) < 2:
                raise DatasheetError(f"{path}: the {label} ramp holds {len(points)} points")
            level = measure.value_at(times, clock, found[0]) if len(found) == 1 else None
            waves[label] = ([clock[point] for point in points], [output[point] for point in points], level)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None
    return waves


# Drawn from the bottom up.
LAYOUT_LAYERS = (
    ("nwell",   "nwell",   "#c8e6a0", 0.35),
    ("hvi",     "hvi",     "#f0d8f0", 0.25),
    ("diff",    "diff",    "#2e9b3a", 0.55),
    ("tap",     "tap",     "#7a4fbf", 0.55),
    ("poly",    "poly",    "#d6282b", 0.55),
    ("licon",   "licon1",  "#202020", 0.85),
    ("li1",     "li1",     "#4f8fd8", 0.40),
    ("mcon",    "mcon",    "#f28e1c", 0.85),
    ("met1",    "met1",    "#1f3f9f", 0.30),
)


def layout_shapes(folder, cell):
    path = Path(folder) / f"{cell.name}.gds"
    if not path.is_file():
        raise DatasheetError(f"no layout at {path}; run make views")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    top = layout.cell(cell.name)
    if top is None:
        raise DatasheetError(f"{path} has no cell {cell.name}")

    shapes = {}
    for key, name, _, _ in LAYOUT_LAYERS:
        index = layout.find_layer(*frame.LAYERS[key])
        if index is None:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        shapes[name] = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                        for polygon in region.each()]
    if not any(shapes.values()):
        raise DatasheetError(f"{path}: {cell.name} has no shape on the drawn layers")
    boundary = layout.find_layer(*frame.LAYERS["boundary"])
    box = top.bbox_per_layer(boundary) if boundary is not None else db.Box()
    shapes["outline"] = None if box.empty() else box.to_dtype(layout.dbu)
    shapes["extent"] = top.dbbox()
    return shapes


def describe():
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError as error:
        raise DatasheetError(f"can't run git: {error.strerror}") from None
    if result.returncode != 0 or not result.stdout.strip():
        raise DatasheetError(f"git describe failed in {ROOT}: {result.stderr.strip()}")
    return result.stdout.strip()


# ----------------------------------------------------------------------
# Gathering
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Inputs:
    signoff:  str
    deadband: str
    lib:      str
    gds:      str


def study_rows(cell, data, table, edges, corners, path):
    """The study figures of one cell per corner, each beside the study's figure."""
    study = readings.STUDY[cell.circuit]
    runs = {corner.name: nominal_run(data, cell, corner.name, path) for corner in corners}
    deadband = f"deadband slice_{cell.circuit}"
    rows = []
    for name, title in LEVELS:
        rows.append(Row(title, deadband,
                        [level_text(figure_of(runs[corner.name], name, path), corner.vdd) for corner in corners],
                        volts(study[name])))
    for name, title, given in (("deadband_v", "Dead band, 25 ns edges (V)", cell.band),
                               ("static_deadband_v", "Quasi-static dead band (V)", NOT_GIVEN)):
        rows.append(Row(title, deadband,
                        [band_text(figure_of(runs[corner.name], name, path), corner.vdd) for corner in corners],
                        given))
    rows.append(Row("Agreement (share of VPWR)", deadband,
                    [agreement_text(figure_of(runs[corner.name], "agreement_frac", path)) for corner in corners],
                    NOT_GIVEN))
    for key, title, _ in FREQUENCIES:
        rows.append(Row(f"Longest tolerated edge, {title}, {EDGE_LOAD} on Q (ns)",
                        f"signoff edges_{cell.circuit}",
                        [edges[corner.name][key].text() for corner in corners], cell.edges[key]))
    for row, title in ((f"energy_{cell.circuit}", "Energy per cycle, D toggling (pJ)"),
                       (f"clock_energy_{cell.circuit}", "Energy per cycle, D constant (pJ)")):
        rows.append(Row(title, f"signoff energy_{cell.circuit}",
                        [significant(value_of(table, row, corner.name, "pJ")) for corner in corners], NOT_GIVEN))
    area = value_of(table, f"area_{cell.circuit}", f"the bounding box of {cell.name}", "um2")
    rows.append(Row("Area (um2)", "signoff area", [f"{area:.2f}"], NOT_GIVEN))
    rows.append(Row("Worst-case dead band, every corner and sample (V)", "deadband, all runs",
                    [worst_text(data, cell, corners, path)], NOT_GIVEN))

    failures = []
    for corner in corners:
        for message in runs[corner.name].get("level_failures", []):
            failures.append((corner.name, readings.shorten(str(message))))
    return rows, failures, runs


def gather(name, inputs, cells=tuple(CELLS)):
    """Everything that one cell's datasheet shows, or a DatasheetError naming the missing input."""
    for each in [name, *cells]:
        if each not in CELLS:
            raise DatasheetError(f"no datasheet is defined for {each}; the drawn cells are {', '.join(CELLS)}")
    cell = CELLS[name]

    # The edge plot sets the cell beside every other cell given a datasheet with it.
    plotted = [other for other in CELLS.values() if other.name in cells or other.name == name]
    path = schematic(cell)
    lengths = gate_lengths(path, cell.name, cell.transistors)

    try:
        corners = list(harness.ci_corners())
    except harness.JobError as error:
        raise DatasheetError(str(error)) from None
    if TYPICAL not in [corner.name for corner in corners]:
        raise DatasheetError(f"{TYPICAL} is not among the CI corners")

    found = {corner.name: liberty_figures(inputs.lib, cell.name, corner.name) for corner in corners}
    timing = [timing_row(corner.name, found[corner.name]) for corner in corners]
    cold, cold_rows = cold_runs(cell.name)
    pins = pin_rows(found[TYPICAL], corners, corners + list(harness.OTHER_CORNERS) + cold)
    operating = operating_words(cell.name, corners, cold, cold_rows)

    data = read_json(inputs.deadband)
    table = values_table(inputs.signoff)
    edges, searches = {}, {}
    for other in plotted:
        edges[other.name], searches[other.name] = edges_of(inputs.signoff, other, corners)
    rows, failures, runs = study_rows(cell, data, table, edges[cell.name], corners, inputs.deadband)

    # Run folders in figures.json are written from the project root.
    folder = Path(runs[TYPICAL]["folder"])
    waves = level_waves(folder if folder.is_absolute() else ROOT / folder)

    notes = [NOTES["band"]]
    if cell.circuit == "r":
        notes.append(NOTES["ninety"])
    notes.append(NOTES["edges"])
    if any(DISAGREE in value for row in rows for value in row.values):
        notes.append(NOTES["disagree"])
    if any(FAILED in value for row in rows for value in row.values):
        notes.append(NOTES["failed"])

    command = data.get("command")
    if not isinstance(command, str) or not command.strip():
        raise DatasheetError(f"{inputs.deadband} names no command that made it")
    spec = Path(inputs.signoff) / "spec"
    paths = {"lib":       str(Path(inputs.lib) / liberty.file_name("CORNER")),
             "deadband":  str(inputs.deadband),
             "command":   command,
             "nominal":   str(folder.parent / "CORNER"),
             "levels":    str(folder / "levels_25ns.txt"),
             "signoff":   str(inputs.signoff),
             "edges":     str(spec / f"edges_{cell.circuit}" / "CORNER" / "post.log"),
             "values":    str(spec / "values.csv"),
             "gds":       str(Path(inputs.gds) / f"{cell.name}.gds"),
             "schematic": shown_path(path)}
    return Sheet(cell, corners, pins, operating, timing, rows, notes, misses_of(data, cell, inputs.deadband),
                 failures, searches[cell.name], paths, describe(), waves, edges, layout_shapes(inputs.gds, cell),
                 lengths, in_spread(cell))


# ----------------------------------------------------------------------
# Page
# ----------------------------------------------------------------------

WIDTH, HEIGHT = 8.27, 11.69     # A4 portrait, inches
MARGIN        = 0.45
TEXT          = 7.0             # body size, points
SMALL         = 6.2
LINE          = 0.118           # one line of table text, inches
CORNER_COLOURS = ("#1b6fb5", "#d9541e", "#2a9d4a", "#8a3ab9")


@dataclasses.dataclass(frozen=True)
class Style:
    line:  str      # line style
    fill:  str      # marker fill style, any empty half white
    shift: float    # factor on the clock frequency, so that the circuits stand apart
    words: str      # legend text after the circuit's name


CELL_STYLES = {"r":  Style("-",  "full",   0.7,  "filled, left"),
               "i":  Style("--", "none",   1.0,  "open, middle"),
               "ii": Style("-.", "bottom", 1.43, "half filled, right")}


class Page:
    def __init__(self):
        self.figure = plt.figure(figsize=(WIDTH, HEIGHT))

    def text(self, x, y, words, **options):
        options.setdefault("fontsize", TEXT)
        self.figure.text(x / WIDTH, 1 - y / HEIGHT, words, va="top", ha="left", **options)

    def rule(self, y, start=MARGIN, stop=WIDTH - MARGIN, weight=0.6):
        self.figure.add_artist(Line2D([start / WIDTH, stop / WIDTH], [1 - y / HEIGHT] * 2,
                                      color="black", linewidth=weight))

    def paragraph(self, y, words, width=WIDTH - 2 * MARGIN, size=TEXT, x=MARGIN, **options):
        """Wrapped text from y down, returning the y below it."""
        per_line = int(width / (size * 0.55 / 72))
        lines = textwrap.wrap(words, per_line)
        self.text(x, y, "\n".join(lines), fontsize=size, linespacing=1.25, **options)
        return y + len(lines) * size * 1.25 / 72 + 0.03

    def heading(self, y, words):
        self.text(MARGIN, y, words, fontsize=9, fontweight="bold")
        return y + 0.2

    def table(self, y, columns, rows, widths, x=MARGIN, size=SMALL):
        """Rows under a bold header between rules, returning the y below the table."""
        stop = x + sum(widths)
        self.rule(y, x, stop, 0.8)

        def place(top, cells, **options):
            height = 1
            left = x
            for cell, width in zip(cells, widths):
                self.text(left + 0.04, top + 0.025, cell, fontsize=size, linespacing=1.15, **options)
                height = max(height, cell.count("\n") + 1)
                left += width
            return top + height * LINE + 0.025

        y = place(y, columns, fontweight="bold")
        self.rule(y, x, stop, 0.5)
        for cells in rows:
            y = place(y, cells)
        self.rule(y, x, stop, 0.8)
        return y + 0.06

    def axes(self, x, y, width, height):
        return self.figure.add_axes([x / WIDTH, 1 - (y + height) / HEIGHT, width / WIDTH, height / HEIGHT])


def wrapped(words, width):
    lines = textwrap.wrap(words, width, break_long_words=False, break_on_hyphens=False)
    return "\n".join(lines) if len(words) > width else words


def figure_cells(sheet):
    """The study table's rows as page text, the edges wrapped to their columns."""
    rows = []
    for row in sheet.figures:
        if len(row.values) == len(sheet.corners):
            values = [wrapped(value, 17) for value in row.values]
        else:
            values = [row.values[0]] + [""] * (len(sheet.corners) - 1)
        rows.append([wrapped(row.figure, 50), row.run] + values + [row.study])
    return rows


def level_plot(axes, sheet):
    vdd = sheet.waves["vdd"]
    colours = {"master, D rising": "#1b6fb5", "master, D falling": "#7fb2e0",
               "slave, Q rising": "#d9541e", "slave, Q falling": "#f2a67e"}
    for _, _, _, label in TRACES:
        clock, output, level = sheet.waves[label]
        shown = f"{label} ({level:.2f} V)" if level is not None else f"{label} (no single crossing)"
        axes.plot(clock, output, color=colours[label], linewidth=1.1, label=shown)
        if level is not None:
            axes.plot([level], [vdd / 2], "o", color=colours[label], markersize=3)
    axes.axhline(vdd / 2, color="grey", linestyle=":", linewidth=0.8)
    axes.text(0.02 * vdd, vdd / 2 + 0.03 * vdd, "VPWR/2", fontsize=SMALL, color="grey")
    axes.set_xlim(-0.02 * vdd, 1.02 * vdd)
    axes.set_ylim(-0.05 * vdd, 1.05 * vdd)
    axes.set_xlabel("Clock level v(CLK_N) (V)", fontsize=SMALL + 0.5)
    axes.set_ylabel("Stage output (V)", fontsize=SMALL + 0.5)
    axes.set_title(f"Stage outputs on 25 ns CLK_N edges, {TYPICAL}", fontsize=TEXT)
    axes.tick_params(labelsize=SMALL)
    axes.legend(fontsize=SMALL - 1.2, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False,
                borderaxespad=0)


def marker_fill(style, colour):
    return {"fillstyle": style.fill, "markerfacecolor": colour, "markerfacecoloralt": "white"}


def circuits(sheet):
    """The circuits of the edge plot, as R, I and II."""
    return listed([CELLS[name].circuit.upper() for name in sheet.edges])


def edge_title(sheet):
    return f"Longest tolerated edge, {circuits(sheet)}\nwith {EDGE_LOAD} on each Q"


def edge_plot(axes, sheet):
    frequencies = [frequency for _, _, frequency in FREQUENCIES]
    axes.plot(frequencies, [0.5e9 / frequency for frequency in frequencies], color="grey",
              linestyle=":", linewidth=0.8)
    for name in sheet.edges:
        style = CELL_STYLES[CELLS[name].circuit]
        for colour, corner in zip(CORNER_COLOURS, sheet.corners):
            cases = [sheet.edges[name][corner.name][key] for key, _, _ in FREQUENCIES]
            places = [frequency * style.shift for frequency in frequencies]
            axes.plot(places, [case.plotted() for case in cases], color=colour, linestyle=style.line,
                      linewidth=0.9)
            for place, case in zip(places, cases):
                marker = {"no_limit": "^", "fails_shortest": "v"}.get(case.kind, "o")
                axes.plot([place], [case.plotted()], marker=marker, color=colour, markersize=4,
                          **marker_fill(style, colour))
                if case.kind == "range":
                    axes.plot([place, place], [case.longest, case.failing], color=colour, linewidth=2.2)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("Clock frequency (Hz)", fontsize=SMALL + 0.5)
    axes.set_ylabel("Longest tolerated CLK_N edge (ns)", fontsize=SMALL + 0.5)
    axes.set_title(edge_title(sheet), fontsize=TEXT)
    axes.tick_params(labelsize=SMALL)

    handles = [Line2D([], [], color=colour, label=corner.name)
               for colour, corner in zip(CORNER_COLOURS, sheet.corners)]
    for name in sheet.edges:
        circuit = CELLS[name].circuit
        style = CELL_STYLES[circuit]
        handles.append(Line2D([], [], color="black", linestyle=style.line, marker="o",
                              label=f"{circuit.upper()}, {style.words}", **marker_fill(style, "black")))
    handles += [Line2D([], [], color="black", linestyle="", marker="^", label="no limit, drawn at half the period"),
                Line2D([], [], color="black", linestyle="", marker="v", label="fails at the shortest edge tried"),
                Line2D([], [], color="black", linewidth=2.2, label="range where reruns disagree"),
                Line2D([], [], color="grey", linestyle=":", label="half the period")]
    axes.legend(handles=handles, fontsize=SMALL - 1.2, loc="upper left", bbox_to_anchor=(1.01, 1.0),
                frameon=False, borderaxespad=0)


def layout_plot(axes, sheet):
    for _, name, colour, alpha in LAYOUT_LAYERS:
        polygons = sheet.layout.get(name)
        if polygons:
            axes.add_collection(PolyCollection(polygons, facecolor=colour, edgecolor=colour, alpha=alpha,
                                               linewidth=0.3, label=name))
    outline = sheet.layout["outline"]
    extent = outline or sheet.layout["extent"]
    if outline:
        axes.plot([outline.left, outline.right, outline.right, outline.left, outline.left],
                  [outline.bottom, outline.bottom, outline.top, outline.top, outline.bottom],
                  color="black", linewidth=0.8, label="prBoundary")
    axes.set_xlim(extent.left - 0.2, extent.right + 0.2)
    axes.set_ylim(extent.bottom - 0.2, extent.top + 0.2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)", fontsize=SMALL)
    axes.set_ylabel("y (um)", fontsize=SMALL)
    axes.tick_params(labelsize=SMALL - 0.5)
    axes.set_title(f"Layout of {sheet.cell.name}", fontsize=TEXT)
    axes.legend(fontsize=SMALL - 1.2, loc="upper left", bbox_to_anchor=(1.02, 1.0), frameon=False,
                borderaxespad=0)


def in_spread(cell, path=None):
    """Whether the committed mismatch spread lists the cell in its table."""
    path = Path(path or ROOT / MONTECARLO)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error.strerror}") from None
    if "list-table::" not in text:
        raise DatasheetError(f"{path} holds no table")
    return re.search(rf"^   \* - {re.escape(cell.name)}$", text, re.M) is not None


def spread_words(sheet):
    if sheet.spread:
        return (f"Its spread over 200 mismatch samples at each typical corner is in {MONTECARLO}, "
                "written by make montecarlo.")
    return (f"make montecarlo has not been run on this cell since it was drawn, so {MONTECARLO} "
            "does not give its spread.")


def sources(sheet):
    paths = sheet.paths
    spread = (f"Spread of the worst case over 200 mismatch samples: make montecarlo, {MONTECARLO}."
              if sheet.spread else f"{MONTECARLO} does not give this cell's spread yet.")
    return (f"Sources. Liberty: make liberty (python3 -m sweepflop.characterise), {paths['lib']}. "
            f"deadband: {paths['command']}, nominal runs and the worst case over every run, "
            f"{paths['deadband']}. signoff: signoff run signoff/sweep5v.toml, edges {paths['edges']}, "
            f"energy and area {paths['values']}. Layout: make views, {paths['gds']}. {spread}")


def render(sheet):
    """The one page of a cell's datasheet as a matplotlib figure."""
    page = Page()
    cell = sheet.cell
    corners = [corner.name for corner in sheet.corners]

    # title
    page.text(MARGIN, 0.38, cell.name, fontsize=16, fontweight="bold")
    page.text(WIDTH - MARGIN - 2.45, 0.47, "sweep5v library, SKY130, 5 V devices", fontsize=TEXT, color="#444444")
    page.rule(0.72, weight=1.2)

    # design
    y = page.heading(0.8, "1  Design")
    y = page.paragraph(y, f"{cell.about} {SLICE} {devices(sheet)} Study, 2 um context: {cell.transistors} "
                          f"transistors and a maximum operating frequency of {cell.frequency} (Table 1).")

    # pins, with the layout beside them
    y = page.heading(y + 0.04, "2  Pins")
    top = y
    y = page.paragraph(y, f"Pins in port order, with pin capacitance from the Liberty of {TYPICAL}.", width=4.0)
    y = page.table(y, list(PIN_COLUMNS), sheet.pins, [0.5, 0.6, 1.95, 1.0])
    y = page.paragraph(y + 0.03, sheet.operating, width=4.3, size=SMALL - 0.4)
    layout_plot(page.axes(4.95, top - 0.05, 2.25, 1.34), sheet)
    y = max(y, top + 1.62)

    # timing
    y = page.heading(y + 0.02, "3  Timing")
    y = page.paragraph(y, "Liberty figures at each CI corner, at the first CLK_N slew and 0.1 pF on Q. "
                          "Setup and hold, read at the first D slew too, give the larger of the D rising "
                          "and D falling constraints and name that edge. max_transition comes from a "
                          "10 MHz chain with 0.005 pF and with 0.15 pF on each Q, and it is the 20 to 80% "
                          f"time of a straight CLK_N ramp. {SHAPE}")
    y = page.table(y, [wrapped(title, 13) for title in TIMING_COLUMNS], sheet.timing,
                   [0.95, 0.75, 0.95, 0.95, 1.3, 1.3, 1.1])

    # study figures
    y = page.heading(y + 0.02, "4  The study's figures")
    y = page.paragraph(y, "Figures of the plan at each CI corner, each row naming the run that made it, with "
                          "the study's figure beside it as 2 um context at 5 V.")
    y = page.table(y, ["Figure", "Run"] + corners + ["Study, 2 um"], figure_cells(sheet),
                   [2.45, 0.9] + [0.83] * len(corners) + [0.7])
    for mark, note in sheet.notes:
        y = page.paragraph(y, f"{mark} {note}".strip(), size=SMALL - 0.4)
    if sheet.misses:
        y = page.paragraph(y, misses_in_brief(sheet.misses), size=SMALL - 0.4)

    # plots
    y = page.heading(y + 0.03, "5  Plots")
    height = HEIGHT - MARGIN - 0.62 - (y + 0.12) - 0.42
    level_plot(page.axes(MARGIN + 0.42, y + 0.12, 2.1, height), sheet)
    edge_plot(page.axes(4.8, y + 0.12, 1.75, height), sheet)

    # sources
    footer = HEIGHT - MARGIN - 0.5
    page.rule(footer - 0.05)
    y = page.paragraph(footer, sources(sheet), size=SMALL - 0.6)
    page.text(MARGIN, y, f"Generated by {COMMAND} from the working tree at commit {sheet.commit}.",
              fontsize=SMALL - 0.6)
    return page.figure


def write_pdf(sheet, path):
    figure = render(sheet)
    try:
        figure.savefig(path)
    finally:
        plt.close(figure)


# ----------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------

def list_table(columns, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [list(columns)] + [list(row) for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def section(number, title):
    heading = f"{number}. {title}"
    return [heading, "-" * len(heading), ""]


def rst(sheet, pdf):
    cell = sheet.cell
    corners = [corner.name for corner in sheet.corners]
    title = f"{cell.name} datasheet"
    lines = [f".. {GENERATED}", "", title, "=" * len(title), ""]

    lines += section(1, "Design")
    lines += [f"{cell.about} {SLICE} {devices(sheet)} "
              f"As 2 um context, Table 1 of the study gives {cell.transistors} transistors and a maximum "
              f"operating frequency of {cell.frequency} for this circuit.", "",
              f"The numbers come from the working tree at commit {sheet.commit}.", ""]

    lines += section(2, "Pins")
    lines += [f"The table gives the pins in port order, with the pin capacitance of D and CLK_N from "
              f"the Liberty of {TYPICAL}, {sheet.paths['lib'].replace('CORNER', TYPICAL)}, written by "
              "make liberty (python3 -m sweepflop.characterise).", ""]
    lines += list_table(PIN_COLUMNS, sheet.pins)
    lines += [sheet.operating, ""]

    lines += section(3, "Timing")
    lines += [f"The table gives the Liberty figures of each CI corner from {sheet.paths['lib']}, written by "
              "make liberty (python3 -m sweepflop.characterise). Clock-to-Q is read at the first CLK_N slew "
              "and 0.1 pF on Q. Setup and hold are read at the first CLK_N slew and the first D slew, and "
              "each gives the larger of its D rising and D falling constraints with the edge that sets it. "
              "Their Liberty tables have D's slew as a second axis. max_transition comes "
              "from a chain of three slices at 10 MHz that shifts every bit with 0.005 pF and with 0.15 pF "
              "on each Q, the ends of the tables' load range. The search runs straight CLK_N ramps only, so "
              f"max_transition is the 20 to 80% time of a straight ramp. {SHAPE}", ""]
    lines += list_table(TIMING_COLUMNS, sheet.timing)

    lines += section(4, "The study's figures")
    lines += ["The table gives every figure of architecture Section 7 at each CI corner, with the study's "
              "figure beside it as 2 um context at 5 V. The Run column names the run that made each row. "
              f"deadband slice_{cell.circuit} is the nominal run of each corner in {sheet.paths['nominal']}, "
              f"as {sheet.paths['deadband']} records it, written by {sheet.paths['command']}. "
              f"signoff edges_{cell.circuit} is the edges bench's {sheet.paths['edges']}, and signoff "
              f"energy_{cell.circuit} and signoff area are rows of {sheet.paths['values']}, all from "
              f"signoff run signoff/sweep5v.toml. The worst-case dead band is the least quasi-static dead "
              f"band over every corner and mismatch sample of the dead band runs. {spread_words(sheet)}", ""]
    each = [row for row in sheet.figures if len(row.values) == len(corners)]
    once = [row for row in sheet.figures if len(row.values) != len(corners)]
    lines += list_table(["Figure", "Run"] + corners + ["Study, 2 um"],
                        [[row.figure, row.run] + row.values + [row.study] for row in each])
    lines += ["The next table gives the figures that are one number for the cell.", ""]
    lines += list_table(["Figure", "Run", "Value", "Study, 2 um"],
                        [[row.figure, row.run, row.values[0], row.study] for row in once])
    for mark, note in sheet.notes:
        lines += [f"Note {mark}. {note}" if mark else note, ""]
    if sheet.failures:
        lines += ["The nominal runs reported these failed level measurements.", ""]
        lines += [f"- {corner}, {message}" for corner, message in sheet.failures] + [""]
    if sheet.searches:
        lines += [f"The edges benches noted these outcomes of their searches, in {sheet.paths['edges']}.", ""]
        lines += [f"- {corner}, {note}" for corner, note in sheet.searches] + [""]
    if sheet.misses:
        lines += ["The dead band runs found these binding misses, each held in signoff/pending.", ""]
        lines += [f"- {row} at {run_name(corner, sample)}, {value}, held by {pending}"
                  for row, corner, sample, value, pending in sheet.misses] + [""]

    lines += section(5, "Plots")
    lines += [f"The plots are in the PDF only, {pdf}. They show each stage's "
              f"output against the clock level on the 25 ns edges of the nominal {TYPICAL} run "
              f"({sheet.paths['levels']}), the longest tolerated edge with {EDGE_LOAD} on each Q against "
              f"clock frequency at each corner for {circuits(sheet)}, and the slice's layout drawn from "
              f"{sheet.paths['gds']}.", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Checks of a written datasheet
# ----------------------------------------------------------------------

PLOT_WORDS = ("Stage outputs on 25 ns CLK_N edges", "Clock level v(CLK_N) (V)", "VPWR/2",
              "Clock frequency (Hz)", "x (um)")


def shown(sheet):
    """Every text of the page's tables, in the order of the page."""
    texts = [cell for row in sheet.pins for cell in row]
    texts += [cell for row in sheet.timing for cell in row]
    texts += [text for row in sheet.figures for text in row.values + [row.study]]
    return texts


def squeezed(text):
    return "".join(text.split())


def pdf_problems(path, sheet):
    """What a written PDF lacks: one page, every table text and every plot."""
    path = Path(path)
    if not path.is_file():
        return [f"no datasheet at {path}; run make datasheets"]
    try:
        reader = PdfReader(path)
        pages = len(reader.pages)
        text = squeezed("".join(page.extract_text() for page in reader.pages))
    except (PdfReadError, ValueError) as error:
        return [f"{path} is not a readable PDF: {error}"]
    problems = [] if pages == 1 else [f"{path} has {pages} pages, not one"]
    words = shown(sheet) + list(PLOT_WORDS) + [edge_title(sheet), f"Layout of {sheet.cell.name}",
                                               sheet.cell.name, devices(sheet), sheet.operating]
    problems += [f"{path} lacks {word!r}" for word in words if squeezed(word) not in text]
    return problems


def rst_problems(path, sheet):
    """What a written text lacks: its generator line, its sections and every table text."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        return [f"can't read {path}: {error.strerror}"]
    problems = [] if text.startswith(f".. {GENERATED}\n") else [f"{path} does not begin by naming its generator"]
    if devices(sheet) not in text:
        problems.append(f"{path} lacks the gate lengths of {sheet.paths['schematic']}")
    if sheet.operating not in text:
        problems.append(f"{path} lacks the runs behind its operating range")
    titles = ["1. Design", "2. Pins", "3. Timing", "4. The study's figures", "5. Plots"]
    places = [text.find(f"\n{title}\n") for title in titles]
    if -1 in places or places != sorted(places):
        problems.append(f"{path} lacks the sections {', '.join(titles)} in order")
    cells = set()
    for line in text.splitlines():
        item = line.strip()
        if item.startswith("* - "):
            cells.add(item[4:])
        elif item.startswith("- "):
            cells.add(item[2:])
    problems += [f"{path} lacks {word!r}" for word in shown(sheet) if word not in cells]
    return problems


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="One-page datasheets of the drawn slices.")
    parser.add_argument("--signoff", default="build/signoff/sweep5v", help="folder of a whole signoff run")
    parser.add_argument("--deadband", default="build/deadband/figures.json")
    parser.add_argument("--lib", default="build/lib")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/datasheet", help="folder of the PDFs, emptied first")
    parser.add_argument("--rst-folder", default="doc/datasheet")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), metavar="CELL")
    args = parser.parse_args(argv)

    inputs = Inputs(args.signoff, args.deadband, args.lib, args.gds)
    out, text_folder = Path(args.out), Path(args.rst_folder)
    shutil.rmtree(out, ignore_errors=True)
    try:
        sheets = [gather(name, inputs, args.cells) for name in args.cells]
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True)
    text_folder.mkdir(parents=True, exist_ok=True)
    for sheet in sheets:
        start = time.process_time()
        write_pdf(sheet, out / f"{sheet.cell.name}.pdf")
        (text_folder / f"{sheet.cell.name}.rst").write_text(rst(sheet, out / f"{sheet.cell.name}.pdf"))
        print(f"{sheet.cell.name}: {out / sheet.cell.name}.pdf and {text_folder / sheet.cell.name}.rst "
              f"in {time.process_time() - start:.1f} CPU-s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
