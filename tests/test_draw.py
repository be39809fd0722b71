# ======================================================================
# test_draw.py  slice drawing of circuit R and the clash check
# ======================================================================

import copy
from pathlib import Path

import pytest

from sweepflop import draw, netlist, plan as plans

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(ROOT / "cells" / "flop_r.cdl", "sweep5v_flop_r")


@pytest.fixture
def layout():
    return copy.deepcopy(plans.load(ROOT / "layouts" / "sweep5v_flop_r.toml"))


def pair(layer, gap, first="A", second="B", across=True):
    """Two 1 um boxes of nets first and second, gap um apart in x, or in x and y."""
    rise = 1 + gap if not across else 0
    sketch = draw.Sketch()
    sketch.box(layer, 0, 0, 1, 1, first)
    sketch.box(layer, 1 + gap, rise, 2 + gap, rise + 1, second)
    return sketch


# ----------------------------------------------------------------------
# Slice of circuit R
# ----------------------------------------------------------------------

def test_r_draws_with_no_clashes(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    assert sketch.clashes() == []
    assert frame.height == pytest.approx(8.64)


def test_r_outline_is_the_frame(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    outline = sketch.shapes["boundary"]
    assert [(box.left, box.bottom, box.right, box.top) for box in outline] == [(0, 0, 15360, 8640)]


def test_overlapping_tracks_of_two_nets_on_one_row_fail(circuit, layout):
    layout.tracks = [(net, 3 if net == "MA" else row) for net, row in layout.tracks]
    layout.columns[3].contacts = (3,)
    with pytest.raises(draw.DrawError, match="met1 MA .* against M "):
        draw.slice_sketch(circuit, layout)


def test_plan_is_checked_before_drawing(circuit, layout):
    layout.columns[0].n_left = "Q"
    with pytest.raises(plans.PlanError):
        draw.slice_sketch(circuit, layout)


# ----------------------------------------------------------------------
# Clash check
# ----------------------------------------------------------------------

@pytest.mark.parametrize("layer, gap, clash", [
    ("met1", 0.135, True), ("met1", 0.14, False),
    ("li1",  0.165, True), ("li1",  0.17, False),
])
@pytest.mark.parametrize("order", ["AB", "BA"])
def test_pieces_closer_than_the_layer_spacing_clash(layer, gap, clash, order):
    sketch = pair(layer, gap, *order)
    assert bool(sketch.clashes()) == clash


@pytest.mark.parametrize("gap, clash", [(0.095, True), (0.1, False)])
@pytest.mark.parametrize("order", ["AB", "BA"])
def test_corner_to_corner_distance_counts(gap, clash, order):
    sketch = pair("met1", gap, *order, across=False)
    assert bool(sketch.clashes()) == clash


@pytest.mark.parametrize("gap", [0.0, -0.5, 0.1])
def test_pieces_of_one_net_never_clash(gap):
    assert pair("met1", gap, "A", "A").clashes() == []


@pytest.mark.parametrize("gap", [0.0, -0.5])
def test_touching_or_overlapping_pieces_of_two_nets_clash(gap):
    assert len(pair("met1", gap).clashes()) == 1


def test_pieces_on_two_layers_never_clash():
    sketch = draw.Sketch()
    sketch.box("met1", 0, 0, 1, 1, "A")
    sketch.box("met2", 0, 0, 1, 1, "B")
    assert sketch.clashes() == []


def test_empty_box_fails():
    with pytest.raises(draw.DrawError, match="empty met1 box"):
        draw.Sketch().box("met1", 0, 0, 0, 1, "A")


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


def test_tracks_and_electrode_sit_on_the_frame_rows(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    clock = [box for box, net in sketch.nets["met2"] if net == "CLK_N"]
    data = [box for box, net in sketch.nets["met2"] if net in ("D", "Q")]
    electrode = [box for box, net in sketch.nets["met3"] if net == "Q"]
    assert [(box.center().y, box.left, box.right) for box in clock] == [(draw.um(frame.clock_y), 0, draw.um(draw.PITCH))]
    assert {box.center().y for box in data} == {draw.um(frame.data_y)}
    assert [(box.center().x, box.top) for box in electrode] == [(draw.um(draw.frames.ELECTRODE_X), draw.um(frame.height))]
