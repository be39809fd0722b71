# ======================================================================
# test_energy_by_hand.py  energy bench against the Liberty's energies
# ======================================================================

import dataclasses
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sweepflop import bench, characterise, energy, harness

ROOT    = Path(__file__).resolve().parents[2]
CELL    = "sweep5v_flop_r"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
CORNER  = next(corner for corner in harness.ci_corners() if corner.name == "tt_025C_5v00")
LIBERTY = ROOT / "build" / "lib" / f"sweep5v__{CORNER.name}.lib"

# The bench's 2 ns clock ramps in Liberty's 20 to 80% measure, in ns.
SLEW_NS = characterise.RAMP_SHARE * energy.EDGE * 1e9
LOAD_PF = energy.LOAD * 1e12

# What each Liberty energy holds, from sweepflop/characterise.py. Every
# one is VPWR's energy alone over a window that starts with its edge and
# ends 60 ns after it, less the mean leakage over that window.
#
#   Q rise, Q fall   a falling CLK_N edge that captures the new D, so the
#                    clock inverter, the slave's flip and Q's drive; the
#                    rise leaves out the load's C V^2, which the supply
#                    gives while Q rises.
#   CLK_N rise, fall an edge with D equal to Q, so no stage flips.
#   D rise, D fall   D moving while CLK_N is low and the master is shut,
#                    at a 0.1 ns data ramp.
#
# The toggling bench moves D a quarter period after each falling edge,
# so the master takes the new value on the next rising edge. The hand
# calculation has no term for that flip, and the measured figure must
# come out above it, by at most ALLOWANCE.
ALLOWANCE = 0.30

# The constant bench holds D and Q low, where the Liberty's clock edges
# had both high. Nothing flips in either, so the two agree both ways.
TOLERANCE = 0.30


# ----------------------------------------------------------------------
# Liberty energies
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Energies:
    q_rise:     float       # pJ
    q_fall:     float
    clock_rise: float
    clock_fall: float
    data_rise:  float
    data_fall:  float

    def scaled(self, factor):
        return Energies(*(factor * value for value in dataclasses.astuple(self)))


def numbers(value):
    strings = value if isinstance(value, list) else [value]
    return [[float(field) for field in str(getattr(text, "value", text)).split(",")] for text in strings]


def between(axis, point):
    """Index below the point and its share of the way to the next index."""
    assert axis[0] <= point <= axis[-1], f"{point} lies outside the table's axis {axis}"
    for index in range(len(axis) - 1):
        if axis[index] <= point <= axis[index + 1]:
            return index, (point - axis[index]) / (axis[index + 1] - axis[index])
    raise AssertionError(f"{point} is not bracketed by {axis}")


def lookup(table, slew, load=None):
    """A Liberty energy table, linearly interpolated in slew and load."""
    slews = numbers(table["index_1"])[0]
    rows = numbers(table["values"])
    row, slew_share = between(slews, slew)
    if load is None:
        assert len(rows) == 1 and len(rows[0]) == len(slews), "a clock energy table is one row over the slews"
        values = rows[0]
        return values[row] + slew_share * (values[row + 1] - values[row])
    loads = numbers(table["index_2"])[0]
    assert len(rows) == len(slews) and all(len(values) == len(loads) for values in rows), \
        "an output energy table is one row per slew and one column per load"
    column, load_share = between(loads, load)

    def at_row(values):
        return values[column] + load_share * (values[column + 1] - values[column])
    return at_row(rows[row]) + slew_share * (at_row(rows[row + 1]) - at_row(rows[row]))


def power_group(cell, pin, related=None):
    groups = [group for group in cell.get_group("pin", pin).get_groups("internal_power")
              if related is None or str(group["related_pin"]).strip('"') == related]
    assert len(groups) == 1, f"pin {pin} has {len(groups)} internal_power groups"
    return groups[0]


def energies(path, cell_name=CELL, slew=SLEW_NS, load=LOAD_PF):
    assert Path(path).is_file(), f"no Liberty {path}; run make liberty"
    library = parse_liberty(Path(path).read_text())
    cell = library.get_group("cell", cell_name)
    assert cell is not None, f"{path} has no cell {cell_name}"
    output = power_group(cell, "Q", "CLK_N")
    clock = power_group(cell, "CLK_N")
    data = power_group(cell, "D")

    def scalar(group, edge):
        values = numbers(group.get_group(f"{edge}_power")["values"])
        assert len(values) == 1 and len(values[0]) == 1, f"D's {edge} energy is not one value"
        return values[0][0]

    return Energies(q_rise=lookup(output.get_group("rise_power"), slew, load),
                    q_fall=lookup(output.get_group("fall_power"), slew, load),
                    clock_rise=lookup(clock.get_group("rise_power"), slew),
                    clock_fall=lookup(clock.get_group("fall_power"), slew),
                    data_rise=scalar(data, "rise"),
                    data_fall=scalar(data, "fall"))


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

def cycle_by_hand(found, load=energy.LOAD, vdd=CORNER.vdd):
    """Per cycle Q rises or falls once, CLK_N rises once and D moves once."""
    swing = load * vdd ** 2 * 1e12
    return ((swing + found.q_rise + found.q_fall) / 2 + found.clock_rise
            + (found.data_rise + found.data_fall) / 2)


def clock_by_hand(found):
    return found.clock_rise + found.clock_fall


def cycle_agrees(measured, hand):
    return hand <= measured <= hand * (1 + ALLOWANCE)


def clock_agrees(measured, hand):
    return abs(measured - hand) <= TOLERANCE * abs(hand)


# ----------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    """The energy deck's circuit and control on the extracted netlist, run once for the module."""
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}; run make liberty"
    folder = tmp_path_factory.mktemp("energy")
    job = harness.Job("energy", str(NETLIST), CORNER, 0, energy.circuit_text(bench.CIRCUITS["r"]),
                      energy.control_text(), energy.FIGURES)
    (folder / "run.sp").write_text(harness.deck(job))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return harness.parse(result.stdout, energy.FIGURES, "energy deck")


def test_toggling_energy_lies_just_above_the_hand_calculation(measured):
    hand = cycle_by_hand(energies(LIBERTY))
    assert cycle_agrees(measured["cycle_pj"], hand), f"measured {measured['cycle_pj']:.4f} pJ, by hand {hand:.4f} pJ"


def test_clock_energy_agrees_with_the_hand_calculation(measured):
    hand = clock_by_hand(energies(LIBERTY))
    assert clock_agrees(measured["clock_pj"], hand), f"measured {measured['clock_pj']:.4f} pJ, by hand {hand:.4f} pJ"


# ----------------------------------------------------------------------
# The comparison is tight enough
# ----------------------------------------------------------------------

def test_doubled_liberty_energies_fail_both_comparisons(measured):
    doubled = energies(LIBERTY).scaled(2)
    assert not cycle_agrees(measured["cycle_pj"], cycle_by_hand(doubled))
    assert not clock_agrees(measured["clock_pj"], clock_by_hand(doubled))


def test_a_load_left_out_fails_the_toggling_comparison(measured):
    assert not cycle_agrees(measured["cycle_pj"], cycle_by_hand(energies(LIBERTY), load=0.0))


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(AssertionError, match="no Liberty"):
        energies(tmp_path / "sweep5v__tt_025C_5v00.lib")


def test_a_liberty_without_the_clock_energy_fails(tmp_path):
    text = LIBERTY.read_text()
    cut = text.index("internal_power", text.index('pin ("CLK_N")'))
    garbled = tmp_path / LIBERTY.name
    garbled.write_text(text[:cut] + "unread_" + text[cut:])
    with pytest.raises(AssertionError, match="pin CLK_N has 0 internal_power groups"):
        energies(garbled)


def test_a_slew_past_the_table_fails():
    cell = parse_liberty(LIBERTY.read_text()).get_group("cell", CELL)
    longest = numbers(power_group(cell, "CLK_N").get_group("rise_power")["index_1"])[0][-1]
    energies(LIBERTY, slew=longest)
    with pytest.raises(AssertionError, match="outside"):
        energies(LIBERTY, slew=longest * 1.001)


def test_comparisons_stop_at_their_limits():
    assert cycle_agrees(1.0, 1.0) and cycle_agrees(1.299, 1.0)
    assert not cycle_agrees(0.999, 1.0) and not cycle_agrees(1.301, 1.0)
    assert clock_agrees(0.701, 1.0) and clock_agrees(1.299, 1.0)
    assert not clock_agrees(0.699, 1.0) and not clock_agrees(1.301, 1.0)
