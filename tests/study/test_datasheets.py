# ======================================================================
# test_datasheets.py  built datasheets against the runs they show
# ======================================================================

from pathlib import Path

import pytest
from pypdf import PdfReader

from sweepflop import datasheet

ROOT   = Path(__file__).resolve().parents[2]
BUILD  = ROOT / "build"
PAGES  = BUILD / "datasheet"
TEXTS  = ROOT / "doc" / "datasheet"
CELLS  = list(datasheet.CELLS)
INPUTS = datasheet.Inputs(str(BUILD / "signoff" / "sweep5v"), str(BUILD / "deadband" / "figures.json"),
                          str(BUILD / "lib"), str(BUILD / "gds"))


@pytest.fixture(scope="module")
def sheets():
    try:
        return {name: datasheet.gather(name, INPUTS) for name in CELLS}
    except datasheet.DatasheetError as error:
        pytest.fail(f"the datasheets' inputs can't be read: {error}")


def page(name):
    path = PAGES / f"{name}.pdf"
    assert path.is_file(), f"no datasheet {path}; run make datasheets"
    return path


# ----------------------------------------------------------------------
# Pages and texts
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_page_is_one_page_with_every_number_and_plot(name, sheets):
    assert datasheet.pdf_problems(page(name), sheets[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_text_holds_the_same_numbers(name, sheets):
    assert datasheet.rst_problems(TEXTS / f"{name}.rst", sheets[name]) == []


@pytest.mark.parametrize("name", CELLS)
def test_page_is_newer_than_its_inputs(name):
    written = page(name).stat().st_mtime
    inputs = [Path(INPUTS.deadband), Path(INPUTS.signoff) / "spec" / "values.csv", Path(INPUTS.gds) / f"{name}.gds",
              datasheet.schematic(datasheet.CELLS[name]), ROOT / datasheet.COLD]
    inputs += sorted(Path(INPUTS.lib).glob("*.lib"))
    for path in inputs:
        assert path.is_file(), f"no input {path}"
        assert path.stat().st_mtime <= written, f"{path} is newer than {page(name)}; run make datasheets"


def test_long_keepers_of_i_stand_on_its_page():
    words = "L = 0.50 um except XN4 at 1.46 um, and XN1, XP2, XN3 and XP4 at 2.42 um"
    assert words in (TEXTS / "sweep5v_flop_i.rst").read_text()
    text = "".join(leaf.extract_text() for leaf in PdfReader(page("sweep5v_flop_i")).pages)
    assert datasheet.squeezed(words) in datasheet.squeezed(text)


# ----------------------------------------------------------------------
# Edges against the sign-off rows
# ----------------------------------------------------------------------

# signoff leaves a row out at every corner when one corner prints no
# longest edge, so each row that it gives is held to the post.log.
@pytest.mark.parametrize("name", CELLS)
def test_signoff_edge_rows_are_the_found_limits(name, sheets):
    sheet = sheets[name]
    path, found = datasheet.values_table(INPUTS.signoff)
    rows = {f"edge_{key}_{sheet.cell.circuit}": key for key, _, _ in datasheet.FREQUENCIES}
    given = [(row, where) for row, where in found if row in rows]
    assert given, f"{path} gives no edge row of {name}"
    for row, corner in given:
        edge = sheet.edges[name][corner][rows[row]]
        assert edge.kind in ("limit", "range"), f"{path} gives {row} at {corner}, where the post.log has {edge.kind}"
        value = datasheet.value_of((path, found), row, corner, "ns")
        assert value == pytest.approx(edge.longest, rel=1e-3), f"{row} at {corner}"
