# ======================================================================
# test_views.py  LEF size and GDS outline reading, without Magic
# ======================================================================

import klayout.db as db
import pytest

from sweepflop import draw, views

SLICE = "sweep5v_flop_r"
ARRAY = "sweep5v_shift3_r"


def macro_text(cell, size="SIZE 15.360 BY 8.640 ;"):
    return (f"MACRO {cell}\n  CLASS BLOCK ;\n  FOREIGN {cell} ;\n  ORIGIN 0.000 0.000 ;\n"
            f"  {size}\n  PIN D\n    DIRECTION INPUT ;\n  END D\nEND {cell}\n")


def lef(*macros):
    return 'VERSION 5.7 ;\n  BUSBITCHARS "[]" ;\n' + "".join(macros) + "END LIBRARY\n"


def gds(path, box=None, cell=SLICE):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    top.shapes(layout.layer(*draw.LAYERS["met1"])).insert(db.Box(0, 0, 15360, 480))
    if box:
        top.shapes(layout.layer(*draw.LAYERS["boundary"])).insert(db.Box(*box))
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# LEF size
# ----------------------------------------------------------------------

def test_lef_size_reads_the_macro_size():
    assert views.lef_size(lef(macro_text(SLICE)), SLICE) == (15.36, 8.64)


@pytest.mark.parametrize("order", [(SLICE, ARRAY), (ARRAY, SLICE)])
def test_lef_size_reads_its_own_macro_of_two(order):
    sizes = {SLICE: "SIZE 15.360 BY 8.640 ;", ARRAY: "SIZE 46.080 BY 8.640 ;"}
    text = lef(*(macro_text(cell, sizes[cell]) for cell in order))
    assert views.lef_size(text, SLICE) == (15.36, 8.64)
    assert views.lef_size(text, ARRAY) == (46.08, 8.64)


@pytest.mark.parametrize("size", ["", "SIZE 15.360 8.640 ;", "SIZE 15.360 BY ;"])
def test_lef_without_a_size_fails(size):
    with pytest.raises(views.ViewError, match="has no SIZE"):
        views.lef_size(lef(macro_text(SLICE, size)), SLICE)


def test_lef_of_another_cell_fails():
    with pytest.raises(views.ViewError, match="has no SIZE"):
        views.lef_size(lef(macro_text(ARRAY)), SLICE)


def test_lef_size_stops_at_the_end_of_its_macro():
    text = lef(macro_text(SLICE, ""), macro_text(ARRAY, "SIZE 46.080 BY 8.640 ;"))
    with pytest.raises(views.ViewError, match="has no SIZE"):
        views.lef_size(text, SLICE)


# ----------------------------------------------------------------------
# GDS outline
# ----------------------------------------------------------------------

def test_outline_is_the_boundary_box(tmp_path):
    box = views.outline(gds(tmp_path / "slice.gds", (0, 0, 15360, 8640)), SLICE)
    assert (box.width(), box.height()) == pytest.approx((15.36, 8.64))


def test_outline_without_a_boundary_fails(tmp_path):
    with pytest.raises(views.ViewError, match="has no boundary"):
        views.outline(gds(tmp_path / "slice.gds"), SLICE)


def test_outline_of_a_missing_cell_fails(tmp_path):
    with pytest.raises(views.ViewError, match=f"has no cell {ARRAY}"):
        views.outline(gds(tmp_path / "slice.gds", (0, 0, 15360, 8640)), ARRAY)
