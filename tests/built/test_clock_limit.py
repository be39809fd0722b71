# ======================================================================
# test_clock_limit.py  the chain at max_transition on CLK_N
# ======================================================================

import json
from pathlib import Path

import pytest

from sweepflop import characterise, harness

ROOT    = Path(__file__).resolve().parents[2]
REPORTS = ROOT / "build" / "characterise"
CELLS   = ("sweep5v_flop_r", "sweep5v_flop_i", "sweep5v_flop_ii")
CORNERS = harness.ci_corners()

# Cases that fail stand in signoff/pending under these rows, and a case
# that starts to pass fails until its row is removed.
MISSES  = {
    ("samples", "sweep5v_flop_ii", "tt_025C_5v00"):   "miss:clock_limit_samples_ii",
    ("step_past", "sweep5v_flop_ii", "tt_025C_5v00"): "miss:clock_limit_step_past_ii",
}


def cases(test):
    found = []
    for cell in CELLS:
        for corner in CORNERS:
            row = MISSES.get((test, cell, corner.name))
            marks = [pytest.mark.xfail(strict=True, reason=f"signoff/pending {row}")] if row else []
            found.append(pytest.param(cell, corner, id=f"{cell}-{corner.name}", marks=marks))
    return found


def tables(cell, corner):
    path = REPORTS / cell / f"{corner.name}.json"
    assert path.is_file(), f"no characterisation report {path}; run make liberty"
    report = json.loads(path.read_text())
    assert report["tables"] is not None, f"{cell} at {corner.name} has no Liberty: {report['reason']}"
    return report["tables"]


def bisection(cell, corner):
    return characterise.Bisection(**tables(cell, corner)["chain"])


# ----------------------------------------------------------------------
# Every bit at max_transition / 0.6, at every load checked
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell, corner", cases("samples"))
def test_chain_shifts_at_the_limit(cell, corner):
    found = tables(cell, corner)
    longest = found["chain"]["longest"]
    limit_ramp = characterise.max_transition(longest) / characterise.RAMP_SHARE
    assert limit_ramp == pytest.approx(0.75 * longest, rel=1e-3)
    assert found["check_ramps"] == [pytest.approx(limit_ramp, rel=1e-9)]

    samples = ["sample0"] + ([f"sample{number}" for number in range(1, characterise.SAMPLES + 1)]
                             if corner.process == "tt" else [])
    assert sorted(found["checks"]) == sorted(samples)
    assert found["chain_loads"] == pytest.approx(list(characterise.CHAIN_LOADS))
    for sample in samples:
        loads = characterise.CHECK_LOADS if sample == "sample0" else characterise.CHAIN_LOADS
        assert found["check_loads"][sample] == pytest.approx(list(loads))
        assert found["checks"][sample] == [0] * len(loads), \
            f"{sample} loses bits at {limit_ramp * 1e9:.3f} ns with {loads} F"


# ----------------------------------------------------------------------
# One step past the found ramp, or the longest ramp again
# ----------------------------------------------------------------------

# Where the longest ramp tried shifts every bit, no ramp lies one step
# past it: that ramp must shift again with the step halved (DR-24).
# Elsewhere the ramp one step past loses a bit in the bisection and again
# on the finer integrator.
@pytest.mark.parametrize("cell, corner", cases("step_past"))
def test_chain_loses_a_bit_one_step_past_or_shifts_at_the_longest_ramp(cell, corner):
    found = bisection(cell, corner)
    first = dict(zip(found.ramps, found.errors))
    if found.failing is None:
        assert found.longest == characterise.CHAIN_LONGEST
        assert found.reruns == [[characterise.CHAIN_LONGEST, 0]]
        return
    step = (characterise.CHAIN_LONGEST - characterise.CHAIN_SHORTEST) / 2 ** characterise.CHAIN_STEPS
    assert found.failing - found.longest == pytest.approx(step, rel=1e-6)
    assert first[found.failing] > 0
    reruns = dict((ramp, count) for ramp, count in found.reruns)
    assert reruns[found.longest] == 0, f"{found.note}"
    assert reruns[found.failing] > 0, f"{found.note}"
