# ======================================================================
# test_characterise.py  characteriser decks, tables and costs
# ======================================================================

import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest
import searches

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

def bisection_results(shifts, finer=None):
    """What max_transition's bisection deck prints for a chain, as searches.printed gives it."""
    return searches.printed(characterise.CHAIN_SEARCH, shifts, finer)


def test_shortest_end_failing_gives_no_liberty():
    found = characterise.read_bisection(bisection_results(lambda ramp: False))
    assert found.longest is None
    assert found.ramps == [characterise.CHAIN_SHORTEST, characterise.CHAIN_LONGEST]
    assert found.reruns == []


# DR-24: the longest ramp shifting ends the search there, and that ramp
# must shift again with the step halved.
def test_both_ends_passing_give_the_longest_end():
    found = characterise.read_bisection(bisection_results(lambda ramp: True))
    assert found.longest == characterise.CHAIN_LONGEST
    assert found.failing is None
    assert found.ramps == [characterise.CHAIN_SHORTEST, characterise.CHAIN_LONGEST]
    assert found.reruns == [[characterise.CHAIN_LONGEST, 0]]
    assert found.agrees


def test_longest_end_losing_a_bit_at_the_half_step_gives_no_liberty():
    results = bisection_results(lambda ramp: True, finer=lambda ramp: 2)
    found = characterise.read_bisection(results)
    assert found.longest is None
    assert "loses 2 with the step halved" in found.note


def test_longest_end_passing_without_its_rerun_fails():
    results = bisection_results(lambda ramp: True)
    results["rerun_errors_0"] = float(characterise.NOT_RUN)
    with pytest.raises(characterise.CharacteriseError, match="run that ramp once more"):
        characterise.read_bisection(results)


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
    assert [ramp for ramp, _ in found.reruns] == [found.longest, found.failing]
    assert found.agrees and "agrees" in found.note


# DR-23: a chain whose count changes with the step. The limit stays at the
# lower ramp and the disagreement is reported with both counts.
@pytest.mark.parametrize("finer, counts", [
    (lambda ramp: 0,                                   "0 at 15.219"),    # the failing ramp shifts
    (lambda ramp: 4 if ramp < 15e-9 else 6,            "4 bits lost at 14.484"),   # the good one loses
    (lambda ramp: 0 if ramp < 15e-9 else 9,            "9 at 15.219"),    # another count past it
])
def test_count_changing_with_the_step_keeps_the_lower_ramp_and_reports_it(finer, counts):
    threshold = 14.5e-9
    found = characterise.read_bisection(bisection_results(lambda ramp: ramp <= threshold, finer))
    assert found.longest * 1e9 == pytest.approx(14.484375)
    assert found.failing * 1e9 == pytest.approx(15.21875)
    assert not found.agrees
    assert "disagrees" in found.note and counts in found.note
    assert "between the two" in found.note


def test_rerun_of_another_ramp_fails():
    results = bisection_results(lambda ramp: ramp <= 14.5e-9)
    results["rerun_ramp_1"] = 16e-9
    with pytest.raises(characterise.CharacteriseError, match="bracket"):
        characterise.read_bisection(results)


def test_search_that_stops_early_fails():
    results = bisection_results(lambda ramp: ramp <= 14.5e-9)
    results["chain_errors_7"] = float(characterise.NOT_RUN)
    with pytest.raises(characterise.CharacteriseError, match="ran 7 of its 8 runs"):
        characterise.read_bisection(results)


@pytest.mark.parametrize("name", ["chain_errors_1", "chain_errors_4"])
def test_negative_count_of_a_run_fails(name):
    results = bisection_results(lambda ramp: ramp <= 14.5e-9)
    results[name] = -2.0
    with pytest.raises(characterise.CharacteriseError, match="below zero"):
        characterise.read_bisection(results)


def test_missing_rerun_result_fails():
    results = bisection_results(lambda ramp: ramp <= 14.5e-9)
    del results["rerun_errors_1"]
    with pytest.raises(KeyError):
        characterise.read_bisection(results)


# The fixture run's trials with its middles shuffled.
def test_bisection_read_ignores_trial_order():
    ramps  = [2e-9, 49e-9, 13.75e-9, 25.5e-9, 14.484375e-9, 19.625e-9, 15.21875e-9, 16.6875e-9]
    errors = [0,    16,    0,        14,      0,            12,        6,            6]
    found = characterise.read_bisection(searches.as_results(ramps, errors, [(14.484375e-9, 0), (15.21875e-9, 6)]))
    assert found.longest * 1e9 == pytest.approx(14.484375)
    assert found.failing * 1e9 == pytest.approx(15.21875)


def test_shortest_failing_below_a_pass_raises():
    ramps  = [2e-9, 49e-9] + [0.0] * characterise.CHAIN_STEPS
    errors = [3,    0] + [characterise.NOT_RUN] * characterise.CHAIN_STEPS
    with pytest.raises(characterise.CharacteriseError, match="shortest ramp"):
        characterise.read_bisection(searches.as_results(ramps, errors))


def test_fail_below_a_pass_raises():
    ramps  = [2e-9, 49e-9, 25.5e-9, 13.75e-9, 19.625e-9, 16.6875e-9, 15.21875e-9, 14.484375e-9]
    errors = [0,    16,    14,      5,        0,         6,          6,           0]
    with pytest.raises(characterise.CharacteriseError, match="do not grow with the ramp"):
        characterise.read_bisection(searches.as_results(ramps, errors, [(19.625e-9, 0), (13.75e-9, 5)]))


# ----------------------------------------------------------------------
# Synthetic results
# ----------------------------------------------------------------------

def timing_results(limit_slews):
    """A plausible value for every name that the timing job prints."""
    values = {"_delay": 0.5e-9, "_slew": 0.2e-9, "_energy": 1e-12, "_charge": 5e-14, "_crossings": 1.0}
    _, names = characterise.timing_block(CORNER, limit_slews)
    return {name: next(value for end, value in values.items() if name.endswith(end))
            for name in names}


def constraint_results(limit_slews, kind):
    values = {"_value": 0.1e-9, "_reference": 0.5e-9, "_bracketed": 1.0, "_step": 2e-12}
    _, names = characterise.constraint_block(CORNER, limit_slews, kind)
    return {name: next(value for end, value in values.items() if name.endswith(end))
            for name in names}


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
    return characterise.tables("sweep5v_flop_r", CORNER, BISECTION, SLEWS,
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


# A held state draws power; none, or power given back, is charge still moving.
@pytest.mark.parametrize("power", [0.0, -1e-12])
def test_state_drawing_no_power_raises(power):
    results = leakage_results()
    results["leakage_c1_d1_q0"] = power
    with pytest.raises(characterise.CharacteriseError, match="leakage_c1_d1_q0.*had not settled"):
        characterise.leakage_states(results)


def test_state_drawing_a_femtowatt_passes():
    results = leakage_results()
    results["leakage_c1_d1_q0"] = 1e-15
    assert characterise.leakage_states(results)["CLK_N&D&!Q"] == 1e-15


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
    setup["setup_s3_d0_fall_value"] = 0.333e-9
    setup["setup_s0_d3_fall_value"] = 0.444e-9
    found = run_tables(timing=timing, setup=setup)
    assert found["delay"]["rise"][2][3] == 0.777e-9
    assert found["setup"]["fall"][2][0] == 0.333e-9
    assert found["setup"]["fall"][0][2] == 0.444e-9
    assert found["max_transition"] == SLEWS[-1]


def test_rise_energy_less_the_load_charge():
    timing = timing_results(SLEWS)
    timing["s0_l4_rise_energy"] = 5e-12
    found = run_tables(timing=timing, leakage=leakage_results(1e-18))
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
    found[f"{kind}_s2_d3_fall_bracketed"] = 0.0
    with pytest.raises(characterise.CharacteriseError, match=f"tt_025C_5v00: {kind}_s2_d3_fall is not bracketed"):
        run_tables(**{kind: found})


# ----------------------------------------------------------------------
# Constraint search
# ----------------------------------------------------------------------

def test_constraint_search_runs_the_passing_end_and_its_bisection():
    control, _ = characterise.constraint_block(CORNER, SLEWS, "setup")
    items = "\n".join(control).split("* setup of D")[1:]
    assert len(items) == 18
    for item in items:
        assert len(re.findall(r"^\s*tran ", item, re.M)) == 2
        assert f"repeat {characterise.CONSTRAINT_STEPS}" in item


def searched(tmp_path, monkeypatch, threshold):
    """The search's printed figures in ngspice, for a cell that works with D at least threshold early.

    Each trial is a let in place of the transient: a working trial's delay
    is 1 ns, and a failing one's 1 s.
    """
    def trial(item, vdd, value):
        return [f"let trial_delay = 1e-9 + ({value} lt {characterise._n(threshold)}) * 1",
                "setplot const"]

    monkeypatch.setattr(characterise, "constraint_trial", trial)
    item = characterise.Constraint("setup", 0.1e-9, "rise", "setup_s0_rise", 0.1e-9)
    lines = ["search", "V1 a 0 1", "R1 a 0 1k", ".control", "option numdgt=12", "op"]
    lines += characterise.constraint_measures(item, 5.0) + [".endc", ".end", ""]
    (tmp_path / "search.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    names = [f"setup_s0_rise_{name}" for name in ("value", "reference", "bracketed", "step")]
    return dict(zip(("value", "reference", "bracketed", "step"), harness.parse(result.stdout, names).values()))


# Thresholds either side of the bisection's first middle, 0.
@pytest.mark.parametrize("threshold", [0.0101e-9, -1.2345e-9])
def test_search_ends_one_step_past_the_threshold(tmp_path, monkeypatch, threshold):
    figures = searched(tmp_path, monkeypatch, threshold)
    fail, good = characterise.Constraint("setup", 0.1e-9, "rise", "x", 0.1e-9).bounds()
    assert figures["bracketed"] == 1.0
    assert figures["reference"] == pytest.approx(1e-9)
    assert figures["step"] == pytest.approx((good - fail) / 2 ** characterise.CONSTRAINT_STEPS)
    assert figures["value"] - figures["step"] < threshold <= figures["value"]


# Every trial working leaves no failing trial below the value; the passing
# end failing leaves no reference.
@pytest.mark.parametrize("threshold", [-6e-9, 6e-9], ids=["works-everywhere", "fails-everywhere"])
def test_search_without_a_failing_and_a_working_trial_is_not_bracketed(tmp_path, monkeypatch, threshold):
    assert searched(tmp_path, monkeypatch, threshold)["bracketed"] == 0.0


# ----------------------------------------------------------------------
# Constraint trials with D's own slew
# ----------------------------------------------------------------------

def pwl_points(line, value):
    """The (time, level) points of an alter line, with the offset vector set to value."""
    text = line.split("= [", 1)[1].rsplit("]", 1)[0].split()
    return list(zip(*[iter(text)] * 2))


def trial_edges(item, value):
    """CLK_N and D points of one trial at an offset, with the let vectors worked out."""
    lines = characterise.constraint_trial(item, 5.0, "value")
    lets = {}
    for line in lines:
        if line.startswith("let edge_"):
            name, expression = line[4:].split(" = ")
            base, sign = expression.rsplit(" ", 2)[0], expression.rsplit(" ", 2)[1]
            lets[name] = float(base) + (value if sign == "+" else -value)
    points = {}
    for line in lines:
        if line.startswith("alter @v"):
            source = line[len("alter @v"):].split("[")[0]
            pairs = pwl_points(line, value)
            points[source] = [(lets[time[2:]] if time.startswith("$&") else float(time), float(level))
                              for time, level in pairs]
    return points["clock"], points["data"]


def last_middle(points):
    moves = [(first, second) for first, second in zip(points, points[1:]) if first[1] != second[1]]
    (start, _), (stop, _) = moves[-1]
    return (start + stop) / 2, stop - start


# Both slews at each end of the axis, so that either pin may be the slower.
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("slew, data_slew", [(0.1e-9, 22.05e-9), (22.05e-9, 0.1e-9), (5.2e-9, 5.2e-9)])
def test_trial_keeps_d_edges_in_order_at_both_ends_of_the_search(kind, slew, data_slew):
    item = characterise.Constraint(kind, slew, "fall", "trial", data_slew)
    for value in item.bounds():
        clock, data = trial_edges(item, value)
        times = [time for time, _ in data]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
        capture, clock_ramp = last_middle(clock)
        middle, data_ramp = last_middle(data)
        assert clock_ramp == pytest.approx(slew / 0.6)
        assert data_ramp == pytest.approx(data_slew / 0.6)
        assert middle == pytest.approx(capture + (value if kind == "hold" else -value))

        # Past either bound D's edge clears the clock's, by the margin.
        gap = abs(middle - capture) - (clock_ramp + data_ramp) / 2
        assert gap == pytest.approx(characterise.CONSTRAINT_MARGIN)

        # Hold's early edge into the captured level ends before the clock falls.
        if kind == "hold":
            assert times[2] < capture - clock_ramp / 2
        assert times[0] == 0.0 and times[-1] < item.timing()[2]


def test_tied_slews_keep_the_phases_of_the_clock():
    item = characterise.Constraint("hold", 5.2e-9, "rise", "trial", 5.2e-9)
    full = 5.2e-9 / 0.6
    rise, capture, stop = item.timing()
    assert rise == pytest.approx(1e-9 + full + characterise.SETTLE)
    assert capture == pytest.approx(rise + 4.5 * full + characterise.SETTLE + characterise.CONSTRAINT_MARGIN)
    assert stop == pytest.approx(capture + 2 * full + characterise.SETTLE + characterise.CONSTRAINT_MARGIN)


def test_constraint_items_cover_each_clock_and_d_slew():
    items = characterise.constraint_items(SLEWS, "hold")
    pairs = {(item.slew, item.data_slew, item.data) for item in items}
    at = [SLEWS[index] for index in characterise.CONSTRAINT_AT]
    assert pairs == {(clock, data, edge) for clock in at for data in at for edge in ("rise", "fall")}
    assert len(items) == len(pairs)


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
    assert characterise.Constraint(kind, 1e-9, data, "trial", 1e-9).captured == captured


# ----------------------------------------------------------------------
# Decks by process and temperature
# ----------------------------------------------------------------------

TYPICAL     = harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
TYPICAL_LOW = harness.Corner("tt_025C_3v30", "tt", 3.3, 25.0)
SLOW        = harness.Corner("ss_100C_4v50", "ss", 4.5, 100.0)
SLOW_LOW    = harness.Corner("ss_100C_3v00", "ss", 3.0, 100.0)
CELL        = "sweep5v_flop_r"


def found(longest, failing):
    return characterise.Bisection([], [], longest, failing)


def test_ci_corners_make_two_decks_in_their_order():
    found_groups = characterise.groups(characterise.corners("ci"))
    assert [[corner.name for corner in group] for group in found_groups] == \
        [["tt_025C_5v00", "tt_025C_3v30"], ["ss_100C_4v50", "ss_100C_3v00"]]


def test_corners_at_another_temperature_take_their_own_deck():
    warm = harness.Corner("tt_100C_5v00", "tt", 5.0, 100.0)
    assert characterise.groups([TYPICAL, warm, TYPICAL_LOW]) == [(TYPICAL, TYPICAL_LOW), (warm,)]


def test_deck_of_two_processes_fails():
    with pytest.raises(characterise.CharacteriseError, match="do not share one process"):
        characterise.bisection_job(NETLIST, CELL, (TYPICAL, SLOW))


def test_each_corner_sets_its_supply_before_its_block():
    job = characterise.bisection_job(NETLIST, CELL, (TYPICAL, TYPICAL_LOW))
    lines = job.control.splitlines()
    first = lines.index("alter vpwr dc = 5")
    second = lines.index("alter vpwr dc = 3.3")
    assert lines[first + 1:first + 3] == ["alter @eclock[gain] = 5", "alter @edata[gain] = 5"]
    assert lines[second + 1:second + 3] == ["alter @eclock[gain] = 3.3", "alter @edata[gain] = 3.3"]
    assert first < lines.index("* chain bisection at tt_025C_5v00") < second < \
        lines.index("* chain bisection at tt_025C_3v30")
    assert job.corner == TYPICAL


def test_second_corner_reads_its_own_bits_at_its_mid_supply():
    job = characterise.bisection_job(NETLIST, CELL, (TYPICAL, TYPICAL_LOW))
    text = job.control.split("* chain bisection at tt_025C_3v30")[1]
    assert "(level_1 gt 1.65)" in text and "(level_1 gt 2.5)" not in text


def test_split_takes_one_corner_without_its_prefix():
    results = {"c0_chain_ramp_0": 1.0, "c1_chain_ramp_0": 2.0, "c10_chain_ramp_0": 3.0}
    assert characterise.split(results, 1) == {"chain_ramp_0": 2.0}
    assert characterise.split(results, 0) == {"chain_ramp_0": 1.0}


def test_typical_deck_checks_four_mismatch_samples():
    entries = [(TYPICAL, found(14.484375e-9, 15.21875e-9)), (TYPICAL_LOW, found(43.125e-9, 43.859375e-9))]
    jobs = characterise.check_jobs(NETLIST, CELL, entries)
    assert [job.sample for job in jobs] == [1, 2, 3, 4]
    assert [job.results for job in jobs] == [("c0_check_errors_0", "c0_check_errors_1",
                                              "c1_check_errors_0", "c1_check_errors_1")] * 4
    assert len({job.name for job in jobs}) == 4


# The nominal chain at the limit runs in the bisection's deck.
def test_slow_corners_have_no_check_deck():
    jobs = characterise.check_jobs(NETLIST, CELL, [(SLOW, found(18.890625e-9, 19.625e-9)), (SLOW_LOW, found(49e-9, None))])
    assert jobs == []


def test_check_ramp_is_the_ramp_of_max_transition():
    limit = characterise.limit_ramp(found(14.484375e-9, 15.21875e-9))
    assert limit == pytest.approx(0.75 * 14.484375e-9, rel=1e-3)
    assert limit <= 0.75 * 14.484375e-9


# ----------------------------------------------------------------------
# Nominal chain at the limit, in the bisection's deck
# ----------------------------------------------------------------------

def deck_ramp(tmp_path, left):
    """found_ramp and check_ramp as the bisection deck computes them from what its search left."""
    control = characterise.found_check_block(CORNER)[0]
    lines = ["found ramp", "V1 a 0 1", "R1 a 0 1k", ".control", "option numdgt=12"]
    lines += [f"let {name} = {characterise._n(value)}" for name, value in left.items()]
    lines += ["op"] + control[:control.index("if found_ramp gt 0")]
    lines += ["print found_ramp check_ramp", ".endc", ".end", ""]
    (tmp_path / "ramp.sp").write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", "ramp.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    return harness.parse(result.stdout, ["found_ramp", "check_ramp"], "ramp deck")


# A search left good and fail; 2 ns and 49 ns give whole picoseconds of
# max_transition, 900 and 22050, and 14.484375 ns does not.
@pytest.mark.parametrize("left, longest", [
    (dict(searching=1, longest_shifts=0, good=14.484375e-9, fail=15.21875e-9, rerun_good=0), 14.484375e-9),
    (dict(searching=1, longest_shifts=0, good=14.484375e-9, fail=15.21875e-9, rerun_good=4), 14.484375e-9),
    (dict(searching=1, longest_shifts=0, good=2e-9,         fail=2.734375e-9, rerun_good=0), 2e-9),
    (dict(searching=0, longest_shifts=1, good=2e-9,         fail=49e-9,       rerun_good=0), 49e-9),
], ids=["bracket", "bracket-disagrees", "shortest", "longest"])
def test_deck_runs_the_chain_at_the_ramp_of_max_transition(tmp_path, left, longest):
    figures = deck_ramp(tmp_path, left)
    assert figures["found_ramp"] == pytest.approx(longest, rel=1e-12)
    bisection = found(longest, left["fail"] if left["searching"] else None)
    assert characterise.read_found_check(found_check(figures["check_ramp"], 0), bisection) == [0] * 5


@pytest.mark.parametrize("left", [
    dict(searching=0, longest_shifts=1, good=2e-9, fail=49e-9, rerun_good=2),
    dict(searching=0, longest_shifts=0, good=2e-9, fail=49e-9, rerun_good=characterise.NOT_RUN),
], ids=["longest-loses-at-half-step", "shortest-fails"])
def test_deck_skips_the_chain_without_a_limit(tmp_path, left):
    assert deck_ramp(tmp_path, left)["found_ramp"] == 0.0


# The check reads what the search leaves, so a renamed vector must show.
@pytest.mark.parametrize("name", ["searching", "good", "fail", "longest_shifts", "rerun_good"])
def test_search_sets_each_vector_that_the_check_reads(name):
    control, _ = characterise.bisection_block(CORNER)
    assert any(re.match(rf"\s*let {name} = ", line) for line in control)


def found_check(ramp, errors):
    """The nominal check's results, with one count for every load or a count per load."""
    counts = errors if isinstance(errors, list) else [errors] * len(characterise.CHECK_LOADS)
    return {"check_ramp": ramp, **{f"check_errors_{index}": float(count) for index, count in enumerate(counts)}}


LIMITED = found(14.484375e-9, 15.21875e-9)


# Each load keeps its own count, whichever end loses bits.
@pytest.mark.parametrize("errors", [[0, 0, 0, 0, 0], [6, 0, 0, 0, 0], [0, 0, 0, 0, 2]])
def test_found_check_gives_the_count_of_each_load(errors):
    assert characterise.read_found_check(found_check(characterise.limit_ramp(LIMITED), errors), LIMITED) == errors


def test_found_check_with_one_load_not_run_fails():
    errors = [0, 0, characterise.NOT_RUN, 0, 0]
    with pytest.raises(characterise.CharacteriseError, match="did not run the chain"):
        characterise.read_found_check(found_check(characterise.limit_ramp(LIMITED), errors), LIMITED)


@pytest.mark.parametrize("share, passes", [(0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_found_check_at_another_ramp_fails(share, passes):
    results = found_check(characterise.limit_ramp(LIMITED) * (1 + share), 0)
    if passes:
        assert characterise.read_found_check(results, LIMITED) == [0] * len(characterise.CHECK_LOADS)
    else:
        with pytest.raises(characterise.CharacteriseError, match="not at max_transition / 0.6"):
            characterise.read_found_check(results, LIMITED)


def test_found_check_not_run_at_a_limit_fails():
    with pytest.raises(characterise.CharacteriseError, match="did not run the chain"):
        characterise.read_found_check(found_check(0.0, characterise.NOT_RUN), LIMITED)


def test_found_check_run_without_a_limit_fails():
    with pytest.raises(characterise.CharacteriseError, match="did not find"):
        characterise.read_found_check(found_check(1e-9, 0), found(None, 2e-9))


def test_found_check_not_run_without_a_limit_gives_none():
    assert characterise.read_found_check(found_check(0.0, characterise.NOT_RUN), found(None, 2e-9)) is None


def test_found_check_without_its_count_fails():
    with pytest.raises(KeyError):
        characterise.read_found_check({"check_ramp": characterise.limit_ramp(LIMITED)}, LIMITED)
    results = found_check(characterise.limit_ramp(LIMITED), 0)
    del results["check_errors_4"]
    with pytest.raises(KeyError):
        characterise.read_found_check(results, LIMITED)


def test_bisection_deck_prints_each_corners_check():
    job = JOBS["bisection"]()
    counts = len(characterise.CHECK_LOADS)
    assert job.results[-1 - counts:] == ("c1_check_ramp",) + tuple(f"c1_check_errors_{index}" for index in range(counts))
    assert "c0_check_ramp" in job.results and "c0_check_errors_4" in job.results
    text = job.control
    assert text.index("* chain bisection at tt_025C_5v00") < text.index("* chain at max_transition / 0.6 at tt_025C_5v00") \
        < text.index("alter vpwr dc = 3.3")


# Every delay, setup and hold run goes on RUN_TAIL past the end of its
# windows, and a setup or hold run reads Q 1 ns before that end.
def test_table_runs_end_past_their_windows():
    control, _ = characterise.timing_block(CORNER, SLEWS)
    stops = [float(line.split()[2]) for line in control if line.startswith("tran ")]
    ends = [characterise.timing_run(SLEWS, slew, load, held=load == 0)[3]
            for slew in range(len(SLEWS)) for load in range(len(characterise.LOADS))]
    assert stops == pytest.approx([end + characterise.RUN_TAIL for end in ends], abs=1e-16)

    lines = characterise.constraint_block(CORNER, SLEWS, "hold")[0]
    runs = [number for number, line in enumerate(lines) if line.lstrip().startswith("tran ")]
    assert runs
    for number in runs:
        stop = float(lines[number].split()[2])
        read = float(lines[number + 1].split("at=")[1])
        assert stop - read == pytest.approx(1e-9 + characterise.RUN_TAIL, abs=1e-16)


def test_tables_deck_ends_each_corner_with_leakage_and_gives_back_the_defaults():
    job = characterise.tables_job(NETLIST, CELL, [(TYPICAL, SLEWS), (TYPICAL_LOW, SLEWS)])
    lines = job.control.splitlines()
    lowered = [number for number, line in enumerate(lines) if line.startswith("option gmin=1e-15")]
    restored = [number for number, line in enumerate(lines) if line == "option gmin=1e-12 abstol=1e-12"]
    transients = [number for number, line in enumerate(lines) if line.startswith("tran ")]
    assert len(lowered) == len(restored) == 2
    second = lines.index("alter vpwr dc = 3.3")
    assert restored[0] < second < lowered[1]
    assert [number for number in transients if lowered[0] < number < restored[0]] == \
        [number for number in transients if lowered[0] < number < second]
    assert len([number for number in transients if lowered[0] < number < restored[0]]) == 8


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
    "tables":    lambda: characterise.tables_job(NETLIST, CELL, [(TYPICAL, SLEWS), (TYPICAL_LOW, SLEWS)]),
    "bisection": lambda: characterise.bisection_job(NETLIST, CELL, (TYPICAL, TYPICAL_LOW)),
    "check":     lambda: characterise.check_jobs(NETLIST, CELL, [(TYPICAL, BISECTION)])[2],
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


# Only the least load's runs go on to hold Q, and a run cut short is the
# start of the whole one.
def test_held_windows_are_run_at_the_least_load_alone():
    _, names = characterise.timing_block(CORNER, SLEWS)
    held = {"_".join(name.split("_")[:2]) for name in names if "_clock_rise_" in name or "_shut_" in name}
    assert held == {f"s{slew}_l0" for slew in range(len(SLEWS))}
    assert len([name for name in names if name.endswith("_rise_delay")]) == len(SLEWS) * len(characterise.LOADS)


@pytest.mark.parametrize("slew, load", [(0, 1), (3, 4)])
def test_run_without_held_phases_is_the_start_of_the_whole_run(slew, load):
    whole_clock, whole_data, whole_edges, whole_stop = characterise.timing_run(SLEWS, slew, load)
    clock, data, edges, stop = characterise.timing_run(SLEWS, slew, load, held=False)
    assert [edge.tag for edge in edges] == [f"s{slew}_l{load}_{name}"
                                            for name in ("data_fall_open", "fall", "data_rise_open", "rise")]
    assert edges == whole_edges[:4]
    end = edges[-1].stop
    assert stop == pytest.approx(end + 1e-9)
    assert stop < whole_stop
    assert clock == [point for point in whole_clock if point[0] <= end]
    assert data == [point for point in whole_data if point[0] <= end]


def test_chain_checks_cover_every_bit_of_each_slice():
    checks = characterise.chain_checks()
    assert len(checks) == 45
    for slice_number in (1, 2, 3):
        bits = [bit for _, number, bit in sorted(checks) if number == slice_number]
        assert tuple(bits) == characterise.CHAIN_BITS


# A bisection deck writes, per corner, both ends, the halvings, the two
# bracket reruns and the longest end's rerun, each at both ends of the
# load axis, and the chain at the limit at every load, and runs only some
# of them. A sample's deck runs both ends of the axis.
SEARCH_RUNS = (2 + characterise.CHAIN_STEPS + 3) * len(characterise.CHAIN_LOADS) + len(characterise.CHECK_LOADS)


@pytest.mark.parametrize("kind, runs", [("bisection", 2 * SEARCH_RUNS), ("check", len(characterise.CHAIN_LOADS))])
def test_chain_decks_read_45_bits_a_run(kind, runs):
    job = JOBS[kind]()
    assert len(re.findall(r"^\s*tran ", job.control, re.M)) == runs
    assert len(re.findall(r"^\s*repeat 17$", job.control, re.M)) == runs
    reads = re.findall(r"meas tran level_([123]) find v\(q([123])\)", job.control)
    assert all(level == node for level, node in reads)
    assert [[node for _, node in reads].count(number) for number in "123"] == [runs] * 3


def test_chain_expectations_hold_each_bit_once_at_its_edge():
    edges, expected = characterise.chain_expectations()
    assert edges == list(range(2, 19))
    for slice_number, bits in enumerate(expected, start=1):
        assert set(bits) == {0, 1, characterise.NO_BIT}
        read = [bit for bit in bits if bit != characterise.NO_BIT]
        assert tuple(read) == characterise.CHAIN_BITS
        assert bits.index(read[0]) == slice_number - 1
    compose = [line for line in JOBS["check"]().control.splitlines() if line.startswith("compose expected_")]
    assert len(compose) == 3 * len(characterise.CHAIN_LOADS) and all(len(line.split()) == 3 + 17 for line in compose)


def test_reruns_halve_the_step_and_tighten_reltol_tenfold():
    job = JOBS["bisection"]()
    block = job.control.split("* reruns on a finer integrator")[1].split("* supply of")[0]
    step = characterise._n(characterise.CHAIN_STEP / 2)
    assert block.count(f" 0 {step} uic") == 3 * len(characterise.CHAIN_LOADS)
    assert "option reltol=1e-05" in block
    assert block.index("option reltol=1e-05") < block.index("if longest_shifts")
    assert "option reltol=0.0001" in block.split("if longest_shifts")[0]


# ----------------------------------------------------------------------
# Chain runs at several loads
# ----------------------------------------------------------------------

def test_trial_without_loads_keeps_the_circuits_own():
    lines = characterise.chain_trial("2.5", "ramp")
    assert not any(line.lstrip().startswith("alter c") for line in lines)
    assert len([line for line in lines if line.startswith("tran ")]) == 1


def test_trial_runs_the_second_load_only_after_the_first_shifts():
    lines = characterise.chain_trial("2.5", "ramp", loads=(5e-15, 1.5e-13))
    runs = [number for number, line in enumerate(lines) if line.lstrip().startswith("tran ")]
    assert len(runs) == 2
    gate = lines.index("if errors eq 0")
    assert runs[0] < gate < runs[1]
    assert lines[gate + 1:gate + 4] == [f"  alter c{number} = 1.5e-13" for number in (1, 2, 3)]
    assert lines[runs[0] - 3:runs[0]] == [f"alter c{number} = 5e-15" for number in (1, 2, 3)]
    assert lines[-3:] == [f"alter c{number} = {characterise._n(characterise.CHAIN_LOAD)}" for number in (1, 2, 3)]


def test_search_runs_the_lighter_end_of_the_load_axis_first():
    assert characterise.CHAIN_LOADS == (min(characterise.LOADS), max(characterise.LOADS))
    assert characterise.CHAIN_SEARCH.loads == characterise.CHAIN_LOADS
    assert characterise.CHECK_LOADS == characterise.LOADS


def stand_in_chain():
    """Sources that hold each Q at its expected bit, each through 1 Mohm to its load."""
    lines = ["VPWR vpwr 0 5", "Vclock clock_unit 0 PWL(0 1)", "Rclock clock_unit 0 1k"]
    for number in range(1, characterise.CHAIN_SLICES + 1):
        points = [(0.0, 0.0)]
        for period in range(1, int(characterise.bench.CHAIN_SPAN) + 1):
            bit = period - number + 1
            level = 5.0 * characterise.CHAIN_BITS[bit - 1] if 1 <= bit <= len(characterise.CHAIN_BITS) else 0.0
            start = period * PERIOD
            points += [(start, points[-1][1]), (start + 0.1e-9, level)]
        lines += [f"Vsource{number} source{number} 0 PWL({characterise._pwl(points)[2:-2]})",
                  f"Rsource{number} source{number} q{number} 1meg",
                  f"C{number} q{number} 0 {characterise._n(characterise.CHAIN_LOAD)}"]
    return lines


# With 1 nF each Q never leaves 0 V, so the 21 ones of the three slices
# are lost; with 5 fF every bit arrives.
@pytest.mark.parametrize("loads, errors, runs", [
    ((5e-15, 1e-9), 21, 2),
    ((1e-9, 5e-15), 21, 1),
    ((5e-15, 5e-15), 0, 2),
], ids=["heavy-last", "heavy-first", "both-light"])
def test_trial_counts_the_first_load_that_loses_bits(tmp_path, loads, errors, runs):
    control = ["option numdgt=12", "let ramp = 2e-9"]
    control += characterise.chain_trial("2.5", "ramp", 2e-9, PERIOD, characterise.POINTS_CLOCK, loads)
    control += ["print errors"]
    deck = ["loads", *stand_in_chain(), ".control", *control, ".endc", ".end", ""]
    (tmp_path / "loads.sp").write_text("\n".join(deck))
    result = subprocess.run(["ngspice", "-b", "loads.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert harness.parse(result.stdout, ["errors"], "loads deck")["errors"] == errors
    assert result.stdout.count("Doing analysis at TEMP") == runs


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


# ----------------------------------------------------------------------
# Comparison of the cells
# ----------------------------------------------------------------------

def outcomes_of(first, second):
    return {"sweep5v_flop_r": [characterise.Outcome(CORNER, first, "")],
            "sweep5v_flop_i": [characterise.Outcome(CORNER, second, "the chain loses bits" if second is None else "")]}


# Each cell's column holds its own figures, whichever comes first.
@pytest.mark.parametrize("swap", [False, True])
def test_comparison_keeps_each_cell_in_its_column(swap):
    first = report_tables()
    second = json.loads(json.dumps(first))
    second["max_transition"] = 1.891e-9
    second["hold"]["rise"][0][0], second["hold"]["fall"][0][0] = -0.045e-9, -0.06e-9
    second["delay"]["rise"][0][3] = 2.765e-9
    if swap:
        first, second = second, first
    rows = characterise.comparison_rows(outcomes_of(first, second), {"sweep5v_flop_r": 110.59, "sweep5v_flop_i": 100.0})
    table = {figure: values for figure, _, values in rows}
    assert table["Area (um2)"] == ["110.59", "100.00"]
    limits = [f"{first['max_transition'] * 1e9:.3f}", "1.891"]
    holds = [f"{max(first['hold']['rise'][0][0], first['hold']['fall'][0][0]) * 1e9:.3f}", "-0.045"]
    if swap:
        limits, holds = [limits[1], f"{second['max_transition'] * 1e9:.3f}"], \
            ["-0.045", f"{max(second['hold']['rise'][0][0], second['hold']['fall'][0][0]) * 1e9:.3f}"]
    assert table["max_transition on CLK_N (ns)"] == limits
    assert table["Hold, the greater of D rising and falling (ns)"] == holds


def test_comparison_names_a_corner_without_liberty():
    rows = characterise.comparison_rows(outcomes_of(report_tables(), None), {"sweep5v_flop_r": 1.0, "sweep5v_flop_i": 1.0})
    assert all(values[1] == "no Liberty" for figure, _, values in rows if figure != "Area (um2)")
    assert len(rows) == 1 + 7


# ----------------------------------------------------------------------
# Costs
# ----------------------------------------------------------------------

STAGES = {"r_chain_tt": ("r", "bisection"), "r_chain_ss": ("r", "bisection"),
          "r_tables_tt": ("r", "tables"), "i_chain_tt": ("i", "bisection")}


def test_costs_sum_by_cell_and_stage():
    lines = characterise.cost_lines({"r_chain_tt": 100.0, "r_chain_ss": 50.5, "r_tables_tt": 20.25}, STAGES)
    assert "CPU    150.5 s  r bisection, 2 decks run, 0 from the cache" in lines
    assert "CPU     20.2 s  r tables, 1 decks run, 0 from the cache" in lines
    assert "CPU    170.8 s  r in all" in lines
    assert lines.index("CPU    170.8 s  r in all") < lines.index("CPU      0.0 s  i in all")


def test_deck_from_the_cache_costs_nothing_and_is_named():
    lines = characterise.cost_lines({"r_chain_tt": 100.0, "r_tables_tt": 20.0}, STAGES)
    assert "CPU      0.0 s  r_chain_ss, from the cache" in lines
    assert "CPU    100.0 s  r bisection, 1 decks run, 1 from the cache" in lines
    assert "CPU      0.0 s  i bisection, 0 decks run, 1 from the cache" in lines
