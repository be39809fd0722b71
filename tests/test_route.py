# ======================================================================
# test_route.py  CP-SAT track routing of placed slices
# ======================================================================

import copy
import dataclasses
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sweepflop import draw, frame as frames
from sweepflop import netlist, place, plan as plans, route
from sweepflop.netlist import SUPPLIES

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    layout = plans.load(CASES / name)
    return layout, netlist.read(ROOT / layout.schematic, layout.cell)


def unrouted(layout):
    bare = copy.deepcopy(layout)
    for column in bare.columns:
        column.contacts, column.n_contact, column.p_contact = (), -1, -1
    bare.tracks = []
    return bare


# ----------------------------------------------------------------------
# Geometry of a routed plan, worked out apart from the router
# ----------------------------------------------------------------------

def points(layout, circuit):
    """Grid positions, in half gate pitches, of each net's stubs and of its gate contacts per row."""
    stubs, sides, contacts = {}, {}, []
    for kind in "np":
        for gate, device, left, right in layout.units(circuit, kind):
            end = gate + frames.span(device.length)
            for position, net in ((2 * gate, left), (2 * end, right)):
                sides.setdefault(position, {})[kind] = net
                if net not in SUPPLIES:
                    stubs.setdefault(net, set()).add(position)
    for column in layout.columns:
        x = 2 * column.gate + 1
        if column.shared:
            contacts += [(circuit.device(column.n).gate, row, x) for row in column.contacts]
            continue
        for kind in "np":
            if getattr(column, kind):
                contacts.append((circuit.device(getattr(column, kind)).gate, getattr(column, f"{kind}_contact"), x))
    return stubs, sides, contacts


def data_pad(stubs, contacts):
    """Position of D's via stack: its first diffusion contact, else its first gate."""
    if stubs.get("D"):
        return min(stubs["D"])
    return min(x for net, _, x in contacts if net == "D")


def fixed_rows(stubs):
    """Rows that a net's risers reach whatever its tracks: the data row for D and Q, the clock row for CLK_N stubs."""
    fixed = {"D": frames.DATA_ROW, "Q": frames.DATA_ROW}
    if stubs.get("CLK_N"):
        fixed["CLK_N"] = frames.CLOCK_ROW
    return fixed


def spacing_faults(layout, circuit):
    """Pairs of nets whose met1 on one row comes within a grid step, and risers that overlap."""
    stubs, sides, contacts = points(layout, circuit)
    spans = {}
    for net, row in layout.tracks:
        found = sorted(stubs.get(net, set()) | {x for other, at, x in contacts if other == net and at == row})
        spans[(net, row)] = (found[0], found[-1])
    pads = [("CLK_N", frames.CLOCK_ROW, x) for net, row, x in contacts if net == "CLK_N" and row == frames.CLOCK_ROW]
    pads += [("CLK_N", frames.CLOCK_ROW, x) for x in stubs.get("CLK_N", ())]
    pads += [("D", frames.DATA_ROW, data_pad(stubs, contacts)), ("Q", frames.DATA_ROW, max(stubs["Q"]))]

    faults = []
    if not stubs.get("D") and ("D", frames.DATA_ROW, data_pad(stubs, contacts)) not in contacts:
        faults.append("D pad without a gate contact on the data row")
    for (first, row), (second, other_row) in itertools.combinations(spans, 2):
        if row == other_row and first != second:
            (a, b), (c, d) = spans[(first, row)], spans[(second, row)]
            if not (b < c or d < a):
                faults.append(f"{first} and {second} on row {row}")
    for owner, row, x in pads:
        for (net, at), (low, high) in spans.items():
            if at == row and net != owner and low <= x <= high:
                faults.append(f"{net} over the {owner} pad on row {row}")

    reach = {}
    for net, row in layout.tracks:
        low, high = reach.get(net, (row, row))
        reach[net] = (min(low, row), max(high, row))
    for net, fixed in fixed_rows(stubs).items():
        low, high = reach.get(net, (fixed, fixed))
        reach[net] = (min(low, fixed), max(high, fixed))
    for position, side in sides.items():
        n, p = side.get("n"), side.get("p")
        if n in reach and p in reach and n != p and reach[p][0] - reach[n][1] < route.RISER_ROWS:
            faults.append(f"risers of {n} and {p} at position {position}")
    return faults


# ----------------------------------------------------------------------
# Routes of R
# ----------------------------------------------------------------------

def test_r_routes_to_the_committed_plan():
    committed, circuit = load("plan_r_routed.toml")
    assert route.route(circuit, unrouted(committed)) == committed


def test_r_plan_keeps_spacing_and_draws():
    committed, circuit = load("plan_r_routed.toml")
    assert spacing_faults(committed, circuit) == []
    draw.slice_sketch(circuit, committed)


def test_hand_column_order_routes_in_the_frame_and_draws():
    hand, circuit = load("plan_r_hand.toml")
    routed = route.route(circuit, hand)
    routed.check(circuit)
    assert spacing_faults(routed, circuit) == []
    draw.slice_sketch(circuit, routed)


def test_route_prints_its_conflicts_against_the_limit(capsys):
    hand, circuit = load("plan_r_hand.toml")
    route.route(circuit, hand)
    first = capsys.readouterr().out.splitlines()[0]
    assert re.fullmatch(rf"route sweep5v_flop_r: OPTIMAL, conflicts \d+ of {route.ROUTE_CONFLICTS}", first)


# ----------------------------------------------------------------------
# Spacing where it binds
# ----------------------------------------------------------------------

def test_spacing_binds_on_two_crossing_nets():
    # A and B would both sit on row 1 if met1 spacing were dropped.
    layout, circuit = load("route_spacing.toml")
    routed = route.route(circuit, layout)
    rows = {net: row for net, row in routed.tracks}
    assert rows["A"] != rows["B"]
    assert spacing_faults(routed, circuit) == []


@pytest.mark.parametrize("order", ["AB", "BA"])
def test_spacing_check_of_the_test_sees_an_overlap_in_either_order(order):
    layout, circuit = load("route_spacing.toml")
    routed = route.route(circuit, layout)
    routed.tracks = [(net, 1) for net in order]
    first, second = order
    assert spacing_faults(routed, circuit) == [f"{first} and {second} on row 1"]


# ----------------------------------------------------------------------
# Limits and failures
# ----------------------------------------------------------------------

def test_seven_crossing_nets_fail_as_infeasible():
    layout, circuit = load("route_crowded.toml")
    with pytest.raises(place.SolverError, match="INFEASIBLE, the nets do not fit the frame's 6 channel rows"):
        route.route(circuit, layout)


@pytest.mark.parametrize("limit, status", [(50, "FEASIBLE"), (1, "UNKNOWN")])
def test_limit_too_small_to_prove_the_optimum_fails(limit, status):
    hand, circuit = load("plan_r_hand.toml")
    with pytest.raises(place.SolverError, match=rf"^route sweep5v_flop_r: {status}"):
        route.route(circuit, hand, limit)


def test_gate_net_with_one_gate_and_no_diffusion_fails():
    layout, circuit = load("route_spacing.toml")
    circuit.devices["XP1"] = netlist.Device("XP1", "p", "D", "FLOAT", "Q", "VPWR", 0.42, 0.5)
    with pytest.raises(place.SolverError, match="gate net FLOAT has one gate and nothing to join"):
        route.route(circuit, layout)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_writes_a_routed_plan(tmp_path):
    out = tmp_path / "routed.toml"
    route.main([str(CASES / "plan_r_hand.toml"), "--out", str(out)])
    routed = plans.load(out)
    assert routed.routed
    assert "Generated by python3 -m sweepflop.route" in out.read_text()


@pytest.mark.parametrize("case, message", [
    ("missing.toml",          "No such file"),
    ("plan_syntax.toml",      "not TOML"),
    ("plan_unknown_key.toml", "unknown keys"),
])
def test_missing_or_garbled_plan_fails(tmp_path, case, message):
    with pytest.raises(SystemExit, match=message):
        route.main([str(CASES / case), "--out", str(tmp_path / "routed.toml")])


def test_plan_whose_schematic_lacks_the_cell_fails(tmp_path):
    text = (CASES / "plan_r_hand.toml").read_text().replace("cells/flop_r.cdl", "tests/cases/no_slice.cdl")
    (tmp_path / "plan.toml").write_text(text)
    with pytest.raises(SystemExit, match="has no subcircuit sweep5v_flop_r"):
        route.main([str(tmp_path / "plan.toml"), "--out", str(tmp_path / "routed.toml")])


# ----------------------------------------------------------------------
# Reported figures against a second count
# ----------------------------------------------------------------------

def wire_length(layout, circuit):
    """The router's objective counted again from a plan, in grid steps of 0.48 um."""
    stubs, sides, contacts = points(layout, circuit)
    total = 0
    for net, row in layout.tracks:
        found = stubs.get(net, set()) | {x for other, at, x in contacts if other == net and at == row}
        total += max(found) - min(found)

    rows = frames.CHANNEL_ROWS
    for position, side in sides.items():
        n, p = side.get("n"), side.get("p")
        if n == p and n not in SUPPLIES:
            continue
        for kind, net in (("n", n), ("p", p)):
            if net is None or net in SUPPLIES:
                continue
            fixed = fixed_rows(stubs).get(net)
            reached = [row for other, row in layout.tracks if other == net] + [fixed] * (fixed is not None)
            if reached:
                total += max(reached) + 1 if kind == "n" else rows - min(reached)

    for column in layout.columns:
        if column.shared:
            total += len(column.contacts)
            continue
        total += (column.n_contact + 2) if column.n else 0
        total += (rows - column.p_contact + 1) if column.p else 0
    return total


def test_r_wire_length_counted_again_is_the_router_s(capsys):
    committed, circuit = load("plan_r_routed.toml")
    route.route(circuit, unrouted(committed))
    printed = re.search(r"wire (\d+) grid steps", capsys.readouterr().out)
    assert wire_length(committed, circuit) == int(printed[1]) == 94


# ----------------------------------------------------------------------
# Riser spacing where it binds
# ----------------------------------------------------------------------

# Tracks of the P nets with A at the riser limit and a row short
RISERS_AT_LIMIT = [("B", 3), ("A", 4), ("C", 5)]
RISERS_SHORT    = [("A", 3), ("B", 4), ("C", 5)]


def riser_rows(layout, net):
    """Channel rows that a net's risers reach: its tracks, and the data row for D and Q."""
    rows = [row for other, row in layout.tracks if other == net]
    return rows + [frames.DATA_ROW] * (net in ("D", "Q"))


def risers_apart(layout, circuit, first, second):
    """Whether two nets keep RISER_ROWS rows between their risers in every contact they share."""
    _, sides, _ = points(layout, circuit)
    shared = [(side["n"], side["p"]) for side in sides.values()
              if first != second and {side.get("n"), side.get("p")} == {first, second}]
    if not shared:
        raise ValueError(f"{first} and {second} share no contact column")
    for n, p in shared:
        low, high = riser_rows(layout, n), riser_rows(layout, p)
        for net, rows in ((n, low), (p, high)):
            if not rows:
                raise ValueError(f"{net} reaches no channel row")
        if min(high) - max(low) < route.RISER_ROWS:
            return False
    return True


def test_risers_hold_a_on_row_4_above_q_at_117_steps(capsys):
    # Q rises to the data row 2 and A comes down to row 4 at position 4.
    # Without the rule A takes row 3 for 116 steps, and with a row more
    # it takes row 5 for 119.
    layout, circuit = load("route_risers.toml")
    routed = route.route(circuit, layout)
    status, figures = capsys.readouterr().out.splitlines()
    assert re.fullmatch(rf"route route_risers: OPTIMAL, conflicts \d+ of {route.ROUTE_CONFLICTS}", status)
    assert int(re.search(r"wire (\d+) grid steps", figures)[1]) == 117
    assert routed.tracks == RISERS_AT_LIMIT
    assert riser_rows(routed, "Q") == [frames.DATA_ROW] == [2]
    routed.check(circuit)


def test_risers_wire_length_counted_again_is_the_router_s(capsys):
    layout, circuit = load("route_risers.toml")
    routed = route.route(circuit, layout)
    printed = re.search(r"wire (\d+) grid steps", capsys.readouterr().out)
    assert wire_length(routed, circuit) == int(printed[1]) == 117


def test_risers_of_q_and_a_stay_apart_in_the_routed_plan():
    layout, circuit = load("route_risers.toml")
    routed = route.route(circuit, layout)
    assert risers_apart(routed, circuit, "Q", "A")


@pytest.mark.parametrize("first, second", [("Q", "A"), ("A", "Q")])
@pytest.mark.parametrize("tracks, apart", [(RISERS_SHORT, False), (RISERS_AT_LIMIT, True)],
                         ids=["a row short", "at the limit"])
def test_riser_check_of_the_test_on_hand_plans(first, second, tracks, apart):
    layout, circuit = load("route_risers.toml")
    layout.tracks = tracks
    assert risers_apart(layout, circuit, first, second) is apart


@pytest.mark.parametrize("first, second, tracks, message", [
    ("B", "Q", RISERS_AT_LIMIT,      "B and Q share no contact column"),
    ("A", "A", RISERS_AT_LIMIT,      "A and A share no contact column"),
    ("Q", "A", [("B", 3), ("C", 5)], "A reaches no channel row"),
])
def test_riser_check_of_the_test_fails_without_its_input(first, second, tracks, message):
    layout, circuit = load("route_risers.toml")
    layout.tracks = tracks
    with pytest.raises(ValueError, match=message):
        risers_apart(layout, circuit, first, second)


# ----------------------------------------------------------------------
# Long gates
# ----------------------------------------------------------------------

# Columns of the long latch: XNK on 2 to 4 with XPK on 2 and 3 sharing
# its neck, XPF on 4 and 5 above XNF's gate at column 5.
UNDER_LONG_P = 5
OVER_LONG_N  = 4


def test_long_latch_routes_to_the_committed_plan():
    committed, circuit = load("long_latch_routed.toml")
    routed = route.route(circuit, unrouted(committed))
    assert routed == committed
    assert plans.text(routed, "python3 -m sweepflop.route") == (CASES / "long_latch_routed.toml").read_text()
    assert spacing_faults(routed, circuit) == []


def test_long_latch_wire_length_counted_again_is_the_router_s(capsys):
    committed, circuit = load("long_latch_routed.toml")
    route.route(circuit, unrouted(committed))
    printed = re.search(r"wire (\d+) grid steps", capsys.readouterr().out)
    assert wire_length(committed, circuit) == int(printed[1]) == 29


def test_circuit_i_routes_and_draws_with_its_four_long_keepers():
    layout, circuit = load("long_flop_i.toml")
    assert sorted(name for name, device in circuit.devices.items() if frames.span(device.length) == 3) == [
        "XN1", "XN3", "XP2", "XP4"]
    routed = route.route(circuit, layout)
    routed.check(circuit)
    assert spacing_faults(routed, circuit) == []
    assert sorted(name for name, device in circuit.devices.items() if frames.span(device.length) == 2) == ["XN4"]
    under = [column.n_contact for column in routed.columns if column.n in ("XT2", "XN1")]
    assert len(under) == 2 and set(under) <= set(route.clear_rows(frames.fixed(), "p"))
    draw.slice_sketch(circuit, routed)


def test_long_device_ends_at_the_contact_past_its_span():
    layout, circuit = load("long_latch.toml")
    sides = route.Channel(circuit, layout).sides
    assert sides[4] == {"n": "A", "p": "A"}
    assert sides[10] == {"n": "VGND"}
    assert sides[8] == {"p": "VPWR"}
    assert sides[12] == {"n": "Q", "p": "Q"}
    assert 6 not in sides


def test_long_bodies_are_listed_with_their_spans():
    layout, circuit = load("long_latch.toml")
    assert route.Channel(circuit, layout).bodies == [("n", 2, 3), ("p", 2, 2), ("p", 4, 2)]


def test_shared_poly_of_unequal_spans_is_one_gate_with_shared_contacts():
    layout, circuit = load("long_latch.toml")
    channel = route.Channel(circuit, layout)
    shared = [(column.gate, side, net) for column, side, net in channel.gates if side == "np"]
    assert shared == [(2, "np", "Q")]
    assert frames.span(circuit.device("XNK").length) == 3 and frames.span(circuit.device("XPK").length) == 2
    routed = route.route(circuit, layout)
    column = next(column for column in routed.columns if column.gate == 2)
    assert column.contacts and column.n_contact == column.p_contact == -1


def cap_gaps(frame):
    """Poly gap from a contact on each row to a long P body's end cap and from a long N body's, in um."""
    reach = frames.rule("licon.1") / 2 + frames.rule("licon.8")
    under = [round(frame.p_bottom - frames.rule("poly.8") - row - reach, 4) for row in frame.rows]
    over = [round(row - reach - frame.n_top - frames.rule("poly.8"), 4) for row in frame.rows]
    return under, over


def test_rows_clear_of_long_bodies_follow_poly_spacing():
    frame = frames.fixed()
    under, over = cap_gaps(frame)
    assert under[4] >= frames.rule("poly.2") > under[5]
    assert route.clear_rows(frame, "p") == [0, 1, 2, 3, 4]
    assert min(over) >= frames.rule("poly.2")
    assert route.clear_rows(frame, "n") == [0, 1, 2, 3, 4, 5]


@pytest.mark.parametrize("body", ["p", "n"], ids=["N under P", "P over N"])
def test_rows_clear_of_long_bodies_at_the_limit_and_a_step_past(body):
    # The body's cap is moved to hold the row nearest it at poly.2 exactly, then one step nearer.
    frame = frames.fixed()
    reach = frames.rule("licon.1") / 2 + frames.rule("licon.8")
    apart = reach + frames.rule("poly.2") + frames.rule("poly.8")
    if body == "p":
        nearest, field, at_limit, step = frames.CHANNEL_ROWS - 1, "p_bottom", frame.rows[-1] + apart, -0.005
    else:
        nearest, field, at_limit, step = 0, "n_top", frame.rows[0] - apart, 0.005
    held = dataclasses.replace(frame, **{field: round(at_limit, 4)})
    past = dataclasses.replace(frame, **{field: round(at_limit + step, 4)})
    assert nearest in route.clear_rows(held, body)
    assert len(route.clear_rows(held, body)) == frames.CHANNEL_ROWS
    assert nearest not in route.clear_rows(past, body)
    assert len(route.clear_rows(past, body)) == frames.CHANNEL_ROWS - 1


def pinned(layout, circuit, gate, side, row):
    """Route with one gate contact held on one row."""
    routing = route.Routing(circuit, layout)
    routing.model.Add(routing.contact[(gate, side)][row] == 1)
    return place.solve(routing.model, f"route {layout.cell}", route.ROUTE_CONFLICTS)


@pytest.mark.parametrize("row, allowed", [(4, True), (5, False)])
def test_n_contact_under_a_long_p_body_stops_a_row_short_of_its_cap(row, allowed):
    layout, circuit = load("long_latch.toml")
    if allowed:
        pinned(layout, circuit, UNDER_LONG_P, "n", row)
    else:
        with pytest.raises(place.SolverError, match="INFEASIBLE"):
            pinned(layout, circuit, UNDER_LONG_P, "n", row)


def test_n_contact_on_row_5_is_refused_by_the_body_rule_alone(monkeypatch):
    layout, circuit = load("long_latch.toml")
    monkeypatch.setattr(route.Routing, "_bodies", lambda routing: None)
    pinned(layout, circuit, UNDER_LONG_P, "n", 5)


def test_p_contact_over_a_long_n_body_takes_the_lowest_row():
    layout, circuit = load("long_latch.toml")
    pinned(layout, circuit, OVER_LONG_N, "p", 0)


@pytest.mark.parametrize("length, message", [
    (2.425, "XNK is refused, a gate 2.425 um long is longer than 2.42 um"),
    (2.4225, "XNK is refused, a gate 2.4225 um long is off the 0.005 um grid"),
])
def test_gate_longer_than_three_columns_hold_is_refused(length, message):
    layout, _ = load("long_latch.toml")
    circuit = netlist.read(CASES / "long_latch.cdl", "long_latch", {"lkeep": length})
    with pytest.raises(plans.PlanError, match=message):
        route.route(circuit, layout)


def test_command_refuses_a_gate_too_long(tmp_path):
    text = (CASES / "long_latch.cdl").read_text().replace("lkeep=2.42", "lkeep=2.9")
    (tmp_path / "long_latch.cdl").write_text(text)
    plan = (CASES / "long_latch.toml").read_text().replace("tests/cases/long_latch.cdl", str(tmp_path / "long_latch.cdl"))
    (tmp_path / "plan.toml").write_text(plan)
    with pytest.raises(SystemExit, match="route: long_latch: XNK is refused, a gate 2.9 um long is longer than 2.42 um"):
        route.main([str(tmp_path / "plan.toml"), "--out", str(tmp_path / "routed.toml")])


# ----------------------------------------------------------------------
# D on gates only, CLK_N on diffusion
# ----------------------------------------------------------------------

PATCH = ROOT / "tests" / "faults" / "d_clk_swapped.patch"

# Positions of the buffered case: the D pad over the shared input gate,
# the DB stub beside it, and the CLK_N stub with its pad on row 0.
BUFFERED_D_PAD = 3
BUFFERED_DB    = 4
BUFFERED_CLOCK = 8


def test_gate_input_places_and_routes_to_the_committed_plan():
    circuit = netlist.read(CASES / "gate_input.cdl", "gate_input")
    _, routed = route.place_and_route(circuit, "gate_input", "tests/cases/gate_input.cdl")
    routed.check(circuit)
    assert plans.text(routed, "python3 -m sweepflop.route") == (CASES / "gate_input_routed.toml").read_text()
    assert spacing_faults(routed, circuit) == []


def test_gate_input_d_pad_is_its_first_gate_on_the_data_row():
    committed, circuit = load("gate_input_routed.toml")
    channel = route.Channel(circuit, committed)
    assert "D" not in channel.stubs
    assert channel.data_gate == (1, "np")
    assert channel.data_pads() == {"D": 3, "Q": 6}
    assert frames.DATA_ROW in committed.columns[0].contacts


def test_gate_input_clock_reaches_met2_through_its_stub_alone():
    committed, circuit = load("gate_input_routed.toml")
    channel = route.Channel(circuit, committed)
    assert channel.stubs["CLK_N"] == [8]
    assert channel.sides[8] == {"n": "CLK_N", "p": "CLK_N"}
    assert not [net for _, _, net in channel.gates if net == "CLK_N"]
    assert not [net for net, _ in committed.tracks if net == "CLK_N"]


def test_gate_input_wire_length_counted_again_is_the_router_s(capsys):
    committed, circuit = load("gate_input_routed.toml")
    route.route(circuit, unrouted(committed))
    printed = re.search(r"wire (\d+) grid steps", capsys.readouterr().out)
    assert wire_length(committed, circuit) == int(printed[1]) == 21


def test_buffered_d_has_its_pad_and_no_track():
    layout, circuit = load("gate_input_buffered.toml")
    routed = route.route(circuit, layout)
    routed.check(circuit)
    assert route.Channel(circuit, layout).data_pads()["D"] == BUFFERED_D_PAD
    assert routed.columns[0].contacts == (frames.DATA_ROW,)
    assert not [row for net, row in routed.tracks if net == "D"]
    assert spacing_faults(routed, circuit) == []


def track_pinned(layout, circuit, net, row, start=None, end=None):
    """Route with one net's track held on one row, and its ends where given."""
    routing = route.Routing(circuit, layout)
    routing.model.Add(routing.track[(net, row)] == 1)
    first, last = routing.span[(net, row)]
    if start is not None:
        routing.model.Add(first == start)
    if end is not None:
        routing.model.Add(last == end)
    return place.solve(routing.model, f"route {layout.cell}", route.ROUTE_CONFLICTS)


@pytest.mark.parametrize("start, allowed", [(BUFFERED_DB, True), (BUFFERED_D_PAD, False)],
                         ids=["a step clear", "over the pad"])
def test_track_beside_the_d_gate_pad_stops_a_step_short_of_it(start, allowed):
    layout, circuit = load("gate_input_buffered.toml")
    if allowed:
        track_pinned(layout, circuit, "DB", frames.DATA_ROW, start=start)
    else:
        with pytest.raises(place.SolverError, match="INFEASIBLE"):
            track_pinned(layout, circuit, "DB", frames.DATA_ROW, start=start)


def test_track_over_the_d_gate_pad_is_refused_by_the_pad_rule_alone(monkeypatch):
    layout, circuit = load("gate_input_buffered.toml")
    monkeypatch.setattr(route.Routing, "_pads", lambda routing: None)
    track_pinned(layout, circuit, "DB", frames.DATA_ROW, start=BUFFERED_D_PAD)


@pytest.mark.parametrize("end, allowed", [(BUFFERED_CLOCK - 1, True), (BUFFERED_CLOCK, False)],
                         ids=["a step clear", "over the pad"])
def test_track_beside_a_clock_stub_pad_stops_a_step_short_of_it(end, allowed):
    layout, circuit = load("gate_input_buffered.toml")
    if allowed:
        track_pinned(layout, circuit, "DB", frames.CLOCK_ROW, end=end)
    else:
        with pytest.raises(place.SolverError, match="INFEASIBLE"):
            track_pinned(layout, circuit, "DB", frames.CLOCK_ROW, end=end)


def test_track_over_a_clock_stub_pad_is_refused_by_the_pad_rule_alone(monkeypatch):
    layout, circuit = load("gate_input_buffered.toml")
    monkeypatch.setattr(route.Routing, "_pads", lambda routing: None)
    track_pinned(layout, circuit, "DB", frames.CLOCK_ROW, end=BUFFERED_CLOCK)


@pytest.mark.parametrize("row, allowed", [(2, True), (1, False)], ids=["two rows clear", "a row short"])
def test_riser_above_a_clock_stub_stays_two_rows_clear_of_the_clock_row(row, allowed):
    # Q comes down to the clock stub's contact column from the P side.
    layout, circuit = load("gate_input_buffered.toml")
    assert route.Channel(circuit, layout).sides[BUFFERED_CLOCK] == {"n": "CLK_N", "p": "Q"}
    if allowed:
        track_pinned(layout, circuit, "Q", row)
    else:
        with pytest.raises(place.SolverError, match="INFEASIBLE"):
            track_pinned(layout, circuit, "Q", row)


def test_riser_a_row_short_of_a_clock_stub_is_refused_by_the_riser_rule_alone(monkeypatch):
    layout, circuit = load("gate_input_buffered.toml")
    monkeypatch.setattr(route.Routing, "_risers", lambda routing: None)
    track_pinned(layout, circuit, "Q", 1)


@pytest.mark.parametrize("row, faults", [(2, []), (1, ["risers of CLK_N and Q at position 8"])])
def test_riser_check_of_the_test_counts_the_clock_row_of_a_clock_stub(row, faults):
    layout, circuit = load("gate_input_buffered.toml")
    routed = route.route(circuit, layout)
    routed.tracks = [("Q", row), ("DB", 3)]
    assert spacing_faults(routed, circuit) == faults


def test_d_pad_off_the_data_row_is_seen_by_the_check_of_the_test():
    layout, circuit = load("gate_input_buffered.toml")
    routed = route.route(circuit, layout)
    routed.columns[0].contacts = (3,)
    assert "D pad without a gate contact on the data row" in spacing_faults(routed, circuit)


def renamed(circuit, terminal, old, new):
    """The circuit with one net renamed on every device terminal of one kind."""
    changed = copy.deepcopy(circuit)
    for name, device in changed.devices.items():
        if getattr(device, terminal) == old:
            changed.devices[name] = dataclasses.replace(device, **{terminal: new})
    return changed


def test_d_with_neither_diffusion_nor_gate_fails():
    layout, circuit = load("gate_input_routed.toml")
    with pytest.raises(place.SolverError, match="gate_input: D has no diffusion contact or gate to reach the data track"):
        route.route(renamed(circuit, "gate", "D", "DX"), unrouted(layout))


def test_q_without_diffusion_fails():
    layout, circuit = load("gate_input_buffered.toml")
    cut = renamed(renamed(circuit, "drain", "Q", "QX"), "source", "Q", "QX")
    for column in layout.columns:
        column.n_left, column.p_left = ("QX" if net == "Q" else net for net in (column.n_left, column.p_left))
    with pytest.raises(place.SolverError, match="gate_input_buffered: Q has no diffusion contact to reach the data track"):
        route.route(cut, layout)


def test_command_with_a_garbled_gate_input_schematic_fails(tmp_path):
    text = (CASES / "gate_input.cdl").read_text().replace("XNK    Q     D     VGND  VGND", "XNK    Q     D     VGND")
    (tmp_path / "gate_input.cdl").write_text(text)
    with pytest.raises(SystemExit, match="not a 5 V device line"):
        route.main(["--cell", "gate_input", "--cdl", str(tmp_path / "gate_input.cdl"), "--out", str(tmp_path / "x.toml")])


# ----------------------------------------------------------------------
# Circuit I with D and CLK_N swapped
# ----------------------------------------------------------------------

def swapped_flop_i(tmp_path):
    """Circuit I from a copy of its schematic with the planted fault's patch applied."""
    schematic = tmp_path / "cells" / "flop_i.cdl"
    schematic.parent.mkdir()
    shutil.copy(ROOT / "cells" / "flop_i.cdl", schematic)
    subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, check=True)
    return netlist.read(schematic, "sweep5v_flop_i")


def test_swap_patch_moves_every_terminal_and_keeps_the_ports(tmp_path):
    swapped = swapped_flop_i(tmp_path)
    plain = netlist.read(ROOT / "cells" / "flop_i.cdl", "sweep5v_flop_i")
    assert swapped.ports == plain.ports
    exchange = {"D": "CLK_N", "CLK_N": "D"}
    for name, device in plain.devices.items():
        for terminal in ("drain", "gate", "source"):
            net = getattr(device, terminal)
            assert getattr(swapped.devices[name], terminal) == exchange.get(net, net)
    assert {name for name, device in swapped.devices.items() if device.gate == "D"} == {
        "XT1", "XT2", "XP1", "XT3", "XT4", "XN5"}
    assert not [name for name, device in swapped.devices.items() if "D" in device.ends]
    assert not [name for name, device in swapped.devices.items() if device.gate == "CLK_N"]


def test_swapped_flop_i_routes_its_column_order_and_draws(tmp_path):
    # The order is the placer's first that routes; the full search takes about a minute.
    swapped = swapped_flop_i(tmp_path)
    layout = plans.load(CASES / "gate_input_swapped_i.toml")
    routed = route.route(swapped, layout)
    routed.check(swapped)
    assert spacing_faults(routed, swapped) == []
    channel = route.Channel(swapped, layout)
    assert channel.stubs["CLK_N"] and channel.data_gate is not None
    draw.slice_sketch(swapped, routed)
