# ======================================================================
# test_level_sense.py  sense and bound of the 25 ns switching levels
# ======================================================================

import shutil

import pytest

from sweepflop import bench, measure

# ----------------------------------------------------------------------
# Synthetic flip-flop
# ----------------------------------------------------------------------
# Each stage reaches mid-supply DELAY after its clock edge passes the
# stage's own quasi-static level for that data edge. The four levels
# differ, so a reading taken on the wrong clock or data edge shows.

LEVELS = {                  # share of VPWR
    "master_high": 0.62,    # 3.1 V at 5 V
    "master_low":  0.54,    # 2.7 V
    "slave_high":  0.32,    # 1.6 V
    "slave_low":   0.24,    # 1.2 V
}
DELAY   = 1e-9              # clock passing its level to output at mid-supply
FLIP    = 0.2e-9            # output transition, rail to rail
FOLLOWS = dict((net, follows) for net, _, follows in bench.CIRCUITS["r"].storage)["m"]

RUNS = [("levels_25ns", bench.SLOW_EDGE, bench.LEVEL_HOLD)] + [
    (f"levels_{bench.ramp_name(ramp)}", ramp, bench.RAMP_HOLD) for ramp in bench.RAMPS]


def source(points):
    """A PWL source's value as a function of time, holding its last point."""
    times = [point[0] for point in points]
    values = [point[1] for point in points]
    return lambda time: values[-1] if time >= times[-1] else measure.value_at(times, values, time)


def flip_times(clock, data):
    """Mid-supply times of the master and slave outputs in a level run.

    Both stages start at 0, as the run's preset phase leaves them. D
    moves only while the clock is flat, so it is read at each ramp's start.
    """
    data_at = source(data)
    master = slave = 0
    master_flips, slave_flips = [], []
    for (start, first), (stop, last) in zip(clock, clock[1:]):
        if last > first:
            bit = round(data_at(start))
            if bit == master:
                continue
            master = bit
            level = LEVELS["master_high" if bit else "master_low"]
            master_flips.append(start + (stop - start) * (level - first) / (last - first) + DELAY)
        elif last < first and slave != master:
            slave = master
            level = LEVELS["slave_high" if slave else "slave_low"]
            slave_flips.append(start + (stop - start) * (level - first) / (last - first) + DELAY)
    return master_flips, slave_flips


def output(flips, follows=True):
    """PWL points of a stage output, in shares of VPWR, that starts on the
    side of a stored 0 and toggles at each flip."""
    share = 0.0 if follows else 1.0
    points = [(0.0, share)]
    for flip in flips:
        points += [(flip - FLIP / 2, share), (flip + FLIP / 2, 1.0 - share)]
        share = 1.0 - share
    return points


# ----------------------------------------------------------------------
# Level runs
# ----------------------------------------------------------------------

def step_of(ramp):
    """Largest time step of a level run, as the bench deck sets it."""
    return bench.LEVEL_STEP if ramp == bench.SLOW_EDGE else ramp / bench.RAMP_POINTS


ROW = " ".join(["%.15e"] * 6)


def write_levels(folder, name, ramp, hold, vdd, master_moves=True):
    """A level run sampled at the deck's step and at every source corner.

    master_moves False leaves x1.m where the preset put it.
    """
    clock, data, _, stop = bench.level_timing(ramp, hold)
    master_flips, slave_flips = flip_times(clock, data)
    if not master_moves:
        master_flips = []

    step = step_of(ramp)
    grid = {step * number for number in range(round(stop / step) + 1)}
    corners = {time for time, _ in clock + data} | {stop}
    times = sorted({round(time, 15) for time in grid | corners if 0 <= time <= stop})

    waves = [source(points) for points in (clock, data, output(master_flips, FOLLOWS), output(slave_flips))]
    lines = ["time v(vpwr) v(clk_n) v(d) v(x1.m) v(q1)"]
    for time in times:
        lines.append(ROW % (time, vdd, *(vdd * wave(time) for wave in waves)))
    (folder / f"{name}.txt").write_text("\n".join(lines) + "\n")


def write_runs(folder, vdd):
    for name, ramp, hold in RUNS:
        write_levels(folder, name, ramp, hold, vdd)
    return folder


@pytest.fixture(scope="module")
def runs_5v(tmp_path_factory):
    return write_runs(tmp_path_factory.mktemp("levels_5v"), 5.0)


@pytest.fixture(scope="module")
def at_5v(runs_5v):
    return bench.level_figures(runs_5v)


@pytest.fixture(scope="module")
def at_3v3(tmp_path_factory):
    return bench.level_figures(write_runs(tmp_path_factory.mktemp("levels_3v3"), 3.3))


@pytest.fixture
def copy_5v(runs_5v, tmp_path):
    """The 5 V runs in a folder of the test's own, which it may change."""
    return shutil.copytree(runs_5v, tmp_path / "runs")


# ----------------------------------------------------------------------
# Sense and bound
# ----------------------------------------------------------------------
# On a 25 ns edge the clock runs on for DELAY past a stage's level before
# its output reaches mid-supply, so the master reads high and the slave
# low by the clock's slope times DELAY.

def sampling(vdd, ramp):
    """Most by which the written samples misplace a level.

    A flip at least two steps long is read exactly, because both samples
    around mid-supply lie on its straight part. A shorter one may read up
    to half a step and half a flip away, at the clock's slope.
    """
    step = step_of(ramp)
    if FLIP >= 2 * step:
        return 0.0
    return vdd / ramp * (step + FLIP) / 2


def tolerance(vdd, static_ramp):
    """Sampling of both runs, and the delay seen at the settled ramp's slope."""
    return sampling(vdd, bench.SLOW_EDGE) + sampling(vdd, static_ramp) + vdd / static_ramp * DELAY


def sense_and_bound(figures, vdd):
    """Every level read at 25 ns edges on the wrong side of its quasi-static
    level, or further from it than the clock's slope times DELAY allows."""
    if "static_ramp_us" not in figures:
        return ["the quasi-static levels did not settle"]
    shift = vdd / bench.SLOW_EDGE * DELAY
    margin = tolerance(vdd, figures["static_ramp_us"] * 1e-6)

    wrong = []
    for name in measure.LEVEL_NAMES:
        fast = figures[f"{name}_v"]
        static = figures[f"static_{name}_v"]
        lead = fast - static if name.startswith("master") else static - fast
        if lead < 0:
            wrong.append(f"{name} reads {fast:.4f} V at 25 ns edges, on the wrong side of {static:.4f} V")
        elif abs(lead - shift) > margin:
            wrong.append(f"{name} reads {lead:.4f} V past {static:.4f} V, where {shift:.4f} +- {margin:.4f} V is due")
    return wrong


def test_25ns_levels_lie_past_quasi_static_at_5v(at_5v):
    figures, failures = at_5v
    assert failures == []
    assert sense_and_bound(figures, 5.0) == []


def test_25ns_levels_lie_past_quasi_static_at_3v3(at_3v3):
    figures, failures = at_3v3
    assert failures == []
    assert sense_and_bound(figures, 3.3) == []


@pytest.mark.parametrize("vdd, runs", [(5.0, "at_5v"), (3.3, "at_3v3")])
def test_quasi_static_levels_are_the_models(request, vdd, runs):
    figures, _ = request.getfixturevalue(runs)
    ramp = bench.RAMPS[1]
    assert figures["static_ramp_us"] == pytest.approx(ramp * 1e6)
    assert figures["levels_unswitched"] == 0
    for name, share in LEVELS.items():
        assert figures[f"static_{name}_v"] == pytest.approx(share * vdd, abs=tolerance(vdd, ramp))


# The hand values take each 25 ns level 0.2 V (0.132 V at 3.3 V) past its
# quasi-static one, the slope of 0.2 V/ns (0.132 V/ns) times 1 ns.
HAND = {
    "at_5v":  (5.0, {"deadband_v": 1.50, "static_deadband_v": 1.100, "agreement_frac": 0.08}),
    "at_3v3": (3.3, {"deadband_v": 0.99, "static_deadband_v": 0.726, "agreement_frac": 0.08}),
}


@pytest.mark.parametrize("runs", sorted(HAND))
def test_dead_bands_and_agreement_by_hand(request, runs):
    figures, _ = request.getfixturevalue(runs)
    vdd, hand = HAND[runs]
    margin = tolerance(vdd, figures["static_ramp_us"] * 1e-6)
    assert figures["deadband_v"] == pytest.approx(hand["deadband_v"], abs=2 * margin)
    assert figures["static_deadband_v"] == pytest.approx(hand["static_deadband_v"], abs=2 * margin)
    assert figures["agreement_frac"] == pytest.approx(hand["agreement_frac"], abs=4 * margin / vdd)


# ----------------------------------------------------------------------
# Limits of the check
# ----------------------------------------------------------------------
# Hand figures with every quasi-static level at the model's and one level
# at 25 ns edges moved to either side of each limit by 1 mV.

STEP_PAST = 1e-3
SHIFT     = 5.0 / bench.SLOW_EDGE * DELAY
MARGIN    = tolerance(5.0, bench.RAMPS[1])

LIMITS = {
    "inside the upper bound":        (SHIFT + MARGIN - STEP_PAST, True),
    "just past the upper bound":     (SHIFT + MARGIN + STEP_PAST, False),
    "inside the lower bound":        (SHIFT - MARGIN + STEP_PAST, True),
    "just short of the lower bound": (SHIFT - MARGIN - STEP_PAST, False),
    "just on the wrong side":        (-STEP_PAST, False),
}


def hand_figures(leads):
    """Figures whose 25 ns levels lie leads[name] past the model's levels at 5 V."""
    figures = {"static_ramp_us": bench.RAMPS[1] * 1e6}
    for name, share in LEVELS.items():
        sign = 1 if name.startswith("master") else -1
        figures[f"static_{name}_v"] = share * 5.0
        figures[f"{name}_v"] = share * 5.0 + sign * leads.get(name, SHIFT)
    return figures


@pytest.mark.parametrize("name", measure.LEVEL_NAMES)
@pytest.mark.parametrize("case", LIMITS)
def test_check_holds_to_its_limits(name, case):
    lead, passes = LIMITS[case]
    wrong = sense_and_bound(hand_figures({name: lead}), 5.0)
    assert [line.split()[0] for line in wrong] == ([] if passes else [name])


def test_unsettled_quasi_static_levels_fail_the_check():
    figures = hand_figures({})
    del figures["static_ramp_us"]
    assert sense_and_bound(figures, 5.0) == ["the quasi-static levels did not settle"]


# ----------------------------------------------------------------------
# Slips of the measurement
# ----------------------------------------------------------------------
# Each slip is applied to the figures of the clean 5 V measurement. A
# mirrored clock is what tests/faults/edge_swapped.patch plants in
# bench.py, where the 25 ns run reads every level on the opposite edge.

PAIRS = {"master_high": "master_low", "master_low": "master_high",
         "slave_high": "slave_low", "slave_low": "slave_high"}

SLIPS = {
    "data edges exchanged": lambda figures, name: figures[f"{PAIRS[name]}_v"],
    "clock mirrored":       lambda figures, name: 5.0 - figures[f"{name}_v"],
    "quasi-static on both": lambda figures, name: figures[f"static_{name}_v"],
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_at_25ns_fails_every_level(at_5v, slip):
    figures, _ = at_5v
    slipped = dict(figures)
    for name in measure.LEVEL_NAMES:
        slipped[f"{name}_v"] = SLIPS[slip](figures, name)
    wrong = sense_and_bound(slipped, 5.0)
    assert [line.split()[0] for line in wrong] == list(measure.LEVEL_NAMES)


# ----------------------------------------------------------------------
# Runs that can't be read or don't switch
# ----------------------------------------------------------------------

def test_master_that_stays_put_at_25ns_fails_the_check(copy_5v):
    write_levels(copy_5v, "levels_25ns", bench.SLOW_EDGE, bench.LEVEL_HOLD, 5.0, master_moves=False)
    figures, _ = bench.level_figures(copy_5v)
    assert figures["master_high_v"] == measure.MASTER_FAILED * 5.0
    wrong = sense_and_bound(figures, 5.0)
    assert [line.split()[0] for line in wrong] == ["master_high", "master_low"]


def test_missing_25ns_run_fails(copy_5v):
    (copy_5v / "levels_25ns.txt").unlink()
    with pytest.raises(measure.MeasureError, match="can't read"):
        bench.level_figures(copy_5v)


def test_garbled_25ns_run_fails(copy_5v):
    path = copy_5v / "levels_25ns.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match=":101: can't read"):
        bench.level_figures(copy_5v)
