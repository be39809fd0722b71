# ======================================================================
# macro.py  abutted arrays of slices
# ======================================================================

import argparse
import dataclasses
import re
import sys
from pathlib import Path

import klayout.db as db

from . import frame as frames
from .draw import um
from .frame import LAYERS, PINS

PORTS = ("D", "CLK_N", "Q", "VPWR", "VGND")
SPANS = ("VGND", "VPWR", "CLK_N")       # pins that run the whole slice width
OUT_HALF = um(0.2)                       # half width of each met3 output pin

EXAMPLE = """\
An array of one slice:
  --slice sweep5v_flop_r --slice-gds build/gds/sweep5v_flop_r.gds
  --slice-cdl cells/flop_r.cdl --count 3

A mixed array, its cells listed from the D end:
  --slices sweep5v_flop_r sweep5v_flop_i sweep5v_flop_r
  --slice-gds build/gds/sweep5v_flop_r.gds build/gds/sweep5v_flop_i.gds
  --slice-cdl cells/flop_r.cdl cells/flop_i.cdl

With --slices, --slice-gds and --slice-cdl take one file for each
distinct cell, in the order in which the cells first appear.
"""


class MacroError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Slice:
    cell: str
    gds:  object
    cdl:  object


def outputs(count):
    if count < 1:
        raise MacroError(f"an array needs at least one slice, not {count}")
    return [f"OUT[{index}]" for index in range(count)]


def repeated(cell, gds, cdl, count):
    outputs(count)
    return [Slice(cell, gds, cdl)] * count


def distinct(slices, kind):
    """Each slice cell once, in the order it first appears, holding one file of the given kind."""
    outputs(len(slices))
    first = {}
    for item in slices:
        seen = first.setdefault(item.cell, item)
        ours, theirs = getattr(seen, kind), getattr(item, kind)
        if Path(ours).resolve() != Path(theirs).resolve():
            raise MacroError(f"{item.cell} is given with two {kind.upper()} files, {ours} and {theirs}")
    return list(first.values())


def unique_files(items, kind):
    files = {}
    for item in items:
        path = getattr(item, kind)
        files.setdefault(Path(path).resolve(), path)
    return list(files.values())


# ----------------------------------------------------------------------
# Schematic from instances
# ----------------------------------------------------------------------

def subcircuits(text):
    """Name and port list of each subcircuit that a CDL text defines, in order."""
    found = []
    for line in re.sub(r"\n\s*\+", " ", text).split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise MacroError(f"a .subckt line without a name: {line.strip()}")
            found.append((words[1], [word for word in words[2:] if "=" not in word]))
    return found


def schematic(slices, name):
    """The array's CDL: each slice file once, then the array instancing the slices in order."""
    names = outputs(len(slices))
    chain = ["D", *names]
    cells = distinct(slices, "cdl")

    # Slice subcircuits, each defined once
    texts, defined = [], {}
    for path in unique_files(cells, "cdl"):
        try:
            text = Path(path).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise MacroError(f"can't read the slice CDL {path}: {error}") from None
        for subcircuit, ports in subcircuits(text):
            if subcircuit in defined:
                raise MacroError(f"{subcircuit} is defined twice, in {defined[subcircuit][0]} and in {path}")
            defined[subcircuit] = (path, ports)
        texts.append(text)
    for item in cells:
        if item.cell not in defined:
            raise MacroError(f"{item.cdl} has no subcircuit {item.cell}")
        ports = defined[item.cell][1]
        if tuple(ports) != PORTS:
            raise MacroError(f"{item.cell} in {item.cdl} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    if name in defined:
        raise MacroError(f"the array {name} is already a subcircuit of {defined[name][0]}")

    # Header, slices and the array
    order = [item.cell for item in slices]
    if len(cells) == 1:
        content = f"{len(slices)} slices of {order[0]}"
    else:
        content = f"{len(slices)} slices in the order {' '.join(order)}"
    sources = ", ".join(str(path) for path in unique_files(cells, "cdl"))
    lines = [f"* {name}: {content}, written by python3 -m sweepflop.macro from {sources}", ""]
    for text in texts:
        lines += [text.strip(), ""]
    lines.append(f".subckt {name} D CLK_N {' '.join(names)} VPWR VGND")
    for index, item in enumerate(slices):
        lines.append(f"XS{index} {chain[index]} CLK_N {chain[index + 1]} VPWR VGND {item.cell}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Slice GDS files
# ----------------------------------------------------------------------

def read_gds(path, layout=None, options=None):
    if not Path(path).is_file():
        raise MacroError(f"no slice GDS {path}")
    layout = db.Layout() if layout is None else layout
    try:
        layout.read(str(path), options or db.LoadLayoutOptions())
    except RuntimeError as error:
        raise MacroError(f"can't read the slice GDS {path}: {error}") from None
    return layout


def contents(layout, cell):
    """A cell's own shapes and instances as text, in an order independent of the file."""
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes += [f"{info.layer}/{info.datatype} {shape}" for shape in cell.shapes(index).each()]
    instances = [f"{instance.cell.name} {instance.cplx_trans} {instance.na} {instance.nb} {instance.a} {instance.b}"
                 for instance in cell.each_inst()]
    return sorted(shapes), sorted(instances)


def merged_sources(files):
    """One layout holding every file, refused where two files hold different cells of one name."""
    seen, dbu = {}, None
    for path in files:
        alone = read_gds(path)
        if dbu is None:
            dbu = alone.dbu
        elif alone.dbu != dbu:
            raise MacroError(f"{path} has a database unit of {alone.dbu:g} um, {files[0]} {dbu:g} um")
        for cell in alone.each_cell():
            content = contents(alone, cell)
            if cell.name in seen and seen[cell.name][1] != content:
                raise MacroError(f"{seen[cell.name][0]} and {path} both hold a cell {cell.name} "
                                 f"with different content")
            seen.setdefault(cell.name, (path, content))

    # klayout adds the shapes of a second cell of one name to the first on
    # read, so a later file's copies of cells already read are skipped; the
    # check above proved them equal.
    layout = read_gds(files[0])
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.SkipNewCell
    for path in files[1:]:
        read_gds(path, layout, options)
    return layout


# ----------------------------------------------------------------------
# Slice frame and pins
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Unit:
    cell:   object
    height: int
    labels: dict    # port: (pin layer, label point)
    boxes:  dict    # port: pin box under the label


def unit_of(layout, item):
    cell = layout.cell(item.cell)
    if cell is None:
        raise MacroError(f"{item.gds} has no cell {item.cell}")

    # Slice frame from its own boundary
    outline = cell.bbox_per_layer(layout.layer(*LAYERS["boundary"]))
    if outline.empty() or outline.left != 0 or outline.bottom != 0 or outline.width() != um(frames.PITCH):
        raise MacroError(f"{item.cell} has no boundary of the slice pitch at the origin")
    pitch, height = outline.width(), outline.height()

    # Pins of the slice, found by their labels
    labels = {}
    for layer in ("met1", "met2"):
        for shape in cell.shapes(layout.layer(*PINS[layer])).each():
            if shape.is_text():
                labels[shape.text.string] = (layer, shape.text.trans.disp)
    missing = [port for port in PORTS if port not in labels]
    if missing:
        raise MacroError(f"{item.cell} has no pin label for {missing}")
    boxes = {}
    for port in PORTS:
        layer, point = labels[port]
        region = db.Region(cell.shapes(layout.layer(*PINS[layer]))).merged()
        touched = [polygon for polygon in region.each() if polygon.bbox().contains(point)]
        if not touched:
            raise MacroError(f"{item.cell} has no {layer} pin shape under its {port} label")
        boxes[port] = touched[0].bbox()

    # Pins that meet the neighbours at the seams
    for port in SPANS:
        if boxes[port].left != 0 or boxes[port].right != pitch:
            raise MacroError(f"the {port} pin of {item.cell} does not run the slice's full width")
    if boxes["D"].left != 0 or boxes["Q"].right != pitch:
        raise MacroError(f"{item.cell} has its D pin off the left edge or its Q pin off the right edge")
    data = [(labels[port][0], boxes[port].bottom, boxes[port].top) for port in ("D", "Q")]
    if data[0] != data[1]:
        raise MacroError(f"the D and Q pins of {item.cell} do not meet at the seam")
    return Unit(cell, height, labels, boxes)


def footprint(unit, port):
    """Pin layer, label point and the pin's extent in y, which a neighbour meets at the seam."""
    layer, point = unit.labels[port]
    return layer, point.x, point.y, unit.boxes[port].bottom, unit.boxes[port].top


def describe(place):
    layer, x, y, bottom, top = place
    return f"{layer}, label at ({x / 1000:g}, {y / 1000:g}), y = {bottom / 1000:g} to {top / 1000:g}"


def check_abutment(first, other):
    if other.height != first.height:
        raise MacroError(f"{other.cell.name} is {other.height / 1000:g} um tall and {first.cell.name} "
                         f"{first.height / 1000:g} um; the slices of one array share the frame's height")
    for port in PORTS:
        ours, theirs = footprint(first, port), footprint(other, port)
        if ours != theirs:
            raise MacroError(f"the {port} pin of {other.cell.name} ({describe(theirs)}) is not where "
                             f"{first.cell.name} has it ({describe(ours)}); the slices of one array must abut")


def check_electrode(layout, unit):
    electrode = output_box(unit.height, 0)
    metal = db.Region(unit.cell.begin_shapes_rec(layout.layer(*LAYERS["met3"])))
    if not (db.Region(electrode) - metal).is_empty():
        raise MacroError(f"{unit.cell.name} has no met3 electrode at x = {frames.ELECTRODE_X:.2f} "
                         f"reaching its top edge")


def output_box(height, left):
    centre = left + um(frames.ELECTRODE_X)
    return db.Box(centre - OUT_HALF, height - 2 * OUT_HALF, centre + OUT_HALF, height)


# ----------------------------------------------------------------------
# Layout from instances
# ----------------------------------------------------------------------

def pin(cell, layout, layer, net, box, x, y):
    cell.shapes(layout.layer(*PINS[layer])).insert(box)
    cell.shapes(layout.layer(*PINS[layer])).insert(db.Text(net, db.Trans(db.Point(x, y))))


def array(slices, name):
    """The array's layout: the slices abutted from the origin in order, and the array's pins."""
    names = outputs(len(slices))
    cells = distinct(slices, "gds")
    layout = merged_sources(unique_files(cells, "gds"))
    units = {item.cell: unit_of(layout, item) for item in cells}
    for item in cells[1:]:
        check_abutment(units[cells[0].cell], units[item.cell])
    for unit in units.values():
        check_electrode(layout, unit)
    if layout.cell(name) is not None:
        raise MacroError(f"the array {name} is already a cell of the slice GDS")
    first, last = units[slices[0].cell], units[slices[-1].cell]
    pitch, height = um(frames.PITCH), first.height

    # Instances and top pins
    top = layout.create_cell(name)
    for index, item in enumerate(slices):
        top.insert(db.CellInstArray(units[item.cell].cell.cell_index(), db.Trans(db.Point(index * pitch, 0))))
    top.shapes(layout.layer(*LAYERS["boundary"])).insert(db.Box(0, 0, len(slices) * pitch, height))

    width = len(slices) * pitch
    for net in SPANS:
        layer, point = first.labels[net]
        box = first.boxes[net]
        pin(top, layout, layer, net, db.Box(0, box.bottom, width, box.top), point.x, point.y)
    layer, point = first.labels["D"]
    pin(top, layout, layer, "D", first.boxes["D"], point.x, point.y)

    # Electrode outputs on met3 at the top edge, the last one also at the right edge
    for index, net in enumerate(names):
        box = output_box(height, index * pitch)
        pin(top, layout, "met3", net, box, box.center().x, height - OUT_HALF)
    layer, point = last.labels["Q"]
    shift = (len(slices) - 1) * pitch
    pin(top, layout, layer, names[-1], last.boxes["Q"].moved(db.Vector(shift, 0)), point.x + shift, point.y)
    return layout, top


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.macro",
                                     description="Abut slices into an array and write its GDS and CDL.",
                                     epilog=EXAMPLE, formatter_class=argparse.RawDescriptionHelpFormatter)
    order = parser.add_mutually_exclusive_group(required=True)
    order.add_argument("--slice", metavar="CELL", help="the one slice cell of the array, repeated --count times")
    order.add_argument("--slices", nargs="+", metavar="CELL",
                       help="the slice cells from the D end, slice 0 first; a cell may repeat")
    parser.add_argument("--slice-gds", nargs="+", required=True, metavar="GDS",
                        help="the GDS holding each distinct slice cell")
    parser.add_argument("--slice-cdl", nargs="+", required=True, metavar="CDL",
                        help="the CDL holding each distinct slice subcircuit")
    parser.add_argument("--count", type=int, help="copies of the --slice cell")
    parser.add_argument("--name", required=True, help="cell name of the array")
    parser.add_argument("--gds", required=True, help="array GDS to write")
    parser.add_argument("--cdl", required=True, help="array CDL to write")
    options = parser.parse_args(argv)

    if options.slice is not None:
        if options.count is None:
            parser.error("--slice needs --count")
        cells = [options.slice]
    else:
        if options.count is not None:
            parser.error("--count goes with --slice, not --slices")
        cells = list(dict.fromkeys(options.slices))
    for flag, files in (("--slice-gds", options.slice_gds), ("--slice-cdl", options.slice_cdl)):
        if len(files) != len(cells):
            parser.error(f"{flag} takes {len(cells)} files, one for each distinct slice cell, not {len(files)}")
    return options, cells


def main(argv=None):
    options, cells = arguments(argv)
    gds = dict(zip(cells, options.slice_gds))
    cdl = dict(zip(cells, options.slice_cdl))
    try:
        if options.slice is not None:
            slices = repeated(options.slice, gds[options.slice], cdl[options.slice], options.count)
        else:
            slices = [Slice(cell, gds[cell], cdl[cell]) for cell in options.slices]
        layout, top = array(slices, options.name)
        text = schematic(slices, options.name)
    except (MacroError, OSError) as error:
        sys.exit(f"macro: {error}")
    for path in (options.gds, options.cdl):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.gds)
    Path(options.cdl).write_text(text)


if __name__ == "__main__":
    main()
