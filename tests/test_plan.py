# ======================================================================
# test_plan.py  placement plan loading and checks against circuit R
# ======================================================================

import copy
import tomllib
from pathlib import Path

import pytest

from sweepflop import netlist, plan as plans

ROOT   = Path(__file__).resolve().parent.parent
CASES  = Path(__file__).resolve().parent / "cases"
R_PLAN = ROOT / "layouts" / "sweep5v_flop_r.toml"
R_CDL  = ROOT / "cells" / "flop_r.cdl"

SPLIT  = 0      # gate 1, XNT1 and XPT1, contacts on rows 0 and 5
SHARED = 2      # gate 3, XNK1 and XPK1, contact on row 3


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(R_CDL, "sweep5v_flop_r")


@pytest.fixture
def layout():
    return copy.deepcopy(plans.load(R_PLAN))


def test_r_plan_checks_clean(layout, circuit):
    layout.check(circuit)


# ----------------------------------------------------------------------
# Devices and nets
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kind, name", [("n", "XNT1"), ("p", "XPT1")])
def test_device_left_out_fails(layout, circuit, kind, name):
    setattr(layout.columns[SPLIT], kind, "")
    with pytest.raises(plans.PlanError, match=rf"not placed \['{name}'\]"):
        layout.check(circuit)


def test_device_placed_twice_fails(layout, circuit):
    layout.columns[1].n = "XNT1"
    with pytest.raises(plans.PlanError, match=r"placed twice \['XNT1'\]"):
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


@pytest.mark.parametrize("field, row", [("n_contact", -1), ("p_contact", 6)])
def test_split_gate_contact_outside_the_channel_fails(layout, circuit, field, row):
    setattr(layout.columns[SPLIT], field, row)
    with pytest.raises(plans.PlanError, match=rf"outside the channel \(row {row}\)"):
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


@pytest.mark.parametrize("index, gate", [(0, 0), (-1, 15), (1, 1), (-1, 8)])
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
# Frame from the widest devices
# ----------------------------------------------------------------------

@pytest.mark.parametrize("parameter", ["wpass", "wclk"])
def test_frame_follows_the_widest_device_in_the_first_or_last_column(layout, parameter):
    wider = netlist.read(R_CDL, "sweep5v_flop_r", {parameter: 2.0})
    frame = layout.frame(wider)
    assert (frame.n_width, frame.p_width) == (2.0, 2.0)


# ----------------------------------------------------------------------
# Faulty plan files
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("plan_unknown_key.toml", "unknown keys"),
    ("plan_missing_key.toml", r"missing keys \['channel_rows'\]"),
    ("plan_column_key.toml",  r"unknown keys \['contact'\]"),
    ("plan_track_key.toml",   r"lacks \['row'\]"),
])
def test_garbled_plan_fails(case, message):
    with pytest.raises(plans.PlanError, match=message):
        plans.load(CASES / case)


def test_plan_that_is_not_toml_fails():
    with pytest.raises(tomllib.TOMLDecodeError):
        plans.load(CASES / "plan_syntax.toml")


def test_missing_plan_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        plans.load(tmp_path / "sweep5v_flop_r.toml")
