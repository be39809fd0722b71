# ======================================================================
# test_macro.py  three-slice array schematic and layout
# ======================================================================

from pathlib import Path

import klayout.db as db
import pytest

from sweepflop import draw, frame as frames, macro, netlist, plan as plans

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
R_CDL = ROOT / "cells" / "flop_r.cdl"
SLICE = "sweep5v_flop_r"
ARRAY = "sweep5v_shift3_r"
WHOLE = (0, 0, 15360, 7200)     # slice outline in nm


@pytest.fixture(scope="module")
def sketch():
    layout = plans.load(CASES / "plan_r_routed.toml")
    return draw.slice_sketch(netlist.read(R_CDL, SLICE), layout)[0]


def slice_gds(path, sketch, outline=WHOLE, drop=None):
    """The slice written as draw.main writes it, with its outline box and one pin label replaced."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = sketch.cell(layout, SLICE)
    boundary = cell.shapes(layout.layer(*frames.LAYERS["boundary"]))
    boundary.clear()
    if outline:
        boundary.insert(db.Box(*outline))
    for layer in ("met1", "met2"):
        labels = cell.shapes(layout.layer(*frames.PINS[layer]))
        for shape in list(labels.each()):
            if shape.is_text() and shape.text.string == drop:
                labels.erase(shape)
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------

def test_array_schematic_chains_three_slices():
    text = macro.schematic(R_CDL, SLICE, ARRAY, 3)
    instances = [line.split() for line in text.splitlines() if line.startswith("XS")]
    assert instances == [
        ["XS0", "D",      "CLK_N", "OUT[0]", "VPWR", "VGND", SLICE],
        ["XS1", "OUT[0]", "CLK_N", "OUT[1]", "VPWR", "VGND", SLICE],
        ["XS2", "OUT[1]", "CLK_N", "OUT[2]", "VPWR", "VGND", SLICE],
    ]


def test_array_schematic_ports():
    text = macro.schematic(R_CDL, SLICE, ARRAY, 3)
    header = next(line for line in text.splitlines() if line.startswith(f".subckt {ARRAY} "))
    assert header.split()[2:] == ["D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"]


def test_array_schematic_carries_the_slice_once():
    text = macro.schematic(R_CDL, SLICE, ARRAY, 3)
    assert text.count(f".subckt {SLICE} ") == 1


@pytest.mark.parametrize("count", [0, -1])
def test_array_schematic_of_no_slices_fails(count):
    with pytest.raises(macro.MacroError):
        macro.schematic(R_CDL, SLICE, ARRAY, count)


def test_array_schematic_without_the_slice_fails():
    with pytest.raises(macro.MacroError, match=f"no subcircuit {SLICE}"):
        macro.schematic(CASES / "no_slice.cdl", SLICE, ARRAY, 3)


# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------

def test_array_of_three_is_46_08_wide(tmp_path, sketch):
    layout, top = macro.array(slice_gds(tmp_path / "slice.gds", sketch), SLICE, ARRAY, 3)
    assert top.dbbox().width() == pytest.approx(46.08)
    assert [instance.trans.disp.x for instance in top.each_inst()] == [0, 15360, 30720]


def test_array_pins_are_labelled(tmp_path, sketch):
    layout, top = macro.array(slice_gds(tmp_path / "slice.gds", sketch), SLICE, ARRAY, 3)
    labels = set()
    for layer in ("met1", "met2", "met3"):
        labels |= {shape.text.string for shape in top.shapes(layout.layer(*frames.PINS[layer])).each() if shape.is_text()}
    assert labels == {"D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"}


@pytest.mark.parametrize("count", [0, -1])
def test_array_of_no_slices_fails(tmp_path, sketch, count):
    with pytest.raises(macro.MacroError, match="at least one slice"):
        macro.array(slice_gds(tmp_path / "slice.gds", sketch), SLICE, ARRAY, count)


@pytest.mark.parametrize("outline", [
    None,
    (0, 0, 15365, 7200),
    (0, 0, 15355, 7200),
    (5, 0, 15365, 7200),
    (0, 5, 15360, 7205),
])
def test_slice_without_its_outline_at_the_origin_fails(tmp_path, sketch, outline):
    with pytest.raises(macro.MacroError, match="no boundary of the slice pitch"):
        macro.array(slice_gds(tmp_path / "slice.gds", sketch, outline), SLICE, ARRAY, 3)


def test_slice_without_a_pin_label_fails(tmp_path, sketch):
    with pytest.raises(macro.MacroError, match=r"no pin label for \['D'\]"):
        macro.array(slice_gds(tmp_path / "slice.gds", sketch, drop="D"), SLICE, ARRAY, 3)


def test_slice_gds_of_another_cell_fails(tmp_path, sketch):
    with pytest.raises(macro.MacroError, match="has no cell sweep5v_flop_x"):
        macro.array(slice_gds(tmp_path / "slice.gds", sketch), "sweep5v_flop_x", ARRAY, 3)
