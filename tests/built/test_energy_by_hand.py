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
CELL_I  = "sweep5v_flop_i"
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

# Circuit I has no clock inverter, and with D and Q low its clock energy
# is some 3e-5 pJ, too little for any hand figure. It is checked against
# a second deck that integrates VPWR's charge on a capacitor in the
# circuit, over the same window of the same waveforms. From reltol 1e-4
# with 50 ps steps to reltol 1e-6 with 10 ps steps that figure moved by
# 0.4%, and the bench's own integral of VPWR's power from -2.8e-4 to
# +1.3e-5 pJ. The second deck's sense and scale are held first to the
# toggling figure, which both measures give within 0.1%.
SECOND_TOLERANCE = 0.25
SCALE_TOLERANCE  = 0.01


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


def second_agrees(measured, second, tolerance=SECOND_TOLERANCE):
    return abs(measured - second) <= tolerance * abs(second)


# ----------------------------------------------------------------------
# Bench run
# ----------------------------------------------------------------------

def run(folder, job, results):
    (folder / "run.sp").write_text(harness.deck(job))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    return harness.parse(result.stdout, results, job.name)


def netlist(cell):
    path = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert path.is_file(), f"no extracted netlist {path}; run make liberty"
    return path


def bench_job(letter):
    """The energy deck's circuit and control on the extracted netlist."""
    circuit = bench.CIRCUITS[letter]
    return harness.Job("energy", str(netlist(circuit.cell)), CORNER, 0, energy.circuit_text(circuit),
                       energy.control_text(), energy.FIGURES)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    return run(tmp_path_factory.mktemp("energy"), bench_job("r"), energy.FIGURES)


@pytest.fixture(scope="module")
def measured_i(tmp_path_factory):
    return run(tmp_path_factory.mktemp("energy_i"), bench_job("i"), energy.FIGURES)


# ----------------------------------------------------------------------
# Second simulation of I
# ----------------------------------------------------------------------
# The second deck is written apart from the bench. VPWR's current
# charges a 10 pF capacitor of its own through a current-controlled
# source, so VPWR times the change of that node over the window, times
# 10, is the energy in pJ, integrated on the circuit's own steps. It
# checks the bench's window, cycle count, scale and sense, not its
# principle, which is the same.

SECOND = ("second_cycle_pj", "second_clock_pj")


def second_control():
    def window(name, data):
        return [energy._alter("vdata", data),
                "destroy all",
                f"tran {energy.STEP:.12g} {energy.STOP:.12g} 0 {energy.STEP:.12g} uic",
                f"meas tran {name}_early find v(second_charge) at={energy.START:.12g}",
                f"meas tran {name}_late find v(second_charge) at={energy.END:.12g}",
                f"let {name} = {CORNER.vdd:g} * ({name}_late - {name}_early) * 10 / {energy.CYCLES}",
                f"print {name}"]

    return "\n".join(["option numdgt=15",
                      "option method=gear reltol=1e-4 trtol=1",
                      energy._alter("vclock", energy.clock()),
                      *window("second_cycle_pj", energy.toggling_data()),
                      *window("second_clock_pj", energy.constant_data())])


@pytest.fixture(scope="module")
def second_i(tmp_path_factory):
    circuit = (energy.circuit_text(bench.CIRCUITS["i"])
               + "Fsecond second_charge 0 VPWR 1\nCsecond second_charge 0 10e-12\n")
    job = harness.Job("second", str(netlist(CELL_I)), CORNER, 0, circuit, second_control(), SECOND)
    return run(tmp_path_factory.mktemp("second_i"), job, SECOND)


def test_toggling_energy_lies_just_above_the_hand_calculation(measured):
    hand = cycle_by_hand(energies(LIBERTY))
    assert cycle_agrees(measured["cycle_pj"], hand), f"measured {measured['cycle_pj']:.4f} pJ, by hand {hand:.4f} pJ"


def test_clock_energy_agrees_with_the_hand_calculation(measured):
    hand = clock_by_hand(energies(LIBERTY))
    assert clock_agrees(measured["clock_pj"], hand), f"measured {measured['clock_pj']:.4f} pJ, by hand {hand:.4f} pJ"


# ----------------------------------------------------------------------
# Circuit I
# ----------------------------------------------------------------------

# The Liberty's Q rise energy of I holds the current of its output stage
# from rail to rail while Q rises, 2.2 pJ at 0.1 pF against R's 0.95.
def test_i_toggling_energy_lies_just_above_the_hand_calculation(measured_i):
    hand = cycle_by_hand(energies(LIBERTY, CELL_I))
    assert cycle_agrees(measured_i["cycle_pj"], hand), \
        f"measured {measured_i['cycle_pj']:.4f} pJ, by hand {hand:.4f} pJ"


def test_i_second_simulation_gives_the_toggling_energy(measured_i, second_i):
    assert second_agrees(second_i["second_cycle_pj"], measured_i["cycle_pj"], SCALE_TOLERANCE), \
        f"second simulation {second_i['second_cycle_pj']:.4f} pJ, bench {measured_i['cycle_pj']:.4f} pJ"


def test_i_clock_energy_agrees_with_the_second_simulation(measured_i, second_i):
    second = second_i["second_clock_pj"]
    assert second_agrees(measured_i["clock_pj"], second), \
        f"bench {measured_i['clock_pj']:.3g} pJ, second simulation {second:.3g} pJ"


# ----------------------------------------------------------------------
# The comparison is tight enough
# ----------------------------------------------------------------------

def test_doubled_liberty_energies_fail_both_comparisons(measured):
    doubled = energies(LIBERTY).scaled(2)
    assert not cycle_agrees(measured["cycle_pj"], cycle_by_hand(doubled))
    assert not clock_agrees(measured["clock_pj"], clock_by_hand(doubled))


# Twice, half or minus the measured figure fails every comparison of I.
@pytest.mark.parametrize("factor", [2.0, 0.5, -1.0])
def test_i_figures_scaled_or_turned_fail(measured_i, second_i, factor):
    hand = cycle_by_hand(energies(LIBERTY, CELL_I))
    assert not cycle_agrees(factor * measured_i["cycle_pj"], hand)
    assert not second_agrees(factor * measured_i["cycle_pj"], second_i["second_cycle_pj"], SCALE_TOLERANCE)
    assert not second_agrees(factor * second_i["second_clock_pj"], second_i["second_clock_pj"])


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
    assert second_agrees(-0.751, -1.0) and second_agrees(-1.249, -1.0)
    assert not second_agrees(-0.749, -1.0) and not second_agrees(-1.251, -1.0)
