# ======================================================================
# plan.py  column order and track plan of a slice
# ======================================================================

import dataclasses
import tomllib

from . import frame as frames
from .netlist import SUPPLIES


class PlanError(ValueError):
    pass


@dataclasses.dataclass
class Column:
    gate:      int
    n:         str = ""
    n_left:    str = ""
    p:         str = ""
    p_left:    str = ""
    n_contact: int = -1
    p_contact: int = -1
    contacts:  tuple = ()

    @property
    def shared(self):
        return bool(self.contacts)


@dataclasses.dataclass
class Plan:
    cell:         str
    schematic:    str
    channel_rows: int
    columns:      list
    tracks:       list      # (net, row)

    def frame(self, circuit):
        widths = {kind: max([circuit.device(name).width for name in self.devices(kind)] or [0.0]) for kind in "np"}
        return frames.build(widths["n"], widths["p"], self.channel_rows)

    def devices(self, kind):
        return [getattr(column, kind) for column in self.columns if getattr(column, kind)]

    def check(self, circuit):
        """Every device placed once, each on its own row, with the nets that the schematic gives it."""
        placed = [name for kind in "np" for name in self.devices(kind)]
        missing = sorted(set(circuit.devices) - set(placed))
        twice = sorted({name for name in placed if placed.count(name) > 1})
        if missing or twice:
            raise PlanError(f"{self.cell}: devices not placed {missing}, placed twice {twice}")
        gates = [column.gate for column in self.columns]
        if gates != sorted(set(gates)) or gates[0] < 1 or gates[-1] > 14:
            raise PlanError(f"{self.cell}: gate columns must rise from 1 to at most 14, not {gates}")
        for column in self.columns:
            for kind in "np":
                name, left = getattr(column, kind), getattr(column, f"{kind}_left")
                if not name:
                    continue
                device = circuit.device(name)
                if device.kind != kind:
                    raise PlanError(f"{self.cell}: {name} is not an {kind}fet")
                if left not in device.ends:
                    raise PlanError(f"{self.cell}: {name} has no terminal {left}")
            if column.shared:
                if not (column.n and column.p) or circuit.device(column.n).gate != circuit.device(column.p).gate:
                    raise PlanError(f"{self.cell}: gate {column.gate} is shared but its devices' gates differ")
                rows = column.contacts
            else:
                rows = [row for row, name in ((column.n_contact, column.n), (column.p_contact, column.p)) if name]
                if column.n and column.p and column.n_contact >= column.p_contact:
                    raise PlanError(f"{self.cell}: gate {column.gate} has its N contact at or above its P contact")
            for row in rows:
                if not 0 <= row < self.channel_rows:
                    raise PlanError(f"{self.cell}: gate {column.gate} has a contact outside the channel (row {row})")
        for net, row in self.tracks:
            if net in SUPPLIES or not 0 <= row < self.channel_rows:
                raise PlanError(f"{self.cell}: track {net} on row {row} can't be drawn")


def load(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    known = {"cell", "schematic", "channel_rows", "column", "track"}
    if set(data) - known:
        raise PlanError(f"{path}: unknown keys {sorted(set(data) - known)}")
    missing = sorted({"cell", "schematic", "channel_rows", "column"} - set(data))
    if missing:
        raise PlanError(f"{path}: missing keys {missing}")
    fields = {field.name for field in dataclasses.fields(Column)}
    for kind, entries, needed in (("column", data["column"], {"gate"}), ("track", data.get("track", []), {"net", "row"})):
        allowed = fields if kind == "column" else needed
        for entry in entries:
            if set(entry) - allowed or needed - set(entry):
                raise PlanError(f"{path}: {kind} {entry} has unknown keys {sorted(set(entry) - allowed)} "
                                f"and lacks {sorted(needed - set(entry))}")
    columns = [Column(**{key: tuple(value) if key == "contacts" else value for key, value in entry.items()})
               for entry in data["column"]]
    tracks = [(entry["net"], entry["row"]) for entry in data.get("track", [])]
    return Plan(data["cell"], data["schematic"], data["channel_rows"], columns, tracks)
