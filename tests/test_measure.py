# ======================================================================
# test_measure.py  bench measurements on synthetic waveforms
# ======================================================================

import itertools
import math
from pathlib import Path

import pytest

from sweepflop import bench, harness, measure

CASES     = Path(__file__).resolve().parent / "cases"
VDD       = 5.0
THRESHOLD = 2.0         # clock level at which the synthetic stage starts to flip
DELAY     = 1e-9        # synthetic stage delay after the clock passes THRESHOLD
FLIP      = 0.1e-9      # output transition time of the synthetic stage
NAMES     = ("time", "v(vpwr)", "v(q1)")
GOOD_ROWS = [(0.0, VDD, 0.0), (1e-9, VDD, 2.5), (2e-9, VDD, VDD)]


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def write_table(path, names, rows):
    """A wrdata table, text fields written as they are."""
    lines = [" ".join(names)]
    for row in rows:
        lines.append(" ".join(field if isinstance(field, str) else f"{field:.8e}" for field in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def pwl(points, time):
    for (start, first), (stop, last) in zip(points, points[1:]):
        if start <= time <= stop:
            return first + (last - first) * (time - start) / (stop - start)
    return points[-1][1]


def sampled(*waves):
    """Common time points of piecewise-linear waves, and each wave at them."""
    times = sorted({time for wave in waves for time, _ in wave})
    return (times, *([pwl(wave, time) for time in times] for wave in waves))


def stage(ramp, rising):
    """One clock ramp between holds as long as the ramp, and a stage output
    that rises DELAY after the clock passes THRESHOLD."""
    low, high = (0.0, VDD) if rising else (VDD, 0.0)
    clock = [(0.0, low), (ramp, low), (2 * ramp, high), (3 * ramp, high)]
    passed = ramp + ramp * (THRESHOLD - low) / (high - low)
    flip = passed + DELAY
    output = [(0.0, 0.0), (flip - FLIP / 2, 0.0), (flip + FLIP / 2, VDD), (3 * ramp, VDD)]
    return sampled(clock, output)


def stage_level(ramp, rising, failed=measure.MASTER_FAILED):
    times, clock, output = stage(ramp, rising)
    return measure.stage_level(times, clock, output, VDD, 0.0, times[-1], failed)


def levels(master_high, master_low, slave_high, slave_low):
    volts = dict(zip(measure.LEVEL_NAMES, (master_high, master_low, slave_high, slave_low)))
    return {name: measure.Level(value, "rise" if name.startswith("master") else "fall", True)
            for name, value in volts.items()}


def unswitched(found, name):
    failed = measure.MASTER_FAILED if name.startswith("master") else measure.SLAVE_FAILED
    return {**found, name: measure.Level(failed * VDD, "flat", False)}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def test_good_table_reads(tmp_path):
    table = measure.read_table(write_table(tmp_path / "good.txt", NAMES, GOOD_ROWS))
    assert list(table) == list(NAMES)
    assert table["time"] == [0.0, 1e-9, 2e-9]
    assert table["v(q1)"] == [0.0, 2.5, VDD]


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_table(tmp_path / "absent.txt")


BAD_TABLES = {
    "garbled number":    (NAMES, [GOOD_ROWS[0], (1e-9, VDD, "2.5O"), GOOD_ROWS[2]], "can't read"),
    "wrong field count": (NAMES, [GOOD_ROWS[0], (1e-9, VDD), GOOD_ROWS[2]], "2 fields where 3"),
    "not a number":      (NAMES, [GOOD_ROWS[0], (1e-9, VDD, math.nan), GOOD_ROWS[2]], "not finite"),
    "infinite":          (NAMES, [GOOD_ROWS[0], (1e-9, math.inf, 2.5), GOOD_ROWS[2]], "not finite"),
    "no time column":    (("t", "v(vpwr)", "v(q1)"), GOOD_ROWS, "no time column"),
    "time repeats":      (NAMES, [GOOD_ROWS[0], GOOD_ROWS[1], (1e-9, VDD, VDD)], "time does not increase"),
    "time goes back":    (NAMES, [GOOD_ROWS[0], GOOD_ROWS[2], GOOD_ROWS[1]], "time does not increase"),
}


@pytest.mark.parametrize("case", BAD_TABLES)
def test_bad_table_fails(tmp_path, case):
    names, rows, message = BAD_TABLES[case]
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_table(write_table(tmp_path / "bad.txt", names, rows))


# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------

TIMES = [0.0, 1e-9, 2e-9, 3e-9]


def test_one_crossing_is_interpolated():
    found = measure.crossings(TIMES, [0.0, 1.0, 3.0, 4.0], 2.5, 0.0, 3e-9)
    assert found == [pytest.approx(1.75e-9)]


def test_no_crossing_on_one_side():
    assert measure.crossings(TIMES, [0.0, 1.0, 2.0, 1.0], 2.5, 0.0, 3e-9) == []


def test_through_and_back_crosses_twice():
    found = measure.crossings(TIMES, [0.0, 4.0, 4.0, 0.0], 2.0, 0.0, 3e-9)
    assert found == [pytest.approx(0.5e-9), pytest.approx(2.5e-9)]


# ----------------------------------------------------------------------
# Stage levels
# ----------------------------------------------------------------------

def test_level_on_rising_ramp():
    level = stage_level(bench.SLOW_EDGE, rising=True)
    assert level.switched
    assert level.edge == "rise"
    assert level.volts == pytest.approx(THRESHOLD + VDD / bench.SLOW_EDGE * DELAY)


def test_level_on_falling_ramp():
    level = stage_level(bench.SLOW_EDGE, rising=False)
    assert level.switched
    assert level.edge == "fall"
    assert level.volts == pytest.approx(THRESHOLD - VDD / bench.SLOW_EDGE * DELAY)


def test_two_crossings_in_a_window_fail():
    times, clock, output = stage(bench.SLOW_EDGE, rising=True)
    output[-1] = 0.0
    with pytest.raises(measure.LevelError, match=r"v\(x1\.m\) crosses mid-supply 2 times"):
        measure.stage_level(times, clock, output, VDD, 0.0, times[-1], measure.MASTER_FAILED, "v(x1.m)")


@pytest.mark.parametrize("failed", [measure.MASTER_FAILED, measure.SLAVE_FAILED])
def test_no_crossing_gives_the_failing_level(failed):
    times, clock, _ = stage(bench.SLOW_EDGE, rising=True)
    level = measure.stage_level(times, clock, [0.0] * len(times), VDD, 0.0, times[-1], failed)
    assert not level.switched
    assert level.volts == failed * VDD


# ----------------------------------------------------------------------
# Fast-edge reading
# ----------------------------------------------------------------------
# A stage that lags its clock reads late on a fast ramp, so the master
# level reads high and the slave level low, by the clock slope times
# the delay.

def test_fast_edge_reads_master_high_by_slope_times_delay():
    fast = stage_level(bench.SLOW_EDGE, rising=True).volts
    slow = stage_level(bench.RAMPS[-1], rising=True).volts
    assert fast - slow == pytest.approx(VDD / bench.SLOW_EDGE * DELAY, rel=0.01)


def test_fast_edge_reads_slave_low_by_slope_times_delay():
    fast = stage_level(bench.SLOW_EDGE, rising=False).volts
    slow = stage_level(bench.RAMPS[-1], rising=False).volts
    assert slow - fast == pytest.approx(VDD / bench.SLOW_EDGE * DELAY, rel=0.01)


# ----------------------------------------------------------------------
# Dead band, least and greatest
# ----------------------------------------------------------------------

@pytest.mark.parametrize("volts", [(2.4, 2.8, 1.9, 1.5), (2.8, 2.4, 1.5, 1.9)])
def test_dead_band_is_least_master_less_greatest_slave(volts):
    assert measure.dead_band(levels(*volts)) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_least(values):
    assert measure.least(values) == 1.0


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_greatest(values):
    assert measure.greatest(values) == 2.0


@pytest.mark.parametrize("take", [measure.least, measure.greatest])
def test_nothing_to_compare_fails(take):
    with pytest.raises(measure.MeasureError, match="no value"):
        take(iter(()))


# ----------------------------------------------------------------------
# Unswitched stages
# ----------------------------------------------------------------------

SWITCHED = levels(2.4, 2.8, 1.9, 1.5)


def worst_switched_dead_band():
    grid = [VDD * step / 4 for step in range(5)]
    return min(measure.dead_band(levels(*volts)) for volts in itertools.product(grid, repeat=4))


@pytest.mark.parametrize("name", measure.LEVEL_NAMES)
def test_unswitched_stage_has_the_worst_dead_band(name):
    assert measure.dead_band(unswitched(SWITCHED, name)) < worst_switched_dead_band()


@pytest.mark.parametrize("name", measure.LEVEL_NAMES)
@pytest.mark.parametrize("where", ["fast", "static", "both"])
def test_unswitched_stage_fails_agreement(name, where):
    fast = unswitched(SWITCHED, name) if where in ("fast", "both") else SWITCHED
    static = unswitched(SWITCHED, name) if where in ("static", "both") else SWITCHED
    assert measure.agreement(fast, static, VDD) == measure.AGREEMENT_FAILED


# ----------------------------------------------------------------------
# Agreement
# ----------------------------------------------------------------------

def test_agreement_by_hand():
    fast = levels(2.4, 2.8, 1.9, 1.5)           # dead band 0.50 V
    static = levels(2.0, 2.2, 1.9, 1.7)         # dead band 0.10 V
    assert measure.agreement(fast, static, VDD) == pytest.approx(0.08)
    assert measure.agreement(static, fast, VDD) == pytest.approx(0.08)


# ----------------------------------------------------------------------
# Quasi-static rule
# ----------------------------------------------------------------------

def moving(name, moves):
    """levels_of for settled(), in which one level moves by moves[n]
    from ramp n to ramp n + 1, and the list of ramps it measured."""
    calls = []

    def levels_of(ramp):
        calls.append(ramp)
        shift = sum(moves[:bench.RAMPS.index(ramp)])
        return {**SWITCHED, name: measure.Level(SWITCHED[name].volts + shift, "rise", True)}

    return levels_of, calls


BELOW = measure.SETTLE_LIMIT_V - 0.001
ABOVE = measure.SETTLE_LIMIT_V + 0.001


def test_small_move_settles_at_the_longer_ramp():
    levels_of, calls = moving("slave_low", [BELOW])
    ramp, found = measure.settled(bench.RAMPS, levels_of)
    assert ramp == bench.RAMPS[1]
    assert found["slave_low"].volts == pytest.approx(SWITCHED["slave_low"].volts + BELOW)
    assert calls == list(bench.RAMPS)


def test_large_move_goes_on_to_the_next_ramp():
    levels_of, calls = moving("slave_low", [ABOVE, BELOW])
    ramp, _ = measure.settled(bench.RAMPS, levels_of)
    assert ramp == bench.RAMPS[2]
    assert calls == list(bench.RAMPS)


def test_levels_that_never_settle_fail():
    levels_of, _ = moving("master_high", [ABOVE] * (len(bench.RAMPS) - 1))
    with pytest.raises(measure.LevelError, match="master_high moved"):
        measure.settled(bench.RAMPS, levels_of)


def test_levels_settled_only_at_the_longest_ramp_pass():
    levels_of, _ = moving("master_high", [ABOVE, ABOVE, BELOW])
    ramp, _ = measure.settled(bench.RAMPS, levels_of)
    assert ramp == bench.RAMPS[-1]


def test_second_crossing_past_the_settled_ramp_fails():
    levels_of, _ = moving("slave_low", [BELOW])

    def crossing_twice(ramp):
        if ramp == bench.RAMPS[2]:
            raise measure.LevelError("v(x1.m) crosses mid-supply 2 times")
        return levels_of(ramp)

    with pytest.raises(measure.LevelError, match="2 times"):
        measure.settled(bench.RAMPS, crossing_twice)


@pytest.mark.parametrize("ramp", bench.RAMPS)
def test_stage_that_stays_put_on_any_ramp_fails(ramp):
    levels_of, _ = moving("slave_low", [BELOW])

    def stuck(measured):
        found = levels_of(measured)
        return unswitched(found, "master_low") if measured == ramp else found

    with pytest.raises(measure.LevelError, match=f"master_low never switches on the {ramp * 1e6:g} us ramp"):
        measure.settled(bench.RAMPS, stuck)


def test_failed_levels_rank_worst_and_fail_agreement():
    failed = measure.failed_levels(VDD)
    assert measure.dead_band(failed) == pytest.approx((measure.MASTER_FAILED - measure.SLAVE_FAILED) * VDD)
    assert measure.agreement(SWITCHED, failed, VDD) == measure.AGREEMENT_FAILED
    assert measure.agreement(failed, SWITCHED, VDD) == measure.AGREEMENT_FAILED


def test_one_ramp_is_not_enough():
    levels_of, _ = moving("slave_low", [])
    with pytest.raises(measure.MeasureError, match="at least two ramps"):
        measure.settled(bench.RAMPS[:1], levels_of)


# ----------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------

def chain_table(patterns):
    """A chain in which slice k shows patterns[k - 1], taking bit n at
    falling edge n + k - 1 and holding it one period."""
    times = [step * 1e-9 for step in range(int(bench.CHAIN_STOP / 1e-9) + 1)]
    table = {"time": times}
    for slice_number, bits in enumerate(patterns, start=1):
        wave = []
        for time in times:
            bit = math.floor(time / bench.PERIOD) - slice_number + 1
            wave.append(VDD * bits[bit - 1] if 1 <= bit <= len(bits) else 0.0)
        table[f"v(q{slice_number})"] = wave
    return table


@pytest.mark.parametrize("edge", [bench.FAST_EDGE, bench.SLOW_EDGE])
def test_perfect_chain_has_no_errors(edge):
    table = chain_table([bench.BITS] * bench.SLICES)
    errors, checked = measure.shift_errors(table, VDD, bench.BITS, bench.PERIOD, edge, bench.SLICES)
    assert (errors, checked) == (0, len(bench.BITS) * bench.SLICES)


# Outputs that stop short of the rails are read against mid-supply: at
# 0.4 of the swing every 1 is lost, at 0.6 none is.
@pytest.mark.parametrize("swing, lost", [(0.4, True), (0.6, False)])
def test_bits_are_read_against_mid_supply(swing, lost):
    table = chain_table([bench.BITS] * bench.SLICES)
    for name in ("v(q1)", "v(q2)", "v(q3)"):
        table[name] = [value * swing for value in table[name]]
    errors, checked = measure.shift_errors(table, VDD, bench.BITS, bench.PERIOD, bench.FAST_EDGE, bench.SLICES)
    ones = sum(1 for edge in range(2, len(bench.BITS) + bench.SLICES + 1) for number in range(1, bench.SLICES + 1)
               if 1 <= edge - number <= len(bench.BITS) and bench.BITS[edge - number - 1])
    assert checked == len(bench.BITS) * bench.SLICES
    assert errors == (ones if lost else 0)


def test_one_wrong_bit_in_slice_2_is_one_error():
    wrong = list(bench.BITS)
    wrong[4] = 1 - wrong[4]
    table = chain_table([bench.BITS, wrong, bench.BITS])
    errors, _ = measure.shift_errors(table, VDD, bench.BITS, bench.PERIOD, bench.FAST_EDGE, bench.SLICES)
    assert errors == 1


# ----------------------------------------------------------------------
# Retention
# ----------------------------------------------------------------------

LIMIT    = bench.STATIC_LIMIT * bench.SLICES
CHECKS   = [600e-9, 800e-9]
HOLD_END = 900e-9
EXPECTED = {"v(x1.ma)": False, "v(q1)": True}
RAIL     = (1 - measure.FULL_LEVEL) * VDD


def hold_table(current):
    times = [step * bench.HOLD_STEP for step in range(round(HOLD_END / bench.HOLD_STEP) + 1)]
    return {"time": times, "i(vpwr)": [-current] * len(times),
            "v(x1.ma)": [0.0] * len(times), "v(q1)": [VDD] * len(times)}


def index_at(table, time):
    return min(range(len(table["time"])), key=lambda index: abs(table["time"][index] - time))


def hold(table):
    return measure.held(table, VDD, EXPECTED, CHECKS, bench.QUIET, current_limit=LIMIT)


def test_quiet_slice_holds():
    result = hold(hold_table(0.99 * LIMIT))
    assert (result.held, result.reason) == (True, "")
    assert result.current_a == pytest.approx(0.99 * LIMIT)


def test_node_on_the_wrong_side_is_not_held():
    table = hold_table(0.0)
    flip = index_at(table, 700e-9)
    table["v(x1.ma)"][flip:] = [VDD] * (len(table["time"]) - flip)
    result = hold(table)
    assert not result.held
    assert "v(x1.ma) is 5.00 V at 800.0 ns" in result.reason


def test_output_dip_past_the_rail_share_is_not_held():
    table = hold_table(0.0)
    table["v(q1)"][index_at(table, 450e-9)] = RAIL - 0.01
    result = hold(table)
    assert not result.held
    assert "v(q1) leaves its rail" in result.reason


def test_output_dip_within_the_rail_share_holds():
    table = hold_table(0.0)
    table["v(q1)"][index_at(table, 450e-9)] = RAIL + 0.01
    assert hold(table).held


def test_static_current_past_the_limit_is_not_held():
    result = hold(hold_table(1.01 * LIMIT))
    assert not result.held
    assert "static supply current" in result.reason


# ----------------------------------------------------------------------
# Run log
# ----------------------------------------------------------------------

@pytest.mark.parametrize("log, line", [("measure_gmin_log.txt", "Note: Starting dynamic gmin stepping"),
                                       ("measure_source_log.txt", "Note: Starting source stepping")])
def test_fallback_is_found(log, line):
    assert harness.fallback((CASES / log).read_text()) == line


def test_clean_log_has_no_fallback():
    assert harness.fallback((CASES / "measure_clean_log.txt").read_text()) is None


# ----------------------------------------------------------------------
# Time average
# ----------------------------------------------------------------------

TRAPEZOID = ([0.0, 1e-9, 2e-9, 3e-9], [0.0, 2.0, 2.0, 0.0])


@pytest.mark.parametrize("window, average", [((0.0, 3e-9), 4 / 3), ((0.5e-9, 2.5e-9), 1.75)])
def test_mean_of_a_trapezoid(window, average):
    assert measure.mean(*TRAPEZOID, *window) == pytest.approx(average)


@pytest.mark.parametrize("window", [(1e-9, 1e-9), (2e-9, 1e-9)])
def test_empty_window_fails(window):
    with pytest.raises(measure.MeasureError, match="empty averaging window"):
        measure.mean(*TRAPEZOID, *window)


def test_unswitched_stage_ranks_below_the_worst_switched_set():
    vdd = 5.0
    worst = {"master_high": measure.Level(0.0, "rise", True), "master_low": measure.Level(0.0, "rise", True),
             "slave_high": measure.Level(vdd, "fall", True), "slave_low": measure.Level(vdd, "fall", True)}
    for name, failed in (("master_high", measure.MASTER_FAILED), ("slave_low", measure.SLAVE_FAILED)):
        levels = {key: measure.Level(0.0 if key.startswith("slave") else vdd, "rise", True) for key in worst}
        levels[name] = measure.Level(failed * vdd, "flat", False)
        assert measure.dead_band(levels) < measure.dead_band(worst)
