# ======================================================================
# measure.py  switching levels, dead bands, chain errors and retention
# ======================================================================

import bisect
import dataclasses
import math

# A stage that never switches gets these levels. Either one puts the
# dead band below -2 VPWR, past the worst measured set (0 less VPWR), so
# that the set it joins ranks worst.
MASTER_FAILED = -2.0        # times VPWR
SLAVE_FAILED  = 3.0         # times VPWR

# A measured agreement share is at most 2, so this ranks worst.
AGREEMENT_FAILED = 3.0

SETTLE_LIMIT_V = 0.02       # quasi-static convergence, architecture section 7
FULL_LEVEL     = 0.10       # share of VPWR within which an output is at its rail


class MeasureError(RuntimeError):
    pass


class LevelError(MeasureError):
    """A level measurement that failed, which leaves the rest of its run standing."""


# ----------------------------------------------------------------------
# Waveform tables
# ----------------------------------------------------------------------

def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")

    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where {len(names)} are named")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: can't read {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: a value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    table = dict(zip((name.lower() for name in names), columns))
    times = table.get("time")
    if times is None:
        raise MeasureError(f"{path} has no time column")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path} has no column {name}")
    return table[name]


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"time {time:.4g} s lies outside the run (0 to {times[-1]:.4g} s)")
    index = bisect.bisect_right(times, time)
    if index >= len(times):
        return values[-1]
    start, stop = times[index - 1], times[index]
    share = (time - start) / (stop - start)
    return values[index - 1] + share * (values[index] - values[index - 1])


def mean(times, values, start, stop):
    """Time average over [start, stop] by the trapezoidal rule."""
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:.4g} to {stop:.4g} s")
    inside = [index for index, time in enumerate(times) if start < time < stop]
    points = ([(start, value_at(times, values, start))]
              + [(times[index], values[index]) for index in inside]
              + [(stop, value_at(times, values, stop))])
    area = sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))
    return area / (stop - start)


def crossings(times, values, threshold, start, stop):
    """Times in [start, stop) at which values pass through threshold."""
    found = []
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_left(times, stop)
    for index in range(max(first, 1), min(last + 1, len(times))):
        before = values[index - 1] - threshold
        after = values[index] - threshold
        if (before >= 0) == (after >= 0):
            continue
        share = before / (before - after)
        time = times[index - 1] + share * (times[index] - times[index - 1])
        if start <= time < stop:
            found.append(time)
    return found


# ----------------------------------------------------------------------
# Switching levels
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Level:
    volts:    float
    edge:     str       # "rise", "fall" or "flat": the clock's motion at the crossing
    switched: bool


def stage_level(times, clock, output, vdd, start, stop, failed, name="the output"):
    """Clock level at the one crossing of VPWR/2 by a stage output in a window."""
    found = crossings(times, output, vdd / 2, start, stop)
    if len(found) > 1:
        raise LevelError(
            f"{name} crosses mid-supply {len(found)} times between "
            f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    if not found:
        return Level(failed * vdd, "flat", False)

    time = found[0]
    span = max(1e-12, 1e-3 * (stop - start))
    before = value_at(times, clock, max(times[0], time - span))
    after = value_at(times, clock, min(times[-1], time + span))
    slope = after - before
    edge = "flat" if abs(slope) < 1e-6 * vdd else ("rise" if slope > 0 else "fall")
    return Level(value_at(times, clock, time), edge, True)


LEVEL_NAMES = ("master_high", "master_low", "slave_high", "slave_low")


def stage_levels(table, vdd, windows, master="v(x1.m)", slave="v(q1)", path="table"):
    """Levels of the master and slave in their D-rising and D-falling windows.

    windows has a master and a slave attribute, each a pair of (start,
    stop) windows, the first for D rising and the second for D falling.
    """
    times = column(table, "time", path)
    clock = column(table, "v(clk_n)", path)
    found = {}
    for stage, name, failed in (("master", master, MASTER_FAILED), ("slave", slave, SLAVE_FAILED)):
        wave = column(table, name, path)
        for (start, stop), edge in zip(getattr(windows, stage), ("high", "low")):
            found[f"{stage}_{edge}"] = stage_level(times, clock, wave, vdd, start, stop, failed,
                                                  f"{name} in {path}")
    return found


def least(values):
    values = list(values)
    if not values:
        raise MeasureError("no value to take the least of")
    return min(values)


def greatest(values):
    values = list(values)
    if not values:
        raise MeasureError("no value to take the greatest of")
    return max(values)


def dead_band(levels):
    """Lowest master level less highest slave level."""
    return (least(levels[name].volts for name in ("master_high", "master_low"))
            - greatest(levels[name].volts for name in ("slave_high", "slave_low")))


def all_switched(levels):
    return all(level.switched for level in levels.values())


def agreement(fast, static, vdd):
    """Fast dead band less quasi-static dead band, in magnitude, as a share of VPWR."""
    if not (all_switched(fast) and all_switched(static)):
        return AGREEMENT_FAILED
    return abs(dead_band(fast) - dead_band(static)) / vdd


def failed_levels(vdd):
    """The failing value of every level, for a level measurement that failed."""
    return {name: Level((MASTER_FAILED if name.startswith("master") else SLAVE_FAILED) * vdd, "flat", False)
            for name in LEVEL_NAMES}


def settled(ramps, levels_of, limit=SETTLE_LIMIT_V):
    """First ramp whose levels lie within limit of those of the ramp ten times shorter.

    ramps grow tenfold, and levels_of(ramp) measures one of them. Every
    ramp is measured, also those past the settled one, so that a second
    crossing or a stage that stays put on any ramp fails the rule.
    """
    if len(ramps) < 2:
        raise MeasureError("the quasi-static rule needs at least two ramps")
    measured = [levels_of(ramp) for ramp in ramps]
    for ramp, levels in zip(ramps, measured):
        still = [name for name in LEVEL_NAMES if not levels[name].switched]
        if still:
            raise LevelError(f"{', '.join(still)} never switches on the {ramp * 1e6:g} us ramp")

    for ramp, shorter, longer in zip(ramps[1:], measured, measured[1:]):
        moves = {name: abs(longer[name].volts - shorter[name].volts) for name in LEVEL_NAMES}
        worst = max(moves, key=moves.get)
        if moves[worst] <= limit:
            return ramp, longer
    raise LevelError(
        f"the levels have not settled at a {ramps[-1] * 1e6:g} us ramp: "
        f"{worst} moved {moves[worst]:.3f} V against {limit} V")


# ----------------------------------------------------------------------
# Worst case
# ----------------------------------------------------------------------

def worst_dead_band(bands):
    """The least quasi-static dead band of many runs, as (place, volts).

    bands holds a (place, volts) pair for each run. A run whose levels
    failed already carries its failing dead band, so it ranks worst; a
    run with None in place of a dead band left no figure and is an error.
    Of equal dead bands, the first is kept.
    """
    bands = list(bands)
    if not bands:
        raise MeasureError("no dead band to take the worst of")
    unread = [str(place) for place, volts in bands if volts is None or not math.isfinite(volts)]
    if unread:
        raise MeasureError(f"no quasi-static dead band from {', '.join(unread)}")
    return min(bands, key=lambda band: band[1])


# ----------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------

def shift_errors(table, vdd, bits, period, edge, slices=3, path="table"):
    """Wrong bits of a chain, read 2 ns before each falling edge starts.

    Falling edge m of CLK_N lies at m periods and captures bit m into
    slice 1, so slice k then holds bit m - k + 1 and, just before edge
    m, bit m - k.
    """
    times = column(table, "time", path)
    errors = checked = 0
    for edge_number in range(2, len(bits) + slices + 1):
        time = edge_number * period - edge / 2 - 2e-9
        for slice_number in range(1, slices + 1):
            bit = edge_number - slice_number
            if not 1 <= bit <= len(bits):
                continue
            wave = column(table, f"v(q{slice_number})", path)
            got = value_at(times, wave, time) > vdd / 2
            checked += 1
            errors += got != bool(bits[bit - 1])
    return errors, checked


# ----------------------------------------------------------------------
# Retention
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Hold:
    held:        bool
    current_a:   float
    reason:      str


def held(table, vdd, expected, checks, quiet, output="v(q1)", current_limit=0.0, path="table"):
    """Whether every node stays on its side, the output at its rail, with no static path.

    expected maps a node column to True (high) or False (low); checks
    are the times at which every node is read; quiet is the window of
    the static supply current, with the output read over its start to
    the last check.
    """
    times = column(table, "time", path)
    supply = column(table, "i(vpwr)", path)
    quiet_start, quiet_stop = quiet

    current = abs(mean(times, supply, quiet_start, quiet_stop))

    for time in checks:
        for node, high in expected.items():
            volts = value_at(times, column(table, node, path), time)
            if (volts > vdd / 2) != high:
                return Hold(False, current, f"{node} is {volts:.2f} V at {time * 1e9:.1f} ns")

    wave = column(table, output, path)
    high = expected[output]
    first = bisect.bisect_left(times, quiet_start)
    last = bisect.bisect_right(times, max(checks))
    for index in range(first, last):
        volts = wave[index]
        if (high and volts < (1 - FULL_LEVEL) * vdd) or (not high and volts > FULL_LEVEL * vdd):
            return Hold(False, current, f"{output} leaves its rail, {volts:.2f} V at {times[index] * 1e9:.1f} ns")

    if current > current_limit:
        return Hold(False, current, f"static supply current {current * 1e9:.1f} nA")
    return Hold(True, current, "")
