# ======================================================================
# test_draw.py  slice drawing of circuit R in the frame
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


def test_tracks_and_electrode_sit_on_the_frame_rows(circuit, layout):
    sketch, frame = draw.slice_sketch(circuit, layout)
    clock = [box for box, net in sketch.nets["met2"] if net == "CLK_N"]
    data = [box for box, net in sketch.nets["met2"] if net in ("D", "Q")]
    electrode = [box for box, net in sketch.nets["met3"] if net == "Q"]
    assert [(box.center().y, box.left, box.right) for box in clock] == [(draw.um(frame.clock_y), 0, draw.um(draw.PITCH))]
    assert {box.center().y for box in data} == {draw.um(frame.data_y)}
    assert [(box.center().x, box.top) for box in electrode] == [(draw.um(draw.frames.ELECTRODE_X), draw.um(frame.height))]
