# ======================================================================
# place.py  CP-SAT column placement of a slice
# ======================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

from ortools.sat.python import cp_model

from . import frame as frames
from . import netlist, plan as plans
from .netlist import SUPPLIES

SEED            = 1
PLACE_CONFLICTS = 400_000

# Density outweighs the widest row, so the objective is density first, then width.
DENSITY_WEIGHT  = frames.LAST_GATE + 1


class SolverError(RuntimeError):
    """A model that was refused before solving, or a solver status short of OPTIMAL."""

    def __init__(self, message, status="REFUSED"):
        super().__init__(message)
        self.status = status


# ----------------------------------------------------------------------
# Solver run shared with the router
# ----------------------------------------------------------------------

def solve(model, name, limit, seed=SEED, infeasible="no solution exists", quiet=False):
    """Solve with one worker, a fixed seed and a conflict limit; anything short of OPTIMAL fails."""
    if limit < 1:
        raise SolverError(f"{name}: a conflict limit must be at least 1, not {limit}")
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    solver.parameters.random_seed = seed
    solver.parameters.max_number_of_conflicts = limit
    status = solver.Solve(model)
    conflicts = solver.NumConflicts()
    named = solver.StatusName(status)
    if not quiet:
        print(f"{name}: {named}, conflicts {conflicts} of {limit}")
    if status == cp_model.OPTIMAL:
        return solver
    if status == cp_model.INFEASIBLE:
        raise SolverError(f"{name}: INFEASIBLE, {infeasible}", named)
    if status == cp_model.FEASIBLE:
        raise SolverError(f"{name}: FEASIBLE, stopped at {conflicts} of {limit} conflicts before proving the optimum", named)
    raise SolverError(f"{name}: {named} after {conflicts} of {limit} conflicts", named)


# ----------------------------------------------------------------------
# Fingers
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Finger:
    device: netlist.Device
    index:  int
    span:   int = 1     # gate columns covered, more than one for a long device

    @property
    def name(self):
        return f"{self.device.name}.{self.index}"


def fingers(circuit, kind):
    found = []
    for device in circuit.devices.values():
        if device.kind != kind:
            continue
        try:
            span = frames.span(device.length)
        except ValueError as error:
            raise SolverError(f"{circuit.name}: {device.name} is refused, {error}") from None
        if span == 1:
            found += [Finger(device, index) for index in range(frames.fold(device.width))]
            continue
        if frames.fold(device.width) > 1:
            raise SolverError(f"{circuit.name}: {device.name} is {device.length:g} um long and {device.width:g} um wide, "
                              f"past the {frames.ROW_WIDTH:g} um row, and a long device is not folded")
        found.append(Finger(device, 0, span))
    return found


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

class Placement:
    def __init__(self, circuit):
        self.circuit = circuit
        self.model = cp_model.CpModel()
        self.rows = {kind: fingers(circuit, kind) for kind in "np"}
        self.column = {}
        self.flip = {}
        self.positions = {}         # net: [position expressions]
        self.ends = {}              # finger: {net: position of its diffusion}
        self.shares = []

        for kind, row in self.rows.items():
            self._row(kind, row)
        self._sharing()
        self._data()
        self._objective()

    def _row(self, kind, row):
        model = self.model
        width = sum(finger.span for finger in row)
        if width > frames.LAST_GATE - frames.FIRST_GATE + 1:
            raise SolverError(f"{self.circuit.name}: the {kind} row needs {width} gate columns, "
                              f"more than the frame's {frames.LAST_GATE - frames.FIRST_GATE + 1}")

        for finger in row:
            last = frames.LAST_GATE - finger.span + 1
            self.column[finger.name] = model.NewIntVar(frames.FIRST_GATE, last, f"column {finger.name}")
            if finger.device.name not in self.flip:
                self.flip[finger.device.name] = model.NewBoolVar(f"flip {finger.device.name}")
        model.AddAllDifferent([self.column[finger.name] for finger in row])

        # A long device's columns hold no other finger of its row.
        if any(finger.span > 1 for finger in row):
            model.AddNoOverlap([model.NewFixedSizeIntervalVar(self.column[finger.name], finger.span,
                                                              f"columns of {finger.name}") for finger in row])

        # Fingers of one device on adjacent columns, each sharing its inner diffusion.
        for finger in row:
            if finger.index:
                model.Add(self.column[finger.name] == self.column[f"{finger.device.name}.{finger.index - 1}"] + 1)

        for finger in row:
            self._terminals(finger)

        # Neighbours meet on one net, so any other pair keeps a column apart.
        for first in row:
            for second in row:
                if first.device.name == second.device.name:
                    continue
                self._neighbours(first, second)

    def _sides(self, finger, flipped):
        """(left net, right net) of a finger for one value of its device's flip."""
        device = finger.device
        drain_left = (finger.index % 2 == 0) != flipped
        return (device.drain, device.source) if drain_left else (device.source, device.drain)

    def _terminals(self, finger):
        device = finger.device
        column, flip = self.column[finger.name], self.flip[device.name]

        # The drain sits left when the finger's index is even and the device is not flipped.
        even = finger.index % 2 == 0
        reach = 2 * finger.span
        drain = 2 * column + (reach * flip if even else reach - reach * flip)
        source = 2 * column + (reach - reach * flip if even else reach * flip)
        self.ends[finger.name] = {device.drain: drain, device.source: source}
        for net, position in ((device.drain, drain), (device.source, source), (device.gate, 2 * column + finger.span)):
            if net not in SUPPLIES:
                self.positions.setdefault(net, []).append(position)

    def _neighbours(self, first, second):
        model = self.model
        adjacent = model.NewBoolVar(f"{first.name} left of {second.name}")
        model.Add(self.column[second.name] == self.column[first.name] + first.span).OnlyEnforceIf(adjacent)
        model.Add(self.column[second.name] != self.column[first.name] + first.span).OnlyEnforceIf(adjacent.Not())
        for first_flip in (False, True):
            for second_flip in (False, True):
                if self._sides(first, first_flip)[1] == self._sides(second, second_flip)[0]:
                    continue
                model.AddBoolOr([adjacent.Not(),
                                 self._literal(first.device.name, not first_flip),
                                 self._literal(second.device.name, not second_flip)])

    def _literal(self, device, value):
        return self.flip[device] if value else self.flip[device].Not()

    def _sharing(self):
        """An N and a P finger on one gate net and of one span may share a poly column."""
        model = self.model
        for n in self.rows["n"]:
            for p in self.rows["p"]:
                if n.device.gate != p.device.gate or n.span != p.span:
                    continue
                shared = model.NewBoolVar(f"{n.name} shares poly with {p.name}")
                model.Add(self.column[n.name] == self.column[p.name]).OnlyEnforceIf(shared)
                model.Add(self.column[n.name] != self.column[p.name]).OnlyEnforceIf(shared.Not())
                self.shares.append(shared)

    def _data(self):
        """D's pad stays left of the electrode and of Q's last contact, so the met2 stubs keep apart.

        D's pad is its first diffusion contact, or the first gate of a D
        that drives gates only, as the router and the generator take it.
        """
        model = self.model
        low, high = 2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2
        self.data_in = model.NewIntVar(low, high, "D first")
        self.data_out = model.NewIntVar(low, high, "Q last")
        model.AddMinEquality(self.data_in, self._diffusion("D", gates=True))
        model.AddMaxEquality(self.data_out, self._diffusion("Q"))
        electrode = round(frames.ELECTRODE_X / frames.GRID)
        model.Add(self.data_in <= electrode - 2)
        model.Add(self.data_in + 2 <= self.data_out)

    def _diffusion(self, net, gates=False):
        """Positions of a net's diffusion terminals, or of its gate columns where it has none and gates may serve."""
        found = [ends[net] for ends in self.ends.values() if net in ends]
        if found:
            return found
        if gates:
            found = [2 * self.column[finger.name] + 1 for row in self.rows.values() for finger in row
                     if finger.device.gate == net]
            if found:
                return found
            raise SolverError(f"{self.circuit.name}: {net} has no diffusion terminal or gate to reach the data track")
        raise SolverError(f"{self.circuit.name}: {net} has no diffusion terminal to reach the data track")

    def _objective(self):
        """Channel density: the most net spans that cross any cut between grid positions."""
        model = self.model
        low, high = 2 * frames.FIRST_GATE, 2 * frames.LAST_GATE + 2
        self.spans = {}
        crossing = {cut: [] for cut in range(low, high)}
        for net, positions in sorted(self.positions.items()):
            start = model.NewIntVar(low, high, f"{net} start")
            end = model.NewIntVar(low, high, f"{net} end")
            model.AddMinEquality(start, positions)
            model.AddMaxEquality(end, positions)
            self.spans[net] = (start, end)
            for cut in crossing:
                after = model.NewBoolVar(f"{net} starts by {cut}")
                before = model.NewBoolVar(f"{net} ends past {cut}")
                model.Add(start <= cut).OnlyEnforceIf(after)
                model.Add(start > cut).OnlyEnforceIf(after.Not())
                model.Add(end > cut).OnlyEnforceIf(before)
                model.Add(end <= cut).OnlyEnforceIf(before.Not())
                crosses = model.NewBoolVar(f"{net} crosses {cut}")
                model.AddBoolAnd([after, before]).OnlyEnforceIf(crosses)
                model.AddBoolOr([after.Not(), before.Not()]).OnlyEnforceIf(crosses.Not())
                crossing[cut].append(crosses)

        self.density = model.NewIntVar(0, len(self.positions), "density")
        for cut, nets in crossing.items():
            model.Add(self.density >= sum(nets))
        self.width = model.NewIntVar(frames.FIRST_GATE, frames.LAST_GATE, "width")
        model.AddMaxEquality(self.width, [self.column[finger.name] + finger.span - 1 if finger.span > 1
                                          else self.column[finger.name]
                                          for row in self.rows.values() for finger in row])
        self.objective = DENSITY_WEIGHT * self.density + self.width
        model.Minimize(self.objective)

    def refuse(self, layout):
        """Rule out one column order, fingers and flips alike, which the router could not route."""
        model = self.model
        literals = []
        for kind, row in self.rows.items():
            gates = {}
            for gate, device, left, _ in layout.units(self.circuit, kind):
                gates.setdefault(device.name, []).append((gate, left))
            for finger in row:
                gate, left = gates[finger.device.name][finger.index]
                same = model.NewBoolVar(f"{finger.name} at column {gate} again")
                model.Add(self.column[finger.name] == gate).OnlyEnforceIf(same)
                model.Add(self.column[finger.name] != gate).OnlyEnforceIf(same.Not())
                literals.append(same.Not())
                flips = [flipped for flipped in (False, True) if self._sides(finger, flipped)[0] == left]
                if len(flips) == 1:
                    literals.append(self._literal(finger.device.name, not flips[0]))
        model.AddBoolOr(literals)

    # ------------------------------------------------------------------
    # Result
    # ------------------------------------------------------------------

    def plan(self, solver, cell, schematic):
        columns = {}
        for kind, row in self.rows.items():
            for finger in row:
                gate = solver.Value(self.column[finger.name])
                left, _ = self._sides(finger, bool(solver.Value(self.flip[finger.device.name])))
                column = columns.setdefault(gate, plans.Column(gate))
                setattr(column, kind, finger.device.name)
                setattr(column, f"{kind}_left", left)
        return plans.Plan(cell, schematic, [columns[gate] for gate in sorted(columns)])


class _Orders(cp_model.CpSolverSolutionCallback):
    """Collects the distinct column orders of an enumeration, in the order found."""

    def __init__(self, placement, cell, schematic):
        super().__init__()
        self.placement, self.cell, self.schematic = placement, cell, schematic
        self.found = {}

    def on_solution_callback(self):
        layout = self.placement.plan(self, self.cell, self.schematic)
        shared = sum(self.Value(literal) for literal in self.placement.shares)
        self.found.setdefault(plans.text(layout, "python3 -m sweepflop.place"), (layout, shared))


def placements(circuit, cell, schematic, limit=PLACE_CONFLICTS, seed=SEED):
    """Column orders in the objective's order, best first.

    The first is the proven optimum. After it, every order of each
    objective value in turn is enumerated by one search, which must end
    OPTIMAL (all found) or INFEASIBLE (none). Yields (layout, density,
    width, summary); the caller refuses a layout by asking for the next.
    """
    first = Placement(circuit)
    solver = solve(first.model, f"place {cell}", limit, seed,
                   f"the devices do not fit gate columns {frames.FIRST_GATE} to {frames.LAST_GATE} of the frame")
    score = round(solver.ObjectiveValue())
    worst = DENSITY_WEIGHT * len(first.positions) + frames.LAST_GATE
    best = first.plan(solver, cell, schematic)
    best.check(circuit, routed=False)
    shared = sum(solver.Value(literal) for literal in first.shares)
    density, width = divmod(score, DENSITY_WEIGHT)
    yield best, density, width, (f"place {cell}: channel density {density}, {width} of {frames.LAST_GATE} "
                                 f"gate columns, {shared} shared poly gates")
    seen = {plans.text(best, "python3 -m sweepflop.place")}
    tried = 1
    while score <= worst:
        placement = Placement(circuit)
        placement.model.ClearObjective()
        placement.model.Add(placement.objective == score)
        enumeration = cp_model.CpSolver()
        enumeration.parameters.num_workers = 1
        enumeration.parameters.random_seed = seed
        enumeration.parameters.max_number_of_conflicts = limit
        enumeration.parameters.enumerate_all_solutions = True
        orders = _Orders(placement, cell, schematic)
        status = enumeration.Solve(placement.model, orders)
        if status not in (cp_model.OPTIMAL, cp_model.INFEASIBLE):
            raise SolverError(f"place {cell}: {enumeration.StatusName(status)} after {enumeration.NumConflicts()} "
                              f"of {limit} conflicts while listing the orders of score {score}",
                              enumeration.StatusName(status))

        # A listing can end past its conflict limit, which the solver does
        # not always stop at, and such a search is refused like an unfinished one.
        if enumeration.NumConflicts() > limit:
            raise SolverError(f"place {cell}: listing the orders of score {score} took "
                              f"{enumeration.NumConflicts()} conflicts, past the limit of {limit}", "LIMIT")
        density, width = divmod(score, DENSITY_WEIGHT)
        for text, (layout, shared) in orders.found.items():
            if text in seen:
                continue
            layout.check(circuit, routed=False)
            tried += 1
            yield layout, density, width, (f"place {cell}: channel density {density}, {width} of "
                                           f"{frames.LAST_GATE} gate columns, {shared} shared poly gates, "
                                           f"order {tried} (conflicts {enumeration.NumConflicts()} of {limit})")
        score += 1
    raise SolverError(f"place {cell}: no column order is left after {tried}", "INFEASIBLE")


def place(circuit, cell, schematic, limit=PLACE_CONFLICTS, seed=SEED):
    """Column order of a slice: least channel density, then fewest columns."""
    layout, density, width, summary = next(placements(circuit, cell, schematic, limit, seed))
    print(summary)
    return layout, density, width


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.place")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--cdl", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--conflicts", type=int, default=PLACE_CONFLICTS)
    options = parser.parse_args(argv)
    try:
        circuit = netlist.read(options.cdl, options.cell)
        layout, _, _ = place(circuit, options.cell, options.cdl, options.conflicts)
    except (netlist.NetlistError, plans.PlanError, SolverError, OSError) as error:
        sys.exit(f"place: {error}")
    Path(options.out).parent.mkdir(parents=True, exist_ok=True)
    Path(options.out).write_text(plans.text(layout, "python3 -m sweepflop.place"))


if __name__ == "__main__":
    main()
