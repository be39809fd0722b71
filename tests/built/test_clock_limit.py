# ======================================================================
# test_clock_limit.py  the chain at max_transition on CLK_N
# ======================================================================

import json
import os
from pathlib import Path

import pytest

from sweepflop import characterise, harness

ROOT    = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "sweep5v_flop_r.spice"
REPORTS = ROOT / "build" / "characterise"
CORNERS = harness.ci_corners()
WORKERS = os.cpu_count() or 1

# At this corner the chain shifts at the longest ramp tried, 49 ns at
# 10 MHz, so no ramp lies one step past the found one.
NO_STEP_PAST = {"ss_100C_3v00": "miss:clock_step_past_ss_100C_3v00 in signoff/pending"}


def bisection(corner):
    path = REPORTS / f"{corner.name}.json"
    assert path.is_file(), f"no characterisation report {path}; run make liberty"
    report = json.loads(path.read_text())
    assert report["tables"] is not None, f"{corner.name} has no Liberty: {report['reason']}"
    return characterise.Bisection(**report["tables"]["chain"])


# ----------------------------------------------------------------------
# Every bit at max_transition / 0.6
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_chain_shifts_at_the_limit(corner):
    found = bisection(corner)
    limit_ramp = characterise.max_transition(found.longest) / characterise.RAMP_SHARE
    assert limit_ramp == pytest.approx(0.75 * found.longest, rel=1e-3)

    jobs = characterise.check_jobs(NETLIST, corner, found)
    results = harness.run(jobs, WORKERS)
    samples = [job.sample for job in jobs]
    assert samples == ([0, 1, 2, 3, 4] if corner.process == "tt" else [0])
    for job in jobs:
        assert results[job.name]["check_errors_0"] == 0, f"{job.name} loses bits at {limit_ramp * 1e9:.3f} ns"


# ----------------------------------------------------------------------
# A bit lost one step past the found ramp
# ----------------------------------------------------------------------

def past_cases():
    for corner in CORNERS:
        marks = []
        if corner.name in NO_STEP_PAST:
            marks = [pytest.mark.xfail(strict=True, reason=NO_STEP_PAST[corner.name])]
        yield pytest.param(corner, id=corner.name, marks=marks)


@pytest.mark.parametrize("corner", list(past_cases()))
def test_chain_loses_a_bit_one_step_past(corner):
    found = bisection(corner)
    assert found.failing is not None, f"{corner.name}: the chain shifts at every ramp tried"
    step = (characterise.CHAIN_LONGEST - characterise.CHAIN_SHORTEST) / 2 ** characterise.CHAIN_STEPS
    assert found.failing - found.longest == pytest.approx(step, rel=1e-6)

    nominal = characterise.check_jobs(NETLIST, corner, found)[0]
    assert nominal.sample == 0 and len(nominal.results) == 2
    results = harness.run([nominal], 1)
    assert results[nominal.name]["check_errors_1"] > 0, f"{corner.name} shifts every bit at {found.failing * 1e9:.3f} ns"
