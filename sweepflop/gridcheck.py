# ======================================================================
# gridcheck.py  routing grid and frame band check of a slice
# ======================================================================

import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

from . import frame as frames

DBU      = 0.001
AREAS    = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
REQUIRED = ("diff", "poly", "licon", "li1", "mcon", "via", "met2", "via2", "met3")


class GridError(ValueError):
    pass


def um(value):
    return int(round(value / DBU))


def spot(box):
    return (f"({box.left * DBU:.3f}, {box.bottom * DBU:.3f}; "
            f"{box.right * DBU:.3f}, {box.top * DBU:.3f})")


def span(low, high):
    return f"{low * DBU:.3f} to {high * DBU:.3f}"


# ----------------------------------------------------------------------
# Frame numbers in database units
# ----------------------------------------------------------------------

class Grid:
    """The frame in database units. Its tests take doubled box centres, which stay whole."""

    def __init__(self, frame):
        self.frame     = frame
        self.width     = um(frames.PITCH)
        self.height    = um(frame.height)
        self.step      = um(frames.GRID)
        self.rows      = [um(row) for row in frame.rows]
        self.clock     = um(frame.clock_y)
        self.data      = um(frame.data_y)
        self.electrode = um(frames.ELECTRODE_X)
        self.keepout   = um(frames.KEEPOUT)
        self.rail      = um(frames.RAIL)
        self.pitch     = um(frames.GATE_PITCH)
        self.lengths   = {um(frames.longest_gate(span)): span for span in range(1, frames.SPAN_LIMIT + 1)}

    def bands(self):
        """(layer, purpose, box) of every frame band, full width unless inset."""
        frame, width = self.frame, self.width

        def band(layer, purpose, bottom, top, inset=0.0):
            return layer, purpose, db.Box(um(inset), um(bottom), width - um(inset), um(top))

        return [
            band("boundary", "outline",          0.0,                        frame.height),
            band("hvi",      "over the outline", 0.0,                        frame.height),
            band("nwell",    "of the P row",     frame.nwell_bottom,         frame.height),
            band("hvntm",    "of the N row",     frame.hvntm_bottom,         frame.hvntm_top),
            band("nsdm",     "of the N row",     frame.hvntm_bottom,         frame.nsdm_top),
            band("nsdm",     "of the N tap",     frame.nsdm_tap_bottom,      frame.height),
            band("psdm",     "of the P tap",     0.0,                        frame.psdm_top),
            band("psdm",     "of the P row",     frame.psdm_p_bottom,        frame.nsdm_tap_bottom),
            band("npc",      "of the channel",   frame.npc_bottom,           frame.npc_top),
            band("met1",     "of the VGND rail", 0.0,                        frames.RAIL),
            band("met1",     "of the VPWR rail", frame.height - frames.RAIL, frame.height),
            band("tap",      "of the P tap",     frame.ptap_bottom,          frame.ptap_top, frame.ptap_inset),
            band("tap",      "of the N tap",     frame.ntap_bottom,          frame.ntap_top, frame.ntap_inset),
        ]

    def strips(self):
        """li1 over the two tap strips, full width."""
        frame = self.frame
        return [db.Box(0, um(frame.ptap_bottom), self.width, um(frame.ptap_top)),
                db.Box(0, um(frame.ntap_bottom), self.width, um(frame.ntap_top))]

    def on_grid(self, doubled):
        return doubled % (2 * self.step) == 0

    def on_gate_column(self, doubled):
        return (doubled - 2 * self.step) % (4 * self.step) == 0

    def on_contact_column(self, doubled):
        return doubled % (4 * self.step) == 0

    def on_row(self, doubled):
        return doubled in [2 * row for row in self.rows]

    def between_contacts(self, doubled, span):
        """Midway between contact columns k and k + span, so a gate column for odd spans."""
        return (doubled - span * self.pitch) % (2 * self.pitch) == 0

    def caps(self):
        """Poly band between the gates' end caps, where only necks run."""
        return db.Box(-self.width, um(self.frame.n_top + frames.rule("poly.8")),
                      2 * self.width, um(self.frame.p_bottom - frames.rule("poly.8")))

    def in_channel(self, box):
        """Between the two diffusion rows, where the met1 tracks run."""
        return um(self.frame.n_top) * 2 < box.bottom + box.top < um(self.frame.p_bottom) * 2


def centre(box):
    """Doubled centre of a box, exact in database units."""
    return box.left + box.right, box.bottom + box.top


def ordered(region):
    """Polygons left to right, so that a report reads in a fixed order."""
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def judge_place(found, item, box, tests):
    missed = [place for held, place in tests if not held]
    if missed:
        found.append(f"{item} {spot(box)} is {' and '.join(missed)}")


# ----------------------------------------------------------------------
# Slice shapes
# ----------------------------------------------------------------------

class Shapes:
    """Shapes of the slice cell on the kit layers, flattened."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise GridError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise GridError(f"can't read {path}: {error}") from None
        if abs(self.layout.dbu - DBU) > 1e-12:
            raise GridError(f"{path} has a database unit of {self.layout.dbu:g} um, not {DBU:g}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise GridError(f"{path} holds no cell {name}")

    def walk(self, number, flags):
        index = self.layout.find_layer(*number)
        if index is None:
            return None
        shapes = self.cell.begin_shapes_rec(index)
        shapes.shape_flags = flags
        return shapes

    def region(self, layer, number=None):
        """Every shape as drawn, one polygon each, unmerged."""
        shapes = self.walk(number or frames.LAYERS[layer], AREAS)
        region = db.Region() if shapes is None else db.Region(shapes)
        region.merged_semantics = False
        return region

    def pieces(self, layer):
        return ordered(self.region(layer).merged())

    def labels(self, layer):
        shapes = self.walk(frames.PINS[layer], db.Shapes.STexts)
        found = []
        while shapes is not None and not shapes.at_end():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, text.trans.disp))
            shapes.next()
        return found


# ----------------------------------------------------------------------
# Frame bands
# ----------------------------------------------------------------------

def check_bands(shapes, grid):
    """Each band drawn once, as one rectangle at its frame edges; returns (violations, bands)."""
    found, matched = [], 0
    by_layer = {}
    for layer, purpose, box in grid.bands():
        by_layer.setdefault(layer, []).append((purpose, box))

    for layer, wanted in by_layer.items():
        drawn = ordered(shapes.region(layer))
        if layer == "met1":
            drawn = [polygon for polygon in drawn if not grid.in_channel(polygon.bbox())]
        boxes = [polygon.bbox() if polygon.is_box() else None for polygon in drawn]
        for purpose, box in wanted:
            count = boxes.count(box)
            if count == 0:
                found.append(f"{layer} band {purpose} is missing from x {span(box.left, box.right)}, "
                             f"y {span(box.bottom, box.top)}")
            elif count > 1:
                found.append(f"{layer} band {purpose} is drawn {count} times")
            else:
                matched += 1
        expected = [box for _, box in wanted]
        for polygon, box in zip(drawn, boxes):
            if box not in expected:
                found.append(f"{layer} shape {spot(polygon.bbox())} lies off the frame edges")
    return found, matched


# ----------------------------------------------------------------------
# Diffusion rows
# ----------------------------------------------------------------------

def flat_length(polygon, y):
    return sum(edge.length() for edge in polygon.each_edge() if edge.y1 == y and edge.y2 == y)


def check_diffusion(shapes, grid):
    frame, found = grid.frame, []
    n_bottom, n_top = um(frame.n_bottom), um(frame.n_top)
    p_bottom, p_top = um(frame.p_bottom), um(frame.p_top)
    pieces = shapes.pieces("diff")
    for piece in pieces:
        box = piece.bbox()
        if box.left < grid.keepout or box.right > grid.width - grid.keepout:
            found.append(f"diff piece {spot(box)} enters the side keep-out")

        # Devices hang from the top of the N row and stand on the bottom of the P row.
        if box.bottom + box.top < n_top + p_bottom:
            if box.top != n_top or flat_length(piece, n_top) != box.width():
                found.append(f"N diffusion {spot(box)} does not end at the N row top over its whole width")
            if box.bottom < n_bottom:
                found.append(f"N diffusion {spot(box)} starts below the N row bottom")
        else:
            if box.bottom != p_bottom or flat_length(piece, p_bottom) != box.width():
                found.append(f"P diffusion {spot(box)} does not start at the P row bottom over its whole width")
            if box.top > p_top:
                found.append(f"P diffusion {spot(box)} ends above the P row top")
    return found, len(pieces)


# ----------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------

def check_contacts(shapes, grid):
    frame, found = grid.frame, []
    tap = shapes.region("tap").merged()
    diff = shapes.region("diff").merged()
    poly = shapes.region("poly").merged()

    # Sort the cuts by what they stand on, tap first, then diffusion, then poly.
    cuts = shapes.region("licon")
    on_tap = cuts.overlapping(tap)
    rest = cuts.not_overlapping(tap)
    on_diff = rest.overlapping(diff)
    rest = rest.not_overlapping(diff)
    on_poly = rest.overlapping(poly)
    stray = rest.not_overlapping(poly)

    strips = [um(frame.ptap_bottom) + um(frame.ptap_top), um(frame.ntap_bottom) + um(frame.ntap_top)]
    for polygon in ordered(on_tap):
        x, y = centre(polygon.bbox())
        judge_place(found, "licon on tap", polygon.bbox(), [
            (grid.on_grid(x), "off the 0.48 grid"),
            (y in strips,     "off the tap strip centres")])

    rows = [(um(frame.n_bottom), um(frame.n_top)), (um(frame.p_bottom), um(frame.p_top))]
    for polygon in ordered(on_diff):
        box = polygon.bbox()
        x, _ = centre(box)
        judge_place(found, "licon on diffusion", box, [
            (grid.on_contact_column(x), "off the contact columns x = 0.96 k"),
            (any(bottom <= box.bottom and box.top <= top for bottom, top in rows), "outside the diffusion rows")])

    for polygon in ordered(on_poly):
        x, y = centre(polygon.bbox())
        judge_place(found, "licon on poly", polygon.bbox(), [
            (grid.on_gate_column(x), "off the gate columns x = 0.48 (2k + 1)"),
            (grid.on_row(y),         "off the channel rows")])

    for polygon in ordered(stray):
        found.append(f"licon {spot(polygon.bbox())} stands on no tap, diffusion or poly")

    rails = [grid.rail, 2 * grid.height - grid.rail]
    mcons = ordered(shapes.region("mcon"))
    for polygon in mcons:
        x, y = centre(polygon.bbox())
        judge_place(found, "mcon", polygon.bbox(), [
            (grid.on_grid(x),                   "off the 0.48 grid"),
            (grid.on_row(y) or y in rails,      "off the channel rows and rail centres")])

    vias = ordered(shapes.region("via"))
    for polygon in vias:
        x, y = centre(polygon.bbox())
        judge_place(found, "via", polygon.bbox(), [
            (grid.on_grid(x), "off the 0.48 grid"),
            (grid.on_row(y),  "off the channel rows")])

    upper = ordered(shapes.region("via2"))
    for polygon in upper:
        x, y = centre(polygon.bbox())
        judge_place(found, "via2", polygon.bbox(), [
            (x == 2 * grid.electrode, f"off the electrode x = {frames.ELECTRODE_X:.2f}"),
            (y == 2 * grid.data,      "off the data row")])
    return found, cuts.count() + len(mcons) + len(vias) + len(upper)


# ----------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------

def check_gates(shapes, grid):
    """Necks on the gate columns, and bodies of a drawable length centred between their contacts."""
    found, count = [], 0
    poly = shapes.region("poly").merged()
    channel = db.Region(grid.caps())

    for piece in ordered(poly & channel):
        x, _ = centre(piece.bbox())
        judge_place(found, "poly gate neck", piece.bbox(), [
            (grid.on_gate_column(x), "off the gate columns x = 0.48 (2k + 1)")])
        count += 1

    lengths = ", ".join(f"{length * DBU:.2f}" for length in grid.lengths)
    for piece in ordered(poly - channel):
        box = piece.bbox()
        x, _ = centre(box)
        span = grid.lengths.get(box.width())
        if not piece.is_box():
            found.append(f"poly gate body {spot(box)} is not a rectangle")
        elif span is None:
            found.append(f"poly gate body {spot(box)} is {box.width() * DBU:.3f} um long, not one of {lengths}")
        elif not grid.between_contacts(x, span):
            middle = "the gate columns x = 0.48 (2k + 1)" if span == 1 else f"the middle of contact columns {span} apart"
            found.append(f"poly gate body {spot(box)} is {box.width() * DBU:.2f} um long and off {middle}")
        count += 1
    return found, count


# ----------------------------------------------------------------------
# Routes
# ----------------------------------------------------------------------

def check_routes(shapes, grid):
    found, count = [], 0

    tracks = [polygon for polygon in shapes.region("met1").each() if grid.in_channel(polygon.bbox())]
    for piece in ordered(db.Region(tracks).merged()):
        _, y = centre(piece.bbox())
        judge_place(found, "met1 track", piece.bbox(), [(grid.on_row(y), "off the channel rows")])
        count += 1

    # Cut away the li1 over the tap strips, which carries the stubs of both supplies, and
    # judge what is left as stubs. li1 over the two rails' mcon rows then remains full
    # width and so sits at the slice centre, a grid column.
    stubs = shapes.region("li1").merged() - db.Region(grid.strips())
    for piece in ordered(stubs):
        x, _ = centre(piece.bbox())
        judge_place(found, "li1", piece.bbox(), [(grid.on_grid(x), "off the 0.48 grid")])
        count += 1

    for piece in shapes.pieces("met2"):
        _, y = centre(piece.bbox())
        judge_place(found, "met2", piece.bbox(), [
            (y in (2 * grid.clock, 2 * grid.data), "off the clock and data rows")])
        count += 1

    electrodes = shapes.pieces("met3")
    if len(electrodes) != 1:
        found.append(f"met3 holds {len(electrodes)} pieces, not the one electrode")
    for piece in electrodes:
        box = piece.bbox()
        x, _ = centre(box)
        judge_place(found, "met3 electrode", box, [
            (x == 2 * grid.electrode,  f"off x = {frames.ELECTRODE_X:.2f}"),
            (box.top == grid.height,   "off the top edge")])
        count += 1
    return found, count


# ----------------------------------------------------------------------
# Pins and labels
# ----------------------------------------------------------------------

def pin_forms(grid):
    """Layer of each pin and the test that its shape must pass."""
    width, height, rail = grid.width, grid.height, grid.rail
    return {
        "VGND":  ("met1", "is not the VGND rail",
                  lambda box: box == db.Box(0, 0, width, rail)),
        "VPWR":  ("met1", "is not the VPWR rail",
                  lambda box: box == db.Box(0, height - rail, width, height)),
        "CLK_N": ("met2", "is not centred on the clock row across the full width",
                  lambda box: box.left == 0 and box.right == width and centre(box)[1] == 2 * grid.clock),
        "D":     ("met2", "is not centred on the data row from the left edge",
                  lambda box: box.left == 0 and centre(box)[1] == 2 * grid.data),
        "Q":     ("met2", "is not centred on the data row to the right edge",
                  lambda box: box.right == width and centre(box)[1] == 2 * grid.data),
    }


def check_pins(shapes, grid):
    found, count = [], 0
    forms = pin_forms(grid)
    claimed = set()
    pins = {layer: ordered(shapes.region(layer, number)) for layer, number in frames.PINS.items()}

    labels = [(layer, name, point) for layer in frames.PINS for name, point in shapes.labels(layer)]
    for layer, name, point in labels:
        if name not in forms or forms[name][0] != layer:
            found.append(f"label {name} on the {layer} pin layer names no pin of the slice")
    for name, (layer, failure, fits) in forms.items():
        own = [point for other_layer, other, point in labels if other == name and other_layer == layer]
        if len(own) != 1:
            found.append(f"pin {name} has {len(own)} labels on the {layer} pin layer, not one")
            continue
        point = own[0]
        under = [index for index, polygon in enumerate(pins[layer]) if polygon.inside(point)]
        if len(under) != 1:
            found.append(f"label {name} at ({point.x * DBU:.3f}, {point.y * DBU:.3f}) "
                         f"lies on {len(under)} pin shapes, not one")
            continue
        claimed.add((layer, under[0]))
        box = pins[layer][under[0]].bbox()
        if 2 * point.y != centre(box)[1]:
            found.append(f"label {name} at ({point.x * DBU:.3f}, {point.y * DBU:.3f}) "
                         f"is off the centre line of its pin")
        if not pins[layer][under[0]].is_box() or not fits(box):
            found.append(f"pin {name} {spot(box)} {failure}")
        count += 1

    for layer, polygons in pins.items():
        for index, polygon in enumerate(polygons):
            if (layer, index) not in claimed:
                found.append(f"{layer} pin shape {spot(polygon.bbox())} has no label")
    return found, count


# ----------------------------------------------------------------------
# Slice check
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Report:
    violations: list
    shapes:     int
    bands:      int


def judge(gds, cell):
    try:
        grid = Grid(frames.fixed())
    except ValueError as error:
        raise GridError(str(error)) from None
    shapes = Shapes(gds, cell)

    # An empty layer would pass every grid test, so refuse it.
    for layer in REQUIRED:
        if shapes.region(layer).is_empty():
            number = frames.LAYERS[layer]
            raise GridError(f"{cell} in {gds} has no shapes on {layer} ({number[0]}/{number[1]})")

    violations, bands = check_bands(shapes, grid)
    counted = 0
    for part in (check_diffusion, check_contacts, check_gates, check_routes, check_pins):
        found, count = part(shapes, grid)
        violations += found
        counted += count
    return Report(violations, counted, bands)


def check(gds_path, cell):
    """Violations of the routing grid and the frame bands, empty when the slice is clean."""
    return judge(gds_path, cell).violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.gridcheck")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)
    try:
        report = judge(options.gds, options.cell)
    except GridError as error:
        print(f"gridcheck {options.cell}: {error}", file=sys.stderr)
        sys.exit(2)
    if report.violations:
        for violation in report.violations:
            print(f"gridcheck {options.cell}: {violation}")
        sys.exit(1)
    print(f"gridcheck {options.cell}: clean, {report.shapes} shapes on the grid "
          f"and {report.bands} bands at their frame edges")


if __name__ == "__main__":
    main()
