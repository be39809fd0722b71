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
from .netlist import SUPPLIES
from .place import SEED, SolverError, solve

ROUTE_CONFLICTS = 400_000
ROWS            = range(frames.CHANNEL_ROWS)
CLOCK           = "CLK_N"
DATA            = ("D", "Q")

# Risers of two nets in one contact column need two rows between their
# ends, since the li1 pads over the end contacts reach 0.17 past each row.
RISER_ROWS      = 2


class Channel:
    """Nets of a placed slice at their grid positions, in steps of half a gate pitch."""

    def __init__(self, circuit, layout):
        self.stubs = {}             # net: sorted contact positions
        self.sides = {}             # contact position: {"n": net, "p": net}
        self.gates = []             # (column, side, net), side "np" when the poly is shared

        for kind in "np":
            for gate, _, left, right in layout.units(circuit, kind):
                for position, net in ((2 * gate, left), (2 * gate + 2, right)):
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
        for net in gate_nets - set(self.stubs) - {CLOCK}:
            if sum(1 for _, _, other in self.gates if other == net) < 2:
                raise SolverError(f"{layout.cell}: gate net {net} has one gate and nothing to join")

    def data_pads(self):
        """Where the D and Q stubs take their via stacks on the data row."""
        return {"D": self.stubs["D"][0], "Q": self.stubs["Q"][-1]}


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

class Routing:
    def __init__(self, circuit, layout):
        self.layout = layout
        self.channel = Channel(circuit, layout)
        for net in DATA:
            if net not in self.channel.stubs:
                raise SolverError(f"{layout.cell}: {net} has no diffusion contact to reach the data track")
        self.model = cp_model.CpModel()
        self.low, self.high = 2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2
        self.contact = {}           # (gate, side): {row: literal}
        self.track = {}             # (net, row): literal
        self.span = {}              # (net, row): (start, end)
        self.cost = []

        self._contacts()
        self._tracks()
        self._spacing()
        self._pads()
        self._risers()
        self._clock()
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
                    model.Add(start <= position).OnlyEnforceIf(literal)
                    model.Add(end >= position).OnlyEnforceIf(literal)
                    model.AddImplication(literal, track)
                    points.append(literal)

                # A track of one point is a met1 stub under the kit's minimum area.
                model.Add(len(stubs) + sum(points) >= 2).OnlyEnforceIf(track)
                self.cost.append(end - start)
            if len(stubs) > 1:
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
        reach = {}
        for net in self.channel.nets:
            top = model.NewIntVar(-1, frames.CHANNEL_ROWS - 1, f"{net} N riser top")
            bottom = model.NewIntVar(0, frames.CHANNEL_ROWS, f"{net} P riser bottom")
            for row in ROWS:
                model.Add(top >= row).OnlyEnforceIf(self.track[(net, row)])
                model.Add(bottom <= row).OnlyEnforceIf(self.track[(net, row)])
            if net in DATA:
                model.Add(top >= frames.DATA_ROW)
                model.Add(bottom <= frames.DATA_ROW)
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
                        low_literals = [self.track[(n, low)]] if not (n in DATA and low == frames.DATA_ROW) else []
                        high_literals = [self.track[(p, high)]] if not (p in DATA and high == frames.DATA_ROW) else []
                        model.AddBoolOr([literal.Not() for literal in low_literals + high_literals])

    def _clock(self):
        """A CLK_N track off the clock row is tied to it by a shared gate with contacts on both rows."""
        model = self.model
        shared = [self.contact[(column.gate, side)] for column, side, net in self.channel.gates
                  if net == CLOCK and side == "np"]
        for row in ROWS:
            if row == frames.CLOCK_ROW:
                continue
            ties = []
            for rows in shared:
                tie = model.NewBoolVar(f"clock tie on row {row}")
                model.AddBoolAnd([rows[frames.CLOCK_ROW], rows[row]]).OnlyEnforceIf(tie)
                ties.append(tie)
            model.AddBoolOr(ties + [self.track[(CLOCK, row)].Not()])

        # Every other gate-only net is one track.
        for net in self.channel.nets:
            if net != CLOCK and net not in self.channel.stubs:
                model.AddExactlyOne(self.track[(net, row)] for row in ROWS)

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


def route(circuit, layout, limit=ROUTE_CONFLICTS, seed=SEED):
    """Track plan of a column order: least wire, within the frame's channel rows."""
    for device in circuit.devices.values():
        if round(device.length, 4) > frames.GATE_LENGTH:
            raise SolverError(f"{device.name} is {device.length:g} um long; the router takes "
                              f"{frames.GATE_LENGTH:g} um gates only")
    layout.check(circuit, routed=False)
    routing = Routing(circuit, layout)
    solver = solve(routing.model, f"route {layout.cell}", limit, seed,
                   f"the nets do not fit the frame's {frames.CHANNEL_ROWS} channel rows")
    routed = routing.plan(solver)
    rows = sorted({row for _, row in routed.tracks} | {row for column in routed.columns for row in column.contacts}
                  | {getattr(column, f"{kind}_contact") for column in routed.columns for kind in "np"} - {-1})
    print(f"route {layout.cell}: wire {round(solver.ObjectiveValue())} grid steps, "
          f"{len(routed.tracks)} tracks, channel rows used {rows}")
    return routed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.route")
    parser.add_argument("placement", help="column order of the slice (TOML)")
    parser.add_argument("--out", required=True)
    parser.add_argument("--conflicts", type=int, default=ROUTE_CONFLICTS)
    options = parser.parse_args(argv)
    try:
        layout = plans.load(options.placement)
        circuit = netlist.read(layout.schematic, layout.cell)
        routed = route(circuit, layout, options.conflicts)
        routed.check(circuit)
    except (netlist.NetlistError, plans.PlanError, SolverError, OSError) as error:
        sys.exit(f"route: {error}")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(plans.text(routed, "python3 -m sweepflop.route"))


if __name__ == "__main__":
    main()
