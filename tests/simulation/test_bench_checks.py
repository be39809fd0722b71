# ======================================================================
# test_bench_checks.py  bench figures against second simulations
# ======================================================================

import os
import subprocess
from pathlib import Path

import pytest

from sweepflop import bench, measure

ROOT     = Path(__file__).resolve().parents[2]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS   = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
VDD      = 5.0


def control_blocks(deck):
    """Setup lines and the named run blocks of a generated deck's control section."""
    netlist, control = deck.split(".control\n", 1)
    control = control.split(".endc", 1)[0]
    blocks = [block.strip().splitlines() for block in control.split("\n\n") if block.strip()]
    setup = [line for block in blocks for line in block if line.startswith(("set ", "option "))]
    runs = {block[0][2:]: block[1:] for block in blocks if block[0].startswith("* ") and
            any(line.startswith("tran") for line in block)}
    return netlist, setup, runs


def run_deck(folder, netlist, control, schematic="flop_r.cdl"):
    """A slice bench deck with the kit's tt models, as signoff would give it."""
    header = [netlist.splitlines()[0], f".lib {MODELS} tt", f".include {ROOT / 'cells' / schematic}",
              ".temp 25", f".param vdd={VDD}"]
    body = netlist.split("\n", 1)[1]
    text = "\n".join(header) + "\n" + body + ".control\n" + "\n".join(control) + "\nquit\n.endc\n.end\n"
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


@pytest.fixture(scope="module")
def blocks():
    if not MODELS.exists():
        pytest.fail(f"the kit's models are missing: {MODELS}")
    return control_blocks(bench.deck(bench.CIRCUITS["r"]))


def test_chain_errors_agree_with_the_probe(tmp_path, blocks):
    """The chain probe counts bits inside ngspice with its own code."""
    netlist, setup, runs = blocks
    run_deck(tmp_path, netlist, setup + runs["chain at 25 ns edges"])
    table = measure.read_table(tmp_path / "chain_25ns.txt")
    errors, _ = measure.shift_errors(table, VDD, bench.BITS, bench.PERIOD, bench.SLOW_EDGE)

    probe = tmp_path / "probe"
    probe.mkdir()
    deck = (ROOT / "benches" / "probes" / "chain_r_edges.sp").read_text()
    deck = deck.replace(".param edge   = 2n", ".param edge   = 25n")
    deck = deck.replace(".include cells/", f".include {ROOT}/cells/")
    (probe / "probe.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=probe, capture_output=True, text=True, timeout=600)
    counted = [line for line in done.stdout.splitlines() if line.startswith("shift_errors = ")]
    assert len(counted) == 1, done.stdout[-2000:]
    assert errors == int(counted[0].split("=")[1]) and errors > 0


def second_level(folder, ramp, flat):
    """Master level for D rising from the separate deck tests/cases/level_r.sp."""
    deck = (ROOT / "tests" / "cases" / "level_r.sp").read_text()
    deck = deck.replace(".param ramp = 25n", f".param ramp = {ramp}")
    deck = deck.replace(".param flat = 25n", f".param flat = {flat}")
    deck = deck.replace("X1    d", f".lib {MODELS} tt\n.include {ROOT / 'cells' / 'flop_r.cdl'}\nX1    d")
    (folder / "level_r.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "level_r.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    found = [line for line in done.stdout.splitlines() if line.startswith("master_high")]
    assert len(found) == 1, done.stdout[-2000:]
    return float(found[0].split("=")[1])


@pytest.mark.parametrize("ramp,hold,run,second", [
    (bench.SLOW_EDGE, bench.LEVEL_HOLD, "levels with 25 ns clock ramps", ("25n", "25n")),
    (25e-6, bench.RAMP_HOLD, "levels with 25 us clock ramps", ("25u", "200n")),
])
def test_master_level_agrees_with_a_second_simulation(tmp_path, blocks, ramp, hold, run, second):
    """A separate deck, integrator and measure read the same level within 0.02 V."""
    netlist, setup, runs = blocks
    run_deck(tmp_path, netlist, setup + runs[run])
    name = "levels_25ns" if ramp == bench.SLOW_EDGE else f"levels_{bench.ramp_name(ramp)}"
    _, _, windows, _ = bench.level_timing(ramp, hold)
    levels = measure.stage_levels(measure.read_table(tmp_path / f"{name}.txt"), VDD, windows)
    assert levels["master_high"].edge == "rise"
    assert levels["master_high"].volts == pytest.approx(second_level(tmp_path, *second), abs=0.02)


def test_kick_injects_ten_femtocoulombs_towards_the_other_rail(tmp_path, blocks):
    """The kick's current integrates to 10 fC, and the 0.1 pF of Q can dip at most 0.1 V."""
    netlist, setup, runs = blocks
    name = "retention, 1 stored, CLK_N parked high"
    run = runs[name]
    control = setup + ["save all @ikick_q1[current]"] + run + [
        "wrdata kick.txt @ikick_q1[current]",
    ]
    run_deck(tmp_path, netlist, control)
    table = measure.read_table(tmp_path / "hold_1high.txt")
    kick = measure.read_table(tmp_path / "kick.txt")

    case = next(case for case in bench.HOLD_CASES if case.stored == 1 and case.parked == 1)
    _, _, _, _, kicks, _, _ = bench.hold_timing(case, bench.CIRCUITS["r"].storage)
    start = kicks["q1"][1][0]
    current = kick[next(key for key in kick if key != "time")]
    charge = measure.mean(kick["time"], current, start, start + 0.2e-9) * 0.2e-9
    assert charge == pytest.approx(bench.KICK_CHARGE, rel=0.02)

    times, wave = table["time"], table["v(q1)"]
    before = measure.value_at(times, wave, start)
    lowest = min(volts for time, volts in zip(times, wave) if start <= time <= start + 1e-9)
    assert 0 < before - lowest <= bench.KICK_CHARGE / bench.LOAD


def test_retention_fails_a_latch_with_floating_nodes(tmp_path):
    """Reading i_c holds MA low by charge alone, so 10 nA must move it."""
    netlist, setup, runs = control_blocks(bench.deck(bench.CIRCUITS["i"]))
    name = "retention, 0 stored, CLK_N parked low"
    run_deck(tmp_path, netlist, setup + runs[name], schematic="readings/flop_i_c.cdl")

    case = next(case for case in bench.HOLD_CASES if case.stored == 0 and case.parked == 0)
    _, _, levels, _, _, checks, _ = bench.hold_timing(case, bench.CIRCUITS["i"].storage)
    expected = {bench.column_name(net): high for net, high in levels.items()}
    table = measure.read_table(tmp_path / f"{case.name}.txt")
    result = measure.held(table, VDD, expected, checks, bench.QUIET,
                          current_limit=bench.STATIC_LIMIT * bench.SLICES)
    assert not result.held and "x1.ma" in result.reason
