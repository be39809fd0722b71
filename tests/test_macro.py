# ======================================================================
# test_macro.py  array schematics and layouts of one or mixed slices
# ======================================================================

import struct
from pathlib import Path

import klayout.db as db
import pytest

from sweepflop import draw, frame as frames, macro, netlist, plan as plans

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
R_CDL = ROOT / "cells" / "flop_r.cdl"
I_CDL = ROOT / "cells" / "flop_i.cdl"
SLICE = "sweep5v_flop_r"
OTHER = "sweep5v_flop_i"
ARRAY = "sweep5v_shift3_r"
MIXED = "sweep5v_shift3_rir"
WHOLE = (0, 0, 15360, 7200)     # slice outline in nm
MARK  = (7000, 5000, 7100, 5100)  # li1 box that sets a synthetic slice apart from R

# The array cell's own shapes as the generator wrote them before mixed
# arrays, for three slices drawn from plan_r_routed.toml.
SINGLE_TOP = [
    "235/4 box (0,0;46080,7200)",
    "68/16 box (0,0;46080,480)",
    "68/16 box (0,6720;46080,7200)",
    "68/16 text ('VGND',r0 480,240)",
    "68/16 text ('VPWR',r0 480,6960)",
    "69/16 box (0,2260;46080,2540)",
    "69/16 box (0,3220;5920,3500)",
    "69/16 box (38215,3220;46080,3500)",
    "69/16 text ('CLK_N',r0 480,2400)",
    "69/16 text ('D',r0 140,3360)",
    "69/16 text ('OUT[2]',r0 45940,3360)",
    "70/16 box (7480,6800;7880,7200)",
    "70/16 box (22840,6800;23240,7200)",
    "70/16 box (38200,6800;38600,7200)",
    "70/16 text ('OUT[0]',r0 7680,7000)",
    "70/16 text ('OUT[1]',r0 23040,7000)",
    "70/16 text ('OUT[2]',r0 38400,7000)",
]


@pytest.fixture(scope="module")
def sketch():
    layout = plans.load(CASES / "plan_r_routed.toml")
    return draw.slice_sketch(netlist.read(R_CDL, SLICE), layout)[0]


def pin_shapes(layout, cell, port):
    """The pin label of a port and the pin shape under it."""
    for layer in ("met1", "met2"):
        shapes = cell.shapes(layout.layer(*frames.PINS[layer]))
        for label in shapes.each():
            if label.is_text() and label.text.string == port:
                point = label.text.trans.disp
                under = [shape for shape in shapes.each() if not shape.is_text() and shape.bbox().contains(point)]
                return shapes, label, under
    raise KeyError(port)


def slice_cell(layout, sketch, name=SLICE, outline=WHOLE, drop=None, move=None, nudge=None, q_left=None,
               mark=False, electrode=True):
    """The slice as draw.main draws it, with its outline, pins, marks or electrode changed."""
    cell = sketch.cell(layout, name)
    boundary = cell.shapes(layout.layer(*frames.LAYERS["boundary"]))
    boundary.clear()
    if outline:
        boundary.insert(db.Box(*outline))
    for layer in ("met1", "met2"):
        labels = cell.shapes(layout.layer(*frames.PINS[layer]))
        for shape in list(labels.each()):
            if shape.is_text() and shape.text.string == drop:
                labels.erase(shape)

    # Pins moved with their labels, or labels alone nudged
    for port, (dx, dy) in (move or {}).items():
        shapes, label, under = pin_shapes(layout, cell, port)
        for shape in [label, *under]:
            shapes.transform(shape, db.Trans(dx, dy))
    for port, (dx, dy) in (nudge or {}).items():
        shapes, label, _ = pin_shapes(layout, cell, port)
        shapes.transform(label, db.Trans(dx, dy))
    if q_left is not None:
        shapes, _, under = pin_shapes(layout, cell, "Q")
        box = under[0].bbox()
        shapes.replace(under[0], db.Box(q_left, box.bottom, box.right, box.top))

    if mark:
        cell.shapes(layout.layer(*frames.LAYERS["li1"])).insert(db.Box(*MARK))
    if not electrode:
        cell.shapes(layout.layer(*frames.LAYERS["met3"])).clear()
    return cell


def write_gds(path, sketch, *cells, dbu=0.001):
    """A GDS holding one slice cell for each dict of changes to slice_cell."""
    layout = db.Layout()
    layout.dbu = dbu
    for changes in cells:
        slice_cell(layout, sketch, **changes)
    layout.write(str(path))
    return path


def slice_gds(path, sketch, outline=WHOLE, drop=None):
    return write_gds(path, sketch, dict(outline=outline, drop=drop))


def other_gds(path, sketch, **changes):
    """A synthetic I slice: R's drawing under I's name, with a mark of its own."""
    return write_gds(path, sketch, dict(name=OTHER, mark=True, **changes))


def row(count, gds=None, cdl=R_CDL):
    return macro.repeated(SLICE, gds, cdl, count)


def mixed(r_gds=None, i_gds=None, r_cdl=R_CDL, i_cdl=I_CDL):
    first, second = macro.Slice(SLICE, r_gds, r_cdl), macro.Slice(OTHER, i_gds, i_cdl)
    return [first, second, first]


def own_shapes(layout, cell):
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        found += [f"{info.layer}/{info.datatype} {shape}" for shape in cell.shapes(index).each()]
    return sorted(found)


def shapes_in(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return own_shapes(layout, layout.cell(name))


def labels_of(layout, top):
    found = set()
    for layer in ("met1", "met2", "met3"):
        found |= {shape.text.string for shape in top.shapes(layout.layer(*frames.PINS[layer])).each() if shape.is_text()}
    return found


def records(path):
    """The GDS records of a file with the dates of its library and cells zeroed."""
    data = bytearray(Path(path).read_bytes())
    at = 0
    while at < len(data):
        length, kind = struct.unpack(">HB", data[at:at + 3])
        if kind in (0x01, 0x05):
            data[at + 4:at + length] = bytes(length - 4)
        at += length
    return bytes(data)


# ----------------------------------------------------------------------
# Schematic of one slice
# ----------------------------------------------------------------------

def test_array_schematic_chains_three_slices():
    text = macro.schematic(row(3), ARRAY)
    instances = [line.split() for line in text.splitlines() if line.startswith("XS")]
    assert instances == [
        ["XS0", "D",      "CLK_N", "OUT[0]", "VPWR", "VGND", SLICE],
        ["XS1", "OUT[0]", "CLK_N", "OUT[1]", "VPWR", "VGND", SLICE],
        ["XS2", "OUT[1]", "CLK_N", "OUT[2]", "VPWR", "VGND", SLICE],
    ]


def test_array_schematic_ports():
    text = macro.schematic(row(3), ARRAY)
    header = next(line for line in text.splitlines() if line.startswith(f".subckt {ARRAY} "))
    assert header.split()[2:] == ["D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"]


def test_array_schematic_carries_the_slice_once():
    text = macro.schematic(row(3), ARRAY)
    assert text.count(f".subckt {SLICE} ") == 1


@pytest.mark.parametrize("count", [0, -1])
def test_array_schematic_of_no_slices_fails(count):
    with pytest.raises(macro.MacroError, match="at least one slice"):
        macro.schematic(row(count), ARRAY)


def test_array_schematic_of_an_empty_list_fails():
    with pytest.raises(macro.MacroError, match="at least one slice, not 0"):
        macro.schematic([], ARRAY)


def test_array_schematic_without_the_slice_fails():
    with pytest.raises(macro.MacroError, match=f"no subcircuit {SLICE}"):
        macro.schematic(row(3, cdl=CASES / "no_slice.cdl"), ARRAY)


def test_array_schematic_of_a_missing_cdl_fails(tmp_path):
    with pytest.raises(macro.MacroError, match="can't read the slice CDL"):
        macro.schematic(row(3, cdl=tmp_path / "flop_r.cdl"), ARRAY)


def test_array_schematic_of_a_garbled_cdl_fails(tmp_path):
    garbled = tmp_path / "flop_r.cdl"
    garbled.write_bytes(b"\xff\xfe\x00.subckt")
    with pytest.raises(macro.MacroError, match="can't read the slice CDL"):
        macro.schematic(row(3, cdl=garbled), ARRAY)


def test_array_schematic_of_a_slice_with_other_ports_fails(tmp_path):
    swapped = tmp_path / "flop_r.cdl"
    swapped.write_text(R_CDL.read_text().replace(f".subckt {SLICE} D CLK_N ", f".subckt {SLICE} CLK_N D "))
    with pytest.raises(macro.MacroError, match="has ports CLK_N D Q VPWR VGND, not D CLK_N Q VPWR VGND"):
        macro.schematic(row(3, cdl=swapped), ARRAY)


def test_array_schematic_named_as_its_slice_fails():
    with pytest.raises(macro.MacroError, match=f"the array {SLICE} is already a subcircuit"):
        macro.schematic(row(3), SLICE)


# ----------------------------------------------------------------------
# Schematic of mixed slices
# ----------------------------------------------------------------------

def test_mixed_schematic_chains_r_i_r():
    text = macro.schematic(mixed(), MIXED)
    instances = [line.split() for line in text.splitlines() if line.startswith("XS")]
    assert instances == [
        ["XS0", "D",      "CLK_N", "OUT[0]", "VPWR", "VGND", SLICE],
        ["XS1", "OUT[0]", "CLK_N", "OUT[1]", "VPWR", "VGND", OTHER],
        ["XS2", "OUT[1]", "CLK_N", "OUT[2]", "VPWR", "VGND", SLICE],
    ]


def test_mixed_schematic_carries_each_slice_once_before_the_array():
    text = macro.schematic(mixed(), MIXED)
    assert text.count(f".subckt {SLICE} ") == 1
    assert text.count(f".subckt {OTHER} ") == 1
    assert text.index(f".ends {SLICE}") < text.index(f".subckt {OTHER} ") < text.index(f".subckt {MIXED} ")
    header = next(line for line in text.splitlines() if line.startswith(f".subckt {MIXED} "))
    assert header.split()[2:] == ["D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"]


def test_mixed_schematic_header_names_the_generator_and_the_order():
    first = macro.schematic(mixed(), MIXED).splitlines()[0]
    assert first == (f"* {MIXED}: 3 slices in the order {SLICE} {OTHER} {SLICE}, "
                     f"written by python3 -m sweepflop.macro from {R_CDL}, {I_CDL}")


def test_mixed_schematic_reads_a_netlist_that_netlist_reads(tmp_path):
    path = tmp_path / f"{MIXED}.cdl"
    path.write_text(macro.schematic(mixed(), MIXED))
    assert netlist.read(path, OTHER).ports == ["D", "CLK_N", "Q", "VPWR", "VGND"]


def test_slice_defined_in_two_cdl_files_fails(tmp_path):
    both = tmp_path / "flop_i.cdl"
    both.write_text(R_CDL.read_text() + I_CDL.read_text())
    with pytest.raises(macro.MacroError, match=f"{SLICE} is defined twice"):
        macro.schematic(mixed(i_cdl=both), MIXED)


def test_slice_given_two_cdl_files_fails(tmp_path):
    copy = tmp_path / "flop_r.cdl"
    copy.write_text(R_CDL.read_text())
    slices = [macro.Slice(SLICE, None, R_CDL), macro.Slice(OTHER, None, I_CDL), macro.Slice(SLICE, None, copy)]
    with pytest.raises(macro.MacroError, match=f"{SLICE} is given with two CDL files"):
        macro.schematic(slices, MIXED)


def test_mixed_schematic_with_a_missing_cdl_fails(tmp_path):
    with pytest.raises(macro.MacroError, match="can't read the slice CDL"):
        macro.schematic(mixed(i_cdl=tmp_path / "flop_i.cdl"), MIXED)


# ----------------------------------------------------------------------
# Layout of one slice
# ----------------------------------------------------------------------

def test_array_of_three_is_46_08_wide(tmp_path, sketch):
    layout, top = macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch)), ARRAY)
    assert top.dbbox().width() == pytest.approx(46.08)
    assert [instance.trans.disp.x for instance in top.each_inst()] == [0, 15360, 30720]


def test_array_pins_are_labelled(tmp_path, sketch):
    layout, top = macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch)), ARRAY)
    assert labels_of(layout, top) == {"D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"}


def test_array_of_one_slice_draws_its_pins_as_before(tmp_path, sketch):
    layout, top = macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch)), ARRAY)
    assert own_shapes(layout, top) == sorted(SINGLE_TOP)


@pytest.mark.parametrize("count", [0, -1])
def test_array_of_no_slices_fails(tmp_path, sketch, count):
    with pytest.raises(macro.MacroError, match="at least one slice"):
        macro.array(row(count, slice_gds(tmp_path / "slice.gds", sketch)), ARRAY)


@pytest.mark.parametrize("outline", [
    None,
    (0, 0, 15365, 7200),
    (0, 0, 15355, 7200),
    (5, 0, 15365, 7200),
    (0, 5, 15360, 7205),
])
def test_slice_without_its_outline_at_the_origin_fails(tmp_path, sketch, outline):
    with pytest.raises(macro.MacroError, match="no boundary of the slice pitch"):
        macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch, outline)), ARRAY)


def test_slice_without_a_pin_label_fails(tmp_path, sketch):
    with pytest.raises(macro.MacroError, match=r"no pin label for \['D'\]"):
        macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch, drop="D")), ARRAY)


def test_slice_gds_of_another_cell_fails(tmp_path, sketch):
    gds = slice_gds(tmp_path / "slice.gds", sketch)
    with pytest.raises(macro.MacroError, match="has no cell sweep5v_flop_x"):
        macro.array(macro.repeated("sweep5v_flop_x", gds, R_CDL, 3), ARRAY)


def test_missing_slice_gds_fails(tmp_path):
    with pytest.raises(macro.MacroError, match="no slice GDS"):
        macro.array(row(3, tmp_path / "slice.gds"), ARRAY)


def test_garbled_slice_gds_fails(tmp_path):
    garbled = tmp_path / "slice.gds"
    garbled.write_bytes(b"not a stream file")
    with pytest.raises(macro.MacroError, match="can't read the slice GDS"):
        macro.array(row(3, garbled), ARRAY)


@pytest.mark.parametrize("port, shift", [
    ("CLK_N", (5, 0)),
    ("VPWR", (-5, 0)),
])
def test_rail_or_clock_pin_short_of_the_seam_fails(tmp_path, sketch, port, shift):
    gds = write_gds(tmp_path / "slice.gds", sketch, dict(move={port: shift}))
    with pytest.raises(macro.MacroError, match=f"the {port} pin of {SLICE} does not run the slice's full width"):
        macro.array(row(3, gds), ARRAY)


@pytest.mark.parametrize("move", [{"D": (5, 0)}, {"Q": (-5, 0)}])
def test_data_pin_off_its_edge_fails(tmp_path, sketch, move):
    gds = write_gds(tmp_path / "slice.gds", sketch, dict(move=move))
    with pytest.raises(macro.MacroError, match="D pin off the left edge or its Q pin off the right edge"):
        macro.array(row(3, gds), ARRAY)


@pytest.mark.parametrize("shift", [(0, 5), (0, -5), (0, 480)])
def test_d_pin_that_misses_q_at_the_seam_fails(tmp_path, sketch, shift):
    gds = write_gds(tmp_path / "slice.gds", sketch, dict(move={"D": shift}))
    with pytest.raises(macro.MacroError, match=f"the D and Q pins of {SLICE} do not meet at the seam"):
        macro.array(row(3, gds), ARRAY)


def test_label_off_its_pin_shape_fails(tmp_path, sketch):
    gds = write_gds(tmp_path / "slice.gds", sketch, dict(nudge={"D": (0, 480)}))
    with pytest.raises(macro.MacroError, match="no met2 pin shape under its D label"):
        macro.array(row(3, gds), ARRAY)


def test_slice_without_its_electrode_fails(tmp_path, sketch):
    gds = write_gds(tmp_path / "slice.gds", sketch, dict(electrode=False))
    with pytest.raises(macro.MacroError, match="no met3 electrode at x = 7.68"):
        macro.array(row(3, gds), ARRAY)


def test_array_named_as_its_slice_fails(tmp_path, sketch):
    with pytest.raises(macro.MacroError, match=f"the array {SLICE} is already a cell"):
        macro.array(row(3, slice_gds(tmp_path / "slice.gds", sketch)), SLICE)


# ----------------------------------------------------------------------
# Layout of mixed slices
# ----------------------------------------------------------------------

@pytest.fixture
def pair(tmp_path, sketch):
    return slice_gds(tmp_path / "r.gds", sketch), other_gds(tmp_path / "i.gds", sketch)


def test_mixed_array_abuts_r_i_r(pair):
    layout, top = macro.array(mixed(*pair), MIXED)
    placed = [(instance.cell.name, instance.trans.disp.x, instance.trans.disp.y) for instance in top.each_inst()]
    assert sorted(placed, key=lambda item: item[1]) == [(SLICE, 0, 0), (OTHER, 15360, 0), (SLICE, 30720, 0)]
    assert top.dbbox().width() == pytest.approx(46.08)
    assert labels_of(layout, top) == {"D", "CLK_N", "OUT[0]", "OUT[1]", "OUT[2]", "VPWR", "VGND"}


def test_mixed_array_pins_match_an_array_of_one_slice(pair):
    layout, top = macro.array(mixed(*pair), MIXED)
    assert own_shapes(layout, top) == sorted(SINGLE_TOP)


def test_last_output_takes_the_q_pin_of_the_last_slice(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = other_gds(tmp_path / "i.gds", sketch, q_left=10000)
    layout, top = macro.array([macro.Slice(SLICE, r_gds, R_CDL), macro.Slice(OTHER, i_gds, I_CDL)], "sweep5v_shift2_ri")
    data = [shape.bbox() for shape in top.shapes(layout.layer(*frames.PINS["met2"])).each() if not shape.is_text()]
    assert db.Box(25360, 3220, 30720, 3500) in data
    assert db.Box(0, 3220, 5920, 3500) in data


def test_mixed_array_keeps_each_slice_as_drawn(pair):
    layout, top = macro.array(mixed(*pair), MIXED)
    for cell, path in zip((SLICE, OTHER), pair):
        assert own_shapes(layout, layout.cell(cell)) == shapes_in(path, cell)


def test_equal_copies_of_a_cell_in_two_files_are_read_once(tmp_path, sketch):
    # The I file also holds R as drawn; klayout would add its shapes to R's
    # on a plain read, so R must come out with one copy of each shape.
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = write_gds(tmp_path / "i.gds", sketch, dict(name=OTHER, mark=True), dict())
    layout, top = macro.array(mixed(r_gds, i_gds), MIXED)
    assert own_shapes(layout, layout.cell(SLICE)) == shapes_in(r_gds, SLICE)
    assert own_shapes(layout, layout.cell(OTHER)) == shapes_in(i_gds, OTHER)


def test_cells_of_one_name_that_differ_fail(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = write_gds(tmp_path / "i.gds", sketch, dict(name=OTHER, mark=True), dict(mark=True))
    with pytest.raises(macro.MacroError, match=f"both hold a cell {SLICE} with different content"):
        macro.array(mixed(r_gds, i_gds), MIXED)


def test_slice_given_two_gds_files_fails(tmp_path, sketch, pair):
    copy = slice_gds(tmp_path / "copy.gds", sketch)
    first, second = macro.Slice(SLICE, pair[0], R_CDL), macro.Slice(OTHER, pair[1], I_CDL)
    with pytest.raises(macro.MacroError, match=f"{SLICE} is given with two GDS files"):
        macro.array([first, second, macro.Slice(SLICE, copy, R_CDL)], MIXED)


@pytest.mark.parametrize("top", [7195, 7205, 8640])
def test_slice_of_another_height_fails(tmp_path, sketch, top):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = other_gds(tmp_path / "i.gds", sketch, outline=(0, 0, 15360, top))
    with pytest.raises(macro.MacroError, match=f"{OTHER} is {top / 1000:g} um tall and {SLICE} 7.2 um"):
        macro.array(mixed(r_gds, i_gds), MIXED)


@pytest.mark.parametrize("move, nudge", [
    ({"D": (0, 5), "Q": (0, 5)}, None),
    ({"D": (0, 480), "Q": (0, 480)}, None),
    (None, {"D": (5, 0)}),
    (None, {"D": (0, -5)}),
])
def test_slice_with_its_d_pin_moved_fails(tmp_path, sketch, move, nudge):
    # D and Q move together here, so the slice alone still chains and only
    # its neighbours show that it no longer abuts.
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = other_gds(tmp_path / "i.gds", sketch, move=move, nudge=nudge)
    with pytest.raises(macro.MacroError, match=f"the D pin of {OTHER} .* is not where {SLICE} has it"):
        macro.array(mixed(r_gds, i_gds), MIXED)


def test_slice_with_its_d_pin_alone_moved_fails(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = other_gds(tmp_path / "i.gds", sketch, move={"D": (0, 480)})
    with pytest.raises(macro.MacroError, match=f"the D and Q pins of {OTHER} do not meet at the seam"):
        macro.array(mixed(r_gds, i_gds), MIXED)


def test_slice_with_its_clock_on_another_row_fails(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = other_gds(tmp_path / "i.gds", sketch, move={"CLK_N": (0, 480)})
    with pytest.raises(macro.MacroError, match=f"the CLK_N pin of {OTHER} .* is not where {SLICE} has it"):
        macro.array(mixed(r_gds, i_gds), MIXED)


def test_mixed_array_with_a_missing_gds_fails(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    with pytest.raises(macro.MacroError, match="no slice GDS .*i.gds"):
        macro.array(mixed(r_gds, tmp_path / "i.gds"), MIXED)


def test_slice_files_of_two_database_units_fail(tmp_path, sketch):
    r_gds = slice_gds(tmp_path / "r.gds", sketch)
    i_gds = write_gds(tmp_path / "i.gds", sketch, dict(name=OTHER, mark=True), dbu=0.0005)
    with pytest.raises(macro.MacroError, match="database unit"):
        macro.array(mixed(r_gds, i_gds), MIXED)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def single_form(gds, out):
    return ["--slice", SLICE, "--slice-gds", str(gds), "--slice-cdl", str(R_CDL), "--count", "3",
            "--name", ARRAY, "--gds", str(out / f"{ARRAY}.gds"), "--cdl", str(out / f"{ARRAY}.cdl")]


def test_single_slice_form_writes_the_array_as_before(tmp_path, sketch):
    macro.main(single_form(slice_gds(tmp_path / "slice.gds", sketch), tmp_path))
    expected = "\n".join([
        f"* {ARRAY}: 3 slices of {SLICE}, written by python3 -m sweepflop.macro from {R_CDL}",
        "",
        R_CDL.read_text().strip(),
        "",
        f".subckt {ARRAY} D CLK_N OUT[0] OUT[1] OUT[2] VPWR VGND",
        f"XS0 D CLK_N OUT[0] VPWR VGND {SLICE}",
        f"XS1 OUT[0] CLK_N OUT[1] VPWR VGND {SLICE}",
        f"XS2 OUT[1] CLK_N OUT[2] VPWR VGND {SLICE}",
        f".ends {ARRAY}",
        "",
    ])
    assert (tmp_path / f"{ARRAY}.cdl").read_text() == expected
    layout = db.Layout()
    layout.read(str(tmp_path / f"{ARRAY}.gds"))
    assert own_shapes(layout, layout.cell(ARRAY)) == sorted(SINGLE_TOP)


def test_list_form_of_one_slice_writes_the_same_files(tmp_path, sketch):
    gds = slice_gds(tmp_path / "slice.gds", sketch)
    single, listed = tmp_path / "single", tmp_path / "listed"
    macro.main(single_form(gds, single))
    macro.main(["--slices", SLICE, SLICE, SLICE, "--slice-gds", str(gds), "--slice-cdl", str(R_CDL),
                "--name", ARRAY, "--gds", str(listed / f"{ARRAY}.gds"), "--cdl", str(listed / f"{ARRAY}.cdl")])
    assert (listed / f"{ARRAY}.cdl").read_text() == (single / f"{ARRAY}.cdl").read_text()
    assert records(listed / f"{ARRAY}.gds") == records(single / f"{ARRAY}.gds")


def test_mixed_form_writes_the_array(tmp_path, pair):
    macro.main(["--slices", SLICE, OTHER, SLICE, "--slice-gds", *map(str, pair),
                "--slice-cdl", str(R_CDL), str(I_CDL), "--name", MIXED,
                "--gds", str(tmp_path / f"{MIXED}.gds"), "--cdl", str(tmp_path / f"{MIXED}.cdl")])
    layout = db.Layout()
    layout.read(str(tmp_path / f"{MIXED}.gds"))
    top = layout.cell(MIXED)
    assert sorted((instance.trans.disp.x, instance.cell.name) for instance in top.each_inst()) == \
        [(0, SLICE), (15360, OTHER), (30720, SLICE)]
    text = (tmp_path / f"{MIXED}.cdl").read_text()
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("XS")] == [SLICE, OTHER, SLICE]


@pytest.mark.parametrize("form", [
    ["--slices", SLICE, OTHER, SLICE, "--slice-gds", "r.gds", "--slice-cdl", "r.cdl", "i.cdl"],
    ["--slices", SLICE, OTHER, SLICE, "--slice-gds", "r.gds", "i.gds", "r.gds", "--slice-cdl", "r.cdl", "i.cdl"],
    ["--slices", SLICE, OTHER, "--slice-gds", "r.gds", "i.gds", "--slice-cdl", "r.cdl", "i.cdl", "--count", "2"],
    ["--slice", SLICE, "--slice-gds", "r.gds", "--slice-cdl", "r.cdl"],
    ["--slice", SLICE, "--slice-gds", "r.gds", "i.gds", "--slice-cdl", "r.cdl", "--count", "3"],
    ["--slice", SLICE, "--slices", SLICE, "--slice-gds", "r.gds", "--slice-cdl", "r.cdl", "--count", "3"],
])
def test_command_line_of_mismatched_files_fails(tmp_path, form):
    with pytest.raises(SystemExit) as stop:
        macro.main([*form, "--name", MIXED, "--gds", str(tmp_path / "a.gds"), "--cdl", str(tmp_path / "a.cdl")])
    assert stop.value.code == 2
    assert not (tmp_path / "a.gds").exists()


def test_command_line_with_a_missing_gds_fails(tmp_path):
    form = single_form(tmp_path / "slice.gds", tmp_path)
    with pytest.raises(SystemExit, match="macro: no slice GDS"):
        macro.main(form)
    assert not (tmp_path / f"{ARRAY}.gds").exists()
