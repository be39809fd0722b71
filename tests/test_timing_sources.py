# ======================================================================
# test_timing_sources.py  clock and data levels of the timing runs
# ======================================================================

import pytest

from sweepflop import characterise

SLEWS = characterise.slews(characterise.max_transition(15e-9))


def level(points, at):
    """A unit source's level at a time, linear between its points."""
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= at <= stop:
            return low if stop == start else low + (high - low) * (at - start) / (stop - start)
    return points[-1][1]


# ----------------------------------------------------------------------
# Levels of the unit sources
# ----------------------------------------------------------------------

# The deck's E sources scale each unit source to the corner's supply, so
# any point off 0 or 1 drives a pin past a rail.
@pytest.mark.parametrize("slew_index", range(len(SLEWS)))
def test_sources_stay_between_the_rails(slew_index):
    clock, data, _, _ = characterise.timing_run(SLEWS, slew_index, 0)
    assert {value for _, value in clock} == {0.0, 1.0}
    assert {value for _, value in data} == {0.0, 1.0}


# Each data window opens on a ramp that leaves the opposite level and
# reaches its own level one data ramp later.
@pytest.mark.parametrize("slew_index", range(len(SLEWS)))
def test_each_data_edge_moves_from_rail_to_rail(slew_index):
    _, data, edges, _ = characterise.timing_run(SLEWS, slew_index, 0)
    moves = {}
    for edge in edges:
        name = edge.tag.split("_", 2)[2]
        if name.startswith("data_"):
            moves[name] = (level(data, edge.start), level(data, edge.start + characterise.DATA_RAMP))
    assert moves == {"data_fall_open": (1.0, 0.0), "data_rise_open": (0.0, 1.0),
                     "data_fall_shut": (1.0, 0.0), "data_rise_shut": (0.0, 1.0)}
