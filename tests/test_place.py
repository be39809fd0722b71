# ======================================================================
# test_place.py  CP-SAT column placement of R and long devices
# ======================================================================

import dataclasses
import re
from pathlib import Path

import pytest

from sweepflop import draw, frame as frames
from sweepflop import netlist, place, plan as plans, route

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
    with pytest.raises(place.SolverError, match=rf"^place sweep5v_flop_r: {status}") as failure:
        place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl", limit)
    assert failure.value.status == status


def test_limit_below_one_conflict_fails(circuit):
    with pytest.raises(place.SolverError, match="at least 1, not 0") as failure:
        place.place(circuit, "sweep5v_flop_r", "cells/flop_r.cdl", 0)
    assert failure.value.status == "REFUSED"


def test_devices_that_need_a_fifteenth_column_fail_as_infeasible():
    crowded = netlist.read(CASES / "place_crowded.cdl", "place_crowded")
    with pytest.raises(place.SolverError, match="INFEASIBLE, the devices do not fit gate columns 1 to 14") as failure:
        place.place(crowded, "place_crowded", "tests/cases/place_crowded.cdl")
    assert failure.value.status == "INFEASIBLE"


def test_fingers_past_fourteen_columns_fail_before_solving():
    wide = netlist.read(R_CDL, "sweep5v_flop_r", {"wfwd": 5.04})
    with pytest.raises(place.SolverError, match="the n row needs 19 gate columns, more than the frame's 14") as failure:
        place.place(wide, "sweep5v_flop_r", "cells/flop_r.cdl")
    assert failure.value.status == "REFUSED"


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
    with pytest.raises(place.SolverError, match="D has no diffusion terminal to reach the data track") as failure:
        place.place(cut, "sweep5v_flop_r", "cells/flop_r.cdl")
    assert failure.value.status == "REFUSED"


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


# ----------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------

def long_case(name, overrides=None):
    """A long-device case with its placement, or the SolverError that refused it."""
    circuit = netlist.read(CASES / f"{name}.cdl", name, overrides)
    try:
        return circuit, place.place(circuit, name, f"tests/cases/{name}.cdl")
    except place.SolverError as error:
        return circuit, error


def covered(layout, circuit, kind):
    """Gate columns that each device of a row covers, counted from the plan and the frame."""
    return {device.name: list(range(gate, gate + frames.span(device.length)))
            for gate, device, _, _ in layout.units(circuit, kind)}


@pytest.fixture(scope="module")
def keeper():
    return long_case("place_long_keeper")


def test_long_keeper_places_optimal_and_checks_clean(capsys):
    circuit, (layout, _, _) = long_case("place_long_keeper")
    first = capsys.readouterr().out.splitlines()[0]
    assert re.fullmatch(rf"place place_long_keeper: OPTIMAL, conflicts \d+ of {place.PLACE_CONFLICTS}", first)
    layout.check(circuit, routed=False)


def test_long_keeper_stands_once_with_its_next_column_empty(keeper):
    circuit, (layout, _, _) = keeper
    gates = [column.gate for column in layout.columns if column.n == "XNK"]
    assert len(gates) == 1
    assert not any(column.n for column in layout.columns if column.gate == gates[0] + 1)
    assert covered(layout, circuit, "n")["XNK"] == [gates[0], gates[0] + 1]


def test_long_keeper_neighbours_meet_past_its_span(keeper):
    circuit, (layout, _, _) = keeper
    units = layout.units(circuit, "n")
    for (gate, device, _, right), (next_gate, _, next_left, _) in zip(units, units[1:]):
        if next_gate == gate + frames.span(device.length):
            assert next_left == right


def test_long_keeper_width_counts_its_span(keeper):
    circuit, (layout, density, width) = keeper
    last = max(columns[-1] for kind in "np" for columns in covered(layout, circuit, kind).values())
    assert (density, width) == (2, 4) and width == last
    assert sum(len(columns) for columns in covered(layout, circuit, "n").values()) == 4


def test_long_keeper_density_counted_again_from_the_gate_centre(keeper):
    circuit, (layout, density, _) = keeper
    positions = {}
    for kind in "np":
        for gate, device, left, right in layout.units(circuit, kind):
            span = frames.span(device.length)
            for net, position in ((left, 2 * gate), (right, 2 * (gate + span)), (device.gate, 2 * gate + span)):
                if net not in ("VPWR", "VGND"):
                    positions.setdefault(net, []).append(position)
    spans = [(min(found), max(found)) for found in positions.values()]
    assert max(sum(1 for low, high in spans if low <= cut < high) for cut in range(2, 30)) == density


def test_keeper_at_the_three_column_limit_places():
    circuit, (layout, _, width) = long_case("place_long_keeper", {"lkeep": 2.42})
    assert len(covered(layout, circuit, "n")["XNK"]) == 3
    assert width == 5


def test_keeper_past_the_three_column_limit_is_refused():
    _, error = long_case("place_long_keeper", {"lkeep": 2.425})
    assert isinstance(error, place.SolverError) and error.status == "REFUSED"
    assert "XNK is refused, a gate 2.425 um long is longer than 2.42 um" in str(error)


@pytest.mark.parametrize("width, refused", [(0.84, False), (0.845, True), (1.68, True)])
def test_long_keeper_wider_than_the_row_is_refused(width, refused):
    _, result = long_case("place_long_keeper", {"wkeep": width})
    if not refused:
        assert not isinstance(result, place.SolverError)
        return
    assert isinstance(result, place.SolverError) and result.status == "REFUSED"
    assert f"XNK is 1.46 um long and {width:g} um wide" in str(result)
    assert "a long device is not folded" in str(result)


@pytest.mark.parametrize("length", [0.495, 0.5025])
def test_gate_shorter_than_5v_or_off_the_grid_is_refused(length):
    _, error = long_case("place_long_keeper", {"lkeep": length})
    assert isinstance(error, place.SolverError) and error.status == "REFUSED"
    assert f"XNK is refused, a gate {length:g} um long" in str(error)


@pytest.mark.parametrize("last, status", [(1.46, "OPTIMAL"), (2.42, "REFUSED")])
def test_long_chain_fills_fourteen_columns_and_one_more_is_refused_before_solving(last, status, capsys):
    _, result = long_case("place_long_full", {"llast": last})
    printed = capsys.readouterr().out
    if status == "OPTIMAL":
        _, _, width = result
        assert width == 14
        return
    assert isinstance(result, place.SolverError) and result.status == status
    assert "the n row needs 15 gate columns, more than the frame's 14" in str(result)
    assert "conflicts" not in printed


@pytest.mark.parametrize("first, status", [(1.46, "OPTIMAL"), (2.42, "INFEASIBLE")])
def test_long_devices_whose_breaks_pass_fourteen_columns_are_infeasible(first, status):
    circuit, result = long_case("place_long_breaks", {"lfirst": first})
    if status == "OPTIMAL":
        layout, _, width = result
        assert width == 14
        assert sum(len(columns) for columns in covered(layout, circuit, "n").values()) == 11
        return
    assert isinstance(result, place.SolverError) and result.status == status
    assert "INFEASIBLE, the devices do not fit gate columns 1 to 14" in str(result)


def test_long_keeper_goes_no_further_than_the_placer(keeper):
    circuit, (layout, _, _) = keeper
    with pytest.raises(place.SolverError, match="XNK is 1.46 um long; the router takes 0.5 um gates only"):
        route.route(circuit, layout)
    with pytest.raises(draw.DrawError, match="XNK is 1.46 um long; the generator draws 0.5 um gates only"):
        draw.slice_sketch(circuit, layout)
