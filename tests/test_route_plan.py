# ======================================================================
# test_route_plan.py  track spans of the router's model
# ======================================================================

from pathlib import Path

import pytest

from sweepflop import netlist, place, plan as plans, route

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIMIT = 10_000


def routing(name):
    layout = plans.load(CASES / name)
    return route.Routing(netlist.read(ROOT / layout.schematic, layout.cell), layout)


def spanned(found, net, row, present):
    """The model with the net's track on the row present or absent and at least one step long."""
    start, end = found.span[(net, row)]
    found.model.ClearObjective()
    found.model.Add(found.track[(net, row)] == int(present))
    found.model.Add(end >= start + 1)
    return found.model


# Every row adds its span to the wire, so a row that holds no track of a
# net must hold no span of it either. The case routes Q on row 2 alone.
def test_a_row_without_a_track_holds_no_span():
    with pytest.raises(place.SolverError) as refused:
        place.solve(spanned(routing("gate_input_buffered.toml"), "Q", 0, False), "absent Q", LIMIT, quiet=True)
    assert refused.value.status == "INFEASIBLE"


def test_a_row_with_a_track_holds_its_span():
    place.solve(spanned(routing("gate_input_buffered.toml"), "Q", 2, True), "present Q", LIMIT, quiet=True)
