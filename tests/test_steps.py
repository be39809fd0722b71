# ======================================================================
# test_steps.py  time step rule of the chain searches and its decks
# ======================================================================

import dataclasses
import re

import pytest

from sweepflop import bench, characterise, edges, harness, steps

CORNERS = [corner.name for corner in harness.ci_corners()]
PERIODS = {**{frequency.name: frequency.period for frequency in edges.FREQUENCIES},
           steps.CHAIN: characterise.CHAIN_PERIOD}


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def rows(lost=None):
    """Rows of every search, cell, corner, ramp and step; lost(key) gives a count.

    By default the lower ramp passes and the upper loses 6 bits at both steps.
    """
    lost = lost or (lambda key: 0 if key[3] == "lower" else 6)
    found = []
    for name, period in PERIODS.items():
        for cell in steps.CELLS:
            for corner in CORNERS:
                for ramp, value in zip(steps.RAMPS, (4.0, 5.0)):
                    for share in steps.SHARES:
                        key = (name, cell, corner, ramp, share)
                        found.append(steps.Row(name, cell, corner, "bracket", ramp, value, share,
                                               period / share * 1e9, lost(key), 1.5))
    return found


def write(path, found):
    path.write_text(steps.csv_text(found))
    return path


def changed(name, cell, corner, ramp, share, count):
    """Counts of rows() with one row's count replaced."""
    def lost(key):
        if key == (name, cell, corner, ramp, share):
            return count
        return 0 if key[3] == "lower" else 6
    return lost


# ----------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", list(PERIODS))
def test_every_row_alike_steps_at_a_fiftieth(tmp_path, name):
    table = write(tmp_path / "steps.csv", rows())
    assert steps.largest_step(name, PERIODS[name], table) == pytest.approx(PERIODS[name] / 50)


# A ramp that fails at both steps is alike, whatever it loses at each.
def test_counts_that_differ_but_both_fail_are_alike(tmp_path):
    table = write(tmp_path / "steps.csv", rows(changed("1mhz", "sweep5v_flop_i", CORNERS[1], "upper", 1000, 2)))
    assert steps.largest_step("1mhz", 1e-6, table) == pytest.approx(1e-6 / 50)


# Passing at a fiftieth and failing at a thousandth, and the reverse.
@pytest.mark.parametrize("ramp, share, count", [("upper", 50, 0), ("lower", 1000, 3),
                                                ("lower", 50, 3), ("upper", 1000, 0)])
def test_one_row_that_differs_steps_at_a_thousandth(tmp_path, ramp, share, count):
    table = write(tmp_path / "steps.csv", rows(changed("10mhz", "sweep5v_flop_r", CORNERS[3], ramp, share, count)))
    assert steps.largest_step("10mhz", 100e-9, table) == pytest.approx(100e-9 / 1000)
    for other in ("10khz", "1mhz", "100mhz"):
        assert steps.largest_step(other, PERIODS[other], table) == pytest.approx(PERIODS[other] / 50)


@pytest.mark.parametrize("field, value", [("cell", "sweep5v_flop_i"), ("corner", CORNERS[2]), ("ramp", "upper"),
                                          ("per_period", 1000)])
def test_missing_row_fails(tmp_path, field, value):
    found = rows()
    index = next(number for number, row in enumerate(found)
                 if row.search == "100mhz" and getattr(row, field) == value)
    del found[index]
    table = write(tmp_path / "steps.csv", found)
    with pytest.raises(steps.StepsError, match="100mhz: no row of"):
        steps.largest_step("100mhz", 1e-8, table)


def test_duplicate_row_fails(tmp_path):
    found = rows()
    table = write(tmp_path / "steps.csv", found + [found[0]])
    with pytest.raises(steps.StepsError, match="two rows"):
        steps.largest_step(found[0].search, PERIODS[found[0].search], table)


def test_ramps_that_differ_between_the_steps_fail(tmp_path):
    found = rows()
    found[0] = dataclasses.replace(found[0], ramp_ns=found[0].ramp_ns * 1.1)
    table = write(tmp_path / "steps.csv", found)
    with pytest.raises(steps.StepsError, match="ran its lower ramp at"):
        steps.largest_step(found[0].search, PERIODS[found[0].search], table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(steps.StepsError, match="can't read"):
        steps.largest_step("10khz", 1e-4, tmp_path / "none.csv")


@pytest.mark.parametrize("damage", [
    lambda text: "",
    lambda text: text.replace("bits_lost", "bits"),
    lambda text: text.replace(",6,1.500\n", ",six,1.500\n", 1),
    lambda text: text.replace(",6,1.500\n", ",-6,1.500\n", 1),
    lambda text: text.replace(",6,1.500\n", ",6\n", 1),
    lambda text: text.replace(",6,1.500\n", ",6,1.500,1\n", 1),
    lambda text: text.replace(",lower,", ",middle,", 1),
    lambda text: text.replace(",50,", ",100,", 1),
    lambda text: text.removeprefix(steps.HEADER),
], ids=["empty", "column", "count", "negative", "short", "long", "ramp", "step", "unnamed"])
def test_garbled_table_fails(tmp_path, damage):
    table = tmp_path / "steps.csv"
    table.write_text(damage(steps.csv_text(rows())))
    with pytest.raises(steps.StepsError):
        steps.largest_step("10khz", 1e-4, table)


def test_rerun_cell_replaces_only_its_own_rows():
    kept = rows()
    fresh = [dataclasses.replace(row, bits_lost=0, cpu_s=9.0) for row in kept if row.cell == steps.CELLS[-1]]
    found = steps.merged(kept, fresh)
    assert len(found) == len(kept)
    assert {row for row in found if row.cell != steps.CELLS[-1]} == {row for row in kept if row.cell != steps.CELLS[-1]}
    assert {row for row in found if row.cell == steps.CELLS[-1]} == set(fresh)


def test_merged_rows_keep_the_comparisons_order_either_way():
    kept = rows()
    fresh = [row for row in kept if row.cell == steps.CELLS[0]]
    others = [row for row in kept if row.cell != steps.CELLS[0]]
    assert steps.merged(others, fresh) == kept
    assert steps.merged(list(reversed(others)), list(reversed(fresh))) == kept


def test_rerun_of_one_cell_without_the_others_rows_fails(tmp_path):
    fresh = [row for row in rows() if row.cell == steps.CELLS[-1]]
    with pytest.raises(steps.StepsError, match="no row of"):
        steps.agrees(steps.CHAIN, steps.merged([], fresh))


def test_searches_are_in_the_comparisons_order():
    assert tuple(steps.searches()) == steps.SEARCHES


def test_committed_table_sets_the_searches():
    for frequency in edges.FREQUENCIES:
        assert edges.search(frequency).step == steps.largest_step(frequency.name, frequency.period)
    assert characterise.CHAIN_SEARCH.step == steps.largest_step(steps.CHAIN, characterise.CHAIN_PERIOD)
    assert characterise.CHAIN_SEARCH.step == characterise.CHAIN_STEP


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def tran_steps(text):
    return [float(step) for step in re.findall(r"^\s*tran \S+ \S+ 0 (\S+) uic$", text, re.M)]


def edges_sections(text):
    parts = re.split(r"^\* (10 kHz|1 MHz|100 MHz)$", text, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


# The edges deck takes each frequency's step from the table it is given:
# 1 MHz differs at one row in the second table.
@pytest.mark.parametrize("differs", [False, True])
def test_edges_deck_steps_by_the_table(tmp_path, differs):
    lost = changed("1mhz", "sweep5v_flop_r", CORNERS[0], "lower", 1000, 4) if differs else None
    table = write(tmp_path / "steps.csv", rows(lost))
    sections = edges_sections(edges.deck(bench.CIRCUITS["r"], table))
    for frequency in edges.FREQUENCIES:
        share = 1000 if differs and frequency.name == "1mhz" else 50
        found = tran_steps(sections[frequency.words])
        assert len(found) == frequency.steps + 5
        assert max(found) == pytest.approx(frequency.period / share)
        reruns = sections[frequency.words].split("* reruns on a finer integrator")[1]
        assert tran_steps(reruns) == [pytest.approx(frequency.period / share / 2)] * 3


@pytest.mark.parametrize("differs", [False, True])
def test_bisection_deck_steps_by_the_table(tmp_path, differs):
    lost = changed("10mhz", "sweep5v_flop_i", CORNERS[2], "upper", 50, 0) if differs else None
    table = write(tmp_path / "steps.csv", rows(lost))
    step = steps.largest_step(steps.CHAIN, characterise.CHAIN_PERIOD, table)
    search = dataclasses.replace(characterise.CHAIN_SEARCH, step=step)
    control, _ = characterise.search_block(search, "2.5", "chain bisection")
    text = "\n".join(control)
    share = 1000 if differs else 50
    found = tran_steps(text)
    loads = len(characterise.CHAIN_LOADS)
    assert len(found) == (characterise.CHAIN_STEPS + 5) * loads
    assert max(found) == pytest.approx(100e-9 / share)
    assert tran_steps(text.split("* reruns on a finer integrator")[1]) == [pytest.approx(100e-9 / share / 2)] * 3 * loads


def test_characterisers_bisection_deck_takes_the_committed_step():
    corner = harness.ci_corners()[0]
    job = characterise.bisection_job("netlist.spice", "sweep5v_flop_r", (corner,))
    assert max(tran_steps(job.control)) == pytest.approx(characterise.CHAIN_SEARCH.step)


# ----------------------------------------------------------------------
# Brackets
# ----------------------------------------------------------------------

def test_committed_brackets_lie_on_each_searchs_ramps():
    found = steps.read_brackets()
    assert len(found) == 4 * len(steps.CELLS) * len(CORNERS)
    bisection = found[(steps.CHAIN, "sweep5v_flop_r", "tt_025C_5v00")]
    assert (bisection.lower, bisection.upper) == (pytest.approx(11.546875e-9), pytest.approx(12.28125e-9))
    top = found[("100mhz", "sweep5v_flop_r", "tt_025C_5v00")]
    assert top.case == "ends" and (top.lower, top.upper) == (1e-9, pytest.approx(5e-9 - edges.TOP_GAP))


def brackets_file(tmp_path, lower, upper):
    text = steps.BRACKETS.read_text()
    text = text.replace("lower_ns = 14.953\nupper_ns = 17.708", f"lower_ns = {lower}\nupper_ns = {upper}")
    path = tmp_path / "brackets.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("lower, upper, message", [(14.953, 20.969, "not neighbours"),
                                                   (14.96, 17.708, "no ramp of the search")])
def test_bracket_off_the_searchs_ramps_fails(tmp_path, lower, upper, message):
    with pytest.raises(steps.StepsError, match=message):
        steps.read_brackets(brackets_file(tmp_path, lower, upper))


def test_missing_bracket_fails(tmp_path):
    text = steps.BRACKETS.read_text()
    head, _, tail = text.partition("[[bracket]]\nsearch   = \"1mhz\"")
    path = tmp_path / "brackets.toml"
    path.write_text(head + "[[ignored]]\nsearch   = \"1mhz\"" + tail)
    with pytest.raises(steps.StepsError, match="no bracket for 1mhz sweep5v_flop_r tt_025C_5v00"):
        steps.read_brackets(path)


# ----------------------------------------------------------------------
# CPU seconds
# ----------------------------------------------------------------------

NAMES = ("run_a", "run_b")


def log(*lines):
    return "\n".join(["Circuit: steps", *lines])


def test_cpu_seconds_are_differences_of_the_analysis_time():
    text = log("run_a = 0.000000e+00", "Total analysis time (seconds) = 2.5",
               "run_b = 6.000000e+00", "Total analysis time (seconds) = 7.25")
    assert steps.cpu_seconds(text, NAMES, "log") == {"run_a": 2.5, "run_b": 4.75}


@pytest.mark.parametrize("text, message", [
    (log("run_a = 0", "Total analysis time (seconds) = 2.5", "run_b = 0"), "no analysis time after run_b"),
    (log("run_a = 0", "Total analysis time (seconds) = x", "run_b = 0"), "can't read"),
    (log("Total analysis time (seconds) = 1", "run_a = 0", "run_b = 0"), "follows no run"),
    (log("run_a = 0", "Total analysis time (seconds) = 3", "run_b = 0", "Total analysis time (seconds) = 2"), "falls"),
], ids=["missing", "garbled", "before", "falling"])
def test_unread_cpu_seconds_fail(text, message):
    with pytest.raises(steps.StepsError, match=message):
        steps.cpu_seconds(text, NAMES, "log")


def test_comparison_deck_runs_both_ramps_at_both_steps():
    corner = harness.ci_corners()[1]
    pulse = steps.job("sweep5v_flop_i", "netlist.spice", corner, steps.read_brackets(), characterise.PULSE_CLOCK)
    points = steps.job("sweep5v_flop_i", "netlist.spice", corner, steps.read_brackets(), characterise.POINTS_CLOCK)
    assert pulse.control.count("rusage time") == len(pulse.results) == 3 * 4
    assert points.control.count("rusage time") == len(points.results) == 4
    assert "alter @vclock[pwl]" not in pulse.control and "alter @vclock[pulse]" not in points.control
    # The bisection's ramps run at both ends of the load axis, as its search does.
    found = tran_steps(pulse.control) + tran_steps(points.control)
    runs = {steps.CHAIN: len(characterise.CHAIN_LOADS)}
    expected = [period / share for name, period in PERIODS.items() for _ in steps.RAMPS for share in steps.SHARES
                for _ in range(runs.get(name, 1))]
    assert found == pytest.approx(expected)
    assert "alter c1" not in pulse.control and "alter c1 = 5e-15" in points.control
    job = pulse
    assert "let half" not in job.control and f"lt {corner.vdd / 2:g})" in job.control


def test_edges_drive_a_pulse_clock_and_the_bisection_a_piecewise_linear_one():
    deck = edges.deck(bench.CIRCUITS["r"])
    assert "alter @vclock[pulse]" in deck and "alter @vclock[pwl]" not in deck
    assert re.search(r"^Vclock +clock_unit +0 +PULSE\(", deck, re.M)
    job = characterise.bisection_job("netlist.spice", "sweep5v_flop_r", (harness.ci_corners()[0],))
    assert "alter @vclock[pwl]" in job.control and "alter @vclock[pulse]" not in job.control
    assert re.search(r"^Vclock +clock_unit +0 +PWL\(", job.circuit, re.M)
