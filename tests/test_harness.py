# ======================================================================
# test_harness.py  ngspice jobs, their checks and their cache
# ======================================================================

import re
import threading
from pathlib import Path

import pytest

from sweepflop import harness

CASES   = Path(__file__).resolve().parent / "cases"
MODELS  = CASES / "harness_models.lib"
DIVIDER = CASES / "harness_divider.sp"
ABORTED = CASES / "harness_aborted_log.txt"
NOMINAL = harness.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
LOW     = harness.Corner("tt_025C_3v30", "tt", 3.3, 25.0)

CIRCUIT = """\
VTOP  top  0    {vdd}
X1    top  mid  0  harness_divider
.csparam mismatch = {harness_mismatch}
"""

# The runaway current source drives its node faster than any timestep can
# follow, so the transient aborts after mid has been measured.
RUNAWAY = CIRCUIT + """\
CRUN  runaway  0  1p
BRUN  0  runaway  I = 1e-3*exp(10*v(runaway))
"""


def control(*printed, end="quit"):
    return "\n".join(["op", "let top = v(top)", "let mid = v(mid)", *printed, end])


def divider(name="divider", netlist=DIVIDER, corner=NOMINAL, sample=0, circuit=CIRCUIT,
            commands=control("print top mid"), results=("top", "mid")):
    return harness.Job(name, str(netlist), corner, sample, circuit, commands, results)


def run(tmp_path, *jobs, workers=1):
    return harness.run(jobs, workers, tmp_path / "harness", MODELS)


def refusal(tmp_path, job):
    """The message with which the harness refuses one job."""
    with pytest.raises(harness.JobError) as refused:
        run(tmp_path, job)
    return str(refused.value)


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

def test_clean_job_gives_floats_in_result_order(tmp_path):
    results = run(tmp_path, divider(results=("mid", "top")))
    assert list(results) == ["divider"]
    assert list(results["divider"].items()) == [("mid", 2.5), ("top", 5.0)]
    assert all(type(value) is float for value in results["divider"].values())


@pytest.mark.parametrize("printed, reason", [
    (["print mid"],                     "no result for top"),
    (["print top mid", "print mid"],    "mid is printed twice"),
    (["print top", "echo mid = abc"],   "can't read mid = 'abc'"),
    (["print top", "echo mid = nan"],   "can't read mid = 'nan'"),
    (["print top", "echo mid = 1e999"], "mid is not finite"),
])
def test_result_lines_are_checked(tmp_path, printed, reason):
    assert reason in refusal(tmp_path, divider(commands=control(*printed)))


# ----------------------------------------------------------------------
# Operating point fallback
# ----------------------------------------------------------------------

@pytest.mark.parametrize("log, line", [("measure_gmin_log.txt",   "gmin stepping"),
                                       ("measure_source_log.txt", "source stepping")])
def test_fallback_log_fails(log, line):
    with pytest.raises(harness.JobError, match=f"fell back from a direct .*{line}"):
        harness.parse((CASES / log).read_text(), ())


# Option noopiter skips the direct Newton solve of the operating point, and
# gminsteps=0 then leaves ngspice only source stepping.
@pytest.mark.parametrize("options, line", [("noopiter",              "gmin stepping"),
                                           ("noopiter gminsteps=0", "source stepping")])
def test_fallback_run_fails(tmp_path, options, line):
    job = divider(circuit=CIRCUIT + f".option {options}\n")
    assert "fell back from a direct operating point (Note: Starting" in refusal(tmp_path, job)
    assert line in (tmp_path / "harness" / "runs" / "divider" / "run.log").read_text()


# ----------------------------------------------------------------------
# Mid-supply crossings
# ----------------------------------------------------------------------

def crossings(count):
    return divider(commands=control(f"let mid_crossings = {count}", "print mid mid_crossings"),
                   results=("mid", "mid_crossings"))


def test_one_crossing_passes(tmp_path):
    assert run(tmp_path, crossings(1))["divider"] == {"mid": 2.5, "mid_crossings": 1.0}


def test_second_crossing_fails(tmp_path):
    assert "mid crosses mid-supply 2 times" in refusal(tmp_path, crossings(2))


# ----------------------------------------------------------------------
# ngspice failures
# ----------------------------------------------------------------------

def test_error_line_fails(tmp_path):
    job = divider(commands=control("print top mid", "let spare = absent"))
    message = refusal(tmp_path, job)
    assert re.search(r'ngspice error at line \d+: Error: RHS "absent" invalid', message)


def test_aborted_transient_fails(tmp_path):
    job = divider(circuit=RUNAWAY, results=("mid",),
                  commands="tran 1p 10n uic\nmeas tran mid find v(mid) at=50p\nquit")
    message = refusal(tmp_path, job)
    assert re.search(r"ngspice error at line \d+: doAnalyses: TRAN:  Timestep too small", message)


@pytest.mark.parametrize("kept, dropped", [("Timestep too small", "simulation(s) aborted"),
                                           ("simulation(s) aborted", "Timestep too small")])
def test_aborted_log_fails(kept, dropped):
    lines = ABORTED.read_text().splitlines()
    text = "\n".join(line for line in lines if dropped not in line)
    with pytest.raises(harness.JobError, match=rf"ngspice error at line \d+: .*{re.escape(kept)}"):
        harness.parse(text, ("mid",))


def test_aborted_log_is_clean_without_its_abort_lines():
    lines = ABORTED.read_text().splitlines()
    text = "\n".join(line for line in lines if "Timestep" not in line and "aborted" not in line)
    assert harness.parse(text, ("mid",)) == {"mid": 2.5}


def test_nonzero_exit_fails(tmp_path):
    job = divider(commands=control("print top mid", end="quit 3"))
    assert "ngspice exit 3" in refusal(tmp_path, job)


# ----------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------

def test_cached_job_starts_no_ngspice(tmp_path, monkeypatch):
    first = run(tmp_path, divider())
    marker = tmp_path / "harness" / "runs" / "divider" / "marker"
    marker.touch()
    assert harness.cached([divider()], tmp_path / "harness", MODELS) == 1

    def again(job, out, models=None):
        raise AssertionError(f"{job.name} ran again")

    monkeypatch.setattr(harness, "execute", again)
    assert run(tmp_path, divider()) == first
    assert list(first["divider"]) == ["top", "mid"]
    assert marker.exists()


def test_same_job_keeps_its_key():
    assert harness.key(divider(), MODELS) == harness.key(divider(), MODELS)


@pytest.mark.parametrize("change", [dict(commands=control("print mid top")),
                                    dict(corner=LOW),
                                    dict(sample=1)],
                         ids=["deck", "corner", "sample"])
def test_key_follows_deck_corner_and_sample(change):
    assert harness.key(divider(**change), MODELS) != harness.key(divider(), MODELS)


def test_key_follows_sample_number():
    assert harness.key(divider(sample=1), MODELS) != harness.key(divider(sample=2), MODELS)


# signoff's faults check runs the build in a copy of the project.
def test_copied_netlist_keeps_its_key(tmp_path):
    copy = tmp_path / "copy" / "divider.sp"
    copy.parent.mkdir()
    copy.write_text(DIVIDER.read_text())
    assert harness.key(divider(netlist=copy), MODELS) == harness.key(divider(), MODELS)
    assert str(copy) in harness.deck(divider(netlist=copy), MODELS)


def test_changed_netlist_runs_again(tmp_path):
    netlist = tmp_path / "divider.sp"
    netlist.write_text(DIVIDER.read_text())
    before = harness.key(divider(netlist=netlist), MODELS)
    assert run(tmp_path, divider(netlist=netlist))["divider"]["mid"] == 2.5

    netlist.write_text(DIVIDER.read_text().replace("R2  mid  bottom  1k", "R2  mid  bottom  3k"))
    assert harness.key(divider(netlist=netlist), MODELS) != before
    assert run(tmp_path, divider(netlist=netlist))["divider"]["mid"] == 3.75


# ----------------------------------------------------------------------
# Run folders and workers
# ----------------------------------------------------------------------

def test_run_folder_is_emptied(tmp_path):
    folder = tmp_path / "harness" / "runs" / "divider"
    folder.mkdir(parents=True)
    (folder / "stale.log").write_text("mid = 9\n")
    assert run(tmp_path, divider())["divider"]["mid"] == 2.5
    assert sorted(path.name for path in folder.iterdir()) == ["run.cpu", "run.log", "run.sp"]


def test_shared_name_fails(tmp_path):
    with pytest.raises(harness.JobError, match="two jobs share a name"):
        run(tmp_path, divider(), divider(sample=1))
    assert not (tmp_path / "harness" / "runs").exists()


def test_two_workers_finish_two_jobs(tmp_path):
    results = run(tmp_path, divider("first"), divider("second", corner=LOW), workers=2)
    assert results == {"first": {"top": 5.0, "mid": 2.5}, "second": {"top": 3.3, "mid": 1.65}}


def test_jobs_run_up_to_worker_count(tmp_path, monkeypatch):
    # Each pair of jobs meets at the barrier, which two jobs reach only when
    # they run at once. One worker at a time breaks it at the time-out.
    barrier = threading.Barrier(2, timeout=10)
    lock = threading.Lock()
    running = {"now": 0, "most": 0}

    def meet(job, out, models=None):
        with lock:
            running["now"] += 1
            running["most"] = max(running["most"], running["now"])
        barrier.wait()
        with lock:
            running["now"] -= 1
        return {"top": 5.0, "mid": 2.5}

    monkeypatch.setattr(harness, "execute", meet)
    jobs = [divider(f"job{number}", sample=number) for number in range(4)]
    assert len(run(tmp_path, *jobs, workers=2)) == 4
    assert running["most"] == 2


# ----------------------------------------------------------------------
# CPU record
# ----------------------------------------------------------------------

# A transient of 200000 steps holds ngspice for about a second, against a
# few milliseconds for the operating point of the divider alone.
LONG = "tran 1n 200u 0 1n\n" + control("print top mid")


def recorded(tmp_path, name):
    return float((tmp_path / "harness" / "runs" / name / "run.cpu").read_text())


def test_cost_is_the_record_beside_the_log(tmp_path):
    costs = {}
    harness.run([divider()], 1, tmp_path / "harness", MODELS, costs)
    assert list(costs) == ["divider"]
    assert costs["divider"] == recorded(tmp_path, "divider")
    assert costs["divider"] >= 0.0


# Each job's record is its own child's usage, whichever job runs first and
# though both run at once.
@pytest.mark.parametrize("order", [("short", "long"), ("long", "short")])
def test_each_job_records_its_own_cpu(tmp_path, order):
    commands = {"short": control("print top mid"), "long": LONG}
    jobs = [divider(name, commands=commands[name], corner=NOMINAL if name == "short" else LOW)
            for name in order]
    costs = {}
    harness.run(jobs, 2, tmp_path / "harness", MODELS, costs)
    assert sorted(costs) == ["long", "short"]
    assert costs["long"] > 10 * costs["short"]
    assert costs["long"] > 0.1


def test_cached_job_has_no_cost(tmp_path):
    run(tmp_path, divider())
    costs = {}
    harness.run([divider()], 1, tmp_path / "harness", MODELS, costs)
    assert costs == {}


def test_failed_job_keeps_its_record(tmp_path):
    costs = {}
    with pytest.raises(harness.JobError, match="ngspice exit 3"):
        harness.run([divider(commands=control("print top mid", end="quit 3"))], 1,
                    tmp_path / "harness", MODELS, costs)
    assert costs == {}
    assert recorded(tmp_path, "divider") >= 0.0


def fake_execute(record):
    """An execute that writes the given CPU record, or none, and passes."""
    def execute(job, out, models=None):
        folder = Path(out) / "runs" / job.name
        folder.mkdir(parents=True, exist_ok=True)
        if record is not None:
            (folder / harness.CPU_RECORD).write_text(record)
        return {"top": 5.0, "mid": 2.5}
    return execute


@pytest.mark.parametrize("record, message", [(None,       "can't read its CPU record"),
                                             ("",         "can't read the CPU record .*''"),
                                             ("1.5 s\n", "can't read the CPU record .*'1.5 s'")],
                         ids=["missing", "empty", "garbled"])
def test_unreadable_record_fails_the_job(tmp_path, monkeypatch, record, message):
    monkeypatch.setattr(harness, "execute", fake_execute(record))
    with pytest.raises(harness.JobError, match=message):
        harness.run([divider()], 1, tmp_path / "harness", MODELS, {})
    assert harness.cached([divider()], tmp_path / "harness", MODELS) == 0


def test_record_is_not_read_without_costs(tmp_path, monkeypatch):
    monkeypatch.setattr(harness, "execute", fake_execute(None))
    assert run(tmp_path, divider())["divider"] == {"top": 5.0, "mid": 2.5}


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

def test_ci_corners_follow_locked_limits():
    assert harness.ci_corners() == (
        harness.Corner("tt_025C_5v00", "tt", 5.0,  25.0),
        harness.Corner("ss_100C_4v50", "ss", 4.5, 100.0),
        harness.Corner("tt_025C_3v30", "tt", 3.3,  25.0),
        harness.Corner("ss_100C_3v00", "ss", 3.0, 100.0),
    )


def test_missing_limits_fail(tmp_path):
    with pytest.raises(harness.JobError, match="can't read"):
        harness.ci_corners(tmp_path / "absent.limits.toml")


@pytest.mark.parametrize("text, message", [
    ('[[corner]\nname = "tt_025C_5v00"\n',                          "not TOML"),
    ('[[corner]]\nname = "tt_025C_5v00"\nprocess = "tt"\ntemp = 25\n', "vdd"),
    ('kind = "cells"\n',                                              "corner"),
    ('corner = []\n',                                                 "no corner"),
], ids=["syntax", "no-vdd", "no-corner", "empty"])
def test_garbled_limits_fail(tmp_path, text, message):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text(text)
    with pytest.raises(harness.JobError, match=message):
        harness.ci_corners(limits)


# ----------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------

def test_sample_writes_mismatch_section_and_seed():
    lines = harness.deck(divider(sample=3), MODELS).splitlines()
    assert f".lib {MODELS} tt_mm" in lines
    assert ".option seed=3" in lines


def test_sample_zero_writes_nominal_section_only():
    lines = harness.deck(divider(), MODELS).splitlines()
    assert f".lib {MODELS} tt" in lines
    assert not any("_mm" in line or "seed" in line for line in lines)


@pytest.mark.parametrize("sample, section", [(0, 0.0), (3, 1.0)])
def test_sample_reads_its_section(tmp_path, sample, section):
    job = divider(sample=sample, commands="op\nprint mismatch\nquit", results=("mismatch",))
    assert run(tmp_path, job)["divider"] == {"mismatch": section}


# ----------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------

def test_missing_netlist_is_named(tmp_path):
    absent = tmp_path / "absent_divider.sp"
    with pytest.raises(harness.JobError, match="can't read netlist .*absent_divider.sp"):
        run(tmp_path, divider(netlist=absent))
    assert not (tmp_path / "harness" / "runs").exists()


def test_missing_kit_models_fail(tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(harness.JobError, match="the kit's models are not at"):
        harness.run([divider()], 1, tmp_path / "harness")
