# ======================================================================
# test_edges.py  longest tolerated edge deck and its reading
# ======================================================================

import re
from pathlib import Path

import pytest
import searches

from sweepflop import bench, edges, steps

ROOT = Path(__file__).resolve().parent.parent
FREQUENCY = {frequency.name: frequency for frequency in edges.FREQUENCIES}


# ----------------------------------------------------------------------
# Printed results of a search
# ----------------------------------------------------------------------

def printed(frequency, shifts, finer=None):
    """What the deck prints for one frequency, as searches.printed gives it."""
    return searches.printed(edges.search(frequency), shifts, finer, edges.prefix(frequency))


def every(limits, finer=None):
    """Printed results of all three frequencies, each shifting up to its limit."""
    results = {}
    for frequency in edges.FREQUENCIES:
        limit = limits[frequency.name]
        results.update(printed(frequency, lambda ramp, limit=limit: ramp <= limit, finer))
    return results


LIMITS = {"10khz": 14e-9, "1mhz": 15e-9, "100mhz": 4e-9}


def write_log(folder, results, extra=""):
    lines = ["Circuit: edges", extra] + [f"{name} = {value:.12e}" for name, value in results.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


# ----------------------------------------------------------------------
# Searches
# ----------------------------------------------------------------------

@pytest.mark.parametrize("frequency", edges.FREQUENCIES, ids=lambda frequency: frequency.name)
def test_search_runs_from_shortest_to_half_the_period(frequency):
    search = edges.search(frequency)
    assert search.shortest == edges.SHORTEST
    assert search.longest == pytest.approx(frequency.period / 2, abs=2e-12)
    assert search.longest < frequency.period / 2
    assert search.step == steps.largest_step(frequency.name, frequency.period)
    assert search.step in (pytest.approx(frequency.period / 50), pytest.approx(frequency.period / 1000))
    assert search.rerun_step == pytest.approx(search.step / 2)
    assert search.geometric and search.top_reltol


# Each step count is the least that brings the bracket within 1.23.
@pytest.mark.parametrize("frequency", edges.FREQUENCIES, ids=lambda frequency: frequency.name)
def test_steps_leave_a_bracket_of_at_most_1_23(frequency):
    assert edges.resolution(frequency) <= 1.23
    fewer = edges.Frequency(frequency.name, frequency.words, frequency.period, frequency.steps - 1)
    assert edges.resolution(fewer) > 1.23


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

# Circuit II gets its deck when it is drawn (build step 7).
@pytest.mark.parametrize("letter", ["r", "i"])
def test_committed_decks_are_the_generators(letter):
    committed = (ROOT / "benches" / f"edges_{letter}.sp").read_text()
    assert committed == edges.deck(bench.CIRCUITS[letter])


def sections(text):
    """The control text of each frequency, by its words."""
    parts = re.split(r"^\* (10 kHz|1 MHz|100 MHz)$", text, flags=re.M)
    return dict(zip(parts[1::2], parts[2::2]))


def test_deck_loads_the_models_once_and_runs_each_frequency():
    text = edges.deck(bench.CIRCUITS["r"])
    assert text.count(".control") == 1 and text.count(".endc") == 1
    assert list(sections(text)) == ["10 kHz", "1 MHz", "100 MHz"]
    assert len(re.findall(r"^X\d ", text, re.M)) == 3
    assert len(re.findall(r"^C\d .* 1e-13$", text, re.M)) == 3


# Every run of a frequency keeps its time step at most the one that the
# committed comparison allows, and the reruns at half of that with reltol
# ten times tighter.
@pytest.mark.parametrize("frequency", edges.FREQUENCIES, ids=lambda frequency: frequency.name)
def test_time_step_is_the_step_rules(frequency):
    text = sections(edges.deck(bench.CIRCUITS["i"]))[frequency.words]
    largest = steps.largest_step(frequency.name, frequency.period)
    found = [float(step) for step in re.findall(r"^\s*tran \S+ \S+ 0 (\S+) uic$", text, re.M)]
    assert len(found) == frequency.steps + 5
    assert max(found) == pytest.approx(largest)
    reruns = text.split("* reruns on a finer integrator")[1]
    assert [float(step) for step in re.findall(r" 0 (\S+) uic$", reruns, re.M)] == \
        [pytest.approx(largest / 2)] * 3
    assert reruns.count("option reltol=1e-05") == 2
    assert reruns.count("option reltol=0.0001") == 2


def test_deck_reads_mid_supply_from_its_own_run():
    text = edges.deck(bench.CIRCUITS["r"])
    assert text.count("let half = mean(v(vpwr)) / 2") == len(re.findall(r"^\s*tran ", text, re.M))
    assert "sqrt(good * fail)" in text


@pytest.mark.parametrize("frequency", edges.FREQUENCIES, ids=lambda frequency: frequency.name)
def test_each_frequency_sets_its_own_data_times(frequency):
    text = sections(edges.deck(bench.CIRCUITS["r"]))[frequency.words]
    line = next(line for line in text.splitlines() if line.startswith("alter @vdata[pwl]"))
    values = [float(value) for value in line.split("= [")[1].split("]")[0].split()]
    expected = [value for point in bench.chain_data(frequency.period) for value in point]
    assert values == pytest.approx(expected, rel=1e-9, abs=1e-18)


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def test_found_limits_print_the_bracket():
    found, notes = edges.figures(every(LIMITS))
    for name, limit in LIMITS.items():
        assert found[f"no_limit_{name}"] == 0 and found[f"fails_shortest_{name}"] == 0
        assert found[f"reruns_agree_{name}"] == 1
        longest, failing = found[f"longest_{name}_ns"], found[f"failing_{name}_ns"]
        assert longest <= limit * 1e9 < failing
        assert failing / longest <= edges.resolution(FREQUENCY[name]) * (1 + 1e-6)
    assert len(notes) == 3


def test_top_edge_shifting_prints_no_limit_and_no_number():
    limits = {**LIMITS, "100mhz": 1.0}
    found, _ = edges.figures(every(limits))
    assert found["no_limit_100mhz"] == 1
    assert found["reruns_agree_100mhz"] == 1
    assert "longest_100mhz_ns" not in found and "failing_100mhz_ns" not in found
    assert found["top_100mhz_ns"] == pytest.approx(5.0 - edges.TOP_GAP * 1e9)


def test_shortest_edge_failing_prints_so_and_no_number():
    limits = {**LIMITS, "100mhz": 0.5e-9}
    found, _ = edges.figures(every(limits))
    assert found["fails_shortest_100mhz"] == 1 and found["no_limit_100mhz"] == 0
    assert "longest_100mhz_ns" not in found
    assert found["shortest_100mhz_ns"] == pytest.approx(1.0)


def test_finer_integrator_losing_at_the_top_is_a_disagreement():
    limits = {**LIMITS, "100mhz": 1.0}
    results = every(limits)
    head = edges.prefix(FREQUENCY["100mhz"])
    results[f"{head}rerun_errors_0"] = 1.0
    found, notes = edges.figures(results)
    assert found["no_limit_100mhz"] == 1 and found["reruns_agree_100mhz"] == 0
    assert "longest_100mhz_ns" not in found
    assert any("loses 1" in note for note in notes)


@pytest.mark.parametrize("which", [0, 1])
def test_finer_integrator_changing_a_bracket_count_is_reported(which):
    results = every(LIMITS)
    head = edges.prefix(FREQUENCY["1mhz"])
    results[f"{head}rerun_errors_{which}"] = 5.0 if which == 0 else 0.0
    found, notes = edges.figures(results)
    assert found["reruns_agree_1mhz"] == 0
    assert found["longest_1mhz_ns"] < found["failing_1mhz_ns"]
    assert any(note.startswith("1 MHz: the finer integrator disagrees") for note in notes)


def test_errors_that_fall_with_a_longer_edge_fail():
    results = every(LIMITS)
    head = edges.prefix(FREQUENCY["10khz"])
    failing = [number for number in range(2, FREQUENCY["10khz"].steps + 2)
               if results[f"{head}chain_errors_{number}"] > 0]
    results[f"{head}chain_errors_{failing[0]}"] = 0.0
    with pytest.raises(edges.EdgesError, match="10 kHz"):
        edges.figures(results)


# ----------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------

def test_run_log_reads(tmp_path):
    found, _ = edges.read_run(write_log(tmp_path, every(LIMITS)))
    assert found["longest_1mhz_ns"] <= 15.0 < found["failing_1mhz_ns"]


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(edges.EdgesError, match="can't read"):
        edges.read_run(tmp_path)


def test_missing_result_fails(tmp_path):
    results = every(LIMITS)
    del results[f"{edges.prefix(FREQUENCY['1mhz'])}rerun_errors_1"]
    with pytest.raises(edges.EdgesError, match="no result for f1mhz_rerun_errors_1"):
        edges.read_run(write_log(tmp_path, results))


def test_garbled_result_fails(tmp_path):
    write_log(tmp_path, every(LIMITS))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("f10khz_chain_errors_0 = 0.", "f10khz_chain_errors_0 = x0."))
    with pytest.raises(edges.EdgesError, match="f10khz_chain_errors_0"):
        edges.read_run(tmp_path)


def test_fallback_fails(tmp_path):
    write_log(tmp_path, every(LIMITS), "Warning: Dynamic gmin stepping failed")
    with pytest.raises(edges.EdgesError):
        edges.read_run(tmp_path)


def test_measure_prints_figures_and_fails_without_a_run(tmp_path, capsys):
    write_log(tmp_path, every({**LIMITS, "100mhz": 1.0}))
    assert edges.main(["measure", "--circuit", "r", "--folder", str(tmp_path)]) == 0
    printed_lines = capsys.readouterr().out.splitlines()
    assert "no_limit_100mhz = 1" in printed_lines
    assert not any(line.startswith("longest_100mhz_ns") for line in printed_lines)
    assert edges.main(["measure", "--circuit", "r", "--folder", str(tmp_path / "none")]) == 1
    assert "measurement failed" in capsys.readouterr().err
