# ======================================================================
# test_built_figures.py  characterised figures against second simulations
# ======================================================================

import json
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from sweepflop import bench, characterise, harness, measure

ROOT    = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "build" / "extracted" / "sweep5v_flop_r.spice"
REPORTS = ROOT / "build" / "characterise"
LIBS    = ROOT / "build" / "lib"
CELL    = "sweep5v_flop_r"
CORNERS = harness.ci_corners()

# The second corner of a shared deck, whose supply the control block
# sets, so that a supply left at the deck's first corner shows here.
TYPICAL = characterise.groups(CORNERS)[0][1]


def report(corner):
    path = REPORTS / CELL / f"{corner.name}.json"
    assert path.is_file(), f"no characterisation report {path}; run make liberty"
    found = json.loads(path.read_text())["tables"]
    assert found is not None
    return found


def cell_group(corner):
    path = LIBS / f"sweep5v__{corner.name}.lib"
    assert path.is_file(), f"no Liberty {path}"
    library = parse_liberty(path.read_text())
    return library.get_group("cell", CELL)


def pin_group(cell, name):
    return cell.get_group("pin", name)


def numbers(value):
    strings = value if isinstance(value, list) else [value]
    return [[float(field) for field in str(getattr(text, "value", text)).split(",")] for text in strings]


def simulate(tmp_path, corner, circuit, control, netlist=NETLIST):
    """A deck of its own beside the harness: same models, its own sources and reading."""
    job = harness.Job("second", str(netlist), corner, 0, circuit, control, ())
    (tmp_path / "run.sp").write_text(harness.deck(job))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert harness.fallback(result.stdout) is None
    return result.stdout


def pwl(points):
    return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)


# ----------------------------------------------------------------------
# max_transition against a hand calculation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_max_transition_is_045_of_the_found_ramp(corner):
    found = report(corner)
    clock = pin_group(cell_group(corner), "CLK_N")
    written = float(clock["max_transition"])
    hand = 0.45 * found["chain"]["longest"] * 1e9
    assert hand - 0.001 <= written <= hand
    assert written == pytest.approx(found["slews"][-1] * 1e9, rel=1e-5)


# ----------------------------------------------------------------------
# Chain bisection, by a second deck and the slice benches' reader
# ----------------------------------------------------------------------

# The search's ramp shifts every bit at both ends of the load axis, and
# the ramp one step past loses a bit at one of them.
def test_bisection_bracket_holds_in_a_second_simulation(tmp_path):
    found = report(TYPICAL)["chain"]
    loads = report(TYPICAL)["chain_loads"]
    assert loads == pytest.approx(list(characterise.CHAIN_LOADS))
    runs = {f"{name}_{index}": (ramp, load) for name, ramp in (("found", found["longest"]), ("past", found["failing"]))
            for index, load in enumerate(loads)}
    circuit = [
        "VPWR vpwr 0 {vdd}",
        "VGND vgnd 0 0",
        "Vclock clock_unit 0 PWL(0 0)",
        f"Vdata data_unit 0 PWL({pwl(bench.chain_data())})",
        "Eclock clk_n 0 clock_unit 0 {vdd}",
        "Edata d 0 data_unit 0 {vdd}",
        "X1 d clk_n q1 vpwr vgnd sweep5v_flop_r",
        "X2 q1 clk_n q2 vpwr vgnd sweep5v_flop_r",
        "X3 q2 clk_n q3 vpwr vgnd sweep5v_flop_r",
        "C1 q1 0 0.1p", "C2 q2 0 0.1p", "C3 q3 0 0.1p",
    ]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               "option method=gear reltol=1e-4 trtol=1"]
    for name, (ramp, load) in runs.items():
        control += [f"alter c{number} = {load:.6g}" for number in (1, 2, 3)]
        control += [f"alter @vclock[pwl] = [ {pwl(bench.chain_clock(ramp))} ]",
                    f"tran 10p {bench.CHAIN_STOP:.6g} 0 500p uic",
                    f"wrdata {name}.txt v(clk_n) v(q1) v(q2) v(q3)"]
    simulate(tmp_path, TYPICAL, "\n".join(circuit), "\n".join(control))

    errors = {}
    for name, (ramp, _) in runs.items():
        table = measure.read_table(tmp_path / f"{name}.txt")
        errors[name], checked = measure.shift_errors(table, TYPICAL.vdd, bench.BITS, bench.PERIOD, ramp)
        assert checked == 45
    assert [errors[f"found_{index}"] for index in range(len(loads))] == [0] * len(loads)
    assert any(errors[f"past_{index}"] > 0 for index in range(len(loads)))


# ----------------------------------------------------------------------
# Leakage, by an operating point
# ----------------------------------------------------------------------

def test_leakage_of_one_state_agrees_with_an_operating_point(tmp_path):
    """CLK_N, D and Q high: the master follows D and the slave holds Q."""
    vdd = TYPICAL.vdd
    levels = {"ckb": 0, "ma": vdd, "m": 0, "mf": vdd, "sa": 0, "sf": 0}
    circuit = ["VPWR vpwr 0 {vdd}", "VGND vgnd 0 0", "Vclock clk_n 0 {vdd}", "Vdata d 0 {vdd}",
               "Xcell d clk_n q vpwr vgnd sweep5v_flop_r",
               ".nodeset " + " ".join(f"v(xcell.{net})={level:g}" for net, level in levels.items())
               + f" v(q)={vdd:g}"]
    control = ["option gmin=1e-15 abstol=1e-15 numdgt=12", "op",
               "let drawn = -(v(vpwr) * i(vpwr) + v(clk_n) * i(vclock) + v(d) * i(vdata))",
               "let output = v(q)",
               "print drawn output"]
    log = simulate(tmp_path, TYPICAL, "\n".join(circuit), "\n".join(control))
    drawn, output = harness.parse(log, ["drawn", "output"], "operating point").values()
    assert output > 0.9 * vdd

    written = {group["when"].value: float(group["value"])
               for group in cell_group(TYPICAL).get_groups("leakage_power")}
    assert written["CLK_N&D&Q"] == pytest.approx(drawn * 1e9, rel=0.10)


# ----------------------------------------------------------------------
# Energy, by a second deck integrated here
# ----------------------------------------------------------------------

def test_switching_energy_agrees_with_a_second_simulation(tmp_path):
    """Supply energy of one Q rise and one Q fall at the first slew and 0.1 pF."""
    found = report(TYPICAL)
    vdd, load = TYPICAL.vdd, 0.1e-12
    full = characterise.ramp(found["slews"][0])
    gap = full + characterise.SETTLE
    rise_start, fall_start = 41e-9, 41e-9 + 2 * gap
    clock = [(0, 1), (1e-9, 1), (1e-9 + full, 0), (21e-9, 0), (21e-9 + full, 1),
             (rise_start, 1), (rise_start + full, 0), (rise_start + gap, 0), (rise_start + gap + full, 1),
             (fall_start, 1), (fall_start + full, 0)]
    data = [(0, 0), (30e-9, 0), (30.1e-9, 1), (rise_start + gap + full + 1e-9, 1),
            (rise_start + gap + full + 1.1e-9, 0)]
    stop = fall_start + gap + 1e-9
    circuit = ["VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
               f"Vclock clock_unit 0 PWL({pwl(clock)})", f"Vdata data_unit 0 PWL({pwl(data)})",
               "Eclock clk_n 0 clock_unit 0 {vdd}", "Edata d 0 data_unit 0 {vdd}",
               "Xcell d clk_n q vpwr vgnd sweep5v_flop_r", f"Cload q 0 {load:g}"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               "option method=gear reltol=1e-4 trtol=1",
               f"tran 10p {stop:.6g} 0 200p uic", "wrdata energy.txt i(vpwr) v(q)"]
    simulate(tmp_path, TYPICAL, "\n".join(circuit), "\n".join(control))

    table = measure.read_table(tmp_path / "energy.txt")
    times, current = table["time"], table["i(vpwr)"]

    def energy(start):
        total = 0.0
        for index in range(1, len(times)):
            if start <= times[index - 1] and times[index] <= start + gap:
                total += (times[index] - times[index - 1]) * (current[index] + current[index - 1]) / 2
        return -vdd * total

    output = pin_group(cell_group(TYPICAL), "Q")
    power = output.get_groups("internal_power")[0]
    column = found["loads"].index(load)
    rise = numbers(power.get_group("rise_power")["values"])[0][column] * 1e-12
    fall = numbers(power.get_group("fall_power")["values"])[0][column] * 1e-12

    # The Liberty figure leaves out the load's C V^2, which the supply gives on a rise.
    assert rise + load * vdd ** 2 == pytest.approx(energy(rise_start), rel=0.05)
    assert fall == pytest.approx(energy(fall_start), rel=0.10)


# ----------------------------------------------------------------------
# Clock-to-Q of I, which signoff's arcs check cannot simulate at this corner
# ----------------------------------------------------------------------

I_NETLIST = ROOT / "build" / "extracted" / "sweep5v_flop_i.spice"
I_CORNER  = CORNERS[0]


def crossing(times, values, level, after, rising):
    """The first time past `after` at which values cross level in the given sense."""
    for index in range(1, len(times)):
        if times[index - 1] < after:
            continue
        low, high = values[index - 1], values[index]
        if (low < level <= high) if rising else (low > level >= high):
            return times[index - 1] + (level - low) * (times[index] - times[index - 1]) / (high - low)
    raise AssertionError(f"no crossing of {level:g} after {after * 1e9:.3f} ns")


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_clock_to_q_of_i_agrees_with_a_second_simulation(tmp_path, edge):
    """sweep5v_flop_i at the first slew and 0.1 pF, from a deck of straight ramps driven by V sources."""
    path = REPORTS / "sweep5v_flop_i" / f"{I_CORNER.name}.json"
    assert path.is_file(), f"no characterisation report {path}; run make liberty"
    found = json.loads(path.read_text())["tables"]
    vdd, load, full = I_CORNER.vdd, 0.1e-12, characterise.ramp(found["slews"][0])
    value = 1.0 if edge == "rise" else 0.0
    capture = 141e-9
    clock = [(0, vdd), (1e-9, vdd), (1e-9 + full, 0), (71e-9, 0), (71e-9 + full, vdd),
             (capture - full / 2, vdd), (capture + full / 2, 0)]
    data = [(0, (1 - value) * vdd), (100e-9, (1 - value) * vdd), (100.1e-9, value * vdd)]
    circuit = ["VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
               f"Vclock clk_n 0 PWL({pwl(clock)})", f"Vdata d 0 PWL({pwl(data)})",
               "Xcell d clk_n q vpwr vgnd sweep5v_flop_i", f"Cload q 0 {load:g}"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               "option method=gear reltol=1e-4 trtol=1",
               "tran 10p 240n 0 200p uic", "wrdata delay.txt v(clk_n) v(q)"]
    simulate(tmp_path, I_CORNER, "\n".join(circuit), "\n".join(control), I_NETLIST)

    table = measure.read_table(tmp_path / "delay.txt")
    moved = crossing(table["time"], table["v(q)"], vdd / 2, capture - full, edge == "rise")
    column = found["loads"].index(load)
    assert moved - capture == pytest.approx(found["delay"][edge][0][column], rel=0.05)
