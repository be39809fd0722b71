# ======================================================================
# test_deadband.py  worst-case dead band and binding rows of every run
# ======================================================================

import json
import shutil
from pathlib import Path

import pytest

from sweepflop import bench, deadband, harness, measure

VDD = 5.0

GOOD = {
    "shift_errors": 0, "shift_errors_25ns": 14, "master_high_v": 2.1644, "master_low_v": 1.8663,
    "slave_high_v": 1.6501, "slave_low_v": 2.0276, "deadband_v": -0.1613, "static_deadband_v": -0.2434,
    "agreement_frac": 0.0164, "deadband_250us_v": -0.2434, "agreement_250us_frac": 0.0164,
    "static_master_high_v": 1.9308, "static_master_low_v": 1.6876,
    "static_slave_high_v": 1.9310, "static_slave_low_v": 1.6876, "static_ramp_us": 25.0,
    "levels_unswitched": 0, "held": 1, "held_cases": 4, "static_current_na": 0.314,
}

LIMITS = deadband.binding_limits()
PENDING = {"sweep5v:spec:agreement_i"}


def post_text(figures, messages=()):
    lines = [bench.format_figure(name, value) for name, value in figures.items()]
    return "\n".join(lines + list(messages)) + "\n"


def run_in(tmp_path, circuit="r", corner="tt_025C_5v00", sample=0, text=None, **changes):
    """A run whose folder holds a post.log of GOOD with changes, or of text."""
    folder = tmp_path / f"slice_{circuit}" / f"{corner}_{sample}"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text if text is not None else post_text({**GOOD, **changes}))
    run = deadband.Run(bench.CIRCUITS[circuit].cell, circuit, corner, sample, str(folder))
    return deadband.read_run(run)


def failed_band():
    return measure.dead_band(measure.failed_levels(VDD))


# ----------------------------------------------------------------------
# Worst-case dead band
# ----------------------------------------------------------------------

def test_worst_dead_band_is_the_least_in_either_order():
    bands = [("tt_025C_5v00, sample 1", -0.2434), ("tt_025C_3v30, sample 3", -0.2554)]
    for order in (bands, bands[::-1]):
        assert measure.worst_dead_band(order) == ("tt_025C_3v30, sample 3", -0.2554)


def test_failed_level_ranks_worst_in_either_position():
    assert failed_band() == pytest.approx(-5 * VDD)
    bands = [("nominal", -0.2434), ("sample 2", failed_band()), ("sample 4", -3.0)]
    for order in (bands, bands[::-1]):
        assert measure.worst_dead_band(order)[0] == "sample 2"


def test_tie_keeps_the_first():
    assert measure.worst_dead_band([("first", -0.2), ("second", -0.2)])[0] == "first"


def test_worst_of_no_run_fails():
    with pytest.raises(measure.MeasureError, match="no dead band"):
        measure.worst_dead_band(iter(()))


@pytest.mark.parametrize("missing", [None, float("nan")])
def test_run_with_no_dead_band_fails(missing):
    with pytest.raises(measure.MeasureError, match="sample 3"):
        measure.worst_dead_band([("sample 1", -0.2), ("sample 3", missing)])


def test_worst_case_of_each_cell(tmp_path):
    runs = [run_in(tmp_path, "r", sample=1, static_deadband_v=-0.25),
            run_in(tmp_path, "r", sample=2, static_deadband_v=-0.26),
            run_in(tmp_path, "i", sample=1, static_deadband_v=failed_band()),
            run_in(tmp_path, "i", sample=2, static_deadband_v=-0.1)]
    worst = deadband.worst_cases(runs)
    assert [(run.sample, volts) for run, volts in worst.values()] == [(2, -0.26), (1, -25.0)]


# ----------------------------------------------------------------------
# Binding rows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("figure,value,met", [
    ("shift_errors",   0,      True),
    ("shift_errors",   1,      False),
    ("held",           1,      True),
    ("held",           0,      False),
    ("agreement_frac", 0.16,   True),
    ("agreement_frac", 0.1601, False),
])
def test_binding_limit_and_one_step_past(tmp_path, figure, value, met):
    run = run_in(tmp_path, "r", **{figure: value})
    misses = deadband.judge(run, LIMITS, PENDING)
    assert (misses == []) is met
    if not met:
        assert [(miss.row, miss.value, miss.pending) for miss in misses] == [(f"{LIMITS['r'][figure].row}", value, None)]


def test_covered_miss_names_its_pending_row(tmp_path):
    run = run_in(tmp_path, "i", sample=1, agreement_frac=3.0)
    [miss] = deadband.judge(run, LIMITS, PENDING)
    assert (miss.row, miss.pending, miss.corner, miss.sample) == (
        "agreement_i", "sweep5v:spec:agreement_i", "tt_025C_5v00", 1)


def test_uncovered_miss_has_no_pending_row(tmp_path):
    run = run_in(tmp_path, "r", corner="ss_100C_3v00", agreement_frac=3.0)
    [miss] = deadband.judge(run, LIMITS, PENDING)
    assert (miss.row, miss.pending) == ("agreement_r", None)


def test_pending_row_of_the_schematic_does_not_cover_the_layout(tmp_path):
    run = run_in(tmp_path, "ii", agreement_frac=3.0)
    [miss] = deadband.judge(run, LIMITS, {"sweep5v:spec:agreement_ii/schematic"})
    assert miss.pending is None


def test_unmeasured_binding_figure_fails(tmp_path):
    run = run_in(tmp_path, "r")
    del run.result.figures["held"]
    with pytest.raises(measure.MeasureError, match="no held"):
        deadband.judge(run, LIMITS, PENDING)


def test_binding_limits_come_from_the_locked_rows():
    for circuit in ("r", "i", "ii"):
        assert {figure: (limit.row, limit.sense, limit.value) for figure, limit in LIMITS[circuit].items()} == {
            "shift_errors": (f"shift_{circuit}", "max", 0), "held": (f"retention_{circuit}", "min", 1),
            "agreement_frac": (f"agreement_{circuit}", "max", 0.16)}


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(OSError):
        deadband.binding_limits(tmp_path / "nokit.limits.toml")


def test_pending_rows_are_first_words(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# heading\n\nsweep5v:spec:agreement_i   a reason with words\n  fault:max_for_min  another\n")
    assert deadband.pending_rows(path) == {"sweep5v:spec:agreement_i", "fault:max_for_min"}


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(OSError):
        deadband.pending_rows(tmp_path / "pending")


# ----------------------------------------------------------------------
# Reading runs
# ----------------------------------------------------------------------

def test_good_post_reads_clean(tmp_path):
    run = run_in(tmp_path, "r")
    assert run.result.failures == [] and run.result.figures["static_deadband_v"] == -0.2434


def test_garbled_post_fails_the_run(tmp_path):
    text = post_text(GOOD).replace("held = 1", "held = yes")
    assert any("unread line" in failure for failure in run_in(tmp_path, "r", text=text).result.failures)


def test_missing_post_fails_the_run(tmp_path):
    run = deadband.read_run(deadband.Run("sweep5v_flop_r", "r", "tt_025C_5v00", 0, str(tmp_path / "none")))
    assert run.result.failures == ["the run left no measurement"]


def test_post_without_a_needed_figure_fails_the_run(tmp_path):
    figures = {name: value for name, value in GOOD.items() if name != "static_deadband_v"}
    assert run_in(tmp_path, "r", text=post_text(figures)).result.failures == ["post.log gives no static_deadband_v"]


def test_failed_level_keeps_the_run(tmp_path):
    message = "slice_i: level failed, quasi-static levels: the levels have not settled at a 2500 us ramp"
    text = post_text({**GOOD, "static_deadband_v": failed_band(), "agreement_frac": 3.0}, [message])
    run = run_in(tmp_path, "i", text=text)
    assert run.result.failures == [] and len(run.result.level_failures) == 1


# ----------------------------------------------------------------------
# Runs and signoff's exit status
# ----------------------------------------------------------------------

def test_twelve_runs_a_slice():
    corners = harness.ci_corners()
    runs = deadband.planned(["r", "i"], corners, 4, "out")
    assert len(runs) == 24
    places = {(run.corner, run.sample) for run in runs if run.circuit == "i"}
    assert {sample for corner, sample in places if corner == "tt_025C_3v30"} == {0, 1, 2, 3, 4}
    assert {sample for corner, sample in places if corner == "ss_100C_4v50"} == {0}
    assert runs[1].folder == "out/samples/spec/slice_r/tt_025C_5v00_sample_1"


def test_typical_only_runs_samples_at_tt():
    runs = deadband.planned(["r"], harness.ci_corners(), 3, "out", typical_only=True)
    assert [(run.corner, run.sample) for run in runs] == [
        (corner, sample) for corner in ("tt_025C_5v00", "tt_025C_3v30") for sample in (1, 2, 3)]


def test_sim_command():
    assert deadband.sim_command(["r", "i"], ["tt_025C_5v00", "tt_025C_3v30"], 4, 2, "/x/samples") == [
        "signoff", "sim", "signoff/sweep5v.toml", "slice_r", "slice_i", "--corner", "tt_025C_5v00,tt_025C_3v30",
        "--samples", "4", "-j", "2", "--out", "/x/samples"]


MISS = deadband.Miss("sweep5v_flop_i", "agreement_i", "tt_025C_5v00", 1, 3.0, "at most 0.16",
                     "sweep5v:spec:agreement_i")


def test_exit_explained_by_a_miss_found_here():
    output = "row shift_i, met: 0\nrow agreement_i, missed: 3 (at most 0.16) at tt_025C_5v00 sample 1\n"
    assert deadband.unexplained(1, output, [MISS]) == []


def test_clean_exit_of_the_nominal_runs():
    assert deadband.unexplained(0, "slice_r tt_025C_5v00: shift_errors=0\n", [MISS]) == []


@pytest.mark.parametrize("status,output,misses", [
    (1, "row agreement_i, missed: 3\n", []),
    (1, "row agreement_i, missed: 3\nrow retention_i, not measured: no run\n", [MISS]),
    (1, "slice_r tt_025C_5v00: the deck ran no analysis\n", [MISS]),
    (0, "row agreement_i, met: 0.1\n", [MISS]),
    (2, "", []),
])
def test_exit_not_explained_fails(status, output, misses):
    assert deadband.unexplained(status, output, misses)


# ----------------------------------------------------------------------
# Writers
# ----------------------------------------------------------------------

def small_set(tmp_path):
    runs = [run_in(tmp_path, "r", "tt_025C_5v00", 0),
            run_in(tmp_path, "r", "tt_025C_5v00", 1, static_deadband_v=-0.2554),
            run_in(tmp_path, "r", "ss_100C_4v50", 0, static_deadband_v=-0.2),
            run_in(tmp_path, "i", "tt_025C_5v00", 0, agreement_frac=3.0, static_deadband_v=failed_band(),
                   levels_unswitched=4)]
    misses = [miss for run in runs for miss in deadband.judge(run, LIMITS, PENDING)]
    return runs, deadband.worst_cases(runs), misses


def test_json_holds_runs_worst_and_misses(tmp_path):
    runs, worst, misses = small_set(tmp_path)
    path = tmp_path / "figures.json"
    deadband.write_json(path, runs, worst, misses, "python3 -m sweepflop.deadband --samples 1")
    data = json.loads(path.read_text())
    assert data["command"] == "python3 -m sweepflop.deadband --samples 1"
    assert [(run["cell"], run["corner"], run["sample"]) for run in data["runs"]][1] == (
        "sweep5v_flop_r", "tt_025C_5v00", 1)
    assert data["runs"][0]["figures"]["shift_errors_25ns"] == 14 and data["runs"][0]["failures"] == []
    assert data["worst"]["sweep5v_flop_r"] == {"static_deadband_v": -0.2554, "corner": "tt_025C_5v00", "sample": 1}
    assert data["worst"]["sweep5v_flop_i"]["static_deadband_v"] == -25.0
    assert data["misses"] == [{"cell": "sweep5v_flop_i", "row": "agreement_i", "corner": "tt_025C_5v00",
                               "sample": 0, "value": 3.0, "pending": "sweep5v:spec:agreement_i"}]


def test_rst_tables_worst_case_and_command(tmp_path):
    runs, worst, misses = small_set(tmp_path)
    text = deadband.rst(runs, worst, misses, "python3 -m sweepflop.deadband --samples 1")
    assert text.count(".. list-table::") == 4
    assert "bench slice_r at tt_025C_5v00 in the nominal run and sample 1," in text
    assert "bench slice_r at ss_100C_4v50 in the nominal run," in text
    assert "is -0.255 V at tt_025C_5v00, sample 1." in text
    assert "is -25.000 V at tt_025C_5v00, nominal, the failing value of a level measurement that failed." in text
    assert "     - -0.255\n" in text and "     - -25.000\n" in text
    assert "sweep5v:spec:agreement_i" in text
    assert text.rstrip().endswith("``python3 -m sweepflop.deadband --samples 1``.")


def test_summary_counts_failed_levels_apart(tmp_path):
    runs = [run_in(tmp_path, "i", "tt_025C_5v00", sample, static_deadband_v=volts)
            for sample, volts in ((1, -0.2), (2, -0.4), (3, failed_band()))]
    runs[2].result.level_failures.append("the levels have not settled")
    text = deadband.summary_rst(runs, deadband.worst_cases(runs), "make montecarlo")
    rows = text.split("   * - sweep5v_flop_i\n")[1].split("\n")
    assert [line.removeprefix("     - ") for line in rows[:7]] == [
        "tt_025C_5v00", "3", "1", "-25.000", "sample 3", "-0.300", "-0.200"]


def test_summary_names_the_simulation_time(tmp_path):
    runs = [run_in(tmp_path, "r", "tt_025C_5v00", sample, static_deadband_v=-0.25) for sample in (1, 2)]
    cost = deadband.cost_words(600, 1500, 2)
    assert cost == "Its simulations took 10.0 minutes on 2 jobs and 25.0 CPU-minutes."
    text = deadband.summary_rst(runs, deadband.worst_cases(runs), "make montecarlo", cost)
    assert text.rstrip().endswith("``make montecarlo``. " + cost)


def test_no_run_writes_both_files(tmp_path, monkeypatch):
    out = tmp_path / "out"
    for corner in harness.ci_corners():
        folder = out / "nominal" / "spec" / "slice_r" / corner.name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_text(GOOD))
    paths = [tmp_path / "figures.json", tmp_path / "figures.rst"]
    assert deadband.main(["--benches", "slice_r", "--samples", "0", "--out", str(out), "--no-run",
                          "--json", str(paths[0]), "--rst", str(paths[1])]) == 0
    assert len(json.loads(paths[0].read_text())["runs"]) == 4 and paths[1].is_file()


def test_no_run_with_a_missing_run_writes_nothing(tmp_path):
    out = tmp_path / "out"
    for corner in harness.ci_corners()[1:]:
        folder = out / "nominal" / "spec" / "slice_r" / corner.name
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(post_text(GOOD))
    path = tmp_path / "figures.json"
    path.write_text("{}")
    assert deadband.main(["--benches", "slice_r", "--samples", "0", "--out", str(out), "--no-run",
                          "--json", str(path)]) == 1
    assert not path.exists()


@pytest.mark.parametrize("samples", ["1", "-2"])
def test_one_sample_is_refused(samples):
    with pytest.raises(SystemExit):
        deadband.main(["--samples", samples, "--no-run"])


# ----------------------------------------------------------------------
# Runs shared with signoff's spec check
# ----------------------------------------------------------------------

CORNERS = [corner.name for corner in harness.ci_corners()]
SIGNOFF_SAMPLES = {(circuit, "tt_025C_5v00", sample) for circuit in ("r", "i", "ii") for sample in (1, 2, 3, 4)}


def test_signoff_runs_the_samples_at_tt_025C_5v00():
    assert deadband.signoff_share() == SIGNOFF_SAMPLES


def test_signoff_share_follows_corners_and_samples_of_the_rows(tmp_path):
    path = tmp_path / "limits.toml"
    corners = "".join(f'[[corner]]\nname = "{corner.name}"\nprocess = "{corner.process}"\nvdd = {corner.vdd}\n'
                      f"temp = {corner.temp}\n\n" for corner in harness.ci_corners())
    path.write_text(corners + '[[spec]]\nname = "a"\nfigure = "slice_r.held"\nmin = 1\nsamples = 2\n'
                    'corners = ["tt_025C_3v30"]\n\n[[spec]]\nname = "b"\nfigure = "slice_i.held"\nmin = 1\n\n'
                    '[[spec]]\nname = "c"\nfigure = "edges_r.longest_10khz_ns"\nstretch = true\n')
    assert deadband.signoff_share(path) == (
        {("r", "tt_025C_3v30", 1), ("r", "tt_025C_3v30", 2)} | {("i", corner, 0) for corner in CORNERS})


def test_own_passes_leave_signoff_its_samples():
    assert deadband.passes(["r", "i"], harness.ci_corners(), 4, False, SIGNOFF_SAMPLES) == [
        ("nominal", CORNERS, 0), ("samples", ["tt_025C_3v30"], 4)]


def test_own_passes_without_signoff_run_everything():
    assert deadband.passes(["r", "i"], harness.ci_corners(), 4, False) == [
        ("nominal", CORNERS, 0), ("samples", ["tt_025C_5v00", "tt_025C_3v30"], 4)]
    assert deadband.passes(["r"], harness.ci_corners(), 200, True) == [
        ("samples", ["tt_025C_5v00", "tt_025C_3v30"], 200)]


@pytest.mark.parametrize("samples", [5, 6])
def test_more_samples_than_signoff_runs_would_run_some_twice(samples):
    with pytest.raises(ValueError, match="slice_r at tt_025C_5v00, sample 1 again"):
        deadband.passes(["r", "i"], harness.ci_corners(), samples, False, SIGNOFF_SAMPLES)


def test_runs_of_signoff_are_read_from_its_folder():
    runs = deadband.hand_over(deadband.planned(["r"], harness.ci_corners(), 4, "out"), SIGNOFF_SAMPLES, "so")
    theirs = [(run.corner, run.sample, run.folder) for run in runs if run.signoff]
    assert theirs == [("tt_025C_5v00", sample, f"so/spec/slice_r/tt_025C_5v00_sample_{sample}")
                      for sample in (1, 2, 3, 4)]
    assert len(runs) == 12 and all(run.folder.startswith("out/") for run in runs if not run.signoff)


def shared_tree(tmp_path):
    """Own runs and records under out, and signoff's runs of R under so, each with a good post.log."""
    out, signoff_out = tmp_path / "out", tmp_path / "so"
    runs = deadband.hand_over(deadband.planned(["r"], harness.ci_corners(), 4, str(out)), SIGNOFF_SAMPLES,
                              str(signoff_out))
    for run in runs:
        Path(run.folder).mkdir(parents=True)
        (Path(run.folder) / "post.log").write_text(post_text(GOOD))
        (Path(run.folder) / "run.sp").write_text(bench.run_text((deadband.ROOT / "benches" / "slice_r.sp").read_text()))
    for name in ("nominal", "samples"):
        (out / f"{name}.log").write_text("row shift_r, met: 0\n")
        (out / f"{name}.status").write_text("0\n")
    return out, signoff_out, runs


def gather(out, signoff_out, json_path):
    return deadband.main(["--benches", "slice_r", "--samples", "4", "--out", str(out), "--signoff-out",
                          str(signoff_out), "--gather", "--json", str(json_path)])


def test_gather_judges_own_runs_and_signoffs(tmp_path):
    out, signoff_out, _ = shared_tree(tmp_path)
    path = tmp_path / "figures.json"
    assert gather(out, signoff_out, path) == 0
    data = json.loads(path.read_text())
    assert len(data["runs"]) == 12
    folders = {(run["corner"], run["sample"]): run["folder"] for run in data["runs"]}
    assert folders[("tt_025C_5v00", 2)] == str(signoff_out / "spec" / "slice_r" / "tt_025C_5v00_sample_2")
    assert folders[("tt_025C_3v30", 2)] == str(out / "samples" / "spec" / "slice_r" / "tt_025C_3v30_sample_2")


def test_gather_fails_on_a_missing_post_log_of_signoff(tmp_path):
    out, signoff_out, _ = shared_tree(tmp_path)
    (signoff_out / "spec" / "slice_r" / "tt_025C_5v00_sample_3" / "post.log").unlink()
    path = tmp_path / "figures.json"
    assert gather(out, signoff_out, path) == 1
    assert not path.exists()


@pytest.mark.parametrize("change", ["other", "missing"])
def test_gather_fails_on_a_run_of_another_deck(tmp_path, change):
    out, signoff_out, _ = shared_tree(tmp_path)
    deck = signoff_out / "spec" / "slice_r" / "tt_025C_5v00_sample_4" / "run.sp"
    if change == "missing":
        deck.unlink()
    else:
        deck.write_text(deck.read_text().replace("levels_2500us", "levels_250us"))
    path = tmp_path / "figures.json"
    assert gather(out, signoff_out, path) == 1
    assert not path.exists()


def test_gather_fails_on_a_missing_run_folder_of_signoff(tmp_path):
    out, signoff_out, _ = shared_tree(tmp_path)
    shutil.rmtree(signoff_out / "spec" / "slice_r" / "tt_025C_5v00_sample_1")
    assert gather(out, signoff_out, tmp_path / "figures.json") == 1


def test_gather_fails_without_signoffs_output(tmp_path):
    out, signoff_out, _ = shared_tree(tmp_path)
    shutil.rmtree(signoff_out)
    assert gather(out, signoff_out, tmp_path / "figures.json") == 1


@pytest.mark.parametrize("record,text", [("samples.status", None), ("nominal.log", None), ("nominal.status", "x\n")])
def test_gather_fails_without_the_record_of_an_own_pass(tmp_path, record, text):
    out, signoff_out, _ = shared_tree(tmp_path)
    if text is None:
        (out / record).unlink()
    else:
        (out / record).write_text(text)
    assert gather(out, signoff_out, tmp_path / "figures.json") == 1


def test_gather_fails_when_signoff_sim_exited_without_a_miss(tmp_path):
    out, signoff_out, _ = shared_tree(tmp_path)
    (out / "samples.status").write_text("1\n")
    assert gather(out, signoff_out, tmp_path / "figures.json") == 1


def test_runs_only_simulates_the_own_share(tmp_path, monkeypatch):
    commands = []

    def simulate(command, log):
        commands.append(command)
        return 0, ""

    monkeypatch.setattr(deadband, "simulate", simulate)
    json_path = tmp_path / "figures.json"
    assert deadband.main(["--samples", "4", "--jobs", "2", "--out", str(tmp_path / "out"), "--signoff-out",
                          str(tmp_path / "so"), "--runs-only", "--json", str(json_path)]) == 0
    assert [command[command.index("--corner") + 1:command.index("--corner") + 4] for command in commands] == [
        [",".join(CORNERS), "--samples", "0"], ["tt_025C_3v30", "--samples", "4"]]
    assert all(command[3:5] == ["slice_r", "slice_i"] for command in commands)
    assert not json_path.exists()


@pytest.mark.parametrize("mode", ["--runs-only", "--gather"])
def test_shared_modes_need_signoffs_folder(mode):
    with pytest.raises(SystemExit):
        deadband.main(["--samples", "4", mode])


def test_shared_modes_refuse_samples_that_signoff_runs_in_part():
    with pytest.raises(SystemExit):
        deadband.main(["--samples", "6", "--signoff-out", "so", "--runs-only"])


def test_rst_names_the_runs_of_signoff(tmp_path):
    runs = [run_in(tmp_path, "r", "tt_025C_5v00", sample) for sample in (0, 1, 2)]
    runs[1].signoff = runs[2].signoff = True
    text = deadband.rst(runs, deadband.worst_cases(runs), [], "gather")
    assert ("in the nominal run and mismatch samples 1 to 2, of which mismatch samples 1 to 2 come from "
            "signoff's spec check, with") in text
