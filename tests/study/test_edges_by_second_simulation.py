# ======================================================================
# test_edges_by_second_simulation.py  an edges bracket run again
# ======================================================================

import subprocess
from pathlib import Path

import pytest

from sweepflop import bench, datasheet, edges, harness, measure

ROOT    = Path(__file__).resolve().parents[2]
RUNS    = ROOT / "build" / "signoff" / "sweep5v" / "spec"
NETLIST = ROOT / "build" / "extracted" / "sweep5v_flop_r.spice"
CORNER  = harness.ci_corners()[0]


def posted(cell_letter, corner):
    """The figures of an edges run's post.log, read as the datasheets read them."""
    path = RUNS / f"edges_{cell_letter}" / corner.name / "post.log"
    assert path.is_file(), f"no edges run at {path}; run make signoff first"
    try:
        return datasheet.edges_post(path, cell_letter)[0]
    except datasheet.DatasheetError as error:
        pytest.fail(str(error))


def bracket(found):
    """The first frequency whose search found a limit on which both integrators agree."""
    for frequency in edges.FREQUENCIES:
        name = frequency.name
        if f"longest_{name}_ns" in found and found[f"reruns_agree_{name}"] == 1:
            return frequency, found[f"longest_{name}_ns"] * 1e-9, found[f"failing_{name}_ns"] * 1e-9
    pytest.fail("R's edges run at the first corner found no limit that both integrators agree on")


def pwl(points):
    return " ".join(f"{time:.12g} {level:.6g}" for time, level in points)


# The edges search counts bits in an ngspice loop on a PULSE clock, at a
# fiftieth of the period. This deck drives a PWL clock written from
# bench.chain_clock, steps at a thousandth of the period and counts the
# bits with the slice benches' reader.
def test_found_bracket_holds_in_a_second_simulation(tmp_path):
    frequency, longest, failing = bracket(posted("r", CORNER))
    period, step = frequency.period, frequency.period / 1000
    circuit = ["VPWR vpwr 0 {vdd}", "VGND vgnd 0 0",
               "Vclock clock_unit 0 PWL(0 1)",
               f"Vdata data_unit 0 PWL({pwl(bench.chain_data(period))})",
               "Eclock clk_n 0 clock_unit 0 {vdd}", "Edata d 0 data_unit 0 {vdd}",
               "X1 d clk_n q1 vpwr vgnd sweep5v_flop_r", "X2 q1 clk_n q2 vpwr vgnd sweep5v_flop_r",
               "X3 q2 clk_n q3 vpwr vgnd sweep5v_flop_r", "C1 q1 0 0.1p", "C2 q2 0 0.1p", "C3 q3 0 0.1p"]
    control = ["set wr_singlescale", "set wr_vecnames", "option numdgt=15",
               "option method=gear reltol=1e-4 trtol=1"]
    runs = {"found": longest, "past": failing}
    for name, ramp in runs.items():
        control += [f"alter @vclock[pwl] = [ {pwl(bench.chain_clock(ramp, period))} ]",
                    f"tran 10p {bench.CHAIN_SPAN * period:.12g} 0 {step:.12g} uic",
                    f"wrdata {name}.txt v(clk_n) v(q1) v(q2) v(q3)"]
    job = harness.Job("second", str(NETLIST), CORNER, 0, "\n".join(circuit), "\n".join(control), ())
    (tmp_path / "run.sp").write_text(harness.deck(job))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    assert harness.fallback(result.stdout) is None

    errors = {}
    for name, ramp in runs.items():
        table = measure.read_table(tmp_path / f"{name}.txt")
        errors[name], checked = measure.shift_errors(table, CORNER.vdd, bench.BITS, period, ramp)
        assert checked == 45
    assert errors["found"] == 0, f"{frequency.words}: {errors['found']} bits lost at {longest * 1e9:.4g} ns"
    assert errors["past"] > 0, f"{frequency.words}: no bit lost at {failing * 1e9:.4g} ns"
