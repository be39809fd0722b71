# ======================================================================
# test_limit_chain.py  the chain at a Liberty's limits
# ======================================================================

import math
from pathlib import Path

import pytest

from sweepflop import bench, limit_chain

ROOT  = Path(__file__).resolve().parent.parent
CASE  = ROOT / "tests" / "cases" / "limit_flop.lib"
CELL  = "test_flop"
VDD   = 5.0
LOG   = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "limit_flop.lib"
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Liberty limits
# ----------------------------------------------------------------------

def test_limits_are_read_from_the_cell():
    limits = limit_chain.read_limits(CASE, CELL)
    assert limits.ramp == pytest.approx(3.0e-9 / 0.6)
    assert limits.least == pytest.approx(0.005e-12)
    assert limits.greatest == pytest.approx(0.12e-12)


def test_ramp_follows_the_library_thresholds(tmp_path):
    path = edited(tmp_path, "slew_lower_threshold_pct_rise : 20;\n    slew_lower_threshold_pct_fall : 20;\n"
                  "    slew_upper_threshold_pct_rise : 80;\n    slew_upper_threshold_pct_fall : 80;",
                  "slew_lower_threshold_pct_rise : 10;\n    slew_lower_threshold_pct_fall : 10;\n"
                  "    slew_upper_threshold_pct_rise : 90;\n    slew_upper_threshold_pct_fall : 90;")
    assert limit_chain.read_limits(path, CELL).ramp == pytest.approx(3.0e-9 / 0.8)


def test_units_scale_the_limits(tmp_path):
    path = edited(tmp_path, 'time_unit : "1ns";\n    voltage_unit : "1V";\n    capacitive_load_unit (1.0, "pf");',
                  'time_unit : "1ps";\n    voltage_unit : "1V";\n    capacitive_load_unit (1.0, "ff");')
    limits = limit_chain.read_limits(path, CELL)
    assert limits.ramp == pytest.approx(3.0e-12 / 0.6)
    assert limits.greatest == pytest.approx(0.12e-15)


@pytest.mark.parametrize("old, new", [
    ("            max_transition : 3.0;\n", ""),
    ("            max_capacitance : 0.12;\n", ""),
    ("max_transition : 3.0;", "max_transition : fast;"),
    ("max_transition : 3.0;", "max_transition : 0;"),
    ("max_capacitance : 0.12;", "max_capacitance : -0.12;"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 70;"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 85;"),
    ("    slew_upper_threshold_pct_rise : 80;\n", ""),
], ids=["no max_transition", "no max_capacitance", "garbled max_transition", "zero max_transition",
        "negative max_capacitance", "unequal thresholds", "thresholds out of order", "no upper threshold"])
def test_missing_or_garbled_limit_fails(tmp_path, old, new):
    with pytest.raises(limit_chain.LimitError):
        limit_chain.read_limits(edited(tmp_path, old, new), CELL)


# The least load lies just below max_capacitance, then at it.
@pytest.mark.parametrize("capacitance, passes", [("0.0051", True), ("0.005", False)])
def test_least_load_must_lie_below_max_capacitance(tmp_path, capacitance, passes):
    path = edited(tmp_path, "max_capacitance : 0.12;", f"max_capacitance : {capacitance};")
    if passes:
        assert limit_chain.read_limits(path, CELL).greatest == pytest.approx(float(capacitance) * 1e-12)
    else:
        with pytest.raises(limit_chain.LimitError):
            limit_chain.read_limits(path, CELL)


def test_least_load_is_the_first_of_an_increasing_axis(tmp_path):
    path = edited(tmp_path, 'cell_rise ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");',
                  'cell_rise ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.15, 0.1, 0.005");')
    with pytest.raises(limit_chain.LimitError, match="does not increase"):
        limit_chain.read_limits(path, CELL)


def test_unequal_load_axes_fail(tmp_path):
    path = edited(tmp_path, 'cell_fall ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.005, 0.1, 0.15");',
                  'cell_fall ("delay_2x3") { index_1 ("0.2, 1.0"); index_2 ("0.006, 0.1, 0.15");')
    with pytest.raises(limit_chain.LimitError, match="different load axes"):
        limit_chain.read_limits(path, CELL)


def test_missing_file_cell_or_text_fails(tmp_path):
    with pytest.raises(limit_chain.LimitError):
        limit_chain.read_limits(tmp_path / "none.lib", CELL)
    with pytest.raises(limit_chain.LimitError):
        limit_chain.read_limits(CASE, "nokit_flop")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (x) { cell (")
    with pytest.raises(limit_chain.LimitError):
        limit_chain.read_limits(garbled, CELL)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

LIMITS = limit_chain.Limits(ramp=20e-9, least=0.005e-12, greatest=0.15e-12)


def test_deck_runs_the_least_load_then_max_capacitance():
    text = limit_chain.deck("sweep5v_flop_i", "tt_025C_5v00", LIMITS)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith("C")] == [
        f"C{number}          q{number}          0      5e-15" for number in (1, 2, 3)]
    alters = [line for line in lines if line.startswith("alter c")]
    assert alters == [f"alter c{number} = {load}" for load in ("5e-15", "1.5e-13") for number in (1, 2, 3)]
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["least_load.txt", "greatest_load.txt"]
    assert lines.index(alters[3]) > lines.index(next(line for line in lines if "least_load.txt" in line))


def test_deck_clock_has_the_limit_ramp():
    text = limit_chain.deck("sweep5v_flop_i", "tt_025C_5v00", LIMITS)
    assert bench._alter("vclock", bench.chain_clock(20e-9)) in text.splitlines()
    assert text.count("X") >= 3 and "sweep5v_flop_i" in text


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

def write_chain(path, wrong=()):
    """A chain table in which each slice holds its bit, but for the (slice, period) pairs in wrong."""
    times = [step * 1e-9 for step in range(int(bench.CHAIN_STOP / 1e-9) + 1)]
    columns = {"time": times, "v(vpwr)": [VDD] * len(times), "v(clk_n)": [0.0] * len(times)}
    for number in range(1, bench.SLICES + 1):
        values = []
        for time in times:
            period = math.floor(time / bench.PERIOD)
            bit = period - number + 1
            level = bench.BITS[bit - 1] if 1 <= bit <= len(bench.BITS) else 0
            values.append(VDD * (1 - level if (number, period) in wrong else level))
        columns[f"v(q{number})"] = values
    lines = [" ".join(columns)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def test_figures_count_wrong_bits_at_each_load(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_chain(tmp_path / "least_load.txt", wrong={(2, 5), (3, 9)})
    write_chain(tmp_path / "greatest_load.txt")
    found = limit_chain.figures(tmp_path, LIMITS, 25.0)
    assert found == {"least_load_errors": 2, "greatest_load_errors": 0}


def test_figures_keep_each_load_to_its_own_table(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_chain(tmp_path / "least_load.txt")
    write_chain(tmp_path / "greatest_load.txt", wrong={(1, 4)})
    found = limit_chain.figures(tmp_path, LIMITS, 25.0)
    assert found == {"least_load_errors": 0, "greatest_load_errors": 1}


@pytest.mark.parametrize("case", ["no log", "error in log", "other temperature", "no table", "garbled table"])
def test_unreadable_run_fails(tmp_path, case):
    (tmp_path / "run.log").write_text({"error in log": LOG + "Error: no such vector q9\n",
                                       "other temperature": LOG.replace("25.000000", "100.000000")}.get(case, LOG))
    if case == "no log":
        (tmp_path / "run.log").unlink()
    write_chain(tmp_path / "least_load.txt")
    if case != "no table":
        write_chain(tmp_path / "greatest_load.txt")
    if case == "garbled table":
        (tmp_path / "greatest_load.txt").write_text("time v(q1)\n1 2 3\nx\n")
    with pytest.raises(limit_chain.LimitError):
        limit_chain.figures(tmp_path, LIMITS, 25.0)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def corner_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_5v00")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")


def fake_simulation(wrong=(), status=0):
    def simulate(deck, folder):
        assert Path(deck).read_text().startswith("limit chain of test_flop at tt_025C_5v00")
        (Path(folder) / "run.log").write_text(LOG)
        write_chain(Path(folder) / "least_load.txt", wrong)
        write_chain(Path(folder) / "greatest_load.txt")
        return status
    return simulate


def test_command_prints_both_figures(tmp_path, monkeypatch, capsys):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation(wrong={(2, 6)}))
    assert limit_chain.main(["--cell", CELL, "--lib", str(CASE)]) == 0
    assert capsys.readouterr().out.splitlines() == ["least_load_errors = 1", "greatest_load_errors = 0"]


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation(status=1))
    assert limit_chain.main(["--cell", CELL, "--lib", str(CASE)]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_the_corner_liberty(tmp_path, monkeypatch):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation())
    assert limit_chain.main(["--cell", CELL, "--lib", str(tmp_path / "nokit_{corner}.lib")]) == 1


def test_command_names_the_corner_liberty(tmp_path, monkeypatch):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation())
    copy = tmp_path / "lib_tt_025C_5v00.lib"
    copy.write_text(CASE.read_text())
    assert limit_chain.main(["--cell", CELL, "--lib", str(tmp_path / "lib_{corner}.lib")]) == 0
