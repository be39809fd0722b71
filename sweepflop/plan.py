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

    @property
    def routed(self):
        if self.shared:
            return True
        return all(getattr(self, f"{kind}_contact") >= 0 for kind in "np" if getattr(self, kind))


@dataclasses.dataclass
class Plan:
    cell:      str
    schematic: str
    columns:   list
    tracks:    list = dataclasses.field(default_factory=list)    # (net, row)

    @property
    def routed(self):
        return all(column.routed for column in self.columns)

    def devices(self, kind):
        return [getattr(column, kind) for column in self.columns if getattr(column, kind)]

    def units(self, circuit, kind):
        """(gate, device, left net, right net) of each finger in one row, left to right."""
        found = []
        for column in self.columns:
            name = getattr(column, kind)
            if not name:
                continue
            device = circuit.device(name)
            left = getattr(column, f"{kind}_left")
            if left not in device.ends:
                raise PlanError(f"{self.cell}: {name} has no terminal {left}")
            right = device.source if left == device.drain else device.drain
            found.append((column.gate, device, left, right))
        return found

    def span(self, device):
        """Gate columns that a device covers, more than one when it is long."""
        try:
            return frames.span(device.length)
        except ValueError as error:
            raise PlanError(f"{self.cell}: {device.name} is refused, {error}") from None

    def finger_width(self, circuit, name):
        """Width of each finger of a device, its width shared among its columns."""
        device = circuit.device(name)
        return round(device.width / self.devices(device.kind).count(name), 4)

    def check(self, circuit, routed=True):
        """Every device in its fold of adjacent columns, with the nets that the schematic gives it."""
        placed = {kind: self.devices(kind) for kind in "np"}
        missing = sorted(set(circuit.devices) - set(placed["n"]) - set(placed["p"]))
        if missing:
            raise PlanError(f"{self.cell}: devices not placed {missing}")
        gates = [column.gate for column in self.columns]
        if gates != sorted(set(gates)) or gates[0] < frames.FIRST_GATE or gates[-1] > frames.LAST_GATE:
            raise PlanError(f"{self.cell}: gate columns must rise from {frames.FIRST_GATE} "
                            f"to at most {frames.LAST_GATE}, not {gates}")
        for kind in "np":
            self._check_row(circuit, kind)
        if routed:
            self._check_routes(circuit)

    def _check_row(self, circuit, kind):
        units = self.units(circuit, kind)
        for name in dict.fromkeys(device.name for _, device, _, _ in units):
            device = circuit.device(name)
            if device.kind != kind:
                raise PlanError(f"{self.cell}: {name} is not an {kind}fet")
            fingers = [gate for gate, other, _, _ in units if other.name == name]
            span = self.span(device)
            wanted = frames.fold(device.width)
            if span > 1 and wanted > 1:
                raise PlanError(f"{self.cell}: {name} is {device.length:g} um long and {device.width:g} um wide, "
                                f"and a long device is not folded")
            if len(fingers) != wanted:
                raise PlanError(f"{self.cell}: {name} is placed in {len(fingers)} columns, "
                                f"but its width {device.width:g} folds into {wanted}")
            if fingers[0] + span - 1 > frames.LAST_GATE:
                raise PlanError(f"{self.cell}: {name} covers columns {fingers[0]} to {fingers[0] + span - 1}, "
                                f"past column {frames.LAST_GATE}")
            if fingers != list(range(fingers[0], fingers[0] + len(fingers))):
                raise PlanError(f"{self.cell}: the fingers of {name} are not on adjacent columns {fingers}")
            width = device.width / wanted
            if abs(width / 0.005 - round(width / 0.005)) > 1e-6:
                raise PlanError(f"{self.cell}: fingers of {name} would be {width:g} wide, off the 0.005 grid")

        for (gate, device, _, right), (next_gate, other, other_left, _) in zip(units, units[1:]):
            end = gate + self.span(device)
            if next_gate < end:
                raise PlanError(f"{self.cell}: {other.name} starts at column {next_gate}, inside {device.name} "
                                f"on columns {gate} to {end - 1}")
            if next_gate == end and other_left != right:
                raise PlanError(f"{self.cell}: {device.name} and {other.name} meet at column {end} "
                                f"with nets {right} and {other_left}")

    def _check_routes(self, circuit):
        rows = range(frames.CHANNEL_ROWS)
        for column in self.columns:
            if not column.routed:
                raise PlanError(f"{self.cell}: gate {column.gate} has no contact row")
            if column.shared:
                if not (column.n and column.p) or circuit.device(column.n).gate != circuit.device(column.p).gate:
                    raise PlanError(f"{self.cell}: gate {column.gate} is shared but its devices' gates differ")
                used = column.contacts
            else:
                used = [getattr(column, f"{kind}_contact") for kind in "np" if getattr(column, kind)]
                if column.n and column.p and column.n_contact >= column.p_contact:
                    raise PlanError(f"{self.cell}: gate {column.gate} has its N contact at or above its P contact")
            for row in used:
                if row not in rows:
                    raise PlanError(f"{self.cell}: gate {column.gate} has a contact outside the channel (row {row})")
        for net, row in self.tracks:
            if net in SUPPLIES or row not in rows:
                raise PlanError(f"{self.cell}: track {net} on row {row} can't be drawn")


# ----------------------------------------------------------------------
# Plan files
# ----------------------------------------------------------------------

def load(path):
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise PlanError(f"{path}: not TOML ({error})") from None
    known = {"cell", "schematic", "column", "track"}
    if set(data) - known:
        raise PlanError(f"{path}: unknown keys {sorted(set(data) - known)}")
    missing = sorted({"cell", "schematic", "column"} - set(data))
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
    return Plan(data["cell"], data["schematic"], columns, tracks)


def text(plan, source):
    """The plan in the form that load reads, naming the command that wrote it."""
    title = f"{plan.cell}.toml  column order and track plan" if plan.routed else f"{plan.cell}.toml  column order"
    lines = [
        "# " + "=" * 70,
        f"# {title}",
        "# " + "=" * 70,
        "",
        f"# Generated by {source}; do not edit.",
        "",
        f'cell      = "{plan.cell}"',
        f'schematic = "{plan.schematic}"',
    ]
    for column in plan.columns:
        lines += ["", "[[column]]", f"gate      = {column.gate}"]
        for kind in "np":
            if getattr(column, kind):
                lines += [f'{kind:<9} = "{getattr(column, kind)}"',
                          f'{kind + "_left":<9} = "{getattr(column, kind + "_left")}"']
        if column.shared:
            lines.append(f"contacts  = [{', '.join(str(row) for row in column.contacts)}]")
        else:
            for kind in "np":
                if getattr(column, kind) and getattr(column, f"{kind}_contact") >= 0:
                    lines.append(f"{kind + '_contact':<9} = {getattr(column, kind + '_contact')}")
    for net, row in plan.tracks:
        lines += ["", "[[track]]", f'net = "{net}"', f"row = {row}"]
    return "\n".join(lines) + "\n"
