# ======================================================================
# test_draw.py  slice drawing of circuit R and of long gates in the frame
# ======================================================================

import copy
from pathlib import Path

import klayout.db as db
import pytest

from sweepflop import draw, netlist, plan as plans, route

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(ROOT / "cells" / "flop_r.cdl", "sweep5v_flop_r")


@pytest.fixture
def layout():
    return copy.deepcopy(plans.load(ROOT / "tests" / "cases" / "plan_r_routed.toml"))


# ----------------------------------------------------------------------
# Slice of circuit R
# ----------------------------------------------------------------------

def test_r_draws_in_the_frame(circuit, layout):
    _, frame = draw.slice_sketch(circuit, layout)
    assert frame.height == pytest.approx(7.20)


def test_r_outline_is_the_frame(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    outline = sketch.shapes["boundary"]
    assert [(box.left, box.bottom, box.right, box.top) for box in outline] == [(0, 0, 15360, 7200)]


def test_folded_forward_device_draws_two_gates_of_half_its_width(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    gates = [box for box in sketch.shapes["diff"] if box.width() == draw.um(2 * draw.GATE_HALF)]
    first = [box for box in gates if box.center().x in (draw.um(1.44), draw.um(2.40)) and box.top <= draw.um(frame.n_top)]
    assert [(box.bottom, box.top) for box in first] == [(draw.um(frame.n_top - 0.84), draw.um(frame.n_top))] * 2


def test_tracks_of_two_nets_on_one_row_are_drawn_as_given(circuit, layout):
    # The generator draws what the plan gives; two nets merged on one
    # track are left to signoff lvs, as the spacing fault relies on.
    layout.tracks = [(net, 1 if net == "Q" else row) for net, row in layout.tracks]
    next(column for column in layout.columns if column.n == "XNK2").contacts = (1,)
    sketch, frame = draw.slice_sketch(circuit, layout)
    row = draw.um(frame.rows[1])
    pieces = {net: [box for box, other in sketch.nets["met1"] if other == net and box.center().y == row]
              for net in ("Q", "SA")}
    assert any(first.overlaps(second) for first in pieces["Q"] for second in pieces["SA"])


def test_plan_is_checked_before_drawing(circuit, layout):
    layout.columns[0].n_left = "Q"
    with pytest.raises(plans.PlanError):
        draw.slice_sketch(circuit, layout)


# ----------------------------------------------------------------------
# Drawn bands against the frame table
# ----------------------------------------------------------------------

def extent(sketch, layer, low=None, high=None):
    """(bottom, top) in um of the merged pieces of a layer, within an optional band of y."""
    pieces = [box for box in sketch.shapes[layer]
              if (low is None or box.bottom >= draw.um(low)) and (high is None or box.top <= draw.um(high))]
    assert pieces, f"no {layer} between {low} and {high}"
    return min(box.bottom for box in pieces) / 1000, max(box.top for box in pieces) / 1000


def test_drawn_bands_sit_where_the_frame_puts_them(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    middle = frame.height / 2
    assert extent(sketch, "nwell") == pytest.approx((frame.nwell_bottom, frame.height))
    assert extent(sketch, "hvntm") == pytest.approx((frame.hvntm_bottom, frame.hvntm_top))
    assert extent(sketch, "npc") == pytest.approx((frame.npc_bottom, frame.npc_top))
    assert extent(sketch, "psdm", high=middle) == pytest.approx((0, frame.psdm_top))
    assert extent(sketch, "psdm", low=middle) == pytest.approx((frame.psdm_p_bottom, frame.nsdm_tap_bottom))
    assert extent(sketch, "nsdm", low=middle) == pytest.approx((frame.nsdm_tap_bottom, frame.height))
    assert extent(sketch, "tap", high=middle) == pytest.approx((frame.ptap_bottom, frame.ptap_top))
    assert extent(sketch, "tap", low=middle) == pytest.approx((frame.ntap_bottom, frame.ntap_top))
    assert extent(sketch, "diff", high=middle) == pytest.approx((frame.n_bottom, frame.n_top))
    assert extent(sketch, "diff", low=middle) == pytest.approx((frame.p_bottom, frame.p_top))
    assert extent(sketch, "hvi") == pytest.approx((0, frame.height))


def test_drawn_diffusion_keeps_out_of_the_side_edges(circuit, layout):
    sketch, _ = draw.slice_sketch(circuit, layout)
    keepout = draw.um(draw.frames.KEEPOUT)
    assert min(box.left for box in sketch.shapes["diff"]) >= keepout
    assert max(box.right for box in sketch.shapes["diff"]) <= draw.um(draw.PITCH) - keepout


def test_tap_strips_stop_at_their_insets(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    lower, upper = sorted(sketch.shapes["tap"], key=lambda box: box.bottom)
    assert (lower.left, lower.right) == (draw.um(frame.ptap_inset), draw.um(draw.PITCH - frame.ptap_inset))
    assert (upper.left, upper.right) == (draw.um(frame.ntap_inset), draw.um(draw.PITCH - frame.ntap_inset))


@pytest.mark.parametrize("net, bottom, top, rail", [
    ("VGND", "ptap_bottom", "ptap_top", 0.24),
    ("VPWR", "ntap_bottom", "ntap_top", 6.96),
])
def test_supply_li1_covers_its_tap_strip_and_mcon_row(circuit, layout, net, bottom, top, rail):
    sketch, frame = draw.slice_sketch(circuit, layout)
    strips = [box for box, other in sketch.nets["li1"] if other == net and box.width() == draw.um(draw.PITCH)]
    assert len(strips) == 1
    strip = strips[0]
    assert strip.bottom <= draw.um(getattr(frame, bottom)) and strip.top >= draw.um(getattr(frame, top))
    mcons = [box for box in sketch.shapes["mcon"] if box.center().y == draw.um(rail)]
    assert len(mcons) == 31
    assert all(strip.contains(box.p1) and strip.contains(box.p2) for box in mcons)


def test_tracks_and_electrode_sit_on_the_frame_rows(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    clock = [box for box, net in sketch.nets["met2"] if net == "CLK_N"]
    data = [box for box, net in sketch.nets["met2"] if net in ("D", "Q")]
    electrode = [box for box, net in sketch.nets["met3"] if net == "Q"]
    assert [(box.center().y, box.left, box.right) for box in clock] == [(draw.um(frame.clock_y), 0, draw.um(draw.PITCH))]
    assert {box.center().y for box in data} == {draw.um(frame.data_y)}
    assert [(box.center().x, box.top) for box in electrode] == [(draw.um(draw.frames.ELECTRODE_X), draw.um(frame.height))]


# ----------------------------------------------------------------------
# Long gates of the long keeper latch
# ----------------------------------------------------------------------

LONG_PLAN = ROOT / "tests" / "cases" / "long_latch_routed.toml"
LONG_CDL  = ROOT / "tests" / "cases" / "long_latch.cdl"


def long_sketch(overrides=None):
    layout = plans.load(LONG_PLAN)
    circuit = netlist.read(LONG_CDL, "long_latch", overrides)
    return draw.slice_sketch(circuit, layout)


def merged(sketch, layer):
    region = db.Region()
    for box in sketch.shapes[layer]:
        region.insert(box)
    return region.merged()


def row_of(frame, box):
    return "n" if box.top <= draw.um(frame.n_top + 0.2) else "p"


def test_long_gates_draw_bodies_of_their_length_between_their_end_contacts():
    sketch, frame = long_sketch()
    gates = merged(sketch, "poly") & merged(sketch, "diff")
    found = sorted((row_of(frame, box), box.center().x / 1000, box.width() / 1000)
                   for box in (polygon.bbox() for polygon in gates.each()))
    assert found == [("n", 1.44, 0.5), ("n", 3.36, 2.42), ("n", 5.28, 0.5), ("p", 2.88, 1.46), ("p", 4.80, 1.46)]


def test_long_device_has_contacts_at_its_ends_and_none_inside():
    sketch, frame = long_sketch()
    diff = merged(sketch, "diff")
    columns = {"n": set(), "p": set()}
    for box in sketch.shapes["licon"]:
        if diff.interacting(db.Region(box)).count():
            columns[row_of(frame, box)].add(round(box.center().x / 1000 / 0.96))
    assert columns == {"n": {1, 2, 5, 6}, "p": {2, 4, 6}}


def test_long_device_diffusion_is_one_piece_under_its_body():
    sketch, frame = long_sketch()
    pieces = [polygon.bbox() for polygon in merged(sketch, "diff").each()]
    assert [(row_of(frame, box), box.left, box.right) for box in sorted(pieces, key=lambda box: box.bottom)] == [
        ("n", draw.um(0.96 - draw.END_REACH), draw.um(5.76 + draw.END_REACH)),
        ("p", draw.um(1.92 - draw.END_REACH), draw.um(5.76 + draw.END_REACH))]


def test_shared_neck_joins_bodies_of_unequal_spans():
    # XNK's body is centred at x = 3.36 and XPK's at 2.88, with the neck at column 2 between them.
    sketch, frame = long_sketch()
    n_body = db.Point(draw.um(3.36), draw.um(frame.n_top - 0.21))
    p_body = db.Point(draw.um(2.88), draw.um(frame.p_bottom + 0.21))
    pieces = [polygon for polygon in merged(sketch, "poly").each() if polygon.inside(n_body)]
    assert len(pieces) == 1 and pieces[0].inside(p_body)
    neck = db.Box(draw.um(2.15), draw.um(frame.n_top - 0.42 - 0.13), draw.um(2.65), draw.um(frame.p_bottom + 0.42 + 0.13))
    assert neck in sketch.shapes["poly"]


def test_long_gate_neck_runs_to_its_contact_row():
    sketch, frame = long_sketch()
    neck = db.Box(draw.um(4.07), draw.um(frame.rows[5] - 0.135), draw.um(4.57), draw.um(frame.p_bottom + 0.84 + 0.13))
    assert neck in sketch.shapes["poly"]


@pytest.mark.parametrize("length, error, message", [
    (2.0,   draw.DrawError, "XNK is 2 um long, and a gate over 3 columns is drawn 2.42 um long only"),
    (2.425, plans.PlanError, "XNK is refused, a gate 2.425 um long is longer than 2.42 um"),
])
def test_long_gate_of_another_length_is_refused(length, error, message):
    with pytest.raises(error, match=message):
        long_sketch({"lkeep": length})


# ----------------------------------------------------------------------
# D on gates only, CLK_N on diffusion
# ----------------------------------------------------------------------

CASES = ROOT / "tests" / "cases"


def gate_sketch(name, change=None):
    layout = plans.load(CASES / f"{name}.toml")
    circuit = netlist.read(ROOT / layout.schematic, layout.cell)
    if change:
        change(layout)
    return draw.slice_sketch(circuit, layout)


def centres(sketch, layer, net=None):
    """Centres in um of the shapes of a layer, of one net where given."""
    boxes = [box for box, other in sketch.nets[layer] if other == net] if net else sketch.shapes[layer]
    return {(round(box.center().x / 1000, 3), round(box.center().y / 1000, 3)) for box in boxes}


def test_gate_input_d_via_stack_sits_over_its_first_gate():
    sketch, frame = gate_sketch("gate_input_routed")
    pad = (draw.frames.gate_x(1), frame.data_y)
    assert pad in centres(sketch, "via")
    assert pad in centres(sketch, "met1", "D")
    stub = [box for box, net in sketch.nets["met2"] if net == "D"]
    assert [(box.left, box.right) for box in stub] == [(0, draw.um(pad[0] + draw.PAD_HALF_X))]


def test_gate_input_clock_stub_takes_a_via_stack_on_the_clock_row():
    sketch, frame = gate_sketch("gate_input_routed")
    pad = (draw.frames.contact_x(4), frame.clock_y)
    assert pad in centres(sketch, "via") and pad in centres(sketch, "mcon")
    assert pad in centres(sketch, "met1", "CLK_N")
    # CLK_N holds both sides of the contact column, so one li1 stub runs from row to row.
    riser = [box for box, net in sketch.nets["li1"] if net == "CLK_N"]
    assert len(riser) == 1
    assert riser[0].bottom < draw.um(frame.n_top) and riser[0].top > draw.um(frame.p_bottom)


def test_gate_input_draws_no_clock_met1_but_its_pad():
    sketch, _ = gate_sketch("gate_input_routed")
    met1 = [box for box, net in sketch.nets["met1"] if net == "CLK_N"]
    assert [(box.width(), box.height()) for box in met1] == [(draw.um(2 * draw.PAD_HALF_X), draw.um(2 * draw.PAD_HALF_Y))]


def test_buffered_d_draws_its_pad_and_no_track():
    layout = plans.load(CASES / "gate_input_buffered.toml")
    circuit = netlist.read(ROOT / layout.schematic, layout.cell)
    routed = route.route(circuit, layout)
    sketch, frame = draw.slice_sketch(circuit, routed)
    met1 = [box for box, net in sketch.nets["met1"] if net == "D"]
    assert [(box.width(), box.height()) for box in met1] == [(draw.um(2 * draw.PAD_HALF_X), draw.um(2 * draw.PAD_HALF_Y))]
    assert (draw.frames.gate_x(1), frame.data_y) in centres(sketch, "via")


def test_first_d_gate_off_the_data_row_is_refused():
    def moved(layout):
        layout.columns[0].contacts = (0, 5)
    with pytest.raises(draw.DrawError, match="the first gate of D at x = 1.44 has no contact on the data row 2"):
        gate_sketch("gate_input_routed", moved)


# Grid steps of D's pad against the electrode at 16 and Q's pad.
@pytest.mark.parametrize("gates, stubs, allowed", [
    ([("D", 2, 6.72)], {"Q": [7.68]}, True),
    ([("D", 2, 7.20)], {"Q": [8.64]}, False),
    ([("D", 2, 1.44)], {"Q": [2.40]}, True),
    ([("D", 2, 1.44)], {"Q": [1.92]}, False),
    ([],               {"D": [0.96], "Q": [1.92]}, True),
], ids=["electrode at the limit", "electrode a step past", "Q three steps right", "Q a step right",
        "diffusion Q two steps right"])
def test_d_pad_keeps_two_steps_to_the_electrode_and_to_q(gates, stubs, allowed):
    frame = draw.frames.fixed()
    if allowed:
        draw.draw_data(draw.Sketch(), frame, gates, stubs)
        return
    with pytest.raises(draw.DrawError, match="is not two grid steps left of the electrode"):
        draw.draw_data(draw.Sketch(), frame, gates, stubs)


@pytest.mark.parametrize("gates, stubs, message", [
    ([],               {"Q": [7.68]}, "D has no diffusion contact or gate to reach the data track"),
    ([("D", 2, 1.44)], {},            "no diffusion contact of Q to reach the data track"),
])
def test_data_pad_without_its_input_is_refused(gates, stubs, message):
    with pytest.raises(draw.DrawError, match=message):
        draw.draw_data(draw.Sketch(), draw.frames.fixed(), gates, stubs)
