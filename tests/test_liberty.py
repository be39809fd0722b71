# ======================================================================
# test_liberty.py  Liberty text written from a characterisation report
# ======================================================================

import copy
import dataclasses
import json
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sweepflop import characterise, liberty

CASES  = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "characterise_tt_report.json"
AREA   = 132.71
CELL   = "sweep5v_flop_r"

# Liberty units per SI unit
NS = 1e9
PF = 1e12
PJ = 1e12
NW = 1e9


def text(value):
    """A parsed attribute as plain text, quotes removed."""
    return str(getattr(value, "value", value))


@pytest.fixture(scope="module")
def figures():
    return json.loads(REPORT.read_text())["tables"]


@pytest.fixture(scope="module")
def library(figures):
    return parse_liberty(liberty.library([(figures, AREA)], "python3 -m sweepflop.characterise --corners ci"))


@pytest.fixture(scope="module")
def cell(library):
    cells = library.get_groups("cell", CELL)
    assert len(cells) == 1
    return cells[0]


def pin(cell, name):
    pins = cell.get_groups("pin", name)
    assert len(pins) == 1
    return pins[0]


def timing(group, kind):
    groups = [found for found in group.get_groups("timing") if text(found["timing_type"]) == kind]
    assert len(groups) == 1, f"{len(groups)} {kind} timing groups"
    assert text(groups[0]["related_pin"]) == "CLK_N"
    return groups[0]


def values(group, name):
    tables = group.get_groups(name)
    assert len(tables) == 1
    return tables[0].get_array("values").tolist()


def index(group, name, number):
    return table_index(group.get_groups(name)[0], number)


def table_index(table, number):
    return table.get_array(f"index_{number}").tolist()[0]


# ----------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------

def test_file_name_follows_the_kit():
    assert liberty.file_name("tt_025C_5v00") == "sweep5v__tt_025C_5v00.lib"


def test_units(library):
    assert text(library["time_unit"]) == "1ns"
    assert text(library["leakage_power_unit"]) == "1nW"
    size, unit = library["capacitive_load_unit"]
    assert (size, text(unit).lower()) == (1, "pf")


def test_slew_thresholds_are_20_and_80(library):
    for edge in ("rise", "fall"):
        assert library[f"slew_lower_threshold_pct_{edge}"] == 20
        assert library[f"slew_upper_threshold_pct_{edge}"] == 80


# The fixture's tables relabelled to each CI corner, so that a supply or
# temperature fixed in the writer shows.
@pytest.mark.parametrize("corner", characterise.corners("ci"), ids=lambda corner: corner.name)
def test_corner_conditions(figures, corner):
    relabelled = {**figures, "corner": dataclasses.asdict(corner)}
    library = parse_liberty(liberty.library([(relabelled, AREA)], "test"))
    corner = relabelled["corner"]
    assert text(library.args[0]) == liberty.file_name(corner["name"]).removesuffix(".lib")
    assert library["nom_voltage"] == corner["vdd"]
    assert library["nom_temperature"] == corner["temp"]
    assert text(library["default_operating_conditions"]) == corner["name"]
    conditions = library.get_groups("operating_conditions", corner["name"])
    assert len(conditions) == 1
    assert conditions[0]["voltage"] == corner["vdd"]
    assert conditions[0]["temperature"] == corner["temp"]


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

def test_flop_captures_on_clk_n_falling(cell):
    registers = cell.get_groups("ff")
    assert len(registers) == 1
    assert text(registers[0]["clocked_on"]) == "!CLK_N"
    assert text(registers[0]["next_state"]) == "D"


def test_clock_max_transition_is_the_report_limit(cell, figures):
    assert pin(cell, "CLK_N")["max_transition"] == pytest.approx(figures["max_transition"] * NS, rel=1e-5)


def test_clock_to_q_at_first_slew_and_01_pf(cell, figures):
    arc = timing(pin(cell, "Q"), "falling_edge")
    loads = index(arc, "cell_rise", 2)
    column = loads.index(pytest.approx(0.1))
    assert index(arc, "cell_rise", 1)[0] == pytest.approx(0.1)
    reported = figures["loads"].index(0.1e-12)
    for edge in ("rise", "fall"):
        assert values(arc, f"cell_{edge}")[0][column] == \
            pytest.approx(figures["delay"][edge][0][reported] * NS, rel=1e-5)


@pytest.mark.parametrize("name, source, edge", [
    ("cell_rise",       "delay",      "rise"),
    ("cell_fall",       "delay",      "fall"),
    ("rise_transition", "transition", "rise"),
    ("fall_transition", "transition", "fall"),
])
def test_output_tables_are_the_report_grids(cell, figures, name, source, edge):
    arc = timing(pin(cell, "Q"), "falling_edge")
    expected = [[value * NS for value in row] for row in figures[source][edge]]
    assert values(arc, name) == [pytest.approx(row, rel=1e-5) for row in expected]


# The report's rise and fall grids differ in every entry, and none is
# symmetric, so a swap of edges, of setup and hold or of the axes shows.
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraints_take_the_report_edges(cell, figures, kind):
    arc = timing(pin(cell, "D"), f"{kind}_falling")
    for edge in ("rise", "fall"):
        grid = figures[kind][edge]
        assert grid != [list(column) for column in zip(*grid)]
        expected = [[value * NS for value in row] for row in grid]
        assert values(arc, f"{edge}_constraint") == [pytest.approx(row, rel=1e-5) for row in expected]


def test_constraint_axes_are_the_clock_and_d_slews(library, figures):
    template = library.get_group("lu_table_template", "constraint_template")
    assert text(template["variable_1"]) == "related_pin_transition"
    assert text(template["variable_2"]) == "constrained_pin_transition"
    slews = [value * NS for value in figures["constraint_slews"]]
    for index in ("index_1", "index_2"):
        assert [float(field) for field in text(template[index][0]).split(",")] == pytest.approx(slews, rel=1e-5)


def test_leakage_group_per_state(cell, figures):
    groups = cell.get_groups("leakage_power")
    found = {text(group["when"]): group["value"] for group in groups}
    assert len(groups) == len(figures["leakage"]) == 8
    assert found == pytest.approx({condition: power * NW for condition, power in figures["leakage"].items()},
                                  rel=1e-5)


# Each figure in SI units against its Liberty entry. A slipped factor of
# 1e9 or 1e12 misses by far more than rounding to six digits.
SCALED = {
    "CLK_N max_transition":   (lambda cell: pin(cell, "CLK_N")["max_transition"],
                               lambda found: found["max_transition"], NS),
    "CLK_N rise_capacitance": (lambda cell: pin(cell, "CLK_N")["rise_capacitance"],
                               lambda found: found["capacitance"]["CLK_N"]["rise"], PF),
    "D fall_capacitance":     (lambda cell: pin(cell, "D")["fall_capacitance"],
                               lambda found: found["capacitance"]["D"]["fall"], PF),
    "Q max_capacitance":      (lambda cell: pin(cell, "Q")["max_capacitance"],
                               lambda found: found["loads"][-1], PF),
    "Q rise_transition":      (lambda cell: values(timing(pin(cell, "Q"), "falling_edge"), "rise_transition")[1][2],
                               lambda found: found["transition"]["rise"][1][2], NS),
    "Q rise_power":           (lambda cell: values(pin(cell, "Q").get_groups("internal_power")[0],
                                                   "rise_power")[2][1],
                               lambda found: found["output_energy"]["rise"][2][1], PJ),
    "CLK_N fall_power":       (lambda cell: values(pin(cell, "CLK_N").get_groups("internal_power")[0],
                                                   "fall_power")[0][3],
                               lambda found: found["clock_energy"]["fall"][3], PJ),
    "cell_leakage_power":     (lambda cell: cell["cell_leakage_power"],
                               lambda found: sum(found["leakage"].values()) / len(found["leakage"]), NW),
}


@pytest.mark.parametrize("name", SCALED)
def test_si_figure_in_liberty_units(cell, figures, name):
    written, reported, scale = SCALED[name]
    assert written(cell) == pytest.approx(reported(figures) * scale, rel=1e-5)


def test_slew_axis_in_ns(library, figures):
    templates = library.get_groups("lu_table_template", "delay_template")
    assert len(templates) == 1
    assert table_index(templates[0], 1) == pytest.approx([slew * NS for slew in figures["slews"]], rel=1e-5)
    assert table_index(templates[0], 2) == pytest.approx([load * PF for load in figures["loads"]], rel=1e-5)


# ----------------------------------------------------------------------
# Bad reports
# ----------------------------------------------------------------------

@pytest.mark.parametrize("section", ["hold", "leakage", "corner"])
def test_missing_section_fails(figures, section):
    broken = copy.deepcopy(figures)
    del broken[section]
    with pytest.raises(liberty.LibertyError, match=section):
        liberty.library([(broken, AREA)], "test")


# A corner without Liberty reports its tables as null.
def test_report_without_tables_fails():
    with pytest.raises(liberty.LibertyError, match="no tables"):
        liberty.library([(None, AREA)], "test")


@pytest.mark.parametrize("value", ["0.8e-9", float("nan"), float("inf"), None])
def test_a_figure_that_is_no_finite_number_fails(figures, value):
    broken = copy.deepcopy(figures)
    broken["delay"]["rise"][0][3] = value
    with pytest.raises(liberty.LibertyError, match="rise delay"):
        liberty.library([(broken, AREA)], "test")


def test_a_short_row_fails(figures):
    broken = copy.deepcopy(figures)
    broken["delay"]["fall"][1] = broken["delay"]["fall"][1][:3]
    with pytest.raises(liberty.LibertyError, match="fall delay"):
        liberty.library([(broken, AREA)], "test")


# A hold over the clock's slews alone, as the tables were before D had
# an axis, and a grid one D slew short.
@pytest.mark.parametrize("shorten", ["one row", "short column"])
def test_a_constraint_needs_a_d_slew_axis(figures, shorten):
    broken = copy.deepcopy(figures)
    grid = broken["hold"]["rise"]
    broken["hold"]["rise"] = [row[0] for row in grid] if shorten == "one row" else [row[:-1] for row in grid]
    with pytest.raises(liberty.LibertyError, match="rise hold table"):
        liberty.library([(broken, AREA)], "test")


@pytest.mark.parametrize("count", [0, 3, 7])
def test_leakage_needs_every_state(figures, count):
    broken = copy.deepcopy(figures)
    broken["leakage"] = dict(list(broken["leakage"].items())[:count])
    with pytest.raises(liberty.LibertyError, match="leakage"):
        liberty.library([(broken, AREA)], "test")


# Eight numbers without their states are as many as the check counts,
# so only the form of the figures refuses them.
def test_leakage_as_a_list_fails(figures):
    broken = copy.deepcopy(figures)
    broken["leakage"] = list(broken["leakage"].values())
    assert len(broken["leakage"]) == liberty.STATES
    with pytest.raises(liberty.LibertyError, match="leakage gives a list, not a power for each of the 8 states"):
        liberty.library([(broken, AREA)], "test")


# ----------------------------------------------------------------------
# Two cells in one library
# ----------------------------------------------------------------------

def other_cell(figures, limit):
    return {**copy.deepcopy(figures), "cell": "sweep5v_flop_i", "max_transition": limit}


# Each cell keeps its own CLK_N limit, and the library's default is the
# least of them whichever cell comes first.
@pytest.mark.parametrize("first_is_r", [True, False])
def test_two_cells_keep_their_limits_and_the_default_is_the_least(figures, first_is_r):
    other = other_cell(figures, figures["max_transition"] * 2)
    cells = [(figures, AREA), (other, 120.0)] if first_is_r else [(other, 120.0), (figures, AREA)]
    library = parse_liberty(liberty.library(cells, "test"))
    assert library["default_max_transition"] == pytest.approx(figures["max_transition"] * NS)
    limits = {name: pin(library.get_groups("cell", name)[0], "CLK_N")["max_transition"]
              for name in (CELL, "sweep5v_flop_i")}
    assert limits[CELL] == pytest.approx(figures["max_transition"] * NS)
    assert limits["sweep5v_flop_i"] == pytest.approx(2 * figures["max_transition"] * NS)
    assert library.get_groups("cell", "sweep5v_flop_i")[0]["area"] == 120.0


def test_cell_written_twice_fails(figures):
    with pytest.raises(liberty.LibertyError, match="written twice"):
        liberty.library([(figures, AREA), (copy.deepcopy(figures), AREA)], "test")


def test_cells_of_two_corners_fail(figures):
    other = other_cell(figures, figures["max_transition"])
    other["corner"] = dict(other["corner"], name="ss_100C_4v50")
    with pytest.raises(liberty.LibertyError, match="different corners"):
        liberty.library([(figures, AREA), (other, AREA)], "test")


def test_library_of_no_cell_fails():
    with pytest.raises(liberty.LibertyError, match="no cell"):
        liberty.library([], "test")
