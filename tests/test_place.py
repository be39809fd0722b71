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


def test_gate_input_schematic_cut_short_fails(tmp_path):
    text = (CASES / "gate_input.cdl").read_text().replace(".ends gate_input\n", "")
    (tmp_path / "gate_input.cdl").write_text(text)
    with pytest.raises(SystemExit, match="ends inside gate_input"):
        run(tmp_path, tmp_path / "gate_input.cdl", "gate_input")


def test_circuit_without_a_d_contact_or_gate_fails():
    cut = netlist.read(R_CDL, "sweep5v_flop_r")
    for name in ("XNT1", "XPT1"):
        cut.devices[name] = dataclasses.replace(cut.devices[name], drain="DX")
    with pytest.raises(place.SolverError, match="D has no diffusion terminal or gate to reach the data track") as failure:
        place.place(cut, "sweep5v_flop_r", "cells/flop_r.cdl")
    assert failure.value.status == "REFUSED"


def test_circuit_with_q_on_gates_only_fails():
    cut = netlist.read(CASES / "gate_input_buffered.cdl", "gate_input_buffered")
    cut.devices["XNP"] = dataclasses.replace(cut.devices["XNP"], drain="QX")
    cut.devices["XPK"] = dataclasses.replace(cut.devices["XPK"], drain="QX", gate="Q")
    with pytest.raises(place.SolverError, match="Q has no diffusion terminal to reach the data track") as failure:
        place.place(cut, "gate_input_buffered", "tests/cases/gate_input_buffered.cdl")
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


# The placer's own best order of this latch does not route, so the search
# goes on to one that does, which the generator then draws with its long gate.
def test_long_keeper_goes_on_to_a_routed_and_drawn_slice(keeper):
    circuit, (layout, _, _) = keeper
    with pytest.raises(place.SolverError) as refused:
        route.route(circuit, layout)
    assert refused.value.status == "INFEASIBLE"
    _, routed = route.place_and_route(circuit, "place_long_keeper", "tests/cases/place_long_keeper.cdl")
    sketch, _ = draw.slice_sketch(circuit, routed)
    lengths = {round(box.width() / 1000, 3) for box in sketch.shapes["poly"]}
    assert 1.46 in lengths


# ----------------------------------------------------------------------
# D on gates only
# ----------------------------------------------------------------------

ELECTRODE = round(frames.ELECTRODE_X / frames.GRID)


def gate_case(name):
    return netlist.read(CASES / f"{name}.cdl", name)


def d_gates(layout, circuit):
    """Gate columns of D's devices, counted from the plan."""
    return [column.gate for column in layout.columns for kind in "np"
            if getattr(column, kind) and circuit.device(getattr(column, kind)).gate == "D"]


def test_gate_input_places_with_its_d_pad_at_its_first_gate():
    circuit = gate_case("gate_input")
    layout, density, width = place.place(circuit, "gate_input", "tests/cases/gate_input.cdl")
    layout.check(circuit, routed=False)
    assert (density, width) == (2, 3)
    first = 2 * min(d_gates(layout, circuit)) + 1
    last_q = max(2 * gate + 2 * (net != left) for gate, device, left, _ in
                 (unit for kind in "np" for unit in layout.units(circuit, kind))
                 for net in device.ends if net == "Q")
    assert first <= ELECTRODE - 2 and first + 2 <= last_q


def pinned_data(circuit, data_in=None, data_out=None, unruled=False):
    """Placement with D's pad and Q's last contact held where given, solved."""
    placement = Placement(circuit, unruled)
    if data_in is not None:
        placement.model.Add(placement.data_in == data_in)
    if data_out is not None:
        placement.model.Add(placement.data_out == data_out)
    return placement, place.solve(placement.model, f"place {circuit.name}", place.PLACE_CONFLICTS)


class Placement(place.Placement):
    """The placer's model, optionally without the two data rules, to show which rule refuses a case."""

    def __init__(self, circuit, unruled=False):
        self.unruled = unruled
        super().__init__(circuit)

    def _data(self):
        if not self.unruled:
            return super()._data()
        model = self.model
        self.data_in = model.NewIntVar(2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2, "D first")
        self.data_out = model.NewIntVar(2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2, "Q last")
        model.AddMinEquality(self.data_in, self._diffusion("D", gates=True))
        model.AddMaxEquality(self.data_out, self._diffusion("Q"))


@pytest.mark.parametrize("column, allowed", [(6, True), (7, False)], ids=["at the limit", "a column past"])
def test_d_gate_pad_stays_two_steps_left_of_the_electrode(column, allowed):
    # D's only gate is the input inverter's, at position 2 k + 1 of column k.
    circuit = gate_case("gate_input_buffered")
    position = 2 * column + 1
    if allowed:
        placement, solver = pinned_data(circuit, data_in=position)
        assert solver.Value(placement.data_in) == position == ELECTRODE - 3
        return
    with pytest.raises(place.SolverError, match="INFEASIBLE") as failure:
        pinned_data(circuit, data_in=position)
    assert failure.value.status == "INFEASIBLE"
    assert position == ELECTRODE - 1
    pinned_data(circuit, data_in=position, unruled=True)


@pytest.mark.parametrize("data_out, allowed", [(10, True), (8, False)], ids=["nearest allowed", "a step past"])
def test_d_gate_pad_stays_two_steps_left_of_q(data_out, allowed):
    # A gate pad sits at an odd position and Q's contact at an even one, so
    # the nearest Q that the rule allows is three steps right of the pad.
    circuit = gate_case("gate_input_buffered")
    if allowed:
        placement, solver = pinned_data(circuit, data_in=7, data_out=data_out)
        assert solver.Value(placement.data_out) - solver.Value(placement.data_in) == 3
        return
    with pytest.raises(place.SolverError, match="INFEASIBLE"):
        pinned_data(circuit, data_in=7, data_out=data_out)
    pinned_data(circuit, data_in=7, data_out=data_out, unruled=True)


def test_d_with_diffusion_keeps_its_first_contact_as_the_pad(placed, circuit):
    layout, _, _ = placed
    placement = place.Placement(circuit)
    solver = place.solve(placement.model, "place sweep5v_flop_r", place.PLACE_CONFLICTS)
    first = min(2 * gate + 2 * (net != left) for kind in "np" for gate, device, left, _ in layout.units(circuit, kind)
                for net in device.ends if net == "D")
    assert solver.Value(placement.data_in) == first
