# ======================================================================
# test_bench.py  slice bench decks, waveforms and figure groups
# ======================================================================

import math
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

VDD = 5.0


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def passing(points, level, start, stop):
    """First time in [start, stop) at which a PWL clock passes level."""
    for (first, low), (second, high) in zip(points, points[1:]):
        if second <= start or first >= stop or low == high:
            continue
        if min(low, high) < level < max(low, high):
            time = first + (second - first) * (level - low) / (high - low)
            if start <= time < stop:
                return time
    raise AssertionError(f"the clock never passes {level} in the window")


def stage_wave(times, flips):
    """0 V, then VPWR after the first flip, toggling at each flip."""
    return [VDD if sum(1 for flip in flips if time >= flip) % 2 else 0.0 for time in times]


def write_levels(folder, name, ramp, hold, master=0.6, slave=0.4, extra=(), stuck=False):
    """A level run whose master and slave flip as the clock passes master and slave x VPWR.

    extra adds flips of the master output, as (window, share of the window);
    stuck leaves the slave at 0 V.
    """
    clock, _, windows, stop = bench.level_timing(ramp, hold)
    master_flips = [passing(clock, master, *window) for window in windows.master]
    slave_flips = [passing(clock, slave, *window) for window in windows.slave]
    for number, share in extra:
        start, end = windows.master[number]
        master_flips.append(start + share * (end - start))
    gap = ramp * 1e-6
    times = sorted({point[0] for point in clock} | {stop}
                   | {flip + offset for flip in master_flips + slave_flips for offset in (-gap, gap)})
    times = [time for time in times if 0 <= time <= stop]
    clock_wave = [clock_at(clock, time) * VDD for time in times]
    write_columns(folder / f"{name}.txt", {
        "time": times, "v(vpwr)": [VDD] * len(times), "v(clk_n)": clock_wave, "v(d)": [0.0] * len(times),
        "v(x1.m)": stage_wave(times, master_flips),
        "v(q1)": [0.0] * len(times) if stuck else stage_wave(times, slave_flips)})


def write_run(folder, circuit, levels=None):
    """Every table of a slice bench run in which the chain shifts and slice 1 holds.

    levels maps a level run's name to the keywords of write_levels for it.
    """
    (folder / "run.log").write_text("No. of Data Rows : 10\n")

    times = [step * 1e-9 for step in range(int(bench.CHAIN_STOP / 1e-9) + 1)]
    chain = {"time": times, "v(vpwr)": [VDD] * len(times), "v(clk_n)": [0.0] * len(times),
             "v(d)": [0.0] * len(times)}
    for number in range(1, bench.SLICES + 1):
        bits = [math.floor(time / bench.PERIOD) - number + 1 for time in times]
        chain[f"v(q{number})"] = [VDD * bench.BITS[bit - 1] if 1 <= bit <= len(bench.BITS) else 0.0
                                  for bit in bits]
    for name in ("chain_2ns", "chain_25ns"):
        write_columns(folder / f"{name}.txt", chain)

    runs = [("levels_25ns", bench.SLOW_EDGE, bench.LEVEL_HOLD)] + [
        (f"levels_{bench.ramp_name(ramp)}", ramp, bench.RAMP_HOLD) for ramp in bench.RAMPS]
    for name, ramp, hold in runs:
        write_levels(folder, name, ramp, hold, **(levels or {}).get(name, {}))

    for case in bench.HOLD_CASES:
        _, _, expected, _, _, _, stop = bench.hold_timing(case, circuit.storage)
        steps = [step * bench.HOLD_STEP for step in range(round(stop / bench.HOLD_STEP) + 1)]
        columns = {"time": steps, "v(vpwr)": [VDD] * len(steps), "v(clk_n)": [0.0] * len(steps),
                   "i(vpwr)": [-1e-9] * len(steps)}
        for net, high in expected.items():
            columns[bench.column_name(net)] = [VDD if high else 0.0] * len(steps)
        write_columns(folder / f"{case.name}.txt", columns)


def test_synthetic_run_meets_every_figure(tmp_path):
    write_run(tmp_path, bench.CIRCUITS["i"])
    report = bench.figures(tmp_path, bench.CIRCUITS["i"])
    assert (report.void, report.levels, report.unheld) == ([], [], [])
    assert report.figures["shift_errors"] == 0 and report.figures["held"] == 1
    assert report.figures["master_high_v"] == pytest.approx(0.6 * VDD, abs=1e-3)
    assert report.figures["slave_low_v"] == pytest.approx(0.4 * VDD, abs=1e-3)
    assert report.figures["static_ramp_us"] == pytest.approx(25)
    assert report.figures["agreement_frac"] == pytest.approx(0.0, abs=1e-3)


LEVEL_FAILURES = {
    "second crossing at 25 ns edges":
        ({"levels_25ns": {"extra": [(0, 0.9), (0, 0.95)]}}, "levels at 25 ns edges", "crosses mid-supply 3 times"),
    "second crossing past the settled ramp":
        ({"levels_2500us": {"extra": [(1, 0.9), (1, 0.95)]}}, "quasi-static levels", "crosses mid-supply 3 times"),
    "slave that stays put on one ramp":
        ({"levels_250us": {"stuck": True}}, "quasi-static levels", "never switches on the 250 us ramp"),
    "levels still moving at 2.5 ms":
        ({name: {"master": 0.6 + 0.03 * number} for number, name in
          enumerate(["levels_2p5us", "levels_25us", "levels_250us", "levels_2500us"])},
         "quasi-static levels", "not settled at a 2500 us ramp"),
}


@pytest.mark.parametrize("case", sorted(LEVEL_FAILURES))
def test_failed_level_keeps_chain_and_retention(tmp_path, capsys, case):
    levels, where, cause = LEVEL_FAILURES[case]
    write_run(tmp_path, bench.CIRCUITS["i"], levels)
    report = bench.figures(tmp_path, bench.CIRCUITS["i"])
    assert report.void == [] and len(report.levels) == 1
    assert report.levels[0].startswith(where) and cause in report.levels[0]
    assert report.figures["shift_errors"] == 0 and report.figures["shift_errors_25ns"] == 0
    assert report.figures["held"] == 1
    assert report.figures["agreement_frac"] == measure.AGREEMENT_FAILED

    assert bench.main(["measure", "--circuit", "i", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr()
    for line in ("shift_errors = 0", "shift_errors_25ns = 0", "held = 1", "agreement_frac = 3.0000"):
        assert line in printed.out.splitlines()
    assert f"slice_i: level failed, {where}" in printed.err


def test_failed_quasi_static_levels_take_their_failing_values(tmp_path):
    write_run(tmp_path, bench.CIRCUITS["i"], {"levels_250us": {"stuck": True}})
    found = bench.figures(tmp_path, bench.CIRCUITS["i"]).figures
    assert found["static_master_high_v"] == measure.MASTER_FAILED * VDD
    assert found["static_slave_low_v"] == measure.SLAVE_FAILED * VDD
    assert found["static_deadband_v"] == (measure.MASTER_FAILED - measure.SLAVE_FAILED) * VDD
    assert "static_ramp_us" not in found
    assert found["master_high_v"] == pytest.approx(0.6 * VDD, abs=1e-3)


def test_unreadable_level_table_voids_the_run(tmp_path, capsys):
    write_run(tmp_path, bench.CIRCUITS["i"])
    (tmp_path / "levels_250us.txt").write_text("time v(vpwr)\n0 5\n1e-9 nan-ish\n")
    report = bench.figures(tmp_path, bench.CIRCUITS["i"])
    assert len(report.void) == 1 and "levels_250us.txt" in report.void[0]
    assert "agreement_frac" not in report.figures and report.figures["held"] == 1
    assert bench.main(["measure", "--circuit", "i", "--folder", str(tmp_path)]) == 1


def test_missing_run_log_fails(tmp_path):
    report = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert report.figures == {} and "run.log" in report.void[0]


def test_gmin_fallback_fails_every_figure(tmp_path):
    (tmp_path / "run.log").write_text("Note: Starting dynamic gmin stepping\n")
    report = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert report.figures == {} and "gmin" in report.void[0]


def test_missing_tables_fail_each_group(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 10\n")
    report = bench.figures(tmp_path, bench.CIRCUITS["r"])
    assert report.figures == {}
    assert len(report.void) == 3


@pytest.mark.parametrize("volts", [0.0, -5.0])
def test_supply_at_or_below_zero_fails(volts):
    with pytest.raises(measure.MeasureError, match="VPWR is"):
        bench.supply({"v(vpwr)": [volts, VDD]}, "table")


def test_measure_command_exits_nonzero_on_a_failed_run(tmp_path, capsys):
    (tmp_path / "run.log").write_text("")
    assert bench.main(["measure", "--circuit", "r", "--folder", str(tmp_path)]) == 1
    assert "measurement failed" in capsys.readouterr().err
