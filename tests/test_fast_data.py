# ======================================================================
# test_fast_data.py  setup and hold met by a fast D
# ======================================================================

from pathlib import Path

import pytest

from sweepflop import bench, fast_data

ROOT     = Path(__file__).resolve().parent.parent
ONE_AXIS = ROOT / "tests" / "cases" / "limit_flop.lib"
TWO_AXES = ROOT / "tests" / "cases" / "fast_data_flop.lib"
CELL     = "test_flop"
LOG      = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"


def edited(tmp_path, case, old, new):
    text = case.read_text()
    assert old in text
    path = tmp_path / case.name
    path.write_text(text.replace(old, new))
    return path


FAST_ONLY = (("", fast_data.FAST),)


def values(constraints):
    return {check.name: check.value for check in constraints.checks}


def fast(slew):
    return (("", slew),)


# ----------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------

def test_one_axis_tables_give_their_last_value_to_any_d():
    constraints = fast_data.read_constraints(ONE_AXIS, CELL, FAST_ONLY)
    assert constraints.clock == pytest.approx(1.0e-9)
    assert constraints.span == pytest.approx(0.6)
    assert values(constraints) == pytest.approx({"setup_rise": 0.93e-9, "setup_fall": 0.88e-9,
                                                 "hold_rise": 0.35e-9, "hold_fall": 0.39e-9})


def test_two_axis_tables_are_read_between_d_slews():
    found = values(fast_data.read_constraints(TWO_AXES, CELL))
    middle = (0.5 ** 0.5 - 0.5) / 0.5
    assert found == pytest.approx({"setup_rise": 0.915e-9, "setup_fall": 0.84e-9,
                                   "hold_rise": 0.38e-9, "hold_fall": 0.51e-9,
                                   "between_setup_rise": (0.93 + middle * 0.08) * 1e-9,
                                   "between_setup_fall": (0.88 + middle * 0.09) * 1e-9,
                                   "between_hold_rise": (0.35 - middle * 0.05) * 1e-9,
                                   "between_hold_fall": (0.39 - middle * 0.60) * 1e-9})


def test_between_lies_midway_between_the_last_two_d_slews():
    slews = [check.data_slew for check in fast_data.read_constraints(TWO_AXES, CELL).checks if check.prefix]
    assert slews == pytest.approx([0.5 ** 0.5 * 1e-9] * 4)


def test_between_needs_a_d_axis():
    with pytest.raises(fast_data.FastDataError, match="no two D slews"):
        fast_data.read_constraints(ONE_AXIS, CELL)


@pytest.mark.parametrize("slew, hold_fall", [(0.1e-9, 0.63e-9), (0.5e-9, 0.39e-9), (1.0e-9, -0.21e-9)])
def test_two_axis_tables_at_their_d_slews(slew, hold_fall):
    assert values(fast_data.read_constraints(TWO_AXES, CELL, fast(slew)))["hold_fall"] == pytest.approx(hold_fall)


# D's slew just inside, then just outside, each end of the index.
@pytest.mark.parametrize("slew, inside", [(0.1e-9, True), (0.0999e-9, False), (1.0e-9, True), (1.0001e-9, False)])
def test_d_slew_must_lie_inside_the_index(slew, inside):
    if inside:
        fast_data.read_constraints(TWO_AXES, CELL, fast(slew))
    else:
        with pytest.raises(fast_data.FastDataError, match="outside the index"):
            fast_data.read_constraints(TWO_AXES, CELL, fast(slew))


def test_time_unit_scales_the_values(tmp_path):
    path = edited(tmp_path, TWO_AXES, 'time_unit : "1ns";', 'time_unit : "1ps";')
    constraints = fast_data.read_constraints(path, CELL, fast(0.3e-12))
    assert constraints.clock == pytest.approx(1.0e-12)
    assert values(constraints)["hold_fall"] == pytest.approx(0.51e-12)


@pytest.mark.parametrize("case, old, new", [
    (TWO_AXES, 'variable_2 : "constrained_pin_transition";', 'variable_2 : "total_output_net_capacitance";'),
    (TWO_AXES, 'variable_1 : "related_pin_transition";\n        variable_2 : "constrained_pin_transition";',
     'variable_1 : "constrained_pin_transition";\n        variable_2 : "related_pin_transition";'),
    (TWO_AXES, 'values ("0.19, 0.11, 0.05", "0.63, 0.39, -0.21")', 'values ("0.19, 0.11, 0.05", "0.63, early, -0.21")'),
    (TWO_AXES, 'values ("0.19, 0.11, 0.05", "0.63, 0.39, -0.21")', 'values ("0.19, 0.11, 0.05")'),
    (ONE_AXIS, 'values ("0.11, 0.39")', 'values ("0.11")'),
    (ONE_AXIS, 'fall_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.11, 0.39"); }', ''),
    (ONE_AXIS, 'fall_constraint ("constraint_2") { index_1 ("0.2, 1.0"); values ("0.11, 0.39"); }',
     'fall_constraint ("constraint_2") { index_1 ("0.2, 1.5"); values ("0.11, 0.39"); }'),
    (ONE_AXIS, 'timing_type : "hold_falling";', 'timing_type : "hold_rising";'),
    (ONE_AXIS, 'slew_upper_threshold_pct_fall : 80;', 'slew_upper_threshold_pct_fall : 90;'),
], ids=["wrong second variable", "variables swapped", "garbled value", "missing row", "short row",
        "no table", "tables end at different slews", "no hold of the clock's edge", "unequal thresholds"])
def test_missing_or_garbled_table_fails(tmp_path, case, old, new):
    with pytest.raises(fast_data.FastDataError):
        fast_data.read_constraints(edited(tmp_path, case, old, new), CELL, FAST_ONLY)


def test_missing_library_fails(tmp_path):
    with pytest.raises(fast_data.FastDataError, match="can't read"):
        fast_data.read_constraints(tmp_path / "none.lib", CELL)


# ----------------------------------------------------------------------
# Trials
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, edge, captured", [("setup", "rise", 1.0), ("setup", "fall", 0.0),
                                                  ("hold", "rise", 0.0), ("hold", "fall", 1.0)])
def test_captured_level(kind, edge, captured):
    assert fast_data.Check(kind, edge, 0.0, 0.3e-9).captured == captured


# 5% of the value passes 2 ps at 40 ps, in either sign.
@pytest.mark.parametrize("value, placed", [(39e-12, 41e-12), (41e-12, 43.05e-12), (-39e-12, -37e-12),
                                           (-41e-12, -38.95e-12), (-2.4e-9, -2.28e-9), (0.0, 2e-12)])
def test_placed_on_the_safe_side(value, placed):
    assert fast_data.Check("hold", "fall", value, 0.3e-9).placed == pytest.approx(placed)


def level_at(points, time):
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= time <= stop:
            return low + (high - low) * (time - start) / (stop - start)
    return points[-1][1]


def middle_of_last_edge(points):
    (start, first), (stop, second) = [pair for pair in zip(points, points[1:]) if pair[0][1] != pair[1][1]][-1]
    return (start + stop) / 2


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_trial_places_d_from_the_clock_middle(kind, sign, edge):
    check = fast_data.Check(kind, edge, -2.4e-9, 0.3e-9)
    clock, data, before, after = fast_data.trial_points(check, 8.66e-9, 0.5e-9)
    capture = middle_of_last_edge(clock)
    assert middle_of_last_edge(data) == pytest.approx(capture + sign * check.placed)
    assert level_at(clock, capture) == pytest.approx(0.5)
    assert level_at(data, after) == (check.captured if kind == "setup" else 1.0 - check.captured)
    assert level_at(clock, before) == 1.0 and level_at(clock, after) == 0.0
    assert before < capture < after


def test_hold_past_the_early_d_edge_fails():
    with pytest.raises(fast_data.FastDataError, match="out of order"):
        fast_data.trial_points(fast_data.Check("hold", "fall", -200e-9, 0.3e-9), 8.66e-9, 0.5e-9)


def test_deck_runs_each_check():
    constraints = fast_data.read_constraints(TWO_AXES, CELL)
    deck = fast_data.deck(CELL, "tt_025C_5v00", constraints)
    for check in constraints.checks:
        assert deck.count(f"meas tran {check.name}_after ") == 1
    assert deck.count("\ntran ") == 8
    assert "CLK_N ramps of 1.6667 ns" in deck
    assert deck.count("with D ramps of 0.5000 ns") == 4
    assert deck.count(f"with D ramps of {0.5 ** 0.5 / 0.6:.4f} ns") == 4


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

RIGHT = {f"{prefix}{name}": levels for prefix in ("", "between_")
         for name, levels in {"setup_rise": (0.0, 5.0), "setup_fall": (5.0, 0.0),
                              "hold_rise": (5.0, 0.0), "hold_fall": (0.0, 5.0)}.items()}


def write_log(folder, readings, head=LOG):
    lines = [head]
    for name, (before, after) in readings.items():
        lines += [f"{name}_before = {before:e}", f"{name}_after = {after:e}", f"{name}_supply = 5.0"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def measured(folder):
    return fast_data.figures(folder, fast_data.read_constraints(TWO_AXES, CELL), temp=25.0)


def test_right_captures_count_none(tmp_path):
    write_log(tmp_path, RIGHT)
    found = measured(tmp_path)
    assert found == dict({f"{name}_errors": 0 for name in RIGHT}, wrong_captures=0, between_wrong_captures=0)


@pytest.mark.parametrize("name", list(RIGHT))
def test_each_wrong_capture_counts_once_in_its_set(tmp_path, name):
    readings = dict(RIGHT, **{name: (RIGHT[name][0], RIGHT[name][0])})
    write_log(tmp_path, readings)
    found = measured(tmp_path)
    wrong, right = ("between_wrong_captures", "wrong_captures")[::1 if name.startswith("between_") else -1]
    assert found[f"{name}_errors"] == 1 and found[wrong] == 1 and found[right] == 0


# Q just short of and just past a tenth of VPWR from the captured rail.
@pytest.mark.parametrize("after, wrong", [(0.51, 1), (0.49, 0)])
def test_q_between_the_rails_is_wrong(tmp_path, after, wrong):
    write_log(tmp_path, dict(RIGHT, hold_rise=(5.0, after)))
    assert measured(tmp_path)["hold_rise_errors"] == wrong


def test_a_preset_that_did_not_store_fails(tmp_path):
    write_log(tmp_path, dict(RIGHT, setup_rise=(5.0, 5.0)))
    with pytest.raises(fast_data.FastDataError, match="did not store"):
        measured(tmp_path)


@pytest.mark.parametrize("change", ["missing", "garbled", "error", "temperature"])
def test_unreadable_run_fails(tmp_path, change):
    write_log(tmp_path, RIGHT)
    log = tmp_path / "run.log"
    text = log.read_text()
    if change == "missing":
        text = text.replace("hold_fall_after = 5.000000e+00\n", "")
    elif change == "garbled":
        text = text.replace("hold_fall_after = 5.000000e+00", "hold_fall_after = high")
    elif change == "error":
        text += "Error: measure  hold_fall_after  find(AT) : out of interval\n"
    else:
        text = text.replace("TEMP = 25.000000", "TEMP = 100.000000")
    log.write_text(text)
    with pytest.raises(fast_data.FastDataError):
        measured(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(fast_data.FastDataError, match="can't read"):
        measured(tmp_path)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def corner_environment(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_5v00")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")


def fake_simulation(readings, status=0):
    def simulate(deck, folder):
        write_log(Path(folder), readings)
        return status
    return simulate


def test_command_prints_each_figure(tmp_path, monkeypatch, capsys):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation(dict(RIGHT, between_hold_fall=(0.0, 0.0))))
    assert fast_data.main(["--cell", CELL, "--lib", str(TWO_AXES)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "wrong_captures = 0" in printed and "between_wrong_captures = 1" in printed
    assert (tmp_path / fast_data.DECK).is_file()


def test_command_fails_when_ngspice_fails(tmp_path, monkeypatch, capsys):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation(RIGHT, status=1))
    assert fast_data.main(["--cell", CELL, "--lib", str(TWO_AXES)]) == 1
    assert capsys.readouterr().out == ""


def test_command_fails_without_the_corner_liberty(tmp_path, monkeypatch):
    corner_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "simulate", fake_simulation(RIGHT))
    assert fast_data.main(["--cell", CELL, "--lib", str(tmp_path / "nokit_{corner}.lib")]) == 1
