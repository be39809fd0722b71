# ======================================================================
# test_frame.py  slice frame numbers and their rule relations
# ======================================================================

import dataclasses
from pathlib import Path

import pytest

from sweepflop import frame as frames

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
    "HVI below P tap":                    "ptap_bottom",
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
    "PSDM band to N tap":                 "nsdm_tap_bottom",
    "n-well above N tap":                 "ntap_top",
    "HVI above N tap":                    "ntap_top",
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
    return frames.build()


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
# Frame of every slice
# ----------------------------------------------------------------------

def test_frame_keeps_every_relation(built):
    assert frames.violations(built) == []


def test_frame_is_7_20_high_and_110_59_in_area(built):
    assert built.height == pytest.approx(7.20)
    assert built.area == pytest.approx(110.592, abs=1e-6)


def test_frame_has_the_plan_s_bands(built):
    assert (built.n_bottom, built.n_top) == pytest.approx((0.825, 1.665))
    assert built.p_top - built.p_bottom == pytest.approx(0.84)
    assert built.rows == pytest.approx([2.40, 2.88, 3.36, 3.84, 4.32, 4.80])
    assert (built.clock_y, built.data_y) == pytest.approx((2.40, 3.36))
    assert built.nwell_bottom == pytest.approx(4.79)
    assert (built.ntap_bottom, built.ntap_top) == pytest.approx((6.54, 6.87))


def test_p_tap_clears_the_hvi_edge_and_centres_its_contacts(built):
    assert (built.ptap_bottom, built.ptap_top) == pytest.approx((0.185, 0.455))
    centre = (built.ptap_bottom + built.ptap_top) / 2
    for edge in (centre - 0.085, centre + 0.085):
        assert edge / STEP == pytest.approx(round(edge / STEP), abs=1e-6)


@pytest.mark.parametrize("top, least, bottom", [
    (0.455, 0.18,   0.185),
    (0.45,  0.18,   0.18),
    (0.455, 0.1801, 0.185),
    (0.45,  0.1801, 0.19),
    (0.455, 0.185,  0.185),
])
def test_strip_bottom_rises_to_the_next_centred_grid_step(top, least, bottom):
    assert frames.centred_bottom(top, least) == pytest.approx(bottom, abs=1e-9)


def test_fixed_frame_is_the_built_one(built):
    assert frames.fixed() == built


def test_fixed_frame_with_a_broken_relation_fails(monkeypatch):
    monkeypatch.setattr(frames, "KEEPOUT", 0.145)
    with pytest.raises(ValueError, match="diffusion across a seam"):
        frames.fixed()


@pytest.mark.parametrize("width, fingers", [
    (0.42, 1), (0.84, 1), (0.845, 2), (1.68, 2), (1.685, 3), (2.52, 3),
])
def test_a_device_folds_once_past_each_multiple_of_the_row(width, fingers):
    assert frames.fold(width) == fingers


# ----------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------

def test_long_devices_cover_at_most_three_columns():
    assert frames.SPAN_LIMIT == 3


@pytest.mark.parametrize("columns, length", [(1, 0.50), (2, 1.46), (3, 2.42)])
def test_longest_gate_of_each_column_count(columns, length):
    assert frames.longest_gate(columns) == pytest.approx(length, abs=1e-9)


@pytest.mark.parametrize("columns", [0, 4])
def test_longest_gate_outside_one_to_three_columns_fails(columns):
    with pytest.raises(ValueError, match=f"1 to 3 gate columns, not {columns}"):
        frames.longest_gate(columns)


def test_longest_gate_keeps_the_contact_clearance_of_the_short_gate():
    assert frames.contact_clearance() == pytest.approx(0.145)
    for columns in (2, 3):
        gap = (columns * frames.GATE_PITCH - frames.longest_gate(columns) - frames.rule("licon.1")) / 2
        assert gap == pytest.approx(frames.contact_clearance())


@pytest.mark.parametrize("length, columns", [
    (0.50, 1), (0.505, 2), (1.46, 2), (1.465, 3), (2.42, 3),
])
def test_a_gate_spans_one_more_column_past_each_longest_gate(length, columns):
    assert frames.span(length) == columns


@pytest.mark.parametrize("length, message", [
    (2.425,        r"2.425 um long is longer than 2.42 um, the longest that 3 gate columns hold"),
    (0.495,        r"0.495 um long is shorter than the 5 V gate length 0.5 um \(hvpoly.13\)"),
    (1.4612,       r"1.4612 um long is off the 0.005 um grid"),
    (1.4625,       r"1.4625 um long is off the 0.005 um grid"),
    (float("nan"), r"must be a number, not nan"),
    ("1.46u",      r"must be a number, not '1.46u'"),
])
def test_gate_too_long_too_short_or_garbled_fails(length, message):
    with pytest.raises(ValueError, match=message):
        frames.span(length)


def test_frame_table_lists_the_longest_gates(built):
    rows = {item: (value, note) for item, value, note in frames.table(built)}
    assert rows["Longest gate of two columns"][0] == "L = 1.46"
    assert rows["Longest gate of three columns"][0] == "L = 2.42"
    assert all("licon.11" in rows[item][1] for item in ("Longest gate of two columns", "Longest gate of three columns"))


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
    assert (ROOT / "doc" / "frame.rst").read_text() == frames.rst(frames.fixed())
