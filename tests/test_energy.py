# ======================================================================
# test_energy.py  energy bench decks, waveforms and window
# ======================================================================

import re
import subprocess
from pathlib import Path

import pytest

from sweepflop import bench, energy, harness

ROOT     = Path(__file__).resolve().parent.parent
CASES    = ROOT / "tests" / "cases"
MODELS   = CASES / "harness_models.lib"
SWITCHES = CASES / "energy_switch_flop.sp"
DEAD     = CASES / "energy_dead.sp"
NOMINAL  = harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)

FLAT = 10e-9        # the clock is still this long either side of each window end


# ----------------------------------------------------------------------
# Reading a deck
# ----------------------------------------------------------------------

def deck_lines(letter="r"):
    return energy.deck(bench.CIRCUITS[letter]).splitlines()


def numbers(text):
    return [float(field) for field in text.split()]


def altered(lines, source):
    """The points of every alter of a source's PWL, in deck order."""
    found = []
    for line in lines:
        match = re.fullmatch(rf"alter @{source}\[pwl\] = \[ (.*) \]", line)
        if match:
            values = numbers(match.group(1))
            found.append(list(zip(values[0::2], values[1::2])))
    return found


def level_at(points, time):
    """A PWL source's value, which holds its last point."""
    if time >= points[-1][0]:
        return points[-1][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low if stop == start else low + (high - low) * (time - start) / (stop - start)
    raise AssertionError(f"{time} lies before the first point")


def ramps(points):
    """(start, stop, from, to) of every segment where the level moves."""
    return [(start, stop, low, high) for (start, low), (stop, high) in zip(points, points[1:]) if low != high]


def windows(lines):
    """(figure, start, stop, cycles divided by) of each energy measure."""
    found = []
    for line in lines:
        match = re.fullmatch(r"\s*meas tran (\w+)_charge_start find v\(charge\) at=(\S+)", line)
        if match:
            figure = match.group(1)
            end = next(re.fullmatch(rf"\s*meas tran {figure}_charge_end find v\(charge\) at=(\S+)", other)
                       for other in lines if f"meas tran {figure}_charge_end" in other)
            divide = next(re.fullmatch(rf"\s*let {figure} = {figure}_supply \* \({figure}_charge_end - "
                                       rf"{figure}_charge_start\) \* 1e-12 / (\d+) \* 1e12", other)
                          for other in lines if f"let {figure} =" in other)
            found.append((figure, float(match.group(2)), float(end.group(1)), int(divide.group(1))))
    return found


def tran_stops(lines):
    return [float(line.split()[2]) for line in lines if line.startswith("tran ")]


def window_faults(clock, start, stop, run_stop, divided_by):
    """What is wrong with an energy window over this clock."""
    faults = []
    cycles = (stop - start) / bench.PERIOD
    if abs(cycles - round(cycles)) > 1e-6:
        faults.append(f"{cycles:g} cycles, not a whole number")
    elif round(cycles) % 2:
        faults.append(f"{round(cycles)} cycles, an odd number")
    if abs(divided_by - cycles) > 1e-6:
        faults.append(f"divided by {divided_by}, not {cycles:g}")
    for end in (start, stop):
        for first, last, _, _ in ramps(clock):
            if first < end + FLAT and last > end - FLAT:
                faults.append(f"the clock moves within {FLAT * 1e9:g} ns of {end * 1e9:g} ns")
    if stop > run_stop:
        faults.append(f"the window ends at {stop * 1e9:g} ns, after the run")
    return faults


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("letter", sorted(bench.CIRCUITS))
def test_committed_deck_is_current(letter):
    deck = (ROOT / "benches" / f"energy_{letter}.sp").read_text()
    assert deck == energy.deck(bench.CIRCUITS[letter])


@pytest.mark.parametrize("letter", sorted(bench.CIRCUITS))
def test_deck_holds_one_slice_with_its_load(letter):
    lines = deck_lines(letter)
    slices = [line.split() for line in lines if line.startswith("X")]
    assert slices == [["X1", "d", "clk_n", "q", "vpwr", "vgnd", bench.CIRCUITS[letter].cell]]
    loads = [line.split() for line in lines if line.startswith("C") and not line.startswith("Ccharge")]
    assert len(loads) == 1 and loads[0][1:3] == ["q", "0"]
    assert float(loads[0][3]) == pytest.approx(0.1e-12)


def test_charge_node_integrates_the_current_of_vpwr():
    lines = [line.split() for line in deck_lines()]
    assert ["Fcharge", "charge", "0", "VPWR", "1"] in lines
    assert ["Ccharge", "charge", "0", "1e-12"] in lines


def test_deck_feeds_every_source_from_vdd():
    lines = deck_lines()
    assert "VPWR        vpwr        0  {vdd}" in lines
    assert sum(line.endswith(" 0 {vdd}") for line in lines) == 2


def test_deck_runs_gear_without_an_operating_point():
    lines = deck_lines()
    assert "option method=gear reltol=1e-4 trtol=1" in lines
    tran = [line for line in lines if line.startswith("tran")]
    assert len(tran) == 2 and all(line.endswith(" uic") for line in tran)


def test_each_figure_is_printed_once_and_only_when_the_run_is_whole():
    lines = deck_lines()
    printed = [line.strip() for line in lines if line.strip().startswith("print")]
    assert printed == [f"print {figure}" for figure in energy.FIGURES]
    for figure in energy.FIGURES:
        at = lines.index(f"  print {figure}")
        opened = max(index for index in range(at) if lines[index].startswith("if "))
        assert lines[opened] == "if whole"
        assert all(lines[index] not in ("end", "else") for index in range(opened + 1, at))


# ----------------------------------------------------------------------
# Clock and data
# ----------------------------------------------------------------------

def test_clock_runs_at_10_mhz_with_2_ns_edges():
    (clock,) = altered(deck_lines(), "vclock")
    moves = ramps(clock)
    assert all(stop - start == pytest.approx(2e-9) for start, stop, _, _ in moves)
    falls = [(start + stop) / 2 for start, stop, low, high in moves if high < low]
    rises = [(start + stop) / 2 for start, stop, low, high in moves if high > low]
    assert falls == pytest.approx([number * 100e-9 for number in range(1, len(falls) + 1)])
    assert rises == pytest.approx([time + 50e-9 for time in falls])
    assert clock[0] == (0.0, 1.0)


def test_toggling_data_moves_a_quarter_period_after_every_falling_edge():
    (toggling, _) = altered(deck_lines(), "vdata")
    captured = [level_at(toggling, number * bench.PERIOD) for number in range(1, energy.EDGES + 1)]
    assert captured[0] == 0.0
    assert all(after != before for before, after in zip(captured, captured[1:]))
    starts = [start for start, _, _, _ in ramps(toggling)]
    assert starts == pytest.approx([number * bench.PERIOD + bench.PERIOD / 4 for number in range(1, energy.EDGES + 1)])


def test_constant_data_stays_low():
    (_, constant) = altered(deck_lines(), "vdata")
    assert {level for _, level in constant} == {0.0}


def test_q_moves_that_the_deck_asks_for():
    assert energy.moves(energy.toggling_data()) == (energy.CYCLES // 2, energy.CYCLES // 2, 1)
    assert energy.moves(energy.constant_data()) == (0, 0, 0)
    lines = deck_lines()
    assert "(abs(q_rises - 4) lt 0.5) * (abs(q_falls - 4) lt 0.5) * (q_last eq 1)" in "\n".join(lines)
    assert "(abs(q_rises - 0) lt 0.5) * (abs(q_falls - 0) lt 0.5) * (q_last eq 0)" in "\n".join(lines)


# ----------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------

def test_window_covers_even_whole_cycles_between_flat_clock():
    lines = deck_lines()
    (clock,) = altered(lines, "vclock")
    found = windows(lines)
    assert [figure for figure, _, _, _ in found] == list(energy.FIGURES)
    for stop in tran_stops(lines):
        for _, start, end, divided_by in found:
            assert window_faults(clock, start, end, stop, divided_by) == []
            assert end - start >= 4 * bench.PERIOD and start >= 4 * bench.PERIOD


def test_window_faults_are_found_one_step_past():
    clock = energy.clock()
    start, end, stop = energy.START, energy.END, energy.STOP
    assert window_faults(clock, start, end, stop, 8) == []
    assert window_faults(clock, start, end + bench.PERIOD, stop + bench.PERIOD, 9) == ["9 cycles, an odd number"]
    assert window_faults(clock, start, end + bench.PERIOD / 2, stop + bench.PERIOD, 8)[0].endswith("not a whole number")
    assert window_faults(clock, start, end, stop, 9) == ["divided by 9, not 8"]
    assert window_faults(clock, start, end, end - 1e-12, 8) == ["the window ends at 1275 ns, after the run"]
    shifted = start + bench.PERIOD / 4 - energy.EDGE / 2 - FLAT + 1e-12
    assert window_faults(clock, shifted, shifted + 8 * bench.PERIOD, 2e-6, 8) == \
        [f"the clock moves within 10 ns of {shifted * 1e9:g} ns"]
    assert window_faults(clock, shifted - 2e-12, shifted - 2e-12 + 8 * bench.PERIOD, 2e-6, 8) == []


# ----------------------------------------------------------------------
# Tiny runs on stand-in slices
# ----------------------------------------------------------------------

def simulate(folder, netlist, control=None):
    job = harness.Job("energy", str(netlist), NOMINAL, 0, energy.circuit_text(bench.CIRCUITS["r"]),
                      control or energy.control_text(), energy.FIGURES)
    (folder / "run.sp").write_text(harness.deck(job, models=MODELS))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def test_a_switch_flop_draws_half_of_c_v_squared_per_cycle(tmp_path):
    found = harness.parse(simulate(tmp_path, SWITCHES), energy.FIGURES)
    assert found["cycle_pj"] == pytest.approx(0.1e-12 * 5.0 ** 2 / 2 * 1e12, rel=0.005)
    assert found["clock_pj"] == pytest.approx(0.0, abs=1e-3)


def test_a_dead_slice_prints_no_toggling_figure(tmp_path):
    log = simulate(tmp_path, DEAD)
    assert not re.search(r"(?m)^cycle_pj\s*=", log)
    assert "cycle_pj is not printed" in log
    with pytest.raises(harness.JobError, match="no result for cycle_pj"):
        harness.parse(log, energy.FIGURES)
    assert harness.parse(log, ["clock_pj"])["clock_pj"] == pytest.approx(5.0 ** 2 / 1e6 * bench.PERIOD * 1e12, rel=0.01)


def test_a_run_stopped_short_prints_no_figure(tmp_path):
    short = f"{energy.STOP - 1e-9:.12g}"
    control = re.sub(r"(?m)^(tran \S+) \S+", rf"\1 {short}", energy.control_text())
    assert control.count(f" {short} 0 ") == 2
    log = simulate(tmp_path, SWITCHES, control)
    for figure in energy.FIGURES:
        assert not re.search(rf"(?m)^{figure}\s*=", log)
        assert f"{figure} is not printed" in log
