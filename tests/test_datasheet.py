# ======================================================================
# test_datasheet.py  datasheet pages and texts on made-up inputs
# ======================================================================

import atexit
import json
import shutil
import tempfile
from pathlib import Path

import klayout.db as db
import matplotlib.pyplot as plt
import pytest
from matplotlib.backends.backend_pdf import PdfPages

from sweepflop import datasheet, harness, measure

CASES  = Path(__file__).resolve().parent / "cases" / "datasheet"

# The cases hold the inputs of R and I, whose pages plot the two of them.
CELLS  = ["sweep5v_flop_r", "sweep5v_flop_i"]


def layouts(folder):
    """One GDS file per cell of the boxes in layouts.txt, since no GDS is committed."""
    boxes = {}
    for line in (CASES / "layouts.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            cell, *numbers = line.split()
            boxes.setdefault(cell, []).append([int(number) for number in numbers])
    for cell, shapes in boxes.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(cell)
        for layer, datatype, left, bottom, right, upper in shapes:
            top.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, upper))
        layout.write(str(folder / f"{cell}.gds"))
    return folder


GDS    = layouts(Path(tempfile.mkdtemp(prefix="datasheet_gds_")))
atexit.register(shutil.rmtree, GDS, True)
INPUTS = datasheet.Inputs(str(CASES / "signoff"), str(CASES / "deadband" / "figures.json"),
                          str(CASES / "lib"), str(GDS))


def arguments(inputs, out, text_folder):
    return ["--signoff", inputs.signoff, "--deadband", inputs.deadband, "--lib", inputs.lib,
            "--gds", inputs.gds, "--out", str(out), "--rst-folder", str(text_folder), "--cells", *CELLS]


def gather(name, inputs=INPUTS):
    return datasheet.gather(name, inputs, CELLS)


@pytest.fixture(scope="module")
def sheets():
    return {name: gather(name) for name in CELLS}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheets")
    assert datasheet.main(arguments(INPUTS, folder / "pdf", folder / "rst")) == 0
    return folder


def copied(tmp_path, part):
    """A copy of one input folder of the cases, to break."""
    target = tmp_path / part
    shutil.copytree(GDS if part == "gds" else CASES / part, target)
    return target


def row(sheet, title):
    rows = [found for found in sheet.figures if found.figure == title]
    assert len(rows) == 1, title
    return rows[0]


# ----------------------------------------------------------------------
# Pages
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_page_is_one_page_with_every_number_and_plot(name, sheets, written):
    assert datasheet.pdf_problems(written / "pdf" / f"{name}.pdf", sheets[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_text_holds_the_same_numbers(name, sheets, written):
    assert datasheet.rst_problems(written / "rst" / f"{name}.rst", sheets[name]) == []


def test_a_second_page_is_found(sheets, tmp_path):
    path = tmp_path / "two.pdf"
    with PdfPages(path) as pages:
        for _ in range(2):
            figure = plt.figure()
            pages.savefig(figure)
            plt.close(figure)
    assert datasheet.pdf_problems(path, sheets["sweep5v_flop_r"])[0] == f"{path} has 2 pages, not one"


def test_a_number_left_off_the_page_is_found(sheets, written):
    sheet = sheets["sweep5v_flop_r"]
    path = written / "pdf" / "sweep5v_flop_r.pdf"
    changed = datasheet.Sheet(**{**sheet.__dict__, "timing": [sheet.timing[0][:-1] + ["98.765"]]})
    assert datasheet.pdf_problems(path, changed) == [f"{path} lacks '98.765'"]


def test_missing_or_garbled_page_is_a_problem(sheets, tmp_path):
    sheet = sheets["sweep5v_flop_r"]
    assert datasheet.pdf_problems(tmp_path / "none.pdf", sheet) == \
        [f"no datasheet at {tmp_path / 'none.pdf'}; run make datasheets"]
    (tmp_path / "bad.pdf").write_text("not a PDF\n")
    assert "not a readable PDF" in datasheet.pdf_problems(tmp_path / "bad.pdf", sheet)[0]


def test_text_without_its_generator_line_is_a_problem(sheets, written, tmp_path):
    path = tmp_path / "copy.rst"
    path.write_text((written / "rst" / "sweep5v_flop_i.rst").read_text().split("\n", 1)[1])
    assert datasheet.rst_problems(path, sheets["sweep5v_flop_i"]) == \
        [f"{path} does not begin by naming its generator"]


def test_text_names_each_run(sheets, written):
    text = (written / "rst" / "sweep5v_flop_r.rst").read_text()
    for part in ("figures.json", "edges_r/CORNER/post.log", "values.csv", "sweep5v__CORNER.lib",
                 "python3 -m sweepflop.deadband --samples 2", "signoff run signoff/sweep5v.toml",
                 "The plots are in the PDF only"):
        assert part in text


def test_worst_case_names_the_mismatch_spread(sheets, written):
    text = (written / "rst" / "sweep5v_flop_r.rst").read_text()
    assert "over 200 mismatch samples at each typical corner is in doc/montecarlo_figures.rst, " \
           "written by make montecarlo" in text
    assert "make montecarlo, doc/montecarlo_figures.rst" in datasheet.sources(sheets["sweep5v_flop_r"])


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

def schematic(name):
    return datasheet.schematic(datasheet.CELLS[name])


@pytest.mark.parametrize("name, words", [
    ("sweep5v_flop_r",  "L = 0.50 um for every device"),
    ("sweep5v_flop_i",  "L = 0.50 um except XN4 at 1.46 um, and XN1, XP2, XN3 and XP4 at 2.42 um"),
    ("sweep5v_flop_ii", "L = 0.50 um except XN1 and XN3 at 1.46 um"),
])
def test_lengths_come_from_the_schematic(name, words):
    assert datasheet.gate_lengths(schematic(name), name, datasheet.CELLS[name].transistors) == words


def test_each_length_names_its_devices(tmp_path):
    path = tmp_path / "flop_i.cdl"
    path.write_text(schematic("sweep5v_flop_i").read_text().replace("lkeep_hold=2.42", "lkeep_hold=1.46"))
    assert datasheet.gate_lengths(path, "sweep5v_flop_i", 14) == \
        "L = 0.50 um except XP2, XN3 and XN4 at 1.46 um, and XN1 and XP4 at 2.42 um"


@pytest.mark.parametrize("change, transistors, message", [
    (lambda text: text.replace(" lkeep_hold=2.42", ""), 14,
     "can't read the device sizes of sweep5v_flop_i in .*flop_i.cdl: can't read the size 'lkeep_hold'"),
    (lambda text: text.replace("l={lgate}\nXT2", "\nXT2"), 14, "can't read the size ''"),
    (lambda text: text.replace("XT2    D", "XT2    D D"), 14, "not a 5 V device line"),
    (lambda text: text, 16, "sweep5v_flop_i has 14 devices, not 16"),
])
def test_unresolved_lengths_fail(tmp_path, change, transistors, message):
    path = tmp_path / "flop_i.cdl"
    path.write_text(change(schematic("sweep5v_flop_i").read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.gate_lengths(path, "sweep5v_flop_i", transistors)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read the schematic .*flop_x.cdl: No such file"):
        datasheet.gate_lengths(tmp_path / "flop_x.cdl", "sweep5v_flop_x", 16)


def test_circuit_ii_has_the_study_figures():
    cell = datasheet.CELLS["sweep5v_flop_ii"]
    assert (cell.circuit, cell.transistors, cell.frequency, cell.band) == ("ii", 16, "200 MHz", "4.20 (a)")
    assert cell.edges == {"10khz": "no limit", "1mhz": "no limit", "100mhz": "no limit"}


def test_design_gives_the_lengths(sheets, written, tmp_path):
    text = (written / "rst" / "sweep5v_flop_i.rst").read_text()
    assert "its schematic cells/flop_i.cdl gives L = 0.50 um except XN4 at 1.46 um, " \
           "and XN1, XP2, XN3 and XP4 at 2.42 um." in text
    path = tmp_path / "stale.rst"
    path.write_text(text.replace("except XN4 at 1.46 um, and XN1, XP2, XN3 and XP4 at 2.42 um", "for every device"))
    assert datasheet.rst_problems(path, sheets["sweep5v_flop_i"]) == \
        [f"{path} lacks the gate lengths of cells/flop_i.cdl"]


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_liberty_figures_at_the_first_slew_and_electrode_load(sheets):
    assert sheets["sweep5v_flop_r"].timing[0] == \
        ["tt_025C_5v00", "0.100", "1.030", "1.530", "0.200 (D falling)", "0.050 (D rising)", "2.000"]
    assert sheets["sweep5v_flop_i"].timing[3] == \
        ["ss_100C_3v00", "0.100", "8.030", "8.530", "1.200 (D rising)", "0.080 (D falling)", "6.000"]
    assert [line[3] for line in sheets["sweep5v_flop_r"].pins] == ["5.55", "6.66", "load up to 150.00", "supply",
                                                                   "supply"]


# ----------------------------------------------------------------------
# Operating range
# ----------------------------------------------------------------------

COLD = """[[corner]]
name    = "ss_n40C_3v00"
process = "ss"
vdd     = 3.0
temp    = -40

[[spec]]
name    = "shift_i"
cell    = "sweep5v_flop_i"
"""


def test_supply_and_temperature_stand_beside_vpwr(sheets):
    assert sheets["sweep5v_flop_r"].pins[3][2] == "supply, 3.00 to 5.00 V, -40 to 100 C"


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_range_takes_the_least_and_greatest(sheets, order):
    typical = harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    every = [typical, harness.Corner("hot", "ss", 3.0, 125.0), harness.Corner("cold", "ss", 3.0, -55.0)][::order]
    found = {"capacitance": {"D": 1.0, "CLK_N": 1.0}, "max_load": 150.0}
    assert datasheet.pin_rows(found, [typical], every)[3][2] == "supply, 5.00 to 5.00 V, -55 to 125 C"


def test_operating_words_name_the_cold_runs_of_each_cell(sheets, written):
    words = sheets["sweep5v_flop_i"].operating
    assert "make cold runs its rows shift_i and retention_i at ss_025C_3v00, tt_n40C_3v30 and " \
           "ss_n40C_3v00, the cold or slow corners at 3.0 to 3.3 V" in words
    assert "reaches -40 C through the Liberty that make corners writes at ff_n40C_5v50 and ff_n40C_3v60" in words
    assert "make cold runs no row of sweep5v_flop_r at" in sheets["sweep5v_flop_r"].operating
    assert words in (written / "rst" / "sweep5v_flop_i.rst").read_text()


def test_text_without_its_operating_words_is_a_problem(sheets, written, tmp_path):
    sheet = sheets["sweep5v_flop_i"]
    path = tmp_path / "copy.rst"
    path.write_text((written / "rst" / "sweep5v_flop_i.rst").read_text().replace(sheet.operating, ""))
    assert datasheet.rst_problems(path, sheet) == [f"{path} lacks the runs behind its operating range"]


def test_cold_runs_of_one_cell(tmp_path):
    path = tmp_path / "cold.toml"
    path.write_text(COLD)
    corners, rows = datasheet.cold_runs("sweep5v_flop_i", path)
    assert [corner.name for corner in corners] == ["ss_n40C_3v00"] and rows == ["shift_i"]
    assert datasheet.cold_runs("sweep5v_flop_r", path)[1] == []


@pytest.mark.parametrize("text, message", [
    (COLD.replace("temp    = -40\n", ""),        "lacks or garbles 'temp'"),
    (COLD.replace("-40", '"cold"'),               "lacks or garbles"),
    (COLD.replace('cell    = "sweep5v_flop_i"\n', ""), "lacks or garbles 'cell'"),
    (COLD.replace("[[corner]]", "[[corner"),      "is not TOML"),
    ('corner = []\n',                             "lists no corner"),
])
def test_garbled_cold_runs_fail(tmp_path, text, message):
    path = tmp_path / "cold.toml"
    path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.cold_runs("sweep5v_flop_i", path)


def test_missing_cold_runs_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.cold_runs("sweep5v_flop_i", tmp_path / "none.toml")


def test_timing_and_edges_name_the_ramp_and_the_load(written):
    text = (written / "rst" / "sweep5v_flop_r.rst").read_text()
    assert "max_transition is the 20 to 80% time of a straight ramp" in text
    assert "The edges benches run the chain with 0.1 pF on each Q" in text


def test_levels_come_from_the_nominal_runs(sheets):
    sheet = sheets["sweep5v_flop_r"]
    assert row(sheet, "Master level, D rising (V)").values == ["3.11", "2.80", "2.05", "1.87"]
    assert row(sheet, "Master level, D rising (V)").study == "2.70"
    assert row(sheet, "Dead band, 25 ns edges (V)").study == "0.57 (a)"
    assert row(sheets["sweep5v_flop_i"], "Dead band, 25 ns edges (V)").study == "3.06 (a)"


def test_failed_levels_print_as_failed(sheets):
    sheet = sheets["sweep5v_flop_i"]
    assert row(sheet, "Quasi-static dead band (V)").values[3] == "failed"
    assert row(sheet, "Agreement (share of VPWR)").values[3] == "failed"
    assert row(sheet, "Worst-case dead band, every corner and sample (V)").values == \
        ["failed at ss_100C_3v00, nominal"]
    assert row(sheets["sweep5v_flop_r"], "Worst-case dead band, every corner and sample (V)").values == \
        ["-0.43 at tt_025C_3v30, sample 2"]


@pytest.mark.parametrize("value, text", [
    (5.0,        "5.00"),
    (5.0001,     "failed"),
    (0.0,        "0.00"),
    (-0.0001,    "failed"),
    (-10.0,      "failed"),
])
def test_a_level_outside_the_supply_is_failed(value, text):
    assert datasheet.level_text(value, 5.0) == text


@pytest.mark.parametrize("value, text", [
    (-5.0,       "-5.00"),
    (-5.0001,    "failed"),
    (-25.0,      "failed"),
])
def test_a_band_below_minus_the_supply_is_failed(value, text):
    assert datasheet.band_text(value, 5.0) == text


@pytest.mark.parametrize("value, text", [
    (2.999,                    "2.999"),
    (measure.AGREEMENT_FAILED, "failed"),
])
def test_agreement_at_its_failing_value_is_failed(value, text):
    assert datasheet.agreement_text(value) == text


def test_study_figures_beside_each_row(sheets):
    sheet = sheets["sweep5v_flop_r"]
    assert [row(sheet, f"Longest tolerated edge, {title}, 0.1 pF on Q (ns)").study
            for title in ("10 kHz", "1 MHz", "100 MHz")] == ["0.15 us", "90 (b)", "no limit"]
    assert [row(sheets["sweep5v_flop_i"], f"Longest tolerated edge, {title}, 0.1 pF on Q (ns)").study
            for title in ("10 kHz", "1 MHz", "100 MHz")] == ["1.5 us", "no limit", "no limit"]
    for title in ("Energy per cycle, D toggling (pJ)", "Energy per cycle, D constant (pJ)", "Area (um2)",
                  "Quasi-static dead band (V)", "Worst-case dead band, every corner and sample (V)"):
        assert row(sheet, title).study == "not given"


def test_energy_and_area_come_from_the_values(sheets):
    sheet = sheets["sweep5v_flop_i"]
    assert row(sheet, "Energy per cycle, D toggling (pJ)").values == ["1.61", "2.72", "3.83", "4.94"]
    assert row(sheet, "Energy per cycle, D constant (pJ)").values == ["0.322", "0.544", "0.766", "0.988"]
    assert row(sheet, "Area (um2)").values == ["123.45"]


@pytest.mark.parametrize("value, text", [
    (2.70615,     "2.71"),
    (0.0953387,   "0.0953"),
    (-0.00028426, "-0.000284"),
    (49999.999,   "50000"),
    (4.999,       "5.00"),
    (0.0,         "0"),
])
def test_significant_digits(value, text):
    assert datasheet.significant(value) == text


# ----------------------------------------------------------------------
# Longest tolerated edge
# ----------------------------------------------------------------------

def test_edges_print_their_cases_in_words(sheets):
    edges = row(sheets["sweep5v_flop_r"], "Longest tolerated edge, 10 kHz, 0.1 pF on Q (ns)").values
    assert edges == ["111", f"156 to 167 {datasheet.DISAGREE}", "211", "fails at 1.00 ns"]
    assert row(sheets["sweep5v_flop_r"], "Longest tolerated edge, 100 MHz, 0.1 pF on Q (ns)").values == \
        ["no limit (5.00 ns shifts)"] * 4
    assert row(sheets["sweep5v_flop_i"], "Longest tolerated edge, 1 MHz, 0.1 pF on Q (ns)").values[1] == \
        f"no limit (500 ns shifts) {datasheet.DISAGREE}"


def test_only_a_found_limit_prints_as_a_plain_number(sheets):
    for cases in sheets["sweep5v_flop_r"].edges.values():
        for corner in cases.values():
            for edge in corner.values():
                plain = edge.text().replace(".", "", 1).isdigit()
                assert plain == (edge.kind == "limit"), edge


FIGURES = {"shortest_10khz_ns": 1.0, "top_10khz_ns": 50000.0, "no_limit_10khz": 0, "fails_shortest_10khz": 0,
           "reruns_agree_10khz": 1, "longest_10khz_ns": 100.0, "failing_10khz_ns": 110.0}


@pytest.mark.parametrize("changes, text", [
    ({},                                                       "100"),
    ({"reruns_agree_10khz": 0},                                f"100 to 110 {datasheet.DISAGREE}"),
    ({"longest_10khz_ns": 1.0},                                "1.00"),
    ({"failing_10khz_ns": 50000.0},                            "100"),
    ({"no_limit_10khz": 1, "longest_10khz_ns": None, "failing_10khz_ns": None}, "no limit (50000 ns shifts)"),
    ({"fails_shortest_10khz": 1, "longest_10khz_ns": None, "failing_10khz_ns": None}, "fails at 1.00 ns"),
])
def test_edge_cases(changes, text):
    figures = {key: value for key, value in {**FIGURES, **changes}.items() if value is not None}
    assert datasheet.edge_case(figures, "10khz", "post.log").text() == text


@pytest.mark.parametrize("changes, message", [
    ({"longest_10khz_ns": 0.999},                  "not in order"),
    ({"failing_10khz_ns": 50000.001},              "not in order"),
    ({"failing_10khz_ns": 100.0},                  "not in order"),
    ({"no_limit_10khz": 2},                        "not 0 or 1"),
    ({"reruns_agree_10khz": None},                 "not 0 or 1"),
    ({"no_limit_10khz": 1},                        "where no limit lies between the ends"),
    ({"no_limit_10khz": 1, "fails_shortest_10khz": 1, "longest_10khz_ns": None, "failing_10khz_ns": None},
     "shortest loses one"),
    ({"failing_10khz_ns": None},                   "has no failing_10khz_ns"),
    ({"top_10khz_ns": None},                       "has no top_10khz_ns"),
    ({"shortest_10khz_ns": 0.0},                   "not a positive time"),
])
def test_garbled_edge_cases_fail(changes, message):
    figures = {key: value for key, value in {**FIGURES, **changes}.items() if value is not None}
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.edge_case(figures, "10khz", "post.log")


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def test_level_traces_cross_at_the_nominal_levels(sheets):
    waves = sheets["sweep5v_flop_r"].waves
    found = [waves[label][2] for _, _, _, label in datasheet.TRACES]
    assert found == pytest.approx([3.11, 3.22, 1.33, 1.44], abs=0.005)
    for _, _, _, label in datasheet.TRACES:
        clock, output, _ = waves[label]
        assert min(output) < 0.1 * waves["vdd"] and max(output) > 0.9 * waves["vdd"]


def test_layout_holds_each_drawn_layer(sheets):
    shapes = sheets["sweep5v_flop_i"].layout
    for _, name, _, _ in datasheet.LAYOUT_LAYERS:
        assert shapes[name], name
    outline = shapes["outline"]
    assert (outline.width(), outline.height()) == pytest.approx((15.36, 7.2))


def drawn(plot, sheet):
    """A plot's title and the text and font size in points of each legend entry."""
    figure = plt.figure()
    try:
        axes = figure.add_axes([0.1, 0.1, 0.5, 0.8])
        plot(axes, sheet)
        return axes.get_title(), [(text.get_text(), round(text.get_fontsize(), 3))
                                  for text in axes.get_legend().get_texts()]
    finally:
        plt.close(figure)


def legend_sizes(plot, sheet):
    return [size for _, size in drawn(plot, sheet)[1]]


def test_edge_plot_shows_both_cells_of_the_cases(sheets, written):
    sheet = sheets["sweep5v_flop_r"]
    assert list(sheet.edges) == CELLS
    assert drawn(datasheet.edge_plot, sheet)[0] == "Longest tolerated edge, R and I\nwith 0.1 pF on each Q"
    assert "at each corner for R and I," in (written / "rst" / "sweep5v_flop_r.rst").read_text()


def test_edge_plot_shows_every_cell_with_a_datasheet(tmp_path):
    folder = copied(tmp_path, "signoff")
    for log in (folder / "spec" / "edges_i").glob("*/post.log"):
        copy = folder / "spec" / "edges_ii" / log.parent.name / "post.log"
        copy.parent.mkdir(parents=True)
        copy.write_text(log.read_text().replace("edges_i: ", "edges_ii: "))
    sheet = datasheet.gather("sweep5v_flop_r", with_signoff(folder), list(datasheet.CELLS))
    assert list(sheet.edges) == list(datasheet.CELLS)

    title, legend = drawn(datasheet.edge_plot, sheet)
    assert title == "Longest tolerated edge, R, I and II\nwith 0.1 pF on each Q"
    assert {"R, filled, left", "I, open, middle", "II, half filled, right"} <= {text for text, _ in legend}
    assert "at each corner for R, I and II," in datasheet.rst(sheet, "sweep5v_flop_r.pdf")
    styles = datasheet.CELL_STYLES.values()
    assert len({style.line for style in styles}) == len({style.fill for style in styles}) == 3


# The layout's legend stands between the plot and the page's right margin.
def test_layout_legend_is_set_at_5_pt_as_the_other_legends(sheets):
    sheet = sheets["sweep5v_flop_i"]
    # every drawn layer and the outline
    assert legend_sizes(datasheet.layout_plot, sheet) == [5.0] * (len(datasheet.LAYOUT_LAYERS) + 1)
    assert set(legend_sizes(datasheet.level_plot, sheet) + legend_sizes(datasheet.edge_plot, sheet)) == {5.0}


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_no_figures_file_fails(tmp_path):
    inputs = datasheet.Inputs(INPUTS.signoff, str(tmp_path / "figures.json"), INPUTS.lib, INPUTS.gds)
    with pytest.raises(datasheet.DatasheetError, match="no dead band figures at .*sweepflop.deadband"):
        gather("sweep5v_flop_r", inputs)


# The default folder, build/datasheet, has no parent in a clean tree.
def test_command_makes_the_missing_parents_of_its_folders(tmp_path):
    out, text_folder = tmp_path / "build" / "datasheet", tmp_path / "doc" / "datasheet"
    assert datasheet.main(arguments(INPUTS, out, text_folder) + ["--cells", "sweep5v_flop_r"]) == 0
    assert (out / "sweep5v_flop_r.pdf").is_file() and (text_folder / "sweep5v_flop_r.rst").is_file()


def test_command_leaves_no_page_when_an_input_is_missing(tmp_path, capsys):
    inputs = datasheet.Inputs(INPUTS.signoff, str(tmp_path / "figures.json"), INPUTS.lib, INPUTS.gds)
    (tmp_path / "pdf").mkdir()
    (tmp_path / "pdf" / "sweep5v_flop_r.pdf").write_text("stale\n")
    assert datasheet.main(arguments(inputs, tmp_path / "pdf", tmp_path / "rst")) == 1
    assert not (tmp_path / "pdf").exists() and not (tmp_path / "rst").exists()
    assert "no dead band figures" in capsys.readouterr().err


def broken_figures(tmp_path, change):
    data = json.loads((CASES / "deadband" / "figures.json").read_text())
    change(data)
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(data))
    return datasheet.Inputs(INPUTS.signoff, str(path), INPUTS.lib, INPUTS.gds)


def nominal(data, cell, corner):
    return next(run for run in data["runs"] if run["cell"] == cell and run["corner"] == corner and run["sample"] == 0)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["runs"].remove(nominal(data, "sweep5v_flop_r", "ss_100C_4v50")),
     "0 nominal runs of sweep5v_flop_r at ss_100C_4v50"),
    (lambda data: nominal(data, "sweep5v_flop_r", "tt_025C_3v30")["failures"].append("gmin stepping"),
     "is void: gmin stepping"),
    (lambda data: nominal(data, "sweep5v_flop_r", "tt_025C_3v30")["figures"].pop("agreement_frac"),
     "has no agreement_frac"),
    (lambda data: nominal(data, "sweep5v_flop_r", "tt_025C_3v30")["figures"].update(slave_low_v="n/m"),
     "slave_low_v .* is 'n/m', not a finite number"),
    (lambda data: data["worst"].pop("sweep5v_flop_r"), "the worst case of sweep5v_flop_r lacks"),
    (lambda data: data["worst"]["sweep5v_flop_r"].update(corner="nocorner"), "names corner 'nocorner'"),
    (lambda data: data.pop("command"), "names no command"),
])
def test_garbled_figures_fail(tmp_path, change, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        gather("sweep5v_flop_r", broken_figures(tmp_path, change))


def test_figures_that_are_not_json_fail(tmp_path):
    for text, message in (("{runs", "is not JSON"), ("[]", "holds no object of runs")):
        (tmp_path / "figures.json").write_text(text)
        inputs = datasheet.Inputs(INPUTS.signoff, str(tmp_path / "figures.json"), INPUTS.lib, INPUTS.gds)
        with pytest.raises(datasheet.DatasheetError, match=message):
            gather("sweep5v_flop_r", inputs)


def test_misses_in_brief_group_by_corner():
    misses = [("agreement_i", "tt_025C_5v00", 0, 3.0, "sweep5v:spec:agreement_i"),
              ("agreement_i", "tt_025C_5v00", 2, 3.0, "sweep5v:spec:agreement_i"),
              ("agreement_i", "ss_100C_3v00", 0, 3.0, "sweep5v:spec:agreement_i")]
    assert datasheet.misses_in_brief(misses) == (
        "Binding misses in signoff/pending: agreement_i at tt_025C_5v00 (nominal, sample 2); "
        "ss_100C_3v00 (nominal), held by sweep5v:spec:agreement_i.")


def test_missing_waveform_fails(tmp_path):
    inputs = broken_figures(tmp_path, lambda data: nominal(data, "sweep5v_flop_i", "tt_025C_5v00").update(
        folder=str(tmp_path / "nowhere")))
    with pytest.raises(datasheet.DatasheetError, match="can't read .*nowhere/levels_25ns.txt"):
        gather("sweep5v_flop_i", inputs)


def with_signoff(folder):
    return datasheet.Inputs(str(folder), INPUTS.deadband, INPUTS.lib, INPUTS.gds)


def test_corner_missing_from_the_edges_fails(tmp_path):
    folder = copied(tmp_path, "signoff")
    shutil.rmtree(folder / "spec" / "edges_i" / "tt_025C_3v30")
    with pytest.raises(datasheet.DatasheetError, match="edges_i/tt_025C_3v30/post.log: the run left no measurement"):
        gather("sweep5v_flop_r", with_signoff(folder))


@pytest.mark.parametrize("line, message", [
    ("longest_1mhz_ns = about 170",                     "unread line 'longest_1mhz_ns = about 170'"),
    ("edges_i: measurement failed, run.log has no chain_errors_3", "measurement failed, run.log has no"),
    ("edges_r: 1 MHz: a note of the other circuit",     "unread line 'edges_r: 1 MHz"),
    ("top_1mhz_ns = 500",                                "prints top_1mhz_ns twice"),
])
def test_garbled_edges_line_fails(tmp_path, line, message):
    folder = copied(tmp_path, "signoff")
    path = folder / "spec" / "edges_i" / "ss_100C_4v50" / "post.log"
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        gather("sweep5v_flop_r", with_signoff(folder))


def test_search_notes_reach_the_text(written):
    text = (written / "rst" / "sweep5v_flop_i.rst").read_text()
    assert "- tt_025C_3v30, 1 MHz: test note of the search at tt_025C_3v30" in text


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("energy_r,ss_100C_3v00,")],
     "has no energy_r at ss_100C_3v00"),
    (lambda lines: [line.replace(",pJ,", ",nJ,") if line.startswith("clock_energy_r,tt") else line
                    for line in lines], "clock_energy_r is in 'nJ', not pJ"),
    (lambda lines: [line.replace("123.45", "big") for line in lines], "can't read area_r value 'big'"),
    (lambda lines: lines + [lines[-1]], "is given twice"),
    (lambda lines: lines + ["energy_r,tt_025C_5v00"], "not one field per column"),
])
def test_garbled_values_fail(tmp_path, change, message):
    folder = copied(tmp_path, "signoff")
    path = folder / "spec" / "values.csv"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(datasheet.DatasheetError, match=message):
        gather("sweep5v_flop_r", with_signoff(folder))


def test_no_values_fails(tmp_path):
    folder = copied(tmp_path, "signoff")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(datasheet.DatasheetError, match="no values at .*run signoff run"):
        gather("sweep5v_flop_i", with_signoff(folder))


def test_liberty_without_the_cell_fails(tmp_path):
    folder = copied(tmp_path, "lib")
    path = folder / "sweep5v__ss_100C_4v50.lib"
    path.write_text(path.read_text().replace('cell ("sweep5v_flop_i")', 'cell ("sweep5v_flop_x")'))
    inputs = datasheet.Inputs(INPUTS.signoff, INPUTS.deadband, str(folder), INPUTS.gds)
    with pytest.raises(datasheet.DatasheetError, match="has no cell sweep5v_flop_i"):
        gather("sweep5v_flop_i", inputs)


def test_missing_liberty_fails(tmp_path):
    folder = copied(tmp_path, "lib")
    (folder / "sweep5v__tt_025C_3v30.lib").unlink()
    inputs = datasheet.Inputs(INPUTS.signoff, INPUTS.deadband, str(folder), INPUTS.gds)
    with pytest.raises(datasheet.DatasheetError, match="can't read .*sweep5v__tt_025C_3v30.lib"):
        gather("sweep5v_flop_r", inputs)


def test_layout_without_the_cell_fails(tmp_path):
    folder = copied(tmp_path, "gds")
    shutil.copy(folder / "sweep5v_flop_i.gds", folder / "sweep5v_flop_r.gds")
    inputs = datasheet.Inputs(INPUTS.signoff, INPUTS.deadband, INPUTS.lib, str(folder))
    with pytest.raises(datasheet.DatasheetError, match="has no cell sweep5v_flop_r"):
        gather("sweep5v_flop_r", inputs)


def test_unknown_cell_fails():
    with pytest.raises(datasheet.DatasheetError, match="no datasheet is defined for nocell"):
        gather("nocell", INPUTS)


# ----------------------------------------------------------------------
# Mismatch spread
# ----------------------------------------------------------------------

SPREAD = """.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
   * - sweep5v_flop_r
     - tt_025C_5v00
"""


def test_spread_names_only_the_cells_of_its_table(tmp_path):
    path = tmp_path / "spread.rst"
    path.write_text(SPREAD)
    assert datasheet.in_spread(datasheet.CELLS["sweep5v_flop_r"], path)
    assert not datasheet.in_spread(datasheet.CELLS["sweep5v_flop_ii"], path)


def test_spread_without_a_table_fails(tmp_path):
    path = tmp_path / "spread.rst"
    path.write_text("sweep5v_flop_r\n")
    with pytest.raises(datasheet.DatasheetError, match="no table"):
        datasheet.in_spread(datasheet.CELLS["sweep5v_flop_r"], path)


def test_missing_spread_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="can't read"):
        datasheet.in_spread(datasheet.CELLS["sweep5v_flop_r"], tmp_path / "none.rst")
