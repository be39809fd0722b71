# ======================================================================
# test_bench.py  slice bench decks, waveforms and figure groups
# ======================================================================

from pathlib import Path

import pytest

from sweepflop import bench, measure

ROOT = Path(__file__).resolve().parent.parent


def clock_at(points, time):
    """A PWL source's value, which holds its last point."""
    if time >= points[-1][0]:
        return points[-1][1]
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return measure.value_at(times, values, time)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("letter", sorted(bench.CIRCUITS))
def test_committed_deck_is_current(letter):
    deck = (ROOT / "benches" / f"slice_{letter}.sp").read_text()
    assert deck == bench.deck(bench.CIRCUITS[letter])


def test_deck_instantiates_three_slices_of_its_cell():
    deck = bench.deck(bench.CIRCUITS["i"])
    rows = [line.split() for line in deck.splitlines() if line.startswith("X")]
    assert [row[-1] for row in rows] == ["sweep5v_flop_i"] * 3
    assert [row[1] for row in rows] == ["d", "q1", "q2"]


def test_deck_feeds_every_source_from_vdd():
    deck = bench.deck(bench.CIRCUITS["r"])
    assert "VPWR        vpwr        0  {vdd}" in deck
    assert deck.count("0 {vdd}") == 2


def test_deck_runs_skip_the_operating_point():
    tran = [line for line in bench.deck(bench.CIRCUITS["r"]).splitlines() if line.startswith("tran")]
    assert len(tran) == 2 + 1 + len(bench.RAMPS) + len(bench.HOLD_CASES)
    assert all(line.endswith(" uic") for line in tran)


# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

def test_chain_falling_edges_centre_on_whole_periods():
    clock = bench.chain_clock(bench.SLOW_EDGE)
    for number in (1, 5, 18):
        assert clock_at(clock, number * bench.PERIOD) == pytest.approx(0.5)
        assert clock_at(clock, number * bench.PERIOD + bench.SLOW_EDGE / 2) == pytest.approx(0.0)
    assert clock_at(clock, 1.5 * bench.PERIOD) == pytest.approx(0.5)


def test_chain_data_holds_each_bit_over_its_capturing_edge():
    data = bench.chain_data()
    for number, bit in enumerate(bench.BITS, start=1):
        assert clock_at(data, number * bench.PERIOD) == bit


def test_level_windows_start_at_each_data_change():
    clock, data, windows, stop = bench.level_timing(bench.SLOW_EDGE, bench.LEVEL_HOLD)
    (rise_start, rise_stop), (fall_start, fall_stop) = windows.master
    assert clock_at(data, rise_start + 2e-9) == 1.0
    assert clock_at(data, fall_start + 2e-9) == 0.0
    assert rise_stop == fall_start and fall_stop == stop
    assert clock_at(clock, rise_start) == 0.0 and clock_at(clock, fall_start) == 0.0


def test_slave_window_runs_on_to_the_next_rising_ramp():
    clock, _, windows, _ = bench.level_timing(bench.SLOW_EDGE, bench.LEVEL_HOLD)
    (_, master_stop), _ = windows.master
    (_, slave_stop), (slave_start, _) = windows.slave
    assert slave_stop == slave_start == master_stop + bench.LEVEL_HOLD / 2
    assert clock_at(clock, slave_stop) == 0.0
    assert clock_at(clock, slave_stop + 1e-9) > 0.0


def test_slow_slave_that_crosses_after_d_falls_reads_flat():
    """A slave crossing 5 ns after D falls, with CLK_N still low, belongs to D rising."""
    clock, _, windows, stop = bench.level_timing(bench.SLOW_EDGE, bench.LEVEL_HOLD)
    (master_rise, _), (data_fall, _) = windows.master
    crossing = data_fall + 5e-9
    times = sorted({point[0] for point in clock} | {crossing - 1e-12, crossing + 1e-12, stop})
    table = {
        "time":     times,
        "v(clk_n)": [5.0 * clock_at(clock, time) for time in times],
        "v(x1.m)":  [5.0 if time < master_rise + 30e-9 or time > data_fall + 30e-9 else 0.0 for time in times],
        "v(q1)":    [5.0 if crossing < time < data_fall + 75e-9 else 0.0 for time in times],
    }
    levels = measure.stage_levels(table, 5.0, windows)
    assert levels["slave_high"].switched and levels["slave_high"].edge == "flat"
    assert levels["slave_high"].volts == pytest.approx(0.0)
    assert levels["slave_low"].edge == "fall"


def test_level_run_at_25ns_edges_has_a_100ns_period():
    clock, _, _, _ = bench.level_timing(bench.SLOW_EDGE, bench.LEVEL_HOLD)
    falls = [time for (time, value), (_, later) in zip(clock, clock[1:]) if value == 1.0 and later == 0.0]
    assert [round((later - earlier) * 1e9, 6) for earlier, later in zip(falls, falls[1:])] == [100.0, 100.0]


@pytest.mark.parametrize("stored,parked", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_hold_levels_follow_the_stage_that_holds(stored, parked):
    case = bench.HoldCase("case", stored, parked)
    _, data, levels, opposing, kicks, checks, _ = bench.hold_timing(case, bench.CIRCUITS["r"].storage)
    master = 1 - stored if parked else stored
    assert levels["ma"] == bool(master) and levels["m"] == (not master)
    assert levels["q1"] == bool(stored) and levels["sa"] == (not stored)
    assert clock_at(data, checks[0]) == 1 - stored


def test_kicks_carry_ten_femtocoulombs_towards_the_other_rail():
    case = bench.HoldCase("case", 1, 0)
    _, _, levels, opposing, kicks, _, _ = bench.hold_timing(case, bench.CIRCUITS["i"].storage)
    for net, points in kicks.items():
        charge = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
        assert abs(charge) == pytest.approx(bench.KICK_CHARGE, rel=1e-9)
        assert points[-1][0] - points[1][0] == pytest.approx(0.1e-9)
        assert (charge > 0) == levels[net]
        assert (opposing[net][-1][1] > 0) == levels[net]


# ----------------------------------------------------------------------
# Figure groups
# ----------------------------------------------------------------------

def test_missing_run_log_fails(tmp_path):
    found, failed, _ = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert found == {} and "run.log" in failed[0]


def test_gmin_fallback_fails_every_figure(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    found, failed, _ = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert found == {} and "gmin" in failed[0]


def test_missing_tables_fail_each_group(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    found, failed, _ = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert found == {}
    assert len(failed) == 3


def test_measure_command_exits_nonzero_on_a_failed_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    assert bench.main(["measure", "--circuit", "r", "--folder", str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err
