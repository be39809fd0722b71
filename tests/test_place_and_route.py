# ======================================================================
# test_place_and_route.py  column orders refused by the router
# ======================================================================

import itertools
from pathlib import Path

import pytest

from sweepflop import netlist, place, plan as plans, route

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def circuit_r():
    return netlist.read(ROOT / "cells" / "flop_r.cdl", "sweep5v_flop_r")


@pytest.fixture(scope="module")
def circuit_i():
    return netlist.read(ROOT / "cells" / "flop_i.cdl", "sweep5v_flop_i")


def text(layout):
    return plans.text(layout, "test")


# ----------------------------------------------------------------------
# Orders best first
# ----------------------------------------------------------------------

# Circuit I's first orders all fail to route, so they are the ones that
# the search walks through in CI; each comes once, and no score falls.
def test_orders_are_distinct_and_never_score_better_than_the_last(circuit_i):
    found = list(itertools.islice(place.placements(circuit_i, "sweep5v_flop_i", "cells/flop_i.cdl"), 12))
    texts = [text(layout) for layout, _, _, _ in found]
    assert len(set(texts)) == len(texts)
    scores = [place.DENSITY_WEIGHT * density + width for _, density, width, _ in found]
    assert scores == sorted(scores)
    assert scores[0] == place.DENSITY_WEIGHT * 4 + 14


def test_refused_order_is_not_found_again(circuit_r):
    placement = place.Placement(circuit_r)
    first = place.solve(placement.model, "first", place.PLACE_CONFLICTS)
    layout = placement.plan(first, "sweep5v_flop_r", "cells/flop_r.cdl")
    placement.refuse(layout)
    second = place.solve(placement.model, "second", place.PLACE_CONFLICTS)
    assert text(placement.plan(second, "sweep5v_flop_r", "cells/flop_r.cdl")) != text(layout)
    assert second.ObjectiveValue() >= first.ObjectiveValue()


# Listing the orders of the test latch at density 2 and width 6 takes 40
# conflicts; at a limit of 40 the listing stands, and one fewer refuses it.
@pytest.mark.parametrize("limit, refused", [(39, True), (40, False)])
def test_listing_past_its_conflict_limit_fails(limit, refused):
    latch = netlist.read(CASES / "long_latch.cdl", "long_latch")
    orders = place.placements(latch, "long_latch", "tests/cases/long_latch.cdl", limit=limit)
    if not refused:
        assert len(list(itertools.islice(orders, 20))) == 20
        return
    with pytest.raises(place.SolverError, match="past the limit") as caught:
        list(itertools.islice(orders, 20))
    assert caught.value.status == "LIMIT"


# ----------------------------------------------------------------------
# Placer and router together
# ----------------------------------------------------------------------

def test_r_takes_the_placers_first_order_and_its_committed_route(circuit_r):
    layout, routed = route.place_and_route(circuit_r, "sweep5v_flop_r", "cells/flop_r.cdl")
    assert text(routed).split("\n", 5)[5] == (CASES / "plan_r_routed.toml").read_text().split("\n", 5)[5]


# The limit counts refused orders: one fewer than I needs fails, and the
# status is the router's.
@pytest.mark.parametrize("orders", [1, 5])
def test_too_few_orders_for_i_fails_infeasible(circuit_i, orders):
    with pytest.raises(place.SolverError, match=f"first {orders} column orders") as caught:
        route.place_and_route(circuit_i, "sweep5v_flop_i", "cells/flop_i.cdl", orders=orders)
    assert caught.value.status == "INFEASIBLE"


def test_command_needs_an_order_or_a_schematic(tmp_path):
    with pytest.raises(SystemExit):
        route.main(["--out", str(tmp_path / "x.toml")])
    with pytest.raises(SystemExit):
        route.main([str(CASES / "plan_r_hand.toml"), "--cell", "sweep5v_flop_r", "--cdl", "cells/flop_r.cdl",
                    "--out", str(tmp_path / "x.toml")])


def test_command_with_a_missing_schematic_fails(tmp_path):
    with pytest.raises(SystemExit, match="route:"):
        route.main(["--cell", "sweep5v_flop_r", "--cdl", str(tmp_path / "none.cdl"), "--out", str(tmp_path / "x.toml")])
