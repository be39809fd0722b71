# ======================================================================
# test_seeds.py  choice of the least-change seed search
# ======================================================================

import pytest

from sweepflop import frame as frames, readings, seeds

CORNERS = readings.CORNERS
LIMITS  = readings.BINDING["i"]
SAMPLES = 4
READING = next(reading for reading in readings.READINGS if reading.name == "i_a")
GOOD    = {"shift_errors": 0, "held": 1, "agreement_frac": 0.05}


def candidate(label, area=1.0):
    return seeds.Candidate(READING, (seeds.Option("keepers", label, (("lkeep_write", area),)),), area)


def placed(candidate):
    return seeds.Fit("OPTIMAL", {"n": 10, "p": 10}, "")


class Runs:
    """Fake bench runs: every run meets every row unless told otherwise."""

    def __init__(self, changes=None):
        self.changes = changes or {}    # (label, corner, sample): figures that replace the good ones
        self.asked = []

    def __call__(self, candidate, corners, samples):
        self.asked.append((candidate.label, samples))
        found = {}
        for corner in corners:
            for sample in ([0] if not samples else range(1, samples + 1)):
                figures = {**GOOD, **self.changes.get((candidate.label, corner, sample), {})}
                found[(corner, sample)] = readings.Result({key: value for key, value in figures.items()
                                                           if value is not None}, [], [])
        return found


def run(listed, runs, place_of=placed):
    return seeds.search(READING, listed, place_of, runs, CORNERS, SAMPLES, LIMITS)


# ----------------------------------------------------------------------
# Candidate list
# ----------------------------------------------------------------------

def test_list_holds_the_study_then_singles_then_keeper_pairs():
    listed = seeds.candidates(READING)
    counts = [len(candidate.changes) for candidate in listed]
    assert counts == [0] + [1] * 7 + [2] * 12
    assert all(candidate.changes[0].group == "keepers" for candidate in listed if len(candidate.changes) == 2)
    for count in (1, 2):
        areas = [candidate.area for candidate in listed if len(candidate.changes) == count]
        assert areas == sorted(areas)


def test_equal_areas_keep_the_order_of_the_plan():
    listed = seeds.candidates(READING)
    labels = [candidate.label for candidate in listed]
    assert labels.index("overpowered keepers at 2.42 um") < labels.index("all keepers at 1.46 um")
    assert labels.index("pass pair at 1.68 um") < labels.index("forward inverters at 2.52 um")


def test_keeper_lengths_are_the_frame_s_longest_gates():
    listed = seeds.candidates(READING)
    lengths = {value for candidate in listed for name, value in candidate.parameters.items() if name.startswith("lkeep")}
    assert lengths == {frames.longest_gate(2), frames.longest_gate(3)}


def test_added_area_of_two_keepers_by_hand():
    assert seeds.added_area(READING, {"lkeep_write": 1.46}) == pytest.approx(2 * 0.42 * (1.46 - 0.5))


def test_clock_inverter_options_only_where_the_circuit_has_one():
    two = next(reading for reading in readings.READINGS if reading.name == "ii_two")
    assert not any(option.group == "clock inverter" for candidate in seeds.candidates(READING)
                   for option in candidate.changes)
    assert sum(len(candidate.changes) == 1 for candidate in seeds.candidates(two)) == 9


def test_forward_inverters_of_i_widen_its_pull_down_as_the_study_sized_it():
    i_a = next(reading for reading in readings.READINGS if reading.name == "i_a")
    wider = next(candidate for candidate in seeds.candidates(i_a) if candidate.label == "forward inverters at 2.52 um")
    assert wider.parameters == {"wfwd": 2.52, "wdown": 2.52}
    assert seeds.added_area(i_a, wider.parameters) == pytest.approx(4 * 0.84 * 0.5)


# ----------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_two_passing_candidates_yield_the_earlier(order):
    listed = [candidate(label) for label in order]
    found = run(listed, Runs())
    assert found.full and found.seed.candidate.label == order[0]
    assert len(found.outcomes) == 1


@pytest.mark.parametrize("agreement, taken", [(0.161, "second"), (0.16, "first")])
def test_agreement_just_past_the_limit_at_one_corner_is_refused(agreement, taken):
    runs = Runs({("first", CORNERS[2], 0): {"agreement_frac": agreement}})
    found = run([candidate("first"), candidate("second")], runs)
    assert found.seed.candidate.label == taken


@pytest.mark.parametrize("figure, value", [("shift_errors", 1), ("held", 0)])
def test_shift_or_retention_miss_in_one_sample_is_refused(figure, value):
    runs = Runs({("first", CORNERS[0], 3): {figure: value}})
    found = run([candidate("first"), candidate("second")], runs)
    assert found.seed.candidate.label == "second"
    assert ("first", SAMPLES) in runs.asked


def test_agreement_miss_in_one_sample_is_refused():
    runs = Runs({("first", "tt_025C_3v30", 4): {"agreement_frac": 0.2}})
    found = run([candidate("first"), candidate("second")], runs)
    assert found.full and found.seed.candidate.label == "second"


def test_samples_run_only_at_the_typical_corners():
    runs = Runs()
    found = run([candidate("first")], runs)
    assert sorted({corner for corner, sample in found.seed.sampled}) == ["tt_025C_3v30", "tt_025C_5v00"]
    assert len(found.seed.sampled) == 2 * SAMPLES


@pytest.mark.parametrize("failures, figures", [(["ngspice fell back to gmin stepping"], GOOD), ([], {})])
def test_corner_with_no_result_fails_the_search(failures, figures):
    def runs(candidate, corners, samples):
        found = Runs()(candidate, corners, samples)
        found[(CORNERS[3], 0)] = readings.Result(dict(figures), list(failures), [])
        return found

    with pytest.raises(seeds.SearchError, match=f"no result at {CORNERS[3]}"):
        run([candidate("first")], runs)


@pytest.mark.parametrize("status", ["INFEASIBLE", "FEASIBLE", "UNKNOWN", "REFUSED"])
def test_candidate_that_does_not_fit_is_listed_and_never_simulated(status):
    runs = Runs()

    def place_of(listed):
        if listed.label == "first":
            return seeds.Fit(status, {}, "does not fit")
        return placed(listed)

    found = run([candidate("first"), candidate("second")], runs, place_of)
    assert [outcome.candidate.label for outcome in found.outcomes] == ["first", "second"]
    assert found.outcomes[0].fit.status == status and found.outcomes[0].screen is None
    assert all(label != "first" for label, _ in runs.asked)
    assert found.seed.candidate.label == "second"


def test_fallback_takes_the_first_that_shifts_and_holds_in_every_sample():
    misses = {(label, corner, 0): {"agreement_frac": 0.3} for label in ("first", "second", "third")
              for corner in CORNERS}
    misses[("first", CORNERS[1], 0)] = {"agreement_frac": 0.3, "held": 0}
    misses[("second", "tt_025C_5v00", 2)] = {"shift_errors": 2}
    runs = Runs(misses)
    found = run([candidate("first"), candidate("second"), candidate("third")], runs)
    assert not found.full and found.seed.candidate.label == "third"
    assert runs.asked == [("first", 0), ("second", 0), ("third", 0), ("second", SAMPLES), ("third", SAMPLES)]


def test_no_candidate_that_shifts_and_holds_leaves_no_seed():
    runs = Runs({("first", corner, 0): {"shift_errors": 3} for corner in CORNERS})
    found = run([candidate("first")], runs)
    assert found.seed is None


def search_with(name, count, area, full=True):
    reading = next(reading for reading in readings.READINGS if reading.name == name)
    changes = tuple(seeds.Option("keepers", f"change {number}", ()) for number in range(count))
    outcome = seeds.Outcome(seeds.Candidate(reading, changes, area), placed(None))
    return seeds.Search(reading, [outcome], outcome, full)


ORDER = [reading.name for reading in readings.READINGS]


@pytest.mark.parametrize("names", [("i_a", "i_b"), ("i_b", "i_a")])
def test_equal_changes_take_the_reading_nearest_the_study(names):
    chosen = seeds.choose([search_with(name, 1, 0.8) for name in names], ORDER)
    assert chosen.reading.name == "i_a"


@pytest.mark.parametrize("areas, taken", [((0.8, 0.81), "i_a"), ((0.81, 0.8), "i_b")])
def test_smaller_change_wins_in_either_order(areas, taken):
    chosen = seeds.choose([search_with("i_a", 1, areas[0]), search_with("i_b", 1, areas[1])], ORDER)
    assert chosen.reading.name == taken


def test_fewer_changes_win_over_smaller_area():
    chosen = seeds.choose([search_with("i_a", 2, 0.1), search_with("i_b", 1, 3.0)], ORDER)
    assert chosen.reading.name == "i_b"


def test_seed_meeting_agreement_wins_over_a_fallback():
    chosen = seeds.choose([search_with("i_a", 0, 0.0, full=False), search_with("i_c", 2, 5.0)], ORDER)
    assert chosen.reading.name == "i_c"


def test_no_reading_with_a_seed_leaves_none():
    empty = seeds.Search(READING, [])
    assert seeds.choose([empty], ORDER) is None


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_replaces_only_its_own_part(tmp_path):
    path = tmp_path / "figures.rst"
    path.write_text("Readings\n^^^^^^^^\n\nearlier tables\n")
    readings.write_figures(path, seeds.MARKER + "\nfirst\n", seeds=True)
    readings.write_figures(path, seeds.MARKER + "\nsecond\n", seeds=True)
    text = path.read_text()
    assert text.startswith("Readings") and "earlier tables" in text
    assert "first" not in text and text.count(seeds.MARKER) == 1 and "second" in text

    readings.write_figures(path, "Readings\n^^^^^^^^\n\nlater tables\n")
    text = path.read_text()
    assert "earlier tables" not in text and "later tables" in text
    assert text.index("later tables") < text.index(seeds.MARKER) and text.endswith("second\n")


def test_seeds_part_alone_starts_a_missing_file(tmp_path):
    path = tmp_path / "figures.rst"
    readings.write_figures(path, seeds.MARKER + "\nonly\n", seeds=True)
    assert path.read_text() == seeds.MARKER + "\nonly\n"


def test_report_lists_every_candidate_with_its_placement_and_runs():
    runs = Runs({("first", CORNERS[1], 0): {"agreement_frac": 0.2}})

    def place_of(listed):
        if listed.label == "refused":
            return seeds.Fit("INFEASIBLE", {}, "no room", {"n": 14, "p": 10})
        return placed(listed)

    study = seeds.Candidate(READING, (), 0.0)
    runs.changes[(study.label, CORNERS[0], 0)] = {"shift_errors": 6}
    found = run([study, candidate("refused"), candidate("first"), candidate("second")], runs, place_of)
    text = seeds.rst([found], {"i": found}, CORNERS, SAMPLES, readings.BINDING, "make seeds", 600, (12, 3))
    assert "took 10.0 minutes" in text and "12 bench runs made and 3 read again" in text
    assert ("   * - refused\n     - +1.00\n     - INFEASIBLE, devices cover N 14 and P 10 of 14 columns\n"
            + "     - not run\n" * 5) in text
    assert "     - OPTIMAL, N 10 and P 10 columns\n     - 0/1/0.050\n     - 0/1/0.200\n" in text
    assert "     - 0/1/0.05\n" in text
    assert "is second" in text and "Circuit I takes reading i_a with second." in text

    seed_part = text[text.index("Seed of circuit I"):]
    assert seed_part.count("   * - study's sizing") == len(CORNERS)
    assert seed_part.count("   * - seed") == len(CORNERS) + 2 * SAMPLES
    assert "   * - study's sizing\n     - tt_025C_5v00\n     - 6\n" in seed_part


def test_refusal_before_any_count_names_its_reason():
    fit = seeds.Fit("REFUSED", {}, "XN1 is refused, a gate 2.425 um long is longer than 2.42 um")
    assert seeds.placement_text(fit) == "REFUSED, XN1 is refused, a gate 2.425 um long is longer than 2.42 um"


@pytest.mark.parametrize("message, words", [
    ("quasi-static levels: the levels have not settled at a 2500 us ramp: slave_high moved 0.537 V against 0.02 V",
     "static levels unsettled at 2500 us, slave_high moved 0.537 V"),
    ("quasi-static levels: v(q1) in /x/levels_250us.txt crosses mid-supply 2 times between 7.5 and 12.5 ns",
     "static v(q1) crosses 2 times on the 250 us ramp"),
    ("quasi-static levels: v(x1.m) in /x/levels_2p5us.txt crosses mid-supply 3 times between 8.2 and 13.7 ns",
     "static v(x1.m) crosses 3 times on the 2.5 us ramp"),
    ("quasi-static levels: slave_high, slave_low never switches on the 2.5 us ramp",
     "static slave_high, slave_low never switches on the 2.5 us ramp"),
    ("levels at 25 ns edges: v(q1) in /x/levels_25ns.txt crosses mid-supply 2 times between 1 and 2 ns",
     "v(q1) crosses 2 times at 25 ns edges"),
    ("an unforeseen message", "an unforeseen message"),
])
def test_causes_are_shortened_for_the_table(message, words):
    assert seeds.cause(message) == words


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def test_typical_corners_are_those_of_the_tt_process():
    assert seeds.typical(CORNERS) == ("tt_025C_5v00", "tt_025C_3v30")


def fake_sim(writes):
    """A stand-in for signoff sim that writes a post.log for each corner in writes."""
    calls = []

    def run(command, **_):
        calls.append(command)
        out = seeds.Path(command[command.index("--out") + 1]) / "spec" / "slice_i"
        corner = command[command.index("--corner") + 1]
        if corner in writes:
            (out / corner).mkdir(parents=True)
            (out / corner / "post.log").write_text("shift_errors = 0\nheld = 1\nagreement_frac = 0.05\n")

    return run, calls


def test_finished_run_is_read_again_and_a_missing_one_runs_again(tmp_path, monkeypatch):
    run, calls = fake_sim({CORNERS[0]})
    monkeypatch.setattr(seeds.subprocess, "run", run)
    runner = seeds.Runner(tmp_path, 1)
    found = runner.results(READING, {"lkeep_write": 1.46}, CORNERS[:2], 0)
    assert found[(CORNERS[0], 0)].figures["held"] == 1
    assert found[(CORNERS[1], 0)].failures == ["the run left no measurement"]
    with pytest.raises(seeds.SearchError, match=f"no result at {CORNERS[1]}"):
        seeds.verdict(found, seeds.ROWS, LIMITS)

    runner.results(READING, {"lkeep_write": 1.46}, CORNERS[:2], 0)
    assert (runner.runs, runner.reused) == (3, 1)
    assert [command[command.index("--corner") + 1] for command in calls] == [CORNERS[0], CORNERS[1], CORNERS[1]]


def test_run_copy_holds_the_candidate_over_the_study_sizing(tmp_path, monkeypatch):
    run, calls = fake_sim(set())
    monkeypatch.setattr(seeds.subprocess, "run", run)
    seeds.Runner(tmp_path, 1).results(READING, {"lkeep_write": 2.42}, CORNERS[:1], 0)
    copy = next(tmp_path.glob("runs/*/cell.cdl")).read_text()
    header = next(line for line in copy.splitlines() if line.startswith(".subckt"))
    assert " lkeep_write=2.42 " in header + " " and " lkeep_hold=0.5" in header and " wkeep=0.42 " in header
    assert f"reading_i={seeds.os.path.relpath(tmp_path / 'runs', seeds.ROOT / 'cells')}" in " ".join(calls[0])
