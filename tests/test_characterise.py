# ======================================================================
# test_characterise.py  characteriser decks and tables without ngspice
# ======================================================================

import json
import re
import tomllib
from pathlib import Path

import pytest

from sweepflop import characterise, harness

ROOT    = Path(__file__).resolve().parent.parent
CASES   = Path(__file__).resolve().parent / "cases"
REPORT  = CASES / "characterise_tt_report.json"
LIMITS  = ROOT / "signoff" / "sweep5v.limits.toml"
NETLIST = "build/extracted/sweep5v_flop_r.spice"

CORNER  = harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
PERIOD  = characterise.CHAIN_PERIOD


def report_tables():
    return json.loads(REPORT.read_text())["tables"]


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_ci_corners_are_the_locked_ones():
    with open(LIMITS, "rb") as handle:
        locked = tomllib.load(handle)["corner"]
    assert locked
    assert [corner.name for corner in characterise.corners("ci")] == [row["name"] for row in locked]
    assert [(corner.process, corner.vdd, corner.temp) for corner in characterise.corners("ci")] == \
        [(row["process"], row["vdd"], row["temp"]) for row in locked]


def test_other_corners_are_the_four_of_the_plan():
    names = [corner.name for corner in characterise.corners("other")]
    assert names == ["ff_n40C_5v50", "ff_n40C_3v60", "sf_025C_5v00", "fs_025C_5v00"]


def test_unknown_corner_set_fails():
    with pytest.raises(characterise.CharacteriseError, match="nokit"):
        characterise.corners("nokit")


# ----------------------------------------------------------------------
# Slews and the CLK_N limit
# ----------------------------------------------------------------------

def test_max_transition_is_045_of_the_ramp():
    assert characterise.max_transition(10e-9) * 1e9 == pytest.approx(4.5)


def test_ramp_of_a_slew_is_slew_over_06():
    assert characterise.ramp(3e-9) * 1e9 == pytest.approx(5.0)


# The shortest and longest chain ends bound every limit a run can reach.
@pytest.mark.parametrize("longest", [characterise.CHAIN_SHORTEST, 14.484375e-9, characterise.CHAIN_LONGEST])
def test_slew_axis_runs_from_first_slew_to_the_limit(longest):
    limit = characterise.max_transition(longest)
    axis = characterise.slews(limit)
    assert len(axis) == 4
    assert axis[0] * 1e9 == pytest.approx(0.1)
    assert axis[-1] == limit
    assert all(later > earlier for earlier, later in zip(axis, axis[1:]))


@pytest.mark.parametrize("limit", [0.1e-9, 0.05e-9])
def test_limit_at_or_below_first_slew_fails(limit):
    with pytest.raises(characterise.CharacteriseError, match="below the first slew"):
        characterise.slews(limit)


# ----------------------------------------------------------------------
# Chain bisection
# ----------------------------------------------------------------------

def bisection_results(shifts):
    """Results of the deck's bisection against a chain for which
    shifts(ramp) tells whether every bit arrives."""
    good, fail = characterise.CHAIN_SHORTEST, characterise.CHAIN_LONGEST
    trials = [good, fail]
    for _ in range(characterise.CHAIN_STEPS):
        middle = (good + fail) / 2
        trials.append(middle)
        if shifts(middle):
            good = middle
        else:
            fail = middle
    return as_results(trials, [0 if shifts(ramp) else 3 + number for number, ramp in enumerate(trials)])


def as_results(ramps, errors):
    results = {}
    for number, (ramp, count) in enumerate(zip(ramps, errors)):
        results[f"chain_ramp_{number}"] = ramp
        results[f"chain_errors_{number}"] = float(count)
    return results


def test_shortest_end_failing_gives_no_liberty():
    found = characterise.read_bisection(bisection_results(lambda ramp: False))
    assert found.longest is None


def test_both_ends_passing_give_the_longest_end():
    found = characterise.read_bisection(bisection_results(lambda ramp: True))
    assert found.longest == characterise.CHAIN_LONGEST
    assert found.failing is None


# The first threshold ends the bisection on a passing trial, the second
# on a failing one. Passing ramps run from 2 ns up and failing ones from
# 49 ns down, so taking the wrong extreme of either is caught.
@pytest.mark.parametrize("threshold, longest, failing", [
    (14.5e-9, 14.484375e-9, 15.21875e-9),
    (14.4e-9, 13.75e-9,     14.484375e-9),
])
def test_bisection_reads_the_closest_pair(threshold, longest, failing):
    found = characterise.read_bisection(bisection_results(lambda ramp: ramp <= threshold))
    assert found.longest * 1e9 == pytest.approx(longest * 1e9)
    assert found.failing * 1e9 == pytest.approx(failing * 1e9)


# The fixture run's trials with its middles shuffled.
def test_bisection_read_ignores_trial_order():
    ramps  = [2e-9, 49e-9, 13.75e-9, 25.5e-9, 14.484375e-9, 19.625e-9, 15.21875e-9, 16.6875e-9]
    errors = [0,    16,    0,        14,      0,            12,        6,            6]
    found = characterise.read_bisection(as_results(ramps, errors))
    assert found.longest * 1e9 == pytest.approx(14.484375)
    assert found.failing * 1e9 == pytest.approx(15.21875)


def test_shortest_failing_below_a_pass_raises():
    ramps  = [2e-9, 49e-9, 25.5e-9, 37.25e-9, 43.125e-9, 46.0625e-9, 47.53125e-9, 48.265625e-9]
    errors = [3,    0,     0,       0,        0,         0,          0,           0]
    with pytest.raises(characterise.CharacteriseError, match="shortest ramp"):
        characterise.read_bisection(as_results(ramps, errors))


def test_fail_below_a_pass_raises():
    ramps  = [2e-9, 49e-9, 25.5e-9, 13.75e-9, 19.625e-9, 16.6875e-9, 15.21875e-9, 14.484375e-9]
    errors = [0,    16,    14,      5,        0,         6,          6,           0]
    with pytest.raises(characterise.CharacteriseError, match="do not grow with the ramp"):
        characterise.read_bisection(as_results(ramps, errors))


# ----------------------------------------------------------------------
# Synthetic results
# ----------------------------------------------------------------------

def timing_results(limit_slews):
    """A plausible value for every name that the timing job prints."""
    values = {"_delay": 0.5e-9, "_slew": 0.2e-9, "_energy": 1e-12, "_charge": 5e-14, "_crossings": 1.0}
    job = characterise.timing_job(NETLIST, CORNER, limit_slews)
    return {name: next(value for end, value in values.items() if name.endswith(end))
            for name in job.results}


def constraint_results(limit_slews, kind):
    values = {"_value": 0.1e-9, "_reference": 0.5e-9, "_bracketed": 1.0, "_step": 2e-12}
    job = characterise.constraint_job(NETLIST, CORNER, limit_slews, kind)
    return {name: next(value for end, value in values.items() if name.endswith(end))
            for name in job.results}


def leakage_results(power=1e-10):
    """Every state held, drawing `power`."""
    results = {}
    for state in characterise.STATES:
        name = characterise.state_name(state)
        results[name] = power
        results[f"{name}_q"] = float(state[2])
    return results


BISECTION = characterise.Bisection([], [], 14.484375e-9, 15.21875e-9)
SLEWS     = characterise.slews(characterise.max_transition(BISECTION.longest))


def run_tables(timing=None, setup=None, hold=None, leakage=None):
    return characterise.tables(CORNER, BISECTION, SLEWS,
                               timing or timing_results(SLEWS),
                               setup or constraint_results(SLEWS, "setup"),
                               hold or constraint_results(SLEWS, "hold"),
                               leakage or leakage_results())


# ----------------------------------------------------------------------
# Leakage states
# ----------------------------------------------------------------------

def test_leakage_conditions_name_each_pin():
    results = leakage_results()
    results["leakage_c0_d1_q0"] = 2.5e-10
    states = characterise.leakage_states(results)
    assert len(states) == 8
    assert all(re.fullmatch(r"!?CLK_N&!?D&!?Q", condition) for condition in states)
    assert states["!CLK_N&D&!Q"] == 2.5e-10
    assert "CLK_N&!D&Q" in states


def test_state_not_held_raises():
    results = leakage_results()
    results["leakage_c1_d0_q1_q"] = 0.1
    with pytest.raises(characterise.CharacteriseError, match="leakage_c1_d0_q1.*not held"):
        characterise.leakage_states(results)


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_tables_read_every_job_result_into_place():
    timing = timing_results(SLEWS)
    timing["s2_l3_rise_delay"] = 0.777e-9
    setup = constraint_results(SLEWS, "setup")
    setup["setup_s3_fall_value"] = 0.333e-9
    found = run_tables(timing=timing, setup=setup)
    assert found["delay"]["rise"][2][3] == 0.777e-9
    assert found["setup"]["fall"][2] == 0.333e-9
    assert found["max_transition"] == SLEWS[-1]


def test_rise_energy_less_the_load_charge():
    timing = timing_results(SLEWS)
    timing["s0_l4_rise_energy"] = 5e-12
    found = run_tables(timing=timing, leakage=leakage_results(0.0))
    assert found["output_energy"]["rise"][0][4] * 1e12 == pytest.approx(5.0 - 0.15 * 5.0 ** 2)
    assert found["output_energy"]["fall"][0][4] * 1e12 == pytest.approx(1.0)


def test_stage_that_never_switches_raises():
    timing = timing_results(SLEWS)
    timing["s3_l4_fall_delay"] = characterise.FAILED
    with pytest.raises(characterise.CharacteriseError, match="tt_025C_5v00: Q never switches in s3_l4_fall"):
        run_tables(timing=timing)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_unbracketed_constraint_raises(kind):
    found = constraint_results(SLEWS, kind)
    found[f"{kind}_s2_fall_bracketed"] = 0.0
    with pytest.raises(characterise.CharacteriseError, match=f"tt_025C_5v00: {kind}_s2_fall is not bracketed"):
        run_tables(**{kind: found})


# ----------------------------------------------------------------------
# Captured value
# ----------------------------------------------------------------------

# Setup's D edge comes before the clock and carries the new value in.
# Hold's comes after and carries the captured value away.
@pytest.mark.parametrize("kind, data, captured", [
    ("setup", "rise", 1.0),
    ("setup", "fall", 0.0),
    ("hold",  "rise", 0.0),
    ("hold",  "fall", 1.0),
])
def test_constraint_captures_the_right_value(kind, data, captured):
    assert characterise.Constraint(kind, 1e-9, data, "trial").captured == captured


# ----------------------------------------------------------------------
# max_transition check
# ----------------------------------------------------------------------

TYPICAL = characterise.harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
SLOW    = characterise.harness.Corner("ss_100C_4v50", "ss", 4.5, 100.0)


def found(longest, failing):
    return characterise.Bisection([], [], longest, failing)


def test_typical_corner_checks_four_mismatch_samples():
    jobs = characterise.check_jobs("x.spice", TYPICAL, found(14.484375e-9, 15.21875e-9))
    assert [job.sample for job in jobs] == [0, 1, 2, 3, 4]
    assert [len(job.results) for job in jobs] == [2, 1, 1, 1, 1]


def test_slow_corner_checks_the_nominal_chain_only():
    jobs = characterise.check_jobs("x.spice", SLOW, found(18.890625e-9, 19.625e-9))
    assert [job.sample for job in jobs] == [0]


def test_check_ramps_are_the_limit_and_one_step_past():
    limit, past = characterise.check_ramps(found(14.484375e-9, 15.21875e-9))
    assert limit == pytest.approx(0.75 * 14.484375e-9, rel=1e-3)
    assert limit <= 0.75 * 14.484375e-9
    assert past == 15.21875e-9


def test_longest_end_passing_has_no_step_past():
    jobs = characterise.check_jobs("x.spice", SLOW, found(49e-9, None))
    assert len(jobs[0].results) == 1


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def printed(control):
    """Each name that a print line of the control text prints, with its count."""
    counts = {}
    for line in control.splitlines():
        words = line.split()
        if words and words[0] == "print":
            for name in words[1:]:
                counts[name] = counts.get(name, 0) + 1
    return counts


JOBS = {
    "timing":    lambda: characterise.timing_job(NETLIST, CORNER, SLEWS),
    "setup":     lambda: characterise.constraint_job(NETLIST, CORNER, SLEWS, "setup"),
    "hold":      lambda: characterise.constraint_job(NETLIST, CORNER, SLEWS, "hold"),
    "leakage":   lambda: characterise.leakage_job(NETLIST, CORNER),
    "bisection": lambda: characterise.chain_bisection_job(NETLIST, CORNER),
    "check":     lambda: characterise.chain_check_job(NETLIST, CORNER, [10.86e-9, 15.22e-9], 2),
}


@pytest.mark.parametrize("kind", JOBS)
def test_deck_prints_each_result_once(kind):
    job = JOBS[kind]()
    assert job.results
    assert len(set(job.results)) == len(job.results)
    counts = printed(job.control)
    assert {name: counts.get(name, 0) for name in job.results} == {name: 1 for name in job.results}


@pytest.mark.parametrize("kind", JOBS)
def test_deck_runs_ngspice_on_one_thread(kind):
    lines = harness.deck(JOBS[kind](), models="x").splitlines()
    assert lines[lines.index(".control") + 1] == "set num_threads=1"


def test_chain_checks_cover_every_bit_of_each_slice():
    checks = characterise.chain_checks()
    assert len(checks) == 45
    for slice_number in (1, 2, 3):
        bits = [bit for _, number, bit in sorted(checks) if number == slice_number]
        assert tuple(bits) == characterise.CHAIN_BITS


@pytest.mark.parametrize("kind, runs", [("bisection", characterise.CHAIN_STEPS + 2), ("check", 2)])
def test_chain_decks_read_45_bits_a_run(kind, runs):
    job = JOBS[kind]()
    assert job.control.count("\ntran ") == runs
    reads = re.findall(r"meas tran bit find v\(q([123])\)", job.control)
    assert [reads.count(number) for number in "123"] == [15 * runs] * 3


def level_at(points, time):
    for (start, first), (stop, last) in zip(points, points[1:]):
        if start <= time <= stop:
            return first + (last - first) * (time - start) / (stop - start)
    return points[-1][1]


def test_chain_data_holds_bit_n_across_edge_n():
    points = characterise.bench.chain_data()
    reach = characterise.CHAIN_LONGEST / 2
    for number, bit in enumerate(characterise.CHAIN_BITS, start=1):
        for time in (number * PERIOD - reach, number * PERIOD, number * PERIOD + reach):
            assert level_at(points, time) == bit, f"bit {number} at {time * 1e9:.1f} ns"
