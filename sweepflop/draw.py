# ======================================================================
# draw.py  slice layout from a netlist and a placement plan
# ======================================================================

import argparse
import collections
import sys
from pathlib import Path

import klayout.db as db

from . import frame as frames
from . import netlist, plan as plans
from .frame import GRID, LAYERS, PINS, PITCH, rule
from .netlist import SUPPLIES


CONTACT   = rule("licon.1")
HALF      = CONTACT / 2
GATE_HALF = frames.GATE_LENGTH / 2
GAP_HALF  = GRID - GATE_HALF                           # half the diffusion between two gates
END_REACH  = frames.END_REACH
STEP_REACH = frames.STEP_REACH
PAD_HALF_X, PAD_HALF_Y = 0.16, 0.145                   # met1 under a via1, via.5a and via.4a
TRACK_HALF = frames.TRACK_WIDTH / 2
LI_PAD_HALF = 0.17                                     # poly contact li1 pad, li.6 area
MET3_HALF  = 0.20
GROUND_LI_BOTTOM = 0.125                               # VGND li1 strip, 0.03 below its mcon row


class DrawError(ValueError):
    pass


def um(value):
    return int(round(value * 1000))


# ----------------------------------------------------------------------
# Shapes with nets
# ----------------------------------------------------------------------

class Sketch:
    def __init__(self):
        self.shapes = collections.defaultdict(list)
        self.nets = collections.defaultdict(list)
        self.texts = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1)))
        if shape.width() <= 0 or shape.height() <= 0:
            raise DrawError(f"empty {layer} box at ({x0:g}, {y0:g})")
        self.shapes[layer].append(shape)
        if net is not None:
            self.nets[layer].append((shape, net))
        return shape

    def square(self, layer, x, y, size, net=None):
        return self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def pin(self, layer, net, x0, y0, x1, y1, x, y):
        self.box(layer, x0, y0, x1, y1, net)
        self.shapes[("pin", layer)].append(db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))
        self.texts.append((layer, net, x, y))

    def cell(self, layout, name):
        cell = layout.create_cell(name)
        for layer, boxes in self.shapes.items():
            number = PINS[layer[1]] if isinstance(layer, tuple) else LAYERS[layer]
            region = db.Region()
            for shape in boxes:
                region.insert(shape)
            cell.shapes(layout.layer(*number)).insert(region.merged())
        for layer, net, x, y in self.texts:
            cell.shapes(layout.layer(*PINS[layer])).insert(db.Text(net, db.Trans(db.Point(um(x), um(y)))))
        return cell


# ----------------------------------------------------------------------
# Frame layers
# ----------------------------------------------------------------------

def draw_frame(sketch, frame):
    width, height = PITCH, frame.height
    sketch.box("boundary", 0, 0, width, height)
    sketch.box("hvi", 0, 0, width, height)
    sketch.box("nwell", 0, frame.nwell_bottom, width, height)

    # Implant bands
    sketch.box("psdm", 0, 0, width, frame.psdm_top)
    sketch.box("hvntm", 0, frame.hvntm_bottom, width, frame.hvntm_top)
    sketch.box("nsdm", 0, frame.hvntm_bottom, width, frame.nsdm_top)
    sketch.box("npc", 0, frame.npc_bottom, width, frame.npc_top)
    sketch.box("psdm", 0, frame.psdm_p_bottom, width, frame.nsdm_tap_bottom)
    sketch.box("nsdm", 0, frame.nsdm_tap_bottom, width, height)

    # Rails and ties
    rail_ground, rail_power = frames.RAIL / 2, height - frames.RAIL / 2
    sketch.pin("met1", "VGND", 0, 0, width, frames.RAIL, GRID, rail_ground)
    sketch.pin("met1", "VPWR", 0, height - frames.RAIL, width, height, GRID, rail_power)
    sketch.box("tap", frame.ptap_inset, frame.ptap_bottom, width - frame.ptap_inset, frame.ptap_top)
    sketch.box("tap", frame.ntap_inset, frame.ntap_bottom, width - frame.ntap_inset, frame.ntap_top)
    sketch.box("li1", 0, GROUND_LI_BOTTOM, width, frame.ptap_top, "VGND")
    sketch.box("li1", 0, frame.ntap_bottom, width, rail_power + HALF + rule("licon.5a"), "VPWR")
    ptap_y = (frame.ptap_bottom + frame.ptap_top) / 2
    ntap_y = (frame.ntap_bottom + frame.ntap_top) / 2
    first_ntap = frame.ntap_inset + rule("licon.7") + HALF
    for index in range(1, round(PITCH / GRID)):
        x = index * GRID
        sketch.square("licon", x, ptap_y, CONTACT)
        if first_ntap <= x <= width - first_ntap:
            sketch.square("licon", x, ntap_y, CONTACT)
        sketch.square("mcon", x, rail_ground, CONTACT)
        sketch.square("mcon", x, rail_power, CONTACT)

    sketch.pin("met2", "CLK_N", 0, frame.clock_y - frames.CLOCK_WIDTH / 2,
               width, frame.clock_y + frames.CLOCK_WIDTH / 2, GRID, frame.clock_y)


# ----------------------------------------------------------------------
# Device rows
# ----------------------------------------------------------------------

def device_span(frame, kind, width):
    if kind == "n":
        return round(frame.n_top - width, 4), frame.n_top
    return frame.p_bottom, round(frame.p_bottom + width, 4)


def contact_column(sketch, x, low, high):
    """Contacts stacked up a contact column; returns the li1 extent over them."""
    count = int((high - low - 2 * rule("licon.5c") + rule("licon.2")) / (CONTACT + rule("licon.2")) + 1e-6)
    if count < 1:
        raise DrawError(f"no room for a contact at x = {x:g} between {low:g} and {high:g}")
    stack = count * CONTACT + (count - 1) * rule("licon.2")
    start = (low + high) / 2 - stack / 2
    for index in range(count):
        sketch.box("licon", x - HALF, start + index * 2 * CONTACT, x + HALF, start + index * 2 * CONTACT + CONTACT)
    return start - rule("li.5"), start + stack + rule("li.5")


def draw_row(sketch, frame, circuit, layout, kind):
    """Diffusion of one row; returns {contact column: (net, li1 bottom, li1 top)}."""
    placed = {gate: (device, left, right, layout.finger_width(circuit, device.name), gate + layout.span(device))
              for gate, device, left, right in layout.units(circuit, kind)}
    ending = {entry[4]: entry for entry in placed.values()}     # by the contact column where each ends

    # A long device's diffusion runs unbroken from its first contact column to its last.
    contacts = {}
    for gate, (device, left, right, width, end) in placed.items():
        low, high = device_span(frame, kind, width)
        sketch.box("diff", frames.contact_x(gate) + GAP_HALF, low, frames.contact_x(end) - GAP_HALF, high)

        for index, net in ((gate, left), (end, right)):
            if index in contacts:
                continue
            other = placed.get(end) if index == end else ending.get(gate)
            cx = frames.contact_x(index)
            if other is None:
                reach = (cx - END_REACH, cx + GAP_HALF) if index == gate else (cx - GAP_HALF, cx + END_REACH)
                sketch.box("diff", reach[0], low, reach[1], high)
                contacts[index] = (net, *contact_column(sketch, cx, low, high))
                continue

            other_device, other_left, other_right, other_width, _ = other
            other_net = other_left if index == end else other_right
            if other_net != net:
                raise DrawError(f"{layout.cell}: {device.name} and {other_device.name} meet at column {index} "
                                f"with nets {net} and {other_net}")
            other_low, other_high = device_span(frame, kind, other_width)
            narrow = (max(low, other_low), min(high, other_high))
            wide = (min(low, other_low), max(high, other_high))
            sketch.box("diff", cx - GAP_HALF, narrow[0], cx + GAP_HALF, narrow[1])
            if wide != narrow:
                # The wider device's diffusion steps down clear of the narrower gate (poly.4, licon.5a).
                wide_left = (high - low) > (other_high - other_low) if index == end else (other_high - other_low) > (high - low)
                reach = (cx - GAP_HALF, cx + STEP_REACH) if wide_left else (cx - STEP_REACH, cx + GAP_HALF)
                sketch.box("diff", reach[0], wide[0], reach[1], wide[1])
            contacts[index] = (net, *contact_column(sketch, cx, *wide))
    return contacts


# ----------------------------------------------------------------------
# Gates, stubs and tracks
# ----------------------------------------------------------------------

def served_by_met2(net, row):
    return net == "CLK_N" and row == frames.CLOCK_ROW


def data_gate(gates, stubs):
    """x of the first gate of a D that reaches no diffusion, where its via stack sits; None otherwise."""
    if stubs.get("D"):
        return None
    found = [(x, row) for net, row, x in gates if net == "D"]
    if not found:
        raise DrawError("D has no diffusion contact or gate to reach the data track")
    first = min(x for x, _ in found)
    if (first, frames.DATA_ROW) not in found:
        raise DrawError(f"the first gate of D at x = {first:g} has no contact on the data row {frames.DATA_ROW}")
    return first


def via_stack(sketch, x, y, net):
    sketch.square("mcon", x, y, CONTACT)
    sketch.box("met1", x - PAD_HALF_X, y - PAD_HALF_Y, x + PAD_HALF_X, y + PAD_HALF_Y, net)
    sketch.square("via", x, y, rule("via.1a"))


def draw_body(sketch, layout, column, device, low, high):
    """Poly of a long gate over its diffusion, centred between its end contacts."""
    span = layout.span(device)
    longest = frames.longest_gate(span)
    if round(device.length, 4) != longest:
        raise DrawError(f"{layout.cell}: {device.name} is {device.length:g} um long, and a gate over "
                        f"{span} columns is drawn {longest:g} um long only")
    x = (frames.contact_x(column.gate) + frames.contact_x(column.gate + span)) / 2
    sketch.box("poly", x - longest / 2, low - rule("poly.8"), x + longest / 2, high + rule("poly.8"))


def draw_gates(sketch, frame, circuit, layout):
    """Poly of each gate column; returns the poly contacts as (net, row, x)."""
    rows, found = frame.rows, []
    for column in layout.columns:
        x = frames.gate_x(column.gate)
        n = circuit.device(column.n) if column.n else None
        p = circuit.device(column.p) if column.p else None
        n_span = device_span(frame, "n", layout.finger_width(circuit, column.n)) if n else None
        p_span = device_span(frame, "p", layout.finger_width(circuit, column.p)) if p else None

        # Bodies of long gates, whose necks follow as 0.5 um gates
        for device, extent in ((n, n_span), (p, p_span)):
            if device and layout.span(device) > 1:
                draw_body(sketch, layout, column, device, *extent)

        if column.shared:
            bottom = n_span[0] - rule("poly.8")
            top = p_span[1] + rule("poly.8")
            sketch.box("poly", x - GATE_HALF, bottom, x + GATE_HALF, top)
            found += [(n.gate, row, x) for row in column.contacts]
            continue
        reach = HALF + rule("licon.8")
        if n:
            row = rows[column.n_contact]
            sketch.box("poly", x - GATE_HALF, n_span[0] - rule("poly.8"), x + GATE_HALF, row + reach)
            found.append((n.gate, column.n_contact, x))
        if p:
            row = rows[column.p_contact]
            sketch.box("poly", x - GATE_HALF, row - reach, x + GATE_HALF, p_span[1] + rule("poly.8"))
            found.append((p.gate, column.p_contact, x))

    for net, row, x in found:
        y = rows[row]
        sketch.square("licon", x, y, CONTACT)
        sketch.box("li1", x - HALF, y - LI_PAD_HALF, x + HALF, y + LI_PAD_HALF, net)
        if served_by_met2(net, row):
            via_stack(sketch, x, y, net)
        else:
            sketch.square("mcon", x, y, CONTACT)
    return found


def draw_stubs(sketch, frame, layout, lower, upper):
    """li1 from each diffusion contact column to its rail or across the channel; returns {net: [x]}."""
    stubs = collections.defaultdict(list)
    rail_ground_top, rail_power_bottom = frame.ptap_top, frame.ntap_bottom
    rows = frame.rows
    reach = {net: [rows[row] for other, row in layout.tracks if other == net] for net, _ in layout.tracks}

    # Risers of CLK_N reach the clock row, where each takes a via stack to the met2 track.
    clocked = sorted({index for side in (lower, upper) for index, entry in side.items() if entry[0] == "CLK_N"})
    if clocked:
        reach.setdefault("CLK_N", []).append(rows[frames.CLOCK_ROW])
        for index in clocked:
            via_stack(sketch, frames.contact_x(index), rows[frames.CLOCK_ROW], "CLK_N")

    for index in sorted(set(lower) | set(upper)):
        x = frames.contact_x(index)
        n_side, p_side = lower.get(index), upper.get(index)
        if n_side and p_side and n_side[0] == p_side[0] and n_side[0] not in SUPPLIES:
            sketch.box("li1", x - HALF, n_side[1], x + HALF, p_side[2], n_side[0])
            stubs[n_side[0]].append(x)
            continue
        if n_side:
            net, bottom, top = n_side
            if net == "VGND":
                sketch.box("li1", x - HALF, rail_ground_top - CONTACT, x + HALF, top, net)
            else:
                n_reach = max(reach.get(net, []) + [rows[frames.DATA_ROW]] * (net in ("D", "Q")), default=top)
                sketch.box("li1", x - HALF, bottom, x + HALF, max(top, n_reach + LI_PAD_HALF), net)
                stubs[net].append(x)
        if p_side:
            net, bottom, top = p_side
            if net == "VPWR":
                sketch.box("li1", x - HALF, bottom, x + HALF, rail_power_bottom + CONTACT, net)
            else:
                p_reach = min(reach.get(net, []) + [rows[frames.DATA_ROW]] * (net in ("D", "Q")), default=bottom)
                sketch.box("li1", x - HALF, min(bottom, p_reach - LI_PAD_HALF), x + HALF, top, net)
                stubs[net].append(x)
    return stubs


def draw_tracks(sketch, frame, layout, gates, stubs):
    rows = frame.rows
    pad = data_gate(gates, stubs)
    for net, row in layout.tracks:
        y = rows[row]
        points = [x for other, at, x in gates if other == net and at == row] + stubs.get(net, [])
        if len(points) < 2:
            raise DrawError(f"{layout.cell}: track {net} on row {row} joins fewer than two points")
        for x in stubs.get(net, []):
            sketch.square("mcon", x, y, CONTACT)
        reach = HALF + rule("met1.5")
        sketch.box("met1", min(points) - reach, y - TRACK_HALF, max(points) + reach, y + TRACK_HALF, net)
    for net, row, x in gates:
        if served_by_met2(net, row) or (net == "D" and row == frames.DATA_ROW and x == pad):
            continue
        if (net, row) not in layout.tracks:
            raise DrawError(f"{layout.cell}: gate contact of {net} on row {row} has no track")


def draw_data(sketch, frame, gates, stubs):
    y = frame.data_y
    half = frames.DATA_WIDTH / 2
    if not stubs.get("Q"):
        raise DrawError("no diffusion contact of Q to reach the data track")
    pad = data_gate(gates, stubs)
    input_x = min(stubs["D"]) if pad is None else pad
    output_x = max(stubs["Q"])

    # D's pad keeps the placer's two grid steps to the electrode and to Q's pad, so the met2 stubs stay apart.
    steps = round(input_x / GRID)
    if steps > round(frames.ELECTRODE_X / GRID) - 2 or steps + 2 > round(output_x / GRID):
        raise DrawError(f"D's pad at x = {input_x:g} is not two grid steps left of the electrode "
                        f"at x = {frames.ELECTRODE_X:g} and of Q's pad at x = {output_x:g}")

    via_stack(sketch, input_x, y, "D")
    via_stack(sketch, output_x, y, "Q")
    sketch.pin("met2", "D", 0, y - half, input_x + PAD_HALF_X, y + half, half, y)
    start = min(output_x - PAD_HALF_X, frames.ELECTRODE_X - rule("via2.1a") / 2 - rule("via2.4a"))
    sketch.pin("met2", "Q", start, y - half, PITCH, y + half, PITCH - half, y)
    sketch.square("via2", frames.ELECTRODE_X, y, rule("via2.1a"))
    bottom = y - rule("via2.1a") / 2 - rule("met3.4")
    sketch.box("met3", frames.ELECTRODE_X - MET3_HALF, bottom, frames.ELECTRODE_X + MET3_HALF, frame.height, "Q")


# ----------------------------------------------------------------------
# Slice
# ----------------------------------------------------------------------

def slice_sketch(circuit, layout):
    layout.check(circuit)
    try:
        frame = frames.fixed()
    except ValueError as error:
        raise DrawError(str(error)) from None
    sketch = Sketch()
    draw_frame(sketch, frame)
    lower = draw_row(sketch, frame, circuit, layout, "n")
    upper = draw_row(sketch, frame, circuit, layout, "p")
    gates = draw_gates(sketch, frame, circuit, layout)
    stubs = draw_stubs(sketch, frame, layout, lower, upper)
    draw_tracks(sketch, frame, layout, gates, stubs)
    draw_data(sketch, frame, gates, stubs)
    return sketch, frame


def write(layout, name, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.draw")
    parser.add_argument("plan")
    parser.add_argument("--gds", required=True)
    options = parser.parse_args(argv)
    try:
        layout_plan = plans.load(options.plan)
        circuit = netlist.read(layout_plan.schematic, layout_plan.cell)
        sketch, frame = slice_sketch(circuit, layout_plan)
    except (plans.PlanError, netlist.NetlistError, DrawError, OSError) as error:
        sys.exit(f"draw: {error}")
    layout = db.Layout()
    layout.dbu = 0.001
    sketch.cell(layout, layout_plan.cell)
    write(layout, layout_plan.cell, options.gds)
    print(f"{layout_plan.cell}: H = {frame.height:.2f} um, area = {frame.area:.2f} um2")


if __name__ == "__main__":
    main()
