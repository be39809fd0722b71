# ======================================================================
# test_netlist.py  CDL reading of circuit R and faulty netlists
# ======================================================================

from pathlib import Path

import pytest

from sweepflop import netlist

ROOT  = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
R_CDL = ROOT / "cells" / "flop_r.cdl"
SLICE = "sweep5v_flop_r"


def test_r_reads_18_devices_9_of_each_kind():
    circuit = netlist.read(R_CDL, SLICE)
    kinds = [device.kind for device in circuit.devices.values()]
    assert len(kinds) == 18
    assert (kinds.count("n"), kinds.count("p")) == (9, 9)


def test_r_ports_follow_the_schematic():
    assert netlist.read(R_CDL, SLICE).ports == ["D", "CLK_N", "Q", "VPWR", "VGND"]


@pytest.mark.parametrize("name, width", [("XNCK", 0.42), ("XPK2", 0.42), ("XNT1", 0.84),
                                         ("XPG1", 0.84), ("XNF1", 1.68), ("XPF2", 1.68)])
def test_widths_come_from_the_parameter_defaults(name, width):
    assert netlist.read(R_CDL, SLICE).device(name).width == width


def test_r_uses_three_widths():
    circuit = netlist.read(R_CDL, SLICE)
    assert {device.width for device in circuit.devices.values()} == {0.42, 0.84, 1.68}


def test_override_changes_a_width():
    circuit = netlist.read(R_CDL, SLICE, {"wfwd": 2.5})
    assert circuit.device("XNF1").width == 2.5
    assert circuit.device("XPF2").width == 2.5
    assert circuit.device("XNT1").width == 0.84


def test_unknown_override_fails():
    with pytest.raises(netlist.NetlistError, match="no parameter wfeed"):
        netlist.read(R_CDL, SLICE, {"wfeed": 2.5})


def test_unknown_device_fails():
    with pytest.raises(netlist.NetlistError, match="no device XNX"):
        netlist.read(R_CDL, SLICE).device("XNX")


# ----------------------------------------------------------------------
# Faulty inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("device_short.cdl", "not a 5 V device line"),
    ("device_1v8.cdl",   "not a 5 V device line"),
    ("device_width.cdl", "can't read the size"),
    ("device_twice.cdl", "XNCK twice"),
    ("no_ends.cdl",      "ends inside"),
])
def test_garbled_netlist_fails(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / case, SLICE)


def test_missing_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit"):
        netlist.read(CASES / "no_slice.cdl", SLICE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        netlist.read(tmp_path / "flop_r.cdl", SLICE)
