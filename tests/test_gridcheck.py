# ======================================================================
# test_gridcheck.py  grid and band check of drawn slices of R and long gates
# ======================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sweepflop import draw, gridcheck, netlist, plan as plans
from sweepflop import frame as frames

ROOT   = Path(__file__).resolve().parent.parent
PLAN   = ROOT / "tests" / "cases" / "plan_r_routed.toml"
CELL   = "sweep5v_flop_r"
STEP   = 0.005
FRAME  = frames.fixed()
H      = FRAME.height
W      = frames.PITCH
LAYERS = frames.LAYERS
PINS   = frames.PINS


def um(value):
    return int(round(value * 1000))


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    layout_plan = plans.load(PLAN)
    circuit = netlist.read(ROOT / layout_plan.schematic, layout_plan.cell)
    sketch, _ = draw.slice_sketch(circuit, layout_plan)
    layout = db.Layout()
    layout.dbu = 0.001
    sketch.cell(layout, layout_plan.cell)
    path = tmp_path_factory.mktemp("slice") / f"{CELL}.gds"
    layout.write(str(path))
    return path


# ----------------------------------------------------------------------
# Edited copies
# ----------------------------------------------------------------------

def edited(source, target, change, cell=CELL):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.cell(cell))
    layout.write(str(target))
    return target


def find(layout, cell, number, chosen):
    """The first shape, left to right, whose bounding box the chooser accepts."""
    shapes = cell.shapes(layout.layer(*number))
    found = [shape for shape in shapes.each() if not shape.is_text() and chosen(shape.bbox())]
    assert found, f"the drawn slice has no shape on {number} for {chosen.__name__}"
    return min(found, key=lambda shape: (shape.bbox().left, shape.bbox().bottom))


def moved(number, chosen, dx, dy):
    def change(layout, cell):
        find(layout, cell, number, chosen).transform(db.Trans(um(dx), um(dy)))
    return change


def reshaped(number, chosen, edge, value):
    def change(layout, cell):
        shape = find(layout, cell, number, chosen)
        new = shape.bbox()
        setattr(new, edge, um(value))
        shape.polygon = db.Polygon(new)
    return change


def label_moved(number, name, dy):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*number))
        found = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == name]
        assert len(found) == 1
        found[0].transform(db.Trans(0, um(dy)))
    return change


def cleared(number):
    def change(layout, cell):
        cell.shapes(layout.layer(*number)).clear()
    return change


# ----------------------------------------------------------------------
# Shape choosers, on bounding boxes in database units
# ----------------------------------------------------------------------

def exactly(*box):
    def chosen(found):
        return found == db.Box(*[um(value) for value in box])
    return chosen


def middle(box):
    return box.bottom + box.top


def on_a_row(box):
    return middle(box) in [2 * um(row) for row in FRAME.rows]


def in_channel(box):
    return box.bottom > um(FRAME.n_top) and box.top < um(FRAME.p_bottom)


def n_piece(box):
    return box.top <= um(FRAME.n_top)


def p_piece(box):
    return box.bottom >= um(FRAME.p_bottom)


def rightmost_n_piece(box):
    return n_piece(box) and box.right > um(W / 2)


def n_row_contact(box):
    return um(FRAME.n_bottom) <= box.bottom and box.top <= um(FRAME.n_top)


def tap_contact(box):
    return middle(box) == um(FRAME.ptap_bottom) + um(FRAME.ptap_top)


def gate_contact(box):
    return on_a_row(box) and box.width() < um(0.2)


def rail_contact(box):
    return middle(box) == um(frames.RAIL)


def any_shape(box):
    return True


def long_track(box):
    return in_channel(box) and box.width() > um(1.0)


def crossing_stub(box):
    return box.bottom > um(FRAME.ptap_top) and box.top < um(FRAME.ntap_bottom) and box.height() > um(2.0)


def gate_pad(box):
    return in_channel(box) and box.height() < um(0.5)


def clock_track(box):
    return middle(box) == 2 * um(FRAME.clock_y)


def data_input(box):
    return middle(box) == 2 * um(FRAME.data_y) and box.left == 0


def data_output(box):
    return middle(box) == 2 * um(FRAME.data_y) and box.right == um(W)


def ground_rail(box):
    return box.bottom == 0


def power_rail(box):
    return box.top == um(H)


# ----------------------------------------------------------------------
# Clean slice
# ----------------------------------------------------------------------

def test_drawn_slice_is_clean(clean):
    report = gridcheck.judge(clean, CELL)
    assert report.violations == []
    assert report.bands == 13
    assert report.shapes > 200


# ----------------------------------------------------------------------
# Bands off their frame edges
# ----------------------------------------------------------------------

BANDS = [
    ("boundary", "outline",          (0, 0, W, H),                                         "top"),
    ("hvi",      "over the outline", (0, 0, W, H),                                         "right"),
    ("nwell",    "of the P row",     (0, FRAME.nwell_bottom, W, H),                        "bottom"),
    ("hvntm",    "of the N row",     (0, FRAME.hvntm_bottom, W, FRAME.hvntm_top),          "top"),
    ("nsdm",     "of the N row",     (0, FRAME.hvntm_bottom, W, FRAME.nsdm_top),           "bottom"),
    ("nsdm",     "of the N tap",     (0, FRAME.nsdm_tap_bottom, W, H),                     "bottom"),
    ("psdm",     "of the P tap",     (0, 0, W, FRAME.psdm_top),                            "top"),
    ("psdm",     "of the P row",     (0, FRAME.psdm_p_bottom, W, FRAME.nsdm_tap_bottom),   "bottom"),
    ("npc",      "of the channel",   (0, FRAME.npc_bottom, W, FRAME.npc_top),              "top"),
    ("met1",     "of the VGND rail", (0, 0, W, frames.RAIL),                               "top"),
    ("met1",     "of the VPWR rail", (0, H - frames.RAIL, W, H),                           "bottom"),
    ("tap",      "of the P tap",     (FRAME.ptap_inset, FRAME.ptap_bottom, W - FRAME.ptap_inset, FRAME.ptap_top), "left"),
    ("tap",      "of the N tap",     (FRAME.ntap_inset, FRAME.ntap_bottom, W - FRAME.ntap_inset, FRAME.ntap_top), "top"),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["outward", "inward"])
@pytest.mark.parametrize("layer, purpose, box, edge", BANDS, ids=[f"{band[0]}-{band[3]}" for band in BANDS])
def test_band_edge_off_the_frame_fails(clean, tmp_path, layer, purpose, box, edge, sign):
    value = dict(zip(("left", "bottom", "right", "top"), box))[edge]
    outward = sign if edge in ("right", "top") else -sign
    change = reshaped(LAYERS[layer], exactly(*box), edge, value + outward * STEP)
    found = gridcheck.check(edited(clean, tmp_path / "band.gds", change), CELL)
    assert any(line.startswith(f"{layer} band {purpose} is missing") for line in found), found


@pytest.mark.parametrize("layer", ["boundary", "hvi", "nwell", "hvntm", "nsdm", "psdm", "npc", "met1", "tap"])
def test_band_layer_removed_fails(clean, tmp_path, layer):
    found = gridcheck.check(edited(clean, tmp_path / "bare.gds", cleared(LAYERS[layer])), CELL)
    assert any(line.startswith(f"{layer} band") for line in found), found


def test_doubled_band_fails(clean, tmp_path):
    def change(layout, cell):
        band = db.Box(0, um(FRAME.npc_bottom), um(W), um(FRAME.npc_top))
        cell.shapes(layout.layer(*LAYERS["npc"])).insert(band)
    found = gridcheck.check(edited(clean, tmp_path / "twice.gds", change), CELL)
    assert "npc band of the channel is drawn 2 times" in found


def test_split_band_fails(clean, tmp_path):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["nwell"]))
        shapes.clear()
        bottom, half = um(FRAME.nwell_bottom), um(W / 2)
        shapes.insert(db.Box(0, bottom, half, um(H)))
        shapes.insert(db.Box(half, bottom, um(W), um(H)))
    found = gridcheck.check(edited(clean, tmp_path / "split.gds", change), CELL)
    assert any(line.startswith("nwell band of the P row is missing") for line in found), found


# ----------------------------------------------------------------------
# Shapes off the routing grid
# ----------------------------------------------------------------------

X, Y = (1, 0), (0, 1)
SHAPES = [
    ("N-diffusion",      LAYERS["diff"],  n_piece,        Y, "N diffusion"),
    ("P-diffusion",      LAYERS["diff"],  p_piece,        Y, "P diffusion"),
    ("licon-tap-x",      LAYERS["licon"], tap_contact,    X, "licon on tap"),
    ("licon-tap-y",      LAYERS["licon"], tap_contact,    Y, "licon on tap"),
    ("licon-diffusion",  LAYERS["licon"], n_row_contact,  X, "licon on diffusion"),
    ("licon-poly-x",     LAYERS["licon"], gate_contact,   X, "licon on poly"),
    ("licon-poly-y",     LAYERS["licon"], gate_contact,   Y, "licon on poly"),
    ("mcon-rail-x",      LAYERS["mcon"],  rail_contact,   X, "mcon"),
    ("mcon-rail-y",      LAYERS["mcon"],  rail_contact,   Y, "mcon"),
    ("mcon-track",       LAYERS["mcon"],  on_a_row,       Y, "mcon"),
    ("via-x",            LAYERS["via"],   any_shape,      X, "via ("),
    ("via-y",            LAYERS["via"],   any_shape,      Y, "via ("),
    ("via2-x",           LAYERS["via2"],  any_shape,      X, "via2"),
    ("via2-y",           LAYERS["via2"],  any_shape,      Y, "via2"),
    ("poly-gate",        LAYERS["poly"],  any_shape,      X, "poly gate"),
    ("met1-track",       LAYERS["met1"],  long_track,     Y, "met1 track"),
    ("li1-stub",         LAYERS["li1"],   crossing_stub,  X, "li1"),
    ("li1-gate-pad",     LAYERS["li1"],   gate_pad,       X, "li1"),
    ("met2-clock",       LAYERS["met2"],  clock_track,    Y, "met2 ("),
    ("met2-data",        LAYERS["met2"],  data_input,     Y, "met2 ("),
    ("met3-x",           LAYERS["met3"],  any_shape,      X, "met3 electrode"),
    ("met3-y",           LAYERS["met3"],  any_shape,      Y, "met3 electrode"),
    ("pin-VGND",         PINS["met1"],    ground_rail,    Y, "pin VGND"),
    ("pin-VPWR",         PINS["met1"],    power_rail,     Y, "pin VPWR"),
    ("pin-CLK_N-x",      PINS["met2"],    clock_track,    X, "pin CLK_N"),
    ("pin-CLK_N-y",      PINS["met2"],    clock_track,    Y, "pin CLK_N"),
    ("pin-D-x",          PINS["met2"],    data_input,     X, "pin D"),
    ("pin-D-y",          PINS["met2"],    data_input,     Y, "pin D"),
    ("pin-Q-x",          PINS["met2"],    data_output,    X, "pin Q"),
    ("pin-Q-y",          PINS["met2"],    data_output,    Y, "pin Q"),
]


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("number, chosen, direction, item", [case[1:] for case in SHAPES],
                         ids=[case[0] for case in SHAPES])
def test_shape_off_the_grid_fails(clean, tmp_path, number, chosen, direction, item, sign):
    dx, dy = (sign * STEP * part for part in direction)
    found = gridcheck.check(edited(clean, tmp_path / "moved.gds", moved(number, chosen, dx, dy)), CELL)
    assert any(line.startswith(item) for line in found), found


@pytest.mark.parametrize("sign", [1, -1], ids=["up", "down"])
@pytest.mark.parametrize("layer, name", [("met1", "VGND"), ("met1", "VPWR"), ("met2", "CLK_N"),
                                         ("met2", "D"), ("met2", "Q")])
def test_label_off_its_pin_centre_fails(clean, tmp_path, layer, name, sign):
    change = label_moved(PINS[layer], name, sign * STEP)
    found = gridcheck.check(edited(clean, tmp_path / "label.gds", change), CELL)
    assert any(line.startswith(f"label {name} ") for line in found), found


def test_label_off_every_pin_fails(clean, tmp_path):
    found = gridcheck.check(edited(clean, tmp_path / "label.gds", label_moved(PINS["met2"], "D", 1.0)), CELL)
    assert any(line.startswith("label D ") and "lies on 0 pin shapes" in line for line in found), found


# ----------------------------------------------------------------------
# Diffusion limits, passing on one side and failing on the other
# ----------------------------------------------------------------------

LIMITS = [
    ("N-bottom-raised",  n_piece,           "bottom", FRAME.n_bottom + STEP,     None),
    ("N-bottom-lowered", n_piece,           "bottom", FRAME.n_bottom - STEP,     "N diffusion"),
    ("P-top-lowered",    p_piece,           "top",    FRAME.p_top - STEP,        None),
    ("P-top-raised",     p_piece,           "top",    FRAME.p_top + STEP,        "P diffusion"),
    ("left-at-keepout",  n_piece,           "left",   frames.KEEPOUT,            None),
    ("left-in-keepout",  n_piece,           "left",   frames.KEEPOUT - STEP,     "diff piece"),
    ("right-at-keepout", rightmost_n_piece, "right",  W - frames.KEEPOUT,        None),
    ("right-in-keepout", rightmost_n_piece, "right",  W - frames.KEEPOUT + STEP, "diff piece"),
]


@pytest.mark.parametrize("chosen, edge, value, item", [case[1:] for case in LIMITS],
                         ids=[case[0] for case in LIMITS])
def test_diffusion_limits(clean, tmp_path, chosen, edge, value, item):
    change = reshaped(LAYERS["diff"], chosen, edge, value)
    found = gridcheck.check(edited(clean, tmp_path / "diff.gds", change), CELL)
    if item is None:
        assert found == []
    else:
        assert any(line.startswith(item) for line in found), found


def test_diffusion_top_with_a_notch_fails(clean, tmp_path):
    def change(layout, cell):
        piece = find(layout, cell, LAYERS["diff"], n_piece)
        left, top = piece.bbox().left, piece.bbox().top
        notch = db.Region(db.Box(left + um(0.05), top - um(0.05), left + um(0.10), top))
        piece.polygon = next((db.Region(piece.polygon) - notch).each())
    found = gridcheck.check(edited(clean, tmp_path / "notch.gds", change), CELL)
    assert any(line.startswith("N diffusion") and "whole width" in line for line in found), found


# ----------------------------------------------------------------------
# Checks that cannot run
# ----------------------------------------------------------------------

def test_missing_gds_raises(tmp_path):
    with pytest.raises(gridcheck.GridError, match="no GDS"):
        gridcheck.check(tmp_path / "absent.gds", CELL)


def test_garbage_gds_raises(tmp_path):
    path = tmp_path / "garbage.gds"
    path.write_bytes(b"\x00\x06\x00\x02not a stream file" * 8)
    with pytest.raises(gridcheck.GridError, match="can't read"):
        gridcheck.check(path, CELL)


def test_wrong_cell_raises(clean):
    with pytest.raises(gridcheck.GridError, match="no cell sweep5v_flop_x"):
        gridcheck.check(clean, "sweep5v_flop_x")


@pytest.mark.parametrize("layer", gridcheck.REQUIRED)
def test_empty_required_layer_raises(clean, tmp_path, layer):
    copy = edited(clean, tmp_path / "empty.gds", cleared(LAYERS[layer]))
    with pytest.raises(gridcheck.GridError, match=f"no shapes on {layer} "):
        gridcheck.check(copy, CELL)


def test_other_database_unit_raises(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean))
    layout.dbu = 0.0005
    path = tmp_path / "half.gds"
    layout.write(str(path))
    with pytest.raises(gridcheck.GridError, match="database unit"):
        gridcheck.check(path, CELL)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(path, cell=CELL):
    command = [sys.executable, "-m", "sweepflop.gridcheck", "--gds", str(path), "--cell", cell]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def test_command_passes_the_clean_slice(clean):
    result = run(clean)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith(f"gridcheck {CELL}: clean, ")
    assert result.stdout.rstrip().endswith("shapes on the grid and 13 bands at their frame edges")


def test_command_fails_a_moved_shape(clean, tmp_path):
    copy = edited(clean, tmp_path / "moved.gds", moved(LAYERS["via2"], any_shape, STEP, 0))
    result = run(copy)
    assert result.returncode == 1
    assert f"gridcheck {CELL}: via2" in result.stdout


def test_command_fails_when_it_cannot_run(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode not in (0, 1)
    assert "no GDS" in result.stderr


# ----------------------------------------------------------------------
# Long gates of the long keeper latch
# ----------------------------------------------------------------------

LONG_PLAN = ROOT / "tests" / "cases" / "long_latch_routed.toml"
LONG_CELL = "long_latch"


@pytest.fixture(scope="module")
def long_clean(tmp_path_factory):
    layout_plan = plans.load(LONG_PLAN)
    circuit = netlist.read(ROOT / layout_plan.schematic, layout_plan.cell)
    sketch, _ = draw.slice_sketch(circuit, layout_plan)
    layout = db.Layout()
    layout.dbu = 0.001
    sketch.cell(layout, LONG_CELL)
    path = tmp_path_factory.mktemp("long") / f"{LONG_CELL}.gds"
    layout.write(str(path))
    return path


def body(centre, length, kind, width):
    """Box of a drawn gate body: its x centre and length, its row and diffusion width."""
    cap = frames.rule("poly.8")
    if kind == "n":
        bottom, top = FRAME.n_top - width - cap, FRAME.n_top + cap
    else:
        bottom, top = FRAME.p_bottom - cap, FRAME.p_bottom + width + cap
    return db.Box(um(centre - length / 2), um(bottom), um(centre + length / 2), um(top))


XNK_BODY = body(3.36, 2.42, "n", 0.42)     # three columns, centred on gate column 3
XPF_BODY = body(4.80, 1.46, "p", 0.84)     # two columns, centred on contact column 5


def poly_replaced(old, new):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["poly"]))
        poly = db.Region(shapes)
        assert (db.Region(old) - poly).is_empty(), "the drawn poly does not cover the box that the test moves"
        shapes.clear()
        shapes.insert(((poly - db.Region(old)) + db.Region(new)).merged())
    return change


def test_long_slice_is_clean(long_clean):
    report = gridcheck.judge(long_clean, LONG_CELL)
    assert report.violations == []
    assert report.bands == 13


@pytest.mark.parametrize("old, dx, span", [
    (XNK_BODY, STEP,   3),
    (XNK_BODY, -STEP,  3),
    (XPF_BODY, STEP,   2),
    (XPF_BODY, frames.GRID, 2),
], ids=["three-right", "three-left", "two-right", "two-a-routing-step"])
def test_long_body_off_centre_fails(long_clean, tmp_path, old, dx, span):
    change = poly_replaced(old, old.moved(um(dx), 0))
    found = gridcheck.check(edited(long_clean, tmp_path / "moved.gds", change, LONG_CELL), LONG_CELL)
    assert [line for line in found if line.startswith("poly gate")] == [
        f"poly gate body {gridcheck.spot(old.moved(um(dx), 0))} is {old.width() / 1000:.2f} um long "
        f"and off the middle of contact columns {span} apart"], found


@pytest.mark.parametrize("old, grow", [(XNK_BODY, STEP), (XNK_BODY, -STEP), (XPF_BODY, STEP)],
                         ids=["three-longer", "three-shorter", "two-longer"])
def test_long_body_of_a_wrong_length_fails(long_clean, tmp_path, old, grow):
    new = old.enlarged(um(grow), 0)
    found = gridcheck.check(edited(long_clean, tmp_path / "length.gds", poly_replaced(old, new), LONG_CELL), LONG_CELL)
    assert [line for line in found if line.startswith("poly gate")] == [
        f"poly gate body {gridcheck.spot(new)} is {new.width() / 1000:.3f} um long, not one of 0.50, 1.46, 2.42"], found


def test_long_body_of_two_columns_centred_on_a_gate_column_fails(long_clean, tmp_path):
    # 1.46 um centred where a gate of three columns would be.
    new = body(3.36, 1.46, "n", 0.42)
    found = gridcheck.check(edited(long_clean, tmp_path / "short.gds", poly_replaced(XNK_BODY, new), LONG_CELL), LONG_CELL)
    assert any(line.startswith("poly gate body") and "off the middle of contact columns 2 apart" in line
               for line in found), found


def test_long_gate_neck_off_its_gate_column_fails(long_clean, tmp_path):
    reach = frames.rule("licon.1") / 2 + frames.rule("licon.8")
    neck = db.Box(um(4.07), um(FRAME.rows[5] - reach), um(4.57), um(FRAME.p_bottom - frames.rule("poly.8")))
    change = poly_replaced(neck, neck.moved(um(STEP), 0))
    found = gridcheck.check(edited(long_clean, tmp_path / "neck.gds", change, LONG_CELL), LONG_CELL)
    assert [line for line in found if line.startswith("poly gate")] == [
        f"poly gate neck {gridcheck.spot(neck.moved(um(STEP), 0))} is off the gate columns x = 0.48 (2k + 1)"], found


def test_long_body_with_a_notch_fails(long_clean, tmp_path):
    def change(layout, cell):
        shapes = cell.shapes(layout.layer(*LAYERS["poly"]))
        notch = db.Box(XNK_BODY.left + um(0.5), XNK_BODY.bottom, XNK_BODY.left + um(0.6), XNK_BODY.bottom + um(0.05))
        poly = db.Region(shapes) - db.Region(notch)
        shapes.clear()
        shapes.insert(poly.merged())
    found = gridcheck.check(edited(long_clean, tmp_path / "notch.gds", change, LONG_CELL), LONG_CELL)
    assert [line for line in found if line.startswith("poly gate")] == [
        f"poly gate body {gridcheck.spot(XNK_BODY)} is not a rectangle"], found


# ----------------------------------------------------------------------
# D on gates only, CLK_N on diffusion
# ----------------------------------------------------------------------

GATE_PLAN = ROOT / "tests" / "cases" / "gate_input_routed.toml"
GATE_CELL = "gate_input"


@pytest.fixture(scope="module")
def gate_clean(tmp_path_factory):
    layout_plan = plans.load(GATE_PLAN)
    circuit = netlist.read(ROOT / layout_plan.schematic, layout_plan.cell)
    sketch, _ = draw.slice_sketch(circuit, layout_plan)
    layout = db.Layout()
    layout.dbu = 0.001
    sketch.cell(layout, GATE_CELL)
    path = tmp_path_factory.mktemp("gate") / f"{GATE_CELL}.gds"
    layout.write(str(path))
    return path


def at(x, y):
    """Chooser of the shape centred on one point."""
    def chosen(box):
        return box.center() == db.Point(um(x), um(y))
    chosen.__name__ = f"the shape at ({x:g}, {y:g})"
    return chosen


D_GATE_PAD  = (frames.gate_x(1), FRAME.data_y)      # over D's first gate
CLOCK_PAD   = (frames.contact_x(4), FRAME.clock_y)  # over the CLK_N stub


def test_gate_input_slice_is_clean(gate_clean):
    report = gridcheck.judge(gate_clean, GATE_CELL)
    assert report.violations == []
    assert report.bands == 13


@pytest.mark.parametrize("pad", [D_GATE_PAD, CLOCK_PAD], ids=["D-gate-pad", "clock-stub-pad"])
@pytest.mark.parametrize("direction", [X, Y], ids=["x", "y"])
def test_new_via_stacks_a_step_off_the_grid_fail(gate_clean, tmp_path, pad, direction):
    dx, dy = (STEP * part for part in direction)
    change = moved(LAYERS["via"], at(*pad), dx, dy)
    found = gridcheck.check(edited(gate_clean, tmp_path / "moved.gds", change, GATE_CELL), GATE_CELL)
    half = frames.rule("via.1a") / 2
    box = db.Box(um(pad[0] + dx - half), um(pad[1] + dy - half), um(pad[0] + dx + half), um(pad[1] + dy + half))
    missed = "off the 0.48 grid" if dx else "off the channel rows"
    assert [line for line in found if line.startswith("via (")] == [f"via {gridcheck.spot(box)} is {missed}"], found
