# ======================================================================
# macro.py  abutted arrays of slices
# ======================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import frame as frames
from .draw import um
from .frame import LAYERS, PINS

PORTS = ("D", "CLK_N", "Q", "VPWR", "VGND")


class MacroError(ValueError):
    pass


def outputs(count):
    if count < 1:
        raise MacroError(f"an array needs at least one slice, not {count}")
    return [f"OUT[{index}]" for index in range(count)]


# ----------------------------------------------------------------------
# Schematic from instances
# ----------------------------------------------------------------------

def schematic(slice_cdl, slice_name, name, count):
    """The array's CDL: the slice's subcircuit, then one instance of it per slice."""
    chain = ["D", *outputs(count)]
    text = Path(slice_cdl).read_text()
    if f".subckt {slice_name} " not in text:
        raise MacroError(f"{slice_cdl} has no subcircuit {slice_name}")
    lines = [
        f"* {name}: {count} slices of {slice_name}, written by python3 -m sweepflop.macro from {slice_cdl}",
        "",
        text.strip(),
        "",
        f".subckt {name} D CLK_N {' '.join(outputs(count))} VPWR VGND",
    ]
    for index in range(count):
        lines.append(f"XS{index} {chain[index]} CLK_N {chain[index + 1]} VPWR VGND {slice_name}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Layout from instances
# ----------------------------------------------------------------------

def pin(cell, layout, layer, net, box, x, y):
    cell.shapes(layout.layer(*PINS[layer])).insert(box)
    cell.shapes(layout.layer(*PINS[layer])).insert(db.Text(net, db.Trans(db.Point(x, y))))


def array(slice_gds, slice_name, name, count):
    names = outputs(count)
    layout = db.Layout()
    layout.read(str(slice_gds))
    unit = layout.cell(slice_name)
    if unit is None:
        raise MacroError(f"{slice_gds} has no cell {slice_name}")

    # Slice frame from its own boundary
    outline = unit.bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    if outline.empty() or outline.left != 0 or outline.bottom != 0 or outline.width() != um(frames.PITCH):
        raise MacroError(f"{slice_name} has no boundary of the slice pitch at the origin")
    pitch, height = outline.width(), outline.height()

    # Pins of the slice, found by their labels
    found = {}
    for layer in ("met1", "met2"):
        for shape in unit.shapes(layout.layer(*PINS[layer])).each():
            if shape.is_text():
                found[shape.text.string] = (layer, shape.text.trans.disp)
    missing = [port for port in PORTS if port not in found]
    if missing:
        raise MacroError(f"{slice_name} has no pin label for {missing}")
    pin_boxes = {}
    for layer in ("met1", "met2"):
        region = db.Region(unit.shapes(layout.layer(*PINS[layer])))
        for port, (where, point) in found.items():
            if where == layer:
                touched = [box for box in region.merged().each() if box.bbox().contains(point)]
                pin_boxes[port] = touched[0].bbox()

    # Instances and top pins
    top = layout.create_cell(name)
    for index in range(count):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(db.Point(index * pitch, 0))))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, count * pitch, height))

    width = count * pitch
    for net in ("VGND", "VPWR", "CLK_N"):
        layer, point = found[net]
        box = pin_boxes[net]
        pin(top, layout, layer, net, db.Box(0, box.bottom, width, box.top), point.x, point.y)
    layer, point = found["D"]
    pin(top, layout, layer, "D", pin_boxes["D"], point.x, point.y)

    # Electrode outputs on met3 at the top edge, the last one also at the right edge
    half, x = um(0.2), um(frames.ELECTRODE_X)
    for index, net in enumerate(names):
        centre = index * pitch + x
        pin(top, layout, "met3", net, db.Box(centre - half, height - 2 * half, centre + half, height), centre, height - half)
    layer, point = found["Q"]
    box = pin_boxes["Q"].moved(db.Vector((count - 1) * pitch, 0))
    pin(top, layout, layer, names[-1], box, point.x + (count - 1) * pitch, point.y)
    return layout, top


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.macro")
    parser.add_argument("--slice", required=True, help="cell name of the slice")
    parser.add_argument("--slice-gds", required=True)
    parser.add_argument("--slice-cdl", required=True)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--name", required=True)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cdl", required=True)
    options = parser.parse_args(argv)
    try:
        layout, top = array(options.slice_gds, options.slice, options.name, options.count)
        text = schematic(options.slice_cdl, options.slice, options.name, options.count)
    except (MacroError, OSError) as error:
        sys.exit(f"macro: {error}")
    for path in (options.gds, options.cdl):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.gds)
    Path(options.cdl).write_text(text)


if __name__ == "__main__":
    main()
