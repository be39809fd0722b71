# ======================================================================
# harness.py  ngspice jobs with a result cache
# ======================================================================

import concurrent.futures
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

ROOT       = Path(__file__).resolve().parent.parent
LIMITS     = ROOT / "signoff" / "sweep5v.limits.toml"
MODELS     = "libs.tech/combined/sky130.lib.spice"
OUT        = Path("build/harness")
CPU_RECORD = "run.cpu"


class JobError(RuntimeError):
    pass


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


def ci_corners(path=LIMITS):
    """The CI corners of the locked limits, in their order."""
    return read_corners(path)


def read_corners(path):
    """The corners of a signoff configuration, in their order."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        found = tuple(Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]))
                      for row in data["corner"])
    except OSError as error:
        raise JobError(f"can't read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise JobError(f"{path} is not TOML: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise JobError(f"{path}: a corner lacks or garbles {error}") from None
    if not found:
        raise JobError(f"{path} lists no corner")
    return found


# The corners that `make corners` adds, architecture section 5.
OTHER_CORNERS = (
    Corner("ff_n40C_5v50", "ff", 5.50, -40.0),
    Corner("ff_n40C_3v60", "ff", 3.60, -40.0),
    Corner("sf_025C_5v00", "sf", 5.00,  25.0),
    Corner("fs_025C_5v00", "fs", 5.00,  25.0),
)


# ----------------------------------------------------------------------
# Jobs
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Job:
    name:     str           # run folder under build/harness/runs
    netlist:  str           # subcircuit file, included as it is
    corner:   Corner
    sample:   int           # 0 for none, else the mismatch seed
    circuit:  str           # instances and sources
    control:  str           # commands of the control block
    results:  tuple         # names that the deck must print once each


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    models = Path(root) / "sky130A" / MODELS
    if not models.is_file():
        raise JobError(f"the kit's models are not at {models}")
    return models


def deck(job, models=None, netlist=None):
    """The whole deck of a job: models, corner, netlist, circuit and control block."""
    models = Path(models).resolve() if models else pdk_root()
    netlist = netlist or Path(job.netlist).resolve()
    section = job.corner.process + ("_mm" if job.sample else "")
    lines = [
        f"{job.name} at {job.corner.name}, sample {job.sample}",
        f".lib {models} {section}",
    ]
    if job.sample:
        lines.append(f".option seed={job.sample}")
    lines += [
        f".temp {job.corner.temp:g}",
        f".param vdd={job.corner.vdd:g}",
        f".include {netlist}",
        "",
        job.circuit.rstrip(),
        "",
        ".control",
        "set num_threads=1",
        job.control.rstrip(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def key(job, models=None):
    """Cache key of the netlist's contents, the deck's text, the corner and the sample.

    The names of the results and the top models file's contents are in it
    too, so that a job asking for another result, or an edited kit, runs
    again. The netlist's place is left out, so that a copy of the project,
    as signoff's faults check makes, finds the cache of the original.
    """
    models = Path(models).resolve() if models else pdk_root()
    try:
        netlist = Path(job.netlist).read_bytes()
    except OSError as error:
        raise JobError(f"{job.name}: can't read netlist {job.netlist}: {error.strerror}") from None
    try:
        library = models.read_bytes()
    except OSError as error:
        raise JobError(f"{job.name}: can't read models {models}: {error.strerror}") from None
    digest = hashlib.sha256()
    text = deck(job, models, netlist="NETLIST")
    for part in (netlist, text.encode(), job.corner.name.encode(), str(job.sample).encode(),
                 " ".join(job.results).encode(), library):
        digest.update(hashlib.sha256(part).digest())
    return digest.hexdigest()


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

FALLBACK = re.compile(r"gmin stepping|source stepping|trying gmin|trying source", re.I)
RESULT   = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
NUMBER   = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR    = re.compile(r"^\s*Error\b|simulation\(s\) aborted|timestep too small", re.I)


def fallback(log_text):
    """The first line where ngspice fell back from a direct operating point."""
    for line in log_text.splitlines():
        if FALLBACK.search(line):
            return line.strip()
    return None


def parse(text, names, where="the job"):
    """The named results of an ngspice log, each printed once as `name = value`."""
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if ERROR.search(line):
            raise JobError(f"{where}: ngspice error at line {number}: {line.strip()}")
        match = RESULT.match(line)
        if not match or match.group(1) not in wanted:
            continue
        name, value = match.groups()
        if name in found:
            raise JobError(f"{where}: {name} is printed twice")
        if not NUMBER.match(value):
            raise JobError(f"{where}: can't read {name} = {value!r}")
        found[name] = float(value)
        if not math.isfinite(found[name]):
            raise JobError(f"{where}: {name} is not finite")

    line = fallback(text)
    if line:
        raise JobError(f"{where}: ngspice fell back from a direct operating point ({line})")
    missing = [name for name in names if name not in found]
    if missing:
        raise JobError(f"{where}: no result for {', '.join(missing)}")

    # A measured signal crosses mid-supply at most once in its window. A
    # count of 0 is a stage that never switched, which the deck reports
    # as a failing value.
    for name, value in found.items():
        if name.endswith("_crossings") and value > 1:
            raise JobError(f"{where}: {name.removesuffix('_crossings')} crosses mid-supply "
                           f"{value:g} times")
    return {name: found[name] for name in names}


# ----------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------

def execute(job, out, models=None):
    """One job in its own emptied folder; its results, or JobError.

    The CPU seconds of the ngspice process are written to run.cpu beside
    run.log, whether the job passes or fails.
    """
    folder = Path(out) / "runs" / job.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck(job, models))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, env=environment)

        # wait4 gives the usage of this child alone, where the RUSAGE_CHILDREN
        # total would mix in the jobs of the other workers.
        _, wait_status, usage = os.wait4(child.pid, 0)
        child.returncode = status = os.waitstatus_to_exitcode(wait_status)
    (folder / CPU_RECORD).write_text(f"{usage.ru_utime + usage.ru_stime:.3f}\n")
    text = (folder / "run.log").read_text(errors="replace")
    if status != 0:
        raise JobError(f"{job.name}: ngspice exit {status}, see {folder / 'run.log'}")
    return parse(text, job.results, job.name)


def cpu_seconds(job, out=OUT):
    """The CPU seconds of a job's last run, from the record beside its run.log."""
    record = Path(out) / "runs" / job.name / CPU_RECORD
    try:
        text = record.read_text().strip()
    except OSError as error:
        raise JobError(f"{job.name}: can't read its CPU record {record}: {error.strerror}") from None
    if not NUMBER.match(text):
        raise JobError(f"{job.name}: can't read the CPU record {record}: {text!r}")
    return float(text)


def run(jobs, workers=1, out=OUT, models=None, costs=None):
    """Results of every job by name, from the cache where its key is there.

    A dictionary given as costs receives the CPU seconds of each job that
    ran, by name; a job taken from the cache gets no entry.
    """
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise JobError("two jobs share a name, so they would share a run folder")
    cache = Path(out) / "cache"
    cache.mkdir(parents=True, exist_ok=True)

    results, to_run, keys = {}, [], {}
    for job in jobs:
        keys[job.name] = key(job, models)
        stored = cache / f"{keys[job.name]}.json"
        if stored.is_file():
            results[job.name] = json.loads(stored.read_text())
        else:
            to_run.append(job)

    errors = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(execute, job, out, models): job for job in to_run}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            try:
                results[job.name] = future.result()
                if costs is not None:
                    costs[job.name] = cpu_seconds(job, out)
            except JobError as error:
                errors.append(str(error))
                continue
            (cache / f"{keys[job.name]}.json").write_text(json.dumps(results[job.name]))
    if errors:
        raise JobError("\n".join(sorted(errors)))
    return {name: results[name] for name in names}


def cached(jobs, out=OUT, models=None):
    """How many of the jobs the cache already holds."""
    cache = Path(out) / "cache"
    return sum((cache / f"{key(job, models)}.json").is_file() for job in jobs)
