# ======================================================================
# test_plan.py  placement plan loading and checks, R and a long keeper
# ======================================================================

import copy
from pathlib import Path

import pytest

from sweepflop import netlist, plan as plans

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
R_PLAN = CASES / "plan_r_routed.toml"
R_CDL  = ROOT / "cells" / "flop_r.cdl"

FOLDED = 0      # gate 1, first fingers of XNF1 and XPF1
SHARED = 2      # gate 3, XNK1 and XPK1, contact on row 4
SPLIT  = 3      # gate 4, XNG1 and XPG1, contacts on rows 3 and 5


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(R_CDL, "sweep5v_flop_r")


@pytest.fixture
def layout():
    return copy.deepcopy(plans.load(R_PLAN))


def test_r_plan_checks_clean(layout, circuit):
    layout.check(circuit)


def test_r_plan_without_routes_checks_clean_as_a_placement(layout, circuit):
    for column in layout.columns:
        column.contacts, column.n_contact, column.p_contact = (), -1, -1
    layout.tracks = []
    layout.check(circuit, routed=False)
    with pytest.raises(plans.PlanError, match="has no contact row"):
        layout.check(circuit)


# ----------------------------------------------------------------------
# Devices and nets
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, name", [("n", "XNG1"), ("p", "XPG1")])
def test_device_left_out_fails(layout, circuit, kind, name):
    setattr(layout.columns[SPLIT], kind, "")
    with pytest.raises(plans.PlanError, match=rf"not placed \['{name}'\]"):
        layout.check(circuit)


def test_device_placed_in_a_second_column_fails(layout, circuit):
    layout.columns.append(plans.Column(13, n="XNG1", n_left="MA"))
    with pytest.raises(plans.PlanError, match="XNG1 is placed in 2 columns, but its width 0.84 folds into 1"):
        layout.check(circuit)


def test_folded_device_in_one_column_fails(layout, circuit):
    del layout.columns[FOLDED]
    with pytest.raises(plans.PlanError, match="XNF1 is placed in 1 columns, but its width 1.68 folds into 2"):
        layout.check(circuit)


def test_fingers_on_columns_apart_fail(layout, circuit):
    layout.columns[FOLDED + 1].gate = 6
    layout.columns.sort(key=lambda column: column.gate)
    with pytest.raises(plans.PlanError, match="not on adjacent columns"):
        layout.check(circuit)


@pytest.mark.parametrize("width, folds", [(1.68, True), (0.84, False)])
def test_finger_width_is_the_device_width_over_its_fold(layout, circuit, width, folds):
    wider = netlist.read(R_CDL, "sweep5v_flop_r", {"wfwd": width})
    if not folds:
        with pytest.raises(plans.PlanError, match="folds into 1"):
            layout.check(wider)
        return
    assert layout.finger_width(wider, "XNF1") == pytest.approx(0.84)


def test_finger_width_off_the_grid_fails(layout, circuit):
    odd = netlist.read(R_CDL, "sweep5v_flop_r", {"wfwd": 1.675})
    with pytest.raises(plans.PlanError, match="0.8375 wide, off the 0.005 grid"):
        layout.check(odd)


def test_neighbours_meeting_on_two_nets_fail(layout, circuit):
    layout.columns[SHARED].n_left = "MF"
    with pytest.raises(plans.PlanError, match="meet at column 3 with nets VGND and MF"):
        layout.check(circuit)


@pytest.mark.parametrize("side", ["n_left", "p_left"])
def test_wrong_left_net_fails(layout, circuit, side):
    setattr(layout.columns[SPLIT], side, "Q")
    with pytest.raises(plans.PlanError, match="has no terminal Q"):
        layout.check(circuit)


def test_device_in_the_other_row_fails(layout, circuit):
    column = layout.columns[SPLIT]
    column.n, column.p = column.p, column.n
    with pytest.raises(plans.PlanError, match="is not an nfet"):
        layout.check(circuit)


def test_shared_gate_of_two_gate_nets_fails(layout, circuit):
    layout.columns[SPLIT].contacts = (2,)
    with pytest.raises(plans.PlanError, match="shared but its devices' gates differ"):
        layout.check(circuit)


# ----------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------

KEEPER_CDL = CASES / "place_long_keeper.cdl"


def keeper_plan():
    """The keeper case as the placer leaves it, XNK covering columns 2 and 3."""
    return plans.Plan("place_long_keeper", "tests/cases/place_long_keeper.cdl", [
        plans.Column(1, n="XNT", n_left="D"),
        plans.Column(2, n="XNK", n_left="A"),
        plans.Column(3, p="XPF", p_left="Q"),
        plans.Column(4, n="XNF", n_left="VGND", p="XPK", p_left="VPWR"),
    ])


@pytest.fixture(scope="module")
def keeper():
    return netlist.read(KEEPER_CDL, "place_long_keeper")


def test_long_device_in_one_column_with_the_other_row_beside_it_holds(keeper):
    layout = keeper_plan()
    layout.check(keeper, routed=False)
    assert [column.gate for column in layout.columns if column.n == "XNK"] == [2]
    assert layout.units(keeper, "n")[1][1:] == (keeper.device("XNK"), "A", "VGND")


def test_device_starting_inside_a_long_device_fails(keeper):
    layout = keeper_plan()
    layout.columns[2].n, layout.columns[2].n_left = "XNF", "VGND"
    layout.columns[3].n, layout.columns[3].n_left = "", ""
    with pytest.raises(plans.PlanError, match="XNF starts at column 3, inside XNK on columns 2 to 3"):
        layout.check(keeper, routed=False)


def test_long_device_meeting_its_neighbour_on_two_nets_fails(keeper):
    layout = keeper_plan()
    layout.columns[3].n_left = "Q"
    with pytest.raises(plans.PlanError, match="XNK and XNF meet at column 4 with nets VGND and Q"):
        layout.check(keeper, routed=False)


def test_long_device_in_two_columns_fails(keeper):
    layout = keeper_plan()
    layout.columns[2].n, layout.columns[2].n_left = "XNK", "A"
    with pytest.raises(plans.PlanError, match="XNK is placed in 2 columns, but its width 0.42 folds into 1"):
        layout.check(keeper, routed=False)


@pytest.mark.parametrize("gate, message", [(13, None), (14, "XNK covers columns 14 to 15, past column 14")])
def test_long_device_ending_past_column_14_fails(keeper, gate, message):
    layout = keeper_plan()
    moved = layout.columns.pop(1)
    moved.gate = gate
    layout.columns.append(moved)
    if message is None:
        layout.check(keeper, routed=False)
        return
    with pytest.raises(plans.PlanError, match=message):
        layout.check(keeper, routed=False)


@pytest.mark.parametrize("overrides, message", [
    ({"wkeep": 1.68},   "XNK is 1.46 um long and 1.68 um wide, and a long device is not folded"),
    ({"lkeep": 2.425},  "XNK is refused, a gate 2.425 um long is longer than 2.42 um"),
    ({"lkeep": 1.4625}, "XNK is refused, a gate 1.4625 um long is off the 0.005 um grid"),
])
def test_long_device_too_wide_too_long_or_off_the_grid_fails(overrides, message):
    circuit = netlist.read(KEEPER_CDL, "place_long_keeper", overrides)
    with pytest.raises(plans.PlanError, match=message):
        keeper_plan().check(circuit, routed=False)


# ----------------------------------------------------------------------
# Gate columns and contact rows
# ----------------------------------------------------------------------

@pytest.mark.parametrize("n_contact, p_contact", [(3, 3), (4, 3)])
def test_split_gate_with_n_contact_at_or_above_p_contact_fails(layout, circuit, n_contact, p_contact):
    layout.columns[SPLIT].n_contact, layout.columns[SPLIT].p_contact = n_contact, p_contact
    with pytest.raises(plans.PlanError, match="N contact at or above its P contact"):
        layout.check(circuit)


def test_split_gate_with_n_contact_one_row_below_p_contact_holds(layout, circuit):
    layout.columns[SPLIT].n_contact, layout.columns[SPLIT].p_contact = 2, 3
    layout.check(circuit)


@pytest.mark.parametrize("field, row, message", [
    ("n_contact", -1, "gate 4 has no contact row"),
    ("p_contact", 6,  r"outside the channel \(row 6\)"),
])
def test_split_gate_contact_missing_or_outside_the_channel_fails(layout, circuit, field, row, message):
    setattr(layout.columns[SPLIT], field, row)
    with pytest.raises(plans.PlanError, match=message):
        layout.check(circuit)


@pytest.mark.parametrize("contacts", [(-1,), (6,), (0, 6)])
def test_shared_gate_contact_outside_the_channel_fails(layout, circuit, contacts):
    layout.columns[SHARED].contacts = contacts
    with pytest.raises(plans.PlanError, match="outside the channel"):
        layout.check(circuit)


@pytest.mark.parametrize("contacts", [(0,), (5,)])
def test_shared_gate_contact_on_the_edge_rows_holds(layout, circuit, contacts):
    layout.columns[SHARED].contacts = contacts
    layout.check(circuit)


@pytest.mark.parametrize("index, gate", [(0, 0), (-1, 15), (1, 1), (-1, 11)])
def test_gate_columns_outside_1_to_14_or_not_rising_fail(layout, circuit, index, gate):
    layout.columns[index].gate = gate
    with pytest.raises(plans.PlanError, match="gate columns must rise"):
        layout.check(circuit)


def test_gate_column_14_holds(layout, circuit):
    layout.columns[-1].gate = 14
    layout.check(circuit)


# ----------------------------------------------------------------------
# Tracks
# ----------------------------------------------------------------------

@pytest.mark.parametrize("track", [("CKB", -1), ("CKB", 6), ("VPWR", 3), ("VGND", 3)])
def test_track_outside_the_channel_or_on_a_supply_fails(layout, circuit, track):
    layout.tracks.append(track)
    with pytest.raises(plans.PlanError, match="can't be drawn"):
        layout.check(circuit)


@pytest.mark.parametrize("track", [("CKB", 0), ("CKB", 5)])
def test_track_on_the_edge_rows_holds(layout, circuit, track):
    layout.tracks.append(track)
    layout.check(circuit)


# ----------------------------------------------------------------------
# Faulty plan files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("plan_unknown_key.toml", "unknown keys"),
    ("plan_missing_key.toml", r"missing keys \['schematic'\]"),
    ("plan_column_key.toml",  r"unknown keys \['contact'\]"),
    ("plan_track_key.toml",   r"lacks \['row'\]"),
])
def test_garbled_plan_fails(case, message):
    with pytest.raises(plans.PlanError, match=message):
        plans.load(CASES / case)


def test_plan_that_is_not_toml_fails():
    with pytest.raises(plans.PlanError, match="not TOML"):
        plans.load(CASES / "plan_syntax.toml")


def test_missing_plan_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plans.load(tmp_path / "sweep5v_flop_r.toml")


# ----------------------------------------------------------------------
# Plan text
# ----------------------------------------------------------------------

@pytest.mark.parametrize("routed", [True, False])
def test_written_plan_reads_back_equal(layout, tmp_path, routed):
    if not routed:
        for column in layout.columns:
            column.contacts, column.n_contact, column.p_contact = (), -1, -1
        layout.tracks = []
    path = tmp_path / "plan.toml"
    path.write_text(plans.text(layout, "a test"))
    assert plans.load(path) == layout
