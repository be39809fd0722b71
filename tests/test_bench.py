# ======================================================================
# test_bench.py  slice bench decks, waveforms and figure groups
# ======================================================================

import math
import os
from pathlib import Path

import pytest

from sweepflop import bench, measure, readings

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
    chain, one_slice = bench.deck(bench.CIRCUITS["r"]).split("circbyline .include cells.spice")
    for circuit in (chain, one_slice):
        assert "VPWR        vpwr        0  {vdd}" in circuit
        assert circuit.count("0 {vdd}") == 2


def test_deck_runs_skip_the_operating_point():
    tran = [line for line in bench.deck(bench.CIRCUITS["r"]).splitlines() if line.startswith("tran")]
    assert len(tran) == 2 + 1 + len(bench.RAMPS) + len(bench.HOLD_CASES)
    assert all(line.endswith(" uic") for line in tran)


def control_lines(letter):
    deck = bench.deck(bench.CIRCUITS[letter])
    return deck.split(".control\n", 1)[1].split(".endc", 1)[0].splitlines()


def tables(lines):
    return [line.split()[1] for line in lines if line.startswith("wrdata")]


@pytest.mark.parametrize("letter", sorted(bench.CIRCUITS))
def test_quasi_static_ramps_run_on_one_slice(letter):
    lines = control_lines(letter)
    cut = lines.index("circbyline .end")
    assert tables(lines[cut:]) == [f"levels_{bench.ramp_name(ramp)}.txt" for ramp in bench.RAMPS]
    assert tables(lines[:cut]) == (["chain_2ns.txt", "chain_25ns.txt", "levels_25ns.txt"]
                                   + [f"{case.name}.txt" for case in bench.HOLD_CASES])

    circuit = [line.removeprefix("circbyline ") for line in lines if line.startswith("circbyline ")]
    assert circuit[1:3] == [".include header.spice", ".include cells.spice"]
    assert [line.split() for line in circuit if line.startswith("X")] == [
        ["X1", "d", "clk_n", "q1", "vpwr", "vgnd", bench.CIRCUITS[letter].cell]]
    assert [line.split() for line in circuit if line.startswith("C")] == [["C1", "q1", "0", "1e-13"]]
    assert [line for line in bench.SOURCES if not line.startswith("*")] == circuit[3:3 + 6]


def test_one_slice_sets_the_integrator_again():
    lines = control_lines("r")
    cut = lines.index("circbyline .end")
    first_run = next(number for number, line in enumerate(lines) if line.startswith("tran"))
    ramp_run = next(number for number, line in enumerate(lines) if number > cut and line.startswith("tran"))
    for option in bench.OPTIONS:
        assert option in lines[:first_run] and option in lines[cut:ramp_run]


def test_run_text_puts_models_and_cells_below_the_title():
    deck = bench.deck(bench.CIRCUITS["r"])
    lines = bench.run_text(deck).splitlines()
    assert lines[0] == deck.splitlines()[0]
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert lines[3:] == deck.splitlines()[1:]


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
    assert report.figures["agreement_250us_frac"] == pytest.approx(0.0, abs=1e-3)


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


# ----------------------------------------------------------------------
# Agreement with the 250 us ramp alone
# ----------------------------------------------------------------------

# The 25 ns run flips the master at 0.6 and the slave at 0.4 of VPWR, a
# dead band of 0.2 VPWR, and the 250 us ramp moves its slave by shift.
@pytest.mark.parametrize("shift,within", [(0.159, True), (0.161, False), (-0.159, True), (-0.161, False)])
def test_agreement_of_the_one_ramp_against_the_limit(tmp_path, shift, within):
    write_run(tmp_path, bench.CIRCUITS["i"], {"levels_250us": {"slave": 0.4 + shift}})
    found = bench.figures(tmp_path, bench.CIRCUITS["i"]).figures
    assert found["deadband_250us_v"] == pytest.approx((0.2 - shift) * VDD, abs=2e-3)
    assert found["agreement_250us_frac"] == pytest.approx(abs(shift), abs=4e-4)
    assert (found["agreement_250us_frac"] <= 0.16) == within


def test_one_ramp_is_read_where_the_levels_never_settle(tmp_path):
    levels = {name: {"master": 0.6 + 0.03 * number} for number, name in
              enumerate(["levels_2p5us", "levels_25us", "levels_250us", "levels_2500us"])}
    write_run(tmp_path, bench.CIRCUITS["i"], levels)
    found = bench.figures(tmp_path, bench.CIRCUITS["i"]).figures
    assert found["agreement_frac"] == measure.AGREEMENT_FAILED
    assert found["agreement_250us_frac"] == pytest.approx(0.06, abs=4e-4)


def test_slave_stuck_on_the_one_ramp_takes_the_failing_value(tmp_path):
    write_run(tmp_path, bench.CIRCUITS["i"], {"levels_250us": {"stuck": True}})
    found = bench.figures(tmp_path, bench.CIRCUITS["i"]).figures
    assert found["agreement_250us_frac"] == measure.AGREEMENT_FAILED
    assert found["deadband_250us_v"] == pytest.approx(0.6 * VDD - measure.SLAVE_FAILED * VDD, abs=2e-3)


def test_second_crossing_on_the_one_ramp_is_a_failed_level(tmp_path):
    write_run(tmp_path, bench.CIRCUITS["i"], {"levels_250us": {"extra": [(0, 0.9), (0, 0.95)]}})
    report = bench.figures(tmp_path, bench.CIRCUITS["i"])
    assert report.void == []
    assert any(text.startswith("levels on the 250 us ramp") and "crosses mid-supply 3 times" in text
               for text in report.levels)
    assert report.figures["agreement_250us_frac"] == measure.AGREEMENT_FAILED
    assert report.figures["deadband_250us_v"] == (measure.MASTER_FAILED - measure.SLAVE_FAILED) * VDD


def test_unreadable_level_table_voids_the_run(tmp_path, capsys):
    write_run(tmp_path, bench.CIRCUITS["i"])
    (tmp_path / "levels_250us.txt").write_text("time v(vpwr)\n0 5\n1e-9 nan-ish\n")
    report = bench.figures(tmp_path, bench.CIRCUITS["i"])
    assert len(report.void) == 1 and "levels_250us.txt" in report.void[0]
    assert "agreement_frac" not in report.figures and report.figures["held"] == 1
    assert "agreement_250us_frac" not in report.figures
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


# ----------------------------------------------------------------------
# Running under signoff
# ----------------------------------------------------------------------

ANALYSES = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


@pytest.mark.parametrize("line,cause", [
    ("Note: Starting dynamic gmin stepping", "fell back"),
    ("Error: no such vector v(q4)", "no such vector"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-07", "Timestep too small"),
    ("simulation(s) aborted", "aborted"),
    ("Warning from checkvalid: vpwr is 1e+30", "checkvalid"),
    ("Warning : IC on non-existent node x1.mz", "non-existent node"),
])
def test_simulation_fault_voids_the_run(line, cause):
    faults = bench.simulation_faults(ANALYSES + line + "\n" + ANALYSES, 25.0)
    assert len(faults) == 1 and cause in faults[0]


def test_clean_log_has_no_fault():
    assert bench.simulation_faults(ANALYSES * 11 + "No. of Data Rows : 6914\n", 25.0) == []


def test_analysis_at_another_temperature_fails():
    [fault] = bench.simulation_faults(ANALYSES + ANALYSES.replace("25.000000", "27.000000", 1), 25.0)
    assert "not 25 C" in fault


def test_log_without_an_analysis_fails_a_run():
    assert bench.simulation_faults("Circuit: slice_r\n", 25.0) == ["ngspice ran no analysis"]
    assert bench.simulation_faults("Circuit: slice_r\n") == []


def fake_simulation(folder, circuit, status=0, log=ANALYSES):
    """A stand-in for simulate that leaves a synthetic run in the folder."""
    def simulate(deck, where):
        assert Path(where) == folder
        write_run(folder, circuit)
        (folder / "run.log").write_text(log)
        return status
    return simulate


def test_run_prints_the_figures_and_keeps_them_in_post_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(bench, "simulate", fake_simulation(tmp_path, bench.CIRCUITS["i"]))
    assert bench.main(["run", "--circuit", "i", "--deck", "benches/slice_i.sp", "--folder", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert (tmp_path / "post.log").read_text().splitlines() == printed
    result = readings.read_post(tmp_path / "post.log")
    assert result.failures == [] and result.figures["held"] == 1 and result.figures["shift_errors"] == 0


def test_run_with_ngspice_failing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(bench, "simulate", fake_simulation(tmp_path, bench.CIRCUITS["r"], status=1))
    assert bench.main(["run", "--circuit", "r", "--deck", "benches/slice_r.sp", "--folder", str(tmp_path)]) == 1
    assert readings.read_post(tmp_path / "post.log").failures == ["ngspice exited 1"]


def test_run_at_another_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    monkeypatch.setattr(bench, "simulate", fake_simulation(tmp_path, bench.CIRCUITS["r"]))
    assert bench.main(["run", "--circuit", "r", "--deck", "benches/slice_r.sp", "--folder", str(tmp_path)]) == 1
    [failure] = readings.read_post(tmp_path / "post.log").failures
    assert "not 100 C" in failure


def test_run_without_the_corner_temperature_is_refused(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(SystemExit):
        bench.main(["run", "--circuit", "r", "--deck", "benches/slice_r.sp", "--folder", str(tmp_path)])


def test_simulate_runs_the_deck_with_its_includes_in_the_folder(tmp_path, monkeypatch):
    """A stand-in ngspice that echoes its deck and exits 3."""
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").write_text('#!/bin/sh\n[ "$1 $2" = "-b run.sp" ] && cat run.sp; echo "threads $OMP_NUM_THREADS"; exit 3\n')
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    run = tmp_path / "run"
    run.mkdir()
    assert bench.simulate(ROOT / "benches" / "slice_r.sp", run) == 3
    log = (run / "run.log").read_text()
    assert log.startswith(bench.run_text((ROOT / "benches" / "slice_r.sp").read_text()))
    assert log.endswith("threads 1\n")


# ----------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------

class Refused(RuntimeError):
    pass


def command(measured=None):
    """A command bench whose reading passes the Liberty path on, and whose figures are given."""
    def measure(folder, found, temp):
        if measured is None:
            raise Refused("no figures")
        return dict(measured, temp=temp)
    return bench.CommandBench("python3 -m test", "test bench", "lib_{corner}.lib", "test.sp",
                              lambda lib, cell: lib, lambda cell, corner, lib: f"{cell} {corner} {lib}\n",
                              measure, Refused)


def signoff_environment(monkeypatch, folder, status=0):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_5v00")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.setattr(bench, "simulate", lambda deck, folder: status)


def test_command_bench_writes_its_deck_and_prints_its_figures(tmp_path, monkeypatch, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert bench.command_bench(command({"wrong": 0}), ["--cell", "flop"]) == 0
    assert (tmp_path / "test.sp").read_text() == "flop tt_025C_5v00 lib_tt_025C_5v00.lib\n"
    assert capsys.readouterr().out.splitlines() == ["wrong = 0", "temp = 25.0000"]


@pytest.mark.parametrize("status, measured", [(1, {"wrong": 0}), (0, None)], ids=["ngspice fails", "unreadable"])
def test_command_bench_failure_prints_nothing_and_exits_1(tmp_path, monkeypatch, capsys, status, measured):
    signoff_environment(monkeypatch, tmp_path, status)
    assert bench.command_bench(command(measured), ["--cell", "flop"]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.startswith("test bench of flop at tt_025C_5v00: ")


@pytest.mark.parametrize("missing", ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR"])
def test_command_bench_outside_a_signoff_run_is_refused(tmp_path, monkeypatch, missing):
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(missing)
    with pytest.raises(SystemExit):
        bench.command_bench(command({"wrong": 0}), ["--cell", "flop"])
