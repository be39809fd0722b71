# ======================================================================
# test_route.py  CP-SAT track routing of placed slices
# ======================================================================

import copy
import itertools
import re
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
        for gate, _, left, right in layout.units(circuit, kind):
            for position, net in ((2 * gate, left), (2 * gate + 2, right)):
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


def spacing_faults(layout, circuit):
    """Pairs of nets whose met1 on one row comes within a grid step, and risers that overlap."""
    stubs, sides, contacts = points(layout, circuit)
    spans = {}
    for net, row in layout.tracks:
        found = sorted(stubs.get(net, set()) | {x for other, at, x in contacts if other == net and at == row})
        spans[(net, row)] = (found[0], found[-1])
    pads = [("CLK_N", frames.CLOCK_ROW, x) for net, row, x in contacts if net == "CLK_N" and row == frames.CLOCK_ROW]
    pads += [("D", frames.DATA_ROW, min(stubs["D"])), ("Q", frames.DATA_ROW, max(stubs["Q"]))]

    faults = []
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
    for net in ("D", "Q"):
        low, high = reach.get(net, (frames.DATA_ROW, frames.DATA_ROW))
        reach[net] = (min(low, frames.DATA_ROW), max(high, frames.DATA_ROW))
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
            reached = [row for other, row in layout.tracks if other == net] + [frames.DATA_ROW] * (net in ("D", "Q"))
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
