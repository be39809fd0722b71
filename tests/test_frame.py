# ======================================================================
# test_frame.py  slice frame numbers and their rule relations
# ======================================================================

import dataclasses
from pathlib import Path

import pytest

from sweepflop import frame as frames
from sweepflop import netlist, plan as plans

ROOT = Path(__file__).resolve().parent.parent
STEP = 0.005    # manufacturing grid, x.1

# ----------------------------------------------------------------------
# Knob that moves each relation
# ----------------------------------------------------------------------

# Lower case names a Frame field, upper case a module constant of frame.py.
KNOBS = {
    "pitch is whole grid columns":        "PITCH",
    "height is whole grid rows":          "height",
    "P tap inside PSDM":                  "ptap_bottom",
    "P tap holds its contact":            "ptap_top",
    "PSDM above P tap":                   "psdm_top",
    "N diffusion to P tap":               "n_bottom",
    "HVNTM to P tap":                     "hvntm_bottom",
    "HVNTM below N diffusion":            "hvntm_bottom",
    "HVNTM above N diffusion":            "hvntm_top",
    "HVNTM band width":                   "hvntm_top",
    "NSDM below N diffusion":             "psdm_top",
    "PSDM band to N diffusion":           "psdm_top",
    "NSDM band to P tap":                 "psdm_top",
    "first poly contact to N diffusion":  "first_row",
    "NPC to N gates":                     "npc_bottom",
    "NPC to P gates":                     "npc_top",
    "last poly contact to PSDM":          "last_row",
    "PSDM below P diffusion":             "psdm_p_bottom",
    "n-well to N diffusion":              "nwell_bottom",
    "n-well to P tap":                    "nwell_bottom",
    "n-well around P diffusion":          "nwell_bottom",
    "P diffusion to N tap":               "ntap_bottom",
    "NSDM band to P diffusion":           "nsdm_tap_bottom",
    "NSDM below N tap":                   "nsdm_tap_bottom",
    "n-well above N tap":                 "ntap_top",
    "n-well beside N tap":                "ntap_inset",
    "HVI beside P tap":                   "ptap_inset",
    "PSDM beside P tap":                  "ptap_inset",
    "diffusion across a seam":            "KEEPOUT",
    "HVI beside diffusion":               "KEEPOUT",
    "gate spacing":                       "GATE_PITCH",
    "contact to gate":                    "GRID",
    "channel rows apart":                 "TRACK_WIDTH",
    "CLK_N track width":                  "CLOCK_WIDTH",
    "data track width":                   "DATA_WIDTH",
    "CLK_N track to data track":          "CLOCK_WIDTH",
    "poly contacts of adjacent rows":     "GRID",
    "poly contact across its gate":       "GATE_LENGTH",
    "HVNTM to P diffusion":               "hvntm_top",
    "diffusion past a gate at a step":    "STEP_REACH",
    "diffusion step to the next gate":    "STEP_REACH",
    "diffusion past a gate at a row end": "END_REACH",
    "on manufacturing grid":              "n_top",
}

# Where the margin lands past the limit, by the relation's sense.
PAST = {">=": -STEP, "<=": STEP, "==": STEP}


@pytest.fixture
def built():
    return frames.build(1.68, 1.68, 6)


def margin(frame, item):
    rows = {row[0]: row for row in frames.relations(frame)}
    assert item in rows, f"the knob table names {item!r}, which relations() no longer has"
    _, measured, limit, _, _ = rows[item]
    return measured - limit


def sense(frame, item):
    return next(row[3] for row in frames.relations(frame) if row[0] == item)


def broken(frame, item):
    return any(found.startswith(f"{item}: ") for found in frames.violations(frame))


def turn(frame, knob, value, monkeypatch):
    if knob.islower():
        return dataclasses.replace(frame, **{knob: value})
    monkeypatch.setattr(frames, knob, value)
    return frame


def move_to(frame, item, target, monkeypatch):
    """The frame with the item's knob moved so that its margin lands on target."""
    knob = KNOBS[item]
    start = getattr(frame if knob.islower() else frames, knob)
    base = margin(frame, item)

    # Every relation is linear in its knob near the built frame, so a 1 nm probe gives its slope.
    probe = 0.001
    slope = round((margin(turn(frame, knob, start + probe, monkeypatch), item) - base) / probe, 6)
    turn(frame, knob, start, monkeypatch)
    assert slope != 0, f"{knob} does not move {item!r}"
    return turn(frame, knob, start + (target - base) / slope, monkeypatch)


# ----------------------------------------------------------------------
# Frame of circuit R
# ----------------------------------------------------------------------

def test_frame_of_r_keeps_every_relation(built):
    assert frames.violations(built) == []


def test_frame_of_r_is_8_64_high_and_132_71_in_area(built):
    assert built.height == pytest.approx(8.64)
    assert built.area == pytest.approx(132.71, abs=0.005)


@pytest.mark.parametrize("n_width, p_width", [(3.0, 1.68), (1.68, 3.0)])
def test_wider_devices_give_a_taller_frame(built, n_width, p_width):
    wider = frames.build(n_width, p_width, 6)
    assert wider.height > built.height
    assert frames.violations(wider) == []


# ----------------------------------------------------------------------
# Each relation at and past its limit
# ----------------------------------------------------------------------

def test_knob_table_names_every_relation_once(built):
    items = [row[0] for row in frames.relations(built)]
    assert len(items) == len(set(items))
    assert sorted(items) == sorted(KNOBS)


@pytest.mark.parametrize("item", KNOBS)
def test_relation_fails_one_grid_step_past_its_limit(built, item, monkeypatch):
    moved = move_to(built, item, PAST[sense(built, item)], monkeypatch)
    assert margin(moved, item) == pytest.approx(PAST[sense(built, item)], abs=1e-5)
    assert broken(moved, item)


@pytest.mark.parametrize("item", KNOBS)
def test_relation_holds_exactly_at_its_limit(built, item, monkeypatch):
    moved = move_to(built, item, 0.0, monkeypatch)
    assert margin(moved, item) == pytest.approx(0.0, abs=1e-9)
    assert not broken(moved, item)


@pytest.mark.parametrize("field", ["height", "ntap_inset"])
def test_an_off_grid_value_fails_in_the_first_or_last_field(built, field):
    moved = dataclasses.replace(built, **{field: getattr(built, field) + STEP / 2})
    assert broken(moved, "on manufacturing grid")


# ----------------------------------------------------------------------
# Generated document
# ----------------------------------------------------------------------

def test_frame_document_is_current():
    layout = plans.load(ROOT / "layouts" / "sweep5v_flop_r.toml")
    circuit = netlist.read(ROOT / "cells" / "flop_r.cdl", layout.cell)
    text = frames.rst(layout.frame(circuit), layout.cell)
    assert (ROOT / "doc" / "frame.rst").read_text() == text
