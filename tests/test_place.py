# ======================================================================
# test_place.py  CP-SAT column placement of circuit R
# ======================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from sweepflop import netlist, place, plan as plans

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
R_CDL = ROOT / "cells" / "flop_r.cdl"


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(R_CDL, "sweep5v_flop_r")


@pytest.fixture(scope="module")
def placed(circuit):
    return place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl")


# ----------------------------------------------------------------------
# Placement of R
# ----------------------------------------------------------------------

def test_r_places_at_density_4_in_12_columns(placed):
    _, density, width = placed
    assert (density, width) == (4, 12)


def test_r_placement_is_the_committed_column_order(placed):
    layout, _, _ = placed
    routed = plans.load(CASES / "plan_r_routed.toml")
    order = [(column.gate, column.n, column.n_left, column.p, column.p_left) for column in routed.columns]
    assert [(column.gate, column.n, column.n_left, column.p, column.p_left) for column in layout.columns] == order


def test_r_forward_devices_fold_into_adjacent_fingers(placed, circuit):
    layout, _, _ = placed
    for name in ("XNF1", "XPF1", "XNF2", "XPF2"):
        kind = circuit.device(name).kind
        gates = [column.gate for column in layout.columns if getattr(column, kind) == name]
        assert len(gates) == 2 and gates[1] == gates[0] + 1
        assert layout.finger_width(circuit, name) == pytest.approx(0.84)


def test_r_placement_repeats_exactly(placed, circuit):
    again, _, _ = place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl")
    assert again == placed[0]


def test_placement_prints_its_conflicts_against_the_limit(circuit, capsys):
    place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl")
    first = capsys.readouterr().out.splitlines()[0]
    assert re.fullmatch(rf"place sweep5v_flop_r: OPTIMAL, conflicts \d+ of {place.PLACE_CONFLICTS}", first)


# ----------------------------------------------------------------------
# Limits and failures
# ----------------------------------------------------------------------

@pytest.mark.parametrize("limit, status", [(100, "FEASIBLE"), (1, "UNKNOWN")])
def test_limit_too_small_to_prove_the_optimum_fails(circuit, limit, status):
    with pytest.raises(place.SolverError, match=rf"^place sweep5v_flop_r: {status}"):
        place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl", limit)


def test_limit_below_one_conflict_fails(circuit):
    with pytest.raises(place.SolverError, match="at least 1, not 0"):
        place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl", 0)


def test_devices_that_need_a_fifteenth_column_fail_as_infeasible():
    crowded = netlist.read(CASES / "place_crowded.cdl", "place_crowded")
    with pytest.raises(place.SolverError, match="INFEASIBLE, the devices do not fit gate columns 1 to 14"):
        place.place(crowded, "place_crowded", "tests/cases/place_crowded.cdl")


def test_fingers_past_fourteen_columns_fail_before_solving():
    wide = netlist.read(R_CDL, "sweep5v_flop_r", {"wfwd": 5.04})
    with pytest.raises(place.SolverError, match="the n row needs 19 gate columns, more than the frame's 14"):
        place.place(wide, "sweep5v_flop_r", "cells/flop_r.cdl")


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def run(tmp_path, cdl, cell="sweep5v_flop_r"):
    out = tmp_path / "place.toml"
    return place.main(["--cell", cell, "--cdl", str(cdl), "--out", str(out)]), out


def test_command_writes_a_placement_that_reads_back(tmp_path, circuit):
    _, out = run(tmp_path, R_CDL)
    layout = plans.load(out)
    layout.check(circuit, routed=False)
    assert not layout.routed


@pytest.mark.parametrize("cdl, cell, message", [
    ("missing.cdl",          "sweep5v_flop_r", "No such file"),
    ("no_ends.cdl",          "sweep5v_flop_r", "ends inside"),
    ("device_short.cdl",     "sweep5v_flop_r", "not a 5 V device line"),
    ("../../cells/flop_r.cdl", "nokit_flop",   "has no subcircuit nokit_flop"),
])
def test_missing_or_garbled_netlist_fails(tmp_path, cdl, cell, message):
    with pytest.raises(SystemExit, match=message):
        run(tmp_path, CASES / cdl, cell)


def test_circuit_without_a_d_contact_fails():
    cut = netlist.read(R_CDL, "sweep5v_flop_r")
    for name in ("XNT1", "XPT1"):
        cut.devices[name] = dataclasses.replace(cut.devices[name], drain="DX")
    with pytest.raises(place.SolverError, match="D has no diffusion terminal to reach the data track"):
        place.place(cut, "sweep5v_flop_r", "cells/flop_r.cdl")


# ----------------------------------------------------------------------
# Reported figures against a second count
# ----------------------------------------------------------------------

def channel_density(layout, circuit):
    """Most net spans across one cut, counted from a column order."""
    positions = {}
    for kind in "np":
        for gate, device, left, right in layout.units(circuit, kind):
            for net, position in ((left, 2 * gate), (right, 2 * gate + 2), (device.gate, 2 * gate + 1)):
                if net not in ("VPWR", "VGND"):
                    positions.setdefault(net, []).append(position)
    spans = [(min(found), max(found)) for found in positions.values()]
    return max(sum(1 for low, high in spans if low <= cut < high) for cut in range(2, 30))


def test_r_density_counted_again_is_the_placer_s(placed, circuit):
    layout, density, width = placed
    assert channel_density(layout, circuit) == density == 4
    assert max(column.gate for column in layout.columns) == width


def test_density_count_of_the_test_on_the_crossing_case():
    # A spans 2 to 6, B 4 to 8 and CLK_N 3 to 13, so three nets cross positions 4 and 5.
    crossing = netlist.read(CASES / "route_spacing.cdl", "route_spacing")
    assert channel_density(plans.load(CASES / "route_spacing.toml"), crossing) == 3
