# ======================================================================
# route.py  CP-SAT track routing of a placed slice
# ======================================================================

import argparse
import copy
import itertools
import sys
from pathlib import Path

from ortools.sat.python import cp_model

from . import frame as frames
from . import netlist, plan as plans
from .frame import rule
from .netlist import SUPPLIES
from .place import SEED, SolverError, placements, solve

ROUTE_CONFLICTS = 400_000
ORDERS          = 1000          # column orders the router may refuse before a slice is rejected
ROWS            = range(frames.CHANNEL_ROWS)
CLOCK           = "CLK_N"
DATA            = ("D", "Q")

# Risers of two nets in one contact column need two rows between their
# ends, since the li1 pads over the end contacts reach 0.17 past each row.
RISER_ROWS      = 2


# ----------------------------------------------------------------------
# Long gate bodies
# ----------------------------------------------------------------------

def clear_rows(frame, body):
    """Channel rows where a poly contact of the other row keeps poly spacing to a long body's end cap."""
    reach = rule("licon.1") / 2 + rule("licon.8")
    if body == "p":
        cap = frame.p_bottom - rule("poly.8")
        gaps = [cap - (row + reach) for row in frame.rows]
    else:
        cap = frame.n_top + rule("poly.8")
        gaps = [(row - reach) - cap for row in frame.rows]
    return [index for index, gap in enumerate(gaps) if round(gap, 4) >= rule("poly.2")]


class Channel:
    """Nets of a placed slice at their grid positions, in steps of half a gate pitch."""

    def __init__(self, circuit, layout):
        self.stubs = {}             # net: sorted contact positions
        self.sides = {}             # contact position: {"n": net, "p": net}
        self.gates = []             # (column, side, net), side "np" when the poly is shared
        self.bodies = []            # (kind, first column, span) of each long device

        for kind in "np":
            for gate, device, left, right in layout.units(circuit, kind):
                span = layout.span(device)
                if span > 1:
                    self.bodies.append((kind, gate, span))
                for position, net in ((2 * gate, left), (2 * (gate + span), right)):
                    self.sides.setdefault(position, {})[kind] = net
                    if net not in SUPPLIES:
                        self.stubs.setdefault(net, set()).add(position)
        self.stubs = {net: sorted(positions) for net, positions in self.stubs.items()}

        for column in layout.columns:
            n = circuit.device(column.n).gate if column.n else None
            p = circuit.device(column.p).gate if column.p else None
            if n and n == p:
                self.gates.append((column, "np", n))
                continue
            self.gates += [(column, kind, net) for kind, net in (("n", n), ("p", p)) if net]

        gate_nets = {net for _, _, net in self.gates}
        self.nets = sorted((gate_nets | set(self.stubs)) - set(SUPPLIES))

        # A D that drives gates only takes its via stack over its first gate.
        self.data_gate = None
        if "D" not in self.stubs:
            self.data_gate = next(((column.gate, side) for column, side, net in self.gates if net == "D"), None)

        for net in gate_nets - set(self.stubs) - {CLOCK}:
            if net == "D" and self.data_gate is not None:
                continue
            if sum(1 for _, _, other in self.gates if other == net) < 2:
                raise SolverError(f"{layout.cell}: gate net {net} has one gate and nothing to join")

    def data_pads(self):
        """Where D and Q take their via stacks on the data row, in half gate pitches."""
        first = self.stubs["D"][0] if self.data_gate is None else 2 * self.data_gate[0] + 1
        return {"D": first, "Q": self.stubs["Q"][-1]}


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

class Routing:
    def __init__(self, circuit, layout):
        self.layout = layout
        self.channel = Channel(circuit, layout)
        if "Q" not in self.channel.stubs:
            raise SolverError(f"{layout.cell}: Q has no diffusion contact to reach the data track")
        if "D" not in self.channel.stubs and self.channel.data_gate is None:
            raise SolverError(f"{layout.cell}: D has no diffusion contact or gate to reach the data track")
        try:
            self.frame = frames.fixed()
        except ValueError as error:
            raise SolverError(str(error)) from None
        self.model = cp_model.CpModel()
        self.low, self.high = 2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2
        self.contact = {}           # (gate, side): {row: literal}
        self.track = {}             # (net, row): literal
        self.span = {}              # (net, row): (start, end)
        self.cost = []

        self._contacts()
        self._bodies()
        self._tracks()
        self._spacing()
        self._pads()
        self._risers()
        self._clock()
        self._data()
        self.model.Minimize(sum(self.cost))

    def _contacts(self):
        """One contact row for each half gate, one or more for a shared gate."""
        model = self.model
        for column, side, net in self.channel.gates:
            rows = {row: model.NewBoolVar(f"gate {column.gate}{side} on row {row}") for row in ROWS}
            self.contact[(column.gate, side)] = rows
            if side == "np":
                model.AddBoolOr(list(rows.values()))
            else:
                model.AddExactlyOne(rows.values())
            self.cost += list(rows.values())

            # Poly runs from its diffusion row to the contact.
            if side == "n":
                self.cost += [(row + 1) * literal for row, literal in rows.items()]
            elif side == "p":
                self.cost += [(frames.CHANNEL_ROWS - row) * literal for row, literal in rows.items()]

        # A split gate's two li1 pads keep li1 spacing.
        for column in self.layout.columns:
            n, p = self.contact.get((column.gate, "n")), self.contact.get((column.gate, "p"))
            if n and p:
                for low, high in itertools.product(ROWS, ROWS):
                    if high < low + RISER_ROWS:
                        model.AddBoolOr([n[low].Not(), p[high].Not()])

    def _bodies(self):
        """Poly contacts of the other row beside a long body stay off the rows too near its end cap."""
        for kind, first, span in self.channel.bodies:
            other = "p" if kind == "n" else "n"
            clear = clear_rows(self.frame, kind)
            for gate in range(first + 1, first + span):
                rows = self.contact.get((gate, other), {})
                for row, literal in rows.items():
                    if row not in clear:
                        self.model.Add(literal == 0)

    def _tracks(self):
        """A met1 track joins all stubs of its net and the gate contacts on its row."""
        model, channel = self.model, self.channel
        for net in channel.nets:
            stubs = channel.stubs.get(net, [])
            for row in ROWS:
                track = model.NewBoolVar(f"{net} on row {row}")
                start = model.NewIntVar(self.low, self.high, f"{net} row {row} start")
                end = model.NewIntVar(self.low, self.high, f"{net} row {row} end")
                self.track[(net, row)] = track
                self.span[(net, row)] = (start, end)
                model.Add(start <= end)
                model.Add(start == end).OnlyEnforceIf(track.Not())
                for position in stubs:
                    model.Add(start <= position).OnlyEnforceIf(track)
                    model.Add(end >= position).OnlyEnforceIf(track)
                # CLK_N contacts on its own row go down to the met2 track instead.
                if net == CLOCK and row == frames.CLOCK_ROW:
                    model.Add(track == 0)
                    continue

                points = []
                for column, side, other in channel.gates:
                    if other != net:
                        continue
                    literal = self.contact[(column.gate, side)][row]
                    position = 2 * column.gate + 1

                    # D's pad reaches met2 by itself, and a D track on its row passes over it.
                    if (column.gate, side) == channel.data_gate and row == frames.DATA_ROW:
                        model.Add(start <= position).OnlyEnforceIf(track)
                        model.Add(end >= position).OnlyEnforceIf(track)
                        points.append(literal)
                        continue

                    model.Add(start <= position).OnlyEnforceIf(literal)
                    model.Add(end >= position).OnlyEnforceIf(literal)
                    model.AddImplication(literal, track)
                    points.append(literal)

                # A track of one point is a met1 stub under the kit's minimum area.
                model.Add(len(stubs) + sum(points) >= 2).OnlyEnforceIf(track)
                self.cost.append(end - start)

            # Each CLK_N stub has its own via stack, so its stubs need no track.
            if len(stubs) > 1 and net != CLOCK:
                model.AddBoolOr([self.track[(net, row)] for row in ROWS])

    def _spacing(self):
        """Tracks of different nets on one row keep met1 spacing: a grid step between their ends."""
        model = self.model
        for first, second in itertools.combinations(self.channel.nets, 2):
            for row in ROWS:
                both = [self.track[(first, row)], self.track[(second, row)]]
                left = model.NewBoolVar(f"{first} left of {second} on row {row}")
                first_start, first_end = self.span[(first, row)]
                second_start, second_end = self.span[(second, row)]
                model.Add(first_end + 1 <= second_start).OnlyEnforceIf(both + [left])
                model.Add(second_end + 1 <= first_start).OnlyEnforceIf(both + [left.Not()])

    def _pads(self):
        """Via stacks of CLK_N on its row and of D and Q on the data row stay outside other nets' tracks."""
        model = self.model
        pads = [(net, frames.DATA_ROW, position, None) for net, position in self.channel.data_pads().items()]
        for column, side, net in self.channel.gates:
            if net == CLOCK:
                pads.append((CLOCK, frames.CLOCK_ROW, 2 * column.gate + 1, self.contact[(column.gate, side)][frames.CLOCK_ROW]))
        pads += [(CLOCK, frames.CLOCK_ROW, position, None) for position in self.channel.stubs.get(CLOCK, [])]
        if self.channel.data_gate is not None:
            model.Add(self.contact[self.channel.data_gate][frames.DATA_ROW] == 1)
        for owner, row, position, present in pads:
            for net in self.channel.nets:
                if net == owner:
                    continue
                start, end = self.span[(net, row)]
                before = model.NewBoolVar(f"{net} row {row} ends before {position}")
                condition = [self.track[(net, row)]] + ([present] if present is not None else [])
                model.Add(end < position).OnlyEnforceIf(condition + [before])
                model.Add(start > position).OnlyEnforceIf(condition + [before.Not()])

    def _risers(self):
        """li1 risers of two nets in one contact column never overlap, and their length is wire."""
        model = self.model
        # Rows that a net's risers always reach: the data row for D and Q, the clock row for CLK_N stubs.
        fixed = {net: frames.DATA_ROW for net in DATA}
        if CLOCK in self.channel.stubs:
            fixed[CLOCK] = frames.CLOCK_ROW

        reach = {}
        for net in self.channel.nets:
            top = model.NewIntVar(-1, frames.CHANNEL_ROWS - 1, f"{net} N riser top")
            bottom = model.NewIntVar(0, frames.CHANNEL_ROWS, f"{net} P riser bottom")
            for row in ROWS:
                model.Add(top >= row).OnlyEnforceIf(self.track[(net, row)])
                model.Add(bottom <= row).OnlyEnforceIf(self.track[(net, row)])
            if net in fixed:
                model.Add(top >= fixed[net])
                model.Add(bottom <= fixed[net])
            reach[net] = (top, bottom)

        for position, sides in sorted(self.channel.sides.items()):
            n, p = sides.get("n"), sides.get("p")
            if n in reach and p == n:
                continue
            if n in reach:
                self.cost.append(reach[n][0] + 1)
            if p in reach:
                self.cost.append(frames.CHANNEL_ROWS - reach[p][1])
            if n in reach and p in reach:
                for low, high in itertools.product(ROWS, ROWS):
                    if high < low + RISER_ROWS:
                        low_literals = [self.track[(n, low)]] if fixed.get(n) != low else []
                        high_literals = [self.track[(p, high)]] if fixed.get(p) != high else []
                        model.AddBoolOr([literal.Not() for literal in low_literals + high_literals])

    def _tie(self, net, home):
        """A track of net off its home row is tied to it by a shared gate with contacts on both rows."""
        model = self.model
        shared = [self.contact[(column.gate, side)] for column, side, other in self.channel.gates
                  if other == net and side == "np"]
        for row in ROWS:
            if row == home:
                continue
            ties = []
            for rows in shared:
                tie = model.NewBoolVar(f"{net} tie on row {row}")
                model.AddBoolAnd([rows[home], rows[row]]).OnlyEnforceIf(tie)
                ties.append(tie)
            model.AddBoolOr(ties + [self.track[(net, row)].Not()])

    def _clock(self):
        """CLK_N reaches its met2 track on the clock row only, so a track elsewhere needs a tie.

        A track of a CLK_N that reaches diffusion passes over its stubs,
        whose via stacks tie it, so it needs no such gate.
        """
        if CLOCK not in self.channel.stubs:
            self._tie(CLOCK, frames.CLOCK_ROW)

        # Every other gate-only net is one track.
        for net in self.channel.nets:
            if net != CLOCK and net not in self.channel.stubs and not (net == "D" and self.channel.data_gate):
                self.model.AddExactlyOne(self.track[(net, row)] for row in ROWS)

    def _data(self):
        """A gate-only D reaches met2 at its pad on the data row only, so a track elsewhere needs a tie."""
        if self.channel.data_gate is not None:
            self._tie("D", frames.DATA_ROW)

    # ------------------------------------------------------------------
    # Result
    # ------------------------------------------------------------------

    def plan(self, solver):
        routed = copy.deepcopy(self.layout)
        by_gate = {column.gate: column for column in routed.columns}
        for (gate, side), rows in self.contact.items():
            chosen = [row for row, literal in rows.items() if solver.Value(literal)]
            column = by_gate[gate]
            if side == "np":
                column.contacts = tuple(chosen)
                column.n_contact = column.p_contact = -1
            else:
                setattr(column, f"{side}_contact", chosen[0])
        routed.tracks = [(net, row) for net in self.channel.nets for row in ROWS
                         if solver.Value(self.track[(net, row)])]
        routed.tracks.sort(key=lambda track: (track[1], track[0]))
        return routed


def route(circuit, layout, limit=ROUTE_CONFLICTS, seed=SEED, quiet=False):
    """Track plan of a column order: least wire, within the frame's channel rows."""
    layout.check(circuit, routed=False)
    routing = Routing(circuit, layout)
    solver = solve(routing.model, f"route {layout.cell}", limit, seed,
                   f"the nets do not fit the frame's {frames.CHANNEL_ROWS} channel rows", quiet)
    routed = routing.plan(solver)
    rows = sorted({row for _, row in routed.tracks} | {row for column in routed.columns for row in column.contacts}
                  | {getattr(column, f"{kind}_contact") for column in routed.columns for kind in "np"} - {-1})
    routed.summary = (f"route {layout.cell}: wire {round(solver.ObjectiveValue())} grid steps, "
                      f"{len(routed.tracks)} tracks, channel rows used {rows}")
    if not quiet:
        print(routed.summary)
    return routed


def place_and_route(circuit, cell, schematic, orders=ORDERS, limit=ROUTE_CONFLICTS, seed=SEED):
    """The placer's best column order that the router can route, and its track plan.

    The placer knows the channel density but not the riser and pad rules,
    so an order that the router proves INFEASIBLE is ruled out and the
    placer asked for its next best. Any other status of either solver fails.
    """
    refused = 0
    for layout, _, _, summary in placements(circuit, cell, schematic, seed=seed):
        try:
            routed = route(circuit, layout, limit, seed, quiet=True)
        except SolverError as error:
            if error.status != "INFEASIBLE":
                raise
            refused += 1
            if refused >= orders:
                raise SolverError(f"{cell}: the router proved the placer's first {orders} column orders "
                                  "INFEASIBLE", "INFEASIBLE") from None
            continue
        print(summary)
        print(f"route {cell}: OPTIMAL after the router proved {refused} better column orders INFEASIBLE")
        print(routed.summary)
        return layout, routed
    raise SolverError(f"{cell}: no column order is left", "INFEASIBLE")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.route",
                                     description="Track plan of a given column order, or of the placer's "
                                                 "best order that routes when --cdl is given.")
    parser.add_argument("placement", nargs="?", help="column order of the slice (TOML)")
    parser.add_argument("--cell", help="cell to place first, with --cdl")
    parser.add_argument("--cdl", help="schematic to place first, with --cell")
    parser.add_argument("--placement-out", help="where the chosen column order goes, with --cdl")
    parser.add_argument("--out", required=True)
    parser.add_argument("--conflicts", type=int, default=ROUTE_CONFLICTS)
    parser.add_argument("--orders", type=int, default=ORDERS)
    options = parser.parse_args(argv)
    if bool(options.placement) == bool(options.cdl) or bool(options.cdl) != bool(options.cell):
        parser.error("give a column order, or --cell and --cdl, but not both")
    try:
        if options.placement:
            layout = plans.load(options.placement)
            circuit = netlist.read(layout.schematic, layout.cell)
            routed = route(circuit, layout, options.conflicts)
        else:
            circuit = netlist.read(options.cdl, options.cell)
            layout, routed = place_and_route(circuit, options.cell, options.cdl, options.orders, options.conflicts)
        routed.check(circuit)
    except (netlist.NetlistError, plans.PlanError, SolverError, OSError) as error:
        sys.exit(f"route: {error}")
    outputs = [(options.out, plans.text(routed, "python3 -m sweepflop.route"))]
    if options.placement_out:
        outputs.append((options.placement_out, plans.text(layout, "python3 -m sweepflop.place")))
    for path, text in outputs:
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        Path(path).write_text(text)


if __name__ == "__main__":
    main()
