# ======================================================================
# test_ramp_agreement.py  circuit I's 25 ns levels against one slow ramp
# ======================================================================

import json
from pathlib import Path

import pytest

from sweepflop import bench, deadband, harness

ROOT    = Path(__file__).resolve().parents[2]
FIGURES = ROOT / "build" / "deadband" / "figures.json"
CELL    = "sweep5v_flop_i"
FIGURE  = f"agreement_{bench.ramp_name(bench.AGREEMENT_RAMP)}_frac"
LIMIT   = deadband.binding_limits()["i"]["agreement_frac"]

# At the 3 V corners the dead bands of I's 25 us and 250 us ramps agree
# within 2 mV. At the 5 V corners they differ by 0.08 to 1.23 V, so one
# ramp is no quasi-static reference there, and agreement_i's pending row
# alone speaks for those corners.
CORNERS = [corner.name for corner in harness.ci_corners() if corner.vdd < 4]

# Cases that fail stand in signoff/pending under these rows, and a case
# that starts to pass fails until its row is removed.
MISSES  = {
    "ss_100C_3v00": "miss:ramp_agreement_i",
    "tt_025C_3v30": "miss:ramp_agreement_i",
}


def cases():
    found = []
    for corner in CORNERS:
        row = MISSES.get(corner)
        marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"signoff/pending {row}")] if row else []
        found.append(pytest.param(corner, id=corner, marks=marks))
    return found


def runs(corner):
    assert FIGURES.is_file(), f"no dead band figures {FIGURES}; run make deadband"
    found = [run for run in json.loads(FIGURES.read_text())["runs"]
             if run["cell"] == CELL and run["corner"] == corner]
    assert found, f"{FIGURES} holds no run of {CELL} at {corner}"
    return found


def test_the_3_v_corners_are_the_two_of_the_row():
    assert CORNERS == ["tt_025C_3v30", "ss_100C_3v00"]


# An expected failure would hide a missing input, so the inputs are
# held here, outside the cases that may stand as misses.
@pytest.mark.parametrize("corner", CORNERS)
def test_every_run_gives_the_figure(corner):
    for run in runs(corner):
        value = run["figures"].get(FIGURE)
        assert isinstance(value, (int, float)), f"{CELL} at {corner}, sample {run['sample']} gives no {FIGURE}"


# Circuit I's quasi-static levels never settle, so the agreement row
# holds only its failing value. The 250 us ramp read alone still shows
# whether the 25 ns levels lie within the row's limit of the slow ones.
@pytest.mark.parametrize("corner", cases())
def test_dead_band_at_25_ns_agrees_with_the_250_us_ramp(corner):
    misses = [f"sample {run['sample']}: {run['figures'][FIGURE]:.4f}, {LIMIT.words()}"
              for run in runs(corner) if not LIMIT.met(run["figures"][FIGURE])]
    assert misses == []
