# ======================================================================
# test_readings.py  reading study results and binding misses
# ======================================================================

import pytest

from sweepflop import readings

GOOD = """shift_errors = 0
shift_errors_25ns = 14
held = 1
agreement_frac = 0.0256
static_ramp_us = 25.0000
"""


def post(tmp_path, text):
    path = tmp_path / "post.log"
    path.write_text(text)
    return readings.read_post(path)


def test_post_figures_read_with_their_kind(tmp_path):
    result = post(tmp_path, GOOD)
    assert result.figures["shift_errors_25ns"] == 14 and isinstance(result.figures["held"], int)
    assert result.figures["static_ramp_us"] == 25.0 and isinstance(result.figures["static_ramp_us"], float)
    assert result.failures == [] and result.notes == []


def test_post_messages_are_kept(tmp_path):
    result = post(tmp_path, GOOD + "slice_i: measurement failed, v(q1) crosses mid-supply 3 times\n"
                                   "slice_i: not held, hold_0low: v(x1.ma) is 3.30 V at 5600.0 ns\n")
    assert result.failures == ["v(q1) crosses mid-supply 3 times"]
    assert result.notes == ["hold_0low: v(x1.ma) is 3.30 V at 5600.0 ns"]


def test_post_unread_line_is_a_failure(tmp_path):
    result = post(tmp_path, GOOD + "agreement_frac = about 0.1\n")
    assert result.failures and "unread line" in result.failures[0]


def test_missing_post_is_a_failure(tmp_path):
    assert readings.read_post(tmp_path / "post.log").failures == ["the run left no measurement"]


@pytest.mark.parametrize("figure,value,met", [
    ("shift_errors",   0,      True),
    ("shift_errors",   1,      False),
    ("held",           1,      True),
    ("held",           0,      False),
    ("agreement_frac", 0.16,   True),
    ("agreement_frac", 0.1601, False),
])
def test_binding_limit_and_one_step_past(figure, value, met):
    result = readings.Result({figure: value}, [], [])
    assert readings.meets(result, figure, readings.BINDING["i"]) is met


def test_unmeasured_binding_figure_is_a_miss():
    result = readings.Result({"shift_errors": 0, "held": 1}, ["levels did not settle"], [])
    misses = readings.binding_misses({"tt_025C_5v00": result}, readings.BINDING["i"])
    assert misses == [("agreement_frac", "tt_025C_5v00")]


def test_binding_limits_come_from_the_locked_rows():
    assert readings.CORNERS == ("tt_025C_5v00", "ss_100C_4v50", "tt_025C_3v30", "ss_100C_3v00")
    for circuit in ("r", "i", "ii"):
        assert readings.BINDING[circuit] == {
            "shift_errors": ("max", 0), "held": ("min", 1), "agreement_frac": ("max", 0.16)}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        readings.specification(tmp_path / "nokit.limits.toml")


def test_sized_copy_changes_one_default(tmp_path):
    copy = readings.sized("flop_i", "wkeep", 1.68, tmp_path)
    text = (tmp_path / f"{copy.name}.cdl").read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    assert "wkeep=1.68" in header and "wpass=0.84" in header


def test_sized_copy_of_a_missing_parameter_fails(tmp_path):
    with pytest.raises(SystemExit):
        readings.sized("flop_i", "wclk", 0.84, tmp_path)


def test_sweep_table_title_is_underlined_to_its_length():
    reading = next(reading for reading in readings.READINGS if reading.name == "i_a")
    rows = [("wkeep", 0.42, readings.Result({"shift_errors": 0, "shift_errors_25ns": 6, "held": 1}, [], []))]
    title, underline = readings.sweep_rst(reading, rows).splitlines()[:2]
    assert title == f"Width sweep of reading i_a at {readings.SWEEP_CORNER}"
    assert underline == "^" * len(title)


def study_copy_header(name, folder):
    """The .subckt line of a reading's copy at the study's sizing."""
    reading = next(reading for reading in readings.READINGS if reading.name == name)
    copy = readings.at_study_sizing(reading, folder)
    assert copy.name == name
    return next(line for line in (readings.ROOT / "cells" / f"{copy.schematic}.cdl").read_text().splitlines()
                if line.startswith(".subckt"))


@pytest.mark.parametrize("name, extra, absent", [
    ("ii_two", readings.STUDY_CLOCK, " wdown="),
    ("i_a",    readings.STUDY_DOWN,  " wclk="),
    ("ii_one", {**readings.STUDY_CLOCK, **readings.STUDY_SLAVE}, " wdown="),
])
def test_study_copy_holds_the_study_sizing_whatever_the_schematic_defaults(tmp_path, name, extra, absent):
    header = study_copy_header(name, tmp_path)
    for parameter, value in {**readings.STUDY_SIZING, **extra}.items():
        assert f" {parameter}={value:g}" in header
    assert absent not in header


def test_study_sizing_of_a_reading_without_a_pull_down_has_none():
    assert "wdown" not in readings.study_sizing("readings/flop_i_b")


def test_study_sizing_of_a_reading_without_a_slave_keeper_width_has_none():
    assert "wkeep_slave" not in readings.study_sizing("readings/flop_ii_two")


def test_level_failure_is_kept_apart_from_a_void_run(tmp_path):
    result = post(tmp_path, GOOD + "slice_i: level failed, quasi-static levels: the levels have not settled\n")
    assert result.failures == []
    assert result.level_failures == ["quasi-static levels: the levels have not settled"]
