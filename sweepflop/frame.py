# ======================================================================
# frame.py  slice frame numbers and the kit rules behind them
# ======================================================================

import dataclasses
import math

# ----------------------------------------------------------------------
# Kit rules (um), sky130 periphery rules for 5 V devices
# ----------------------------------------------------------------------

RULES = {
    "x.1":           (0.005, "manufacturing grid"),
    "hvpoly.13":     (0.50,  "5 V gate length"),
    "poly.2":        (0.21,  "poly spacing"),
    "poly.4":        (0.075, "poly to diffusion spacing"),
    "poly.7":        (0.25,  "diffusion extension beyond gate"),
    "poly.8":        (0.13,  "poly extension beyond diffusion"),
    "difftap.3":     (0.27,  "diffusion to non-abutting tap spacing"),
    "hvdifftap.15a": (0.30,  "5 V diffusion spacing"),
    "hvdifftap.15b": (0.37,  "5 V N diffusion to non-abutting P tap spacing"),
    "hvdifftap.17":  (0.33,  "n-well enclosure of 5 V P diffusion"),
    "hvdifftap.18":  (0.43,  "N diffusion to 5 V n-well spacing"),
    "hvdifftap.19":  (0.33,  "n-well enclosure of 5 V N tap"),
    "hvdifftap.20":  (0.43,  "P tap to 5 V n-well spacing"),
    "hvdifftap.22":  (0.18,  "HVI enclosure of 5 V diffusion and tap"),
    "hvntm.1":       (0.70,  "HVNTM width"),
    "hvntm.3":       (0.185, "HVNTM enclosure of 5 V N diffusion"),
    "hvntm.5":       (0.185, "HVNTM spacing to P diffusion"),
    "hvntm.6a":      (0.185, "HVNTM spacing to P tap"),
    "nsd.5a":        (0.125, "NSDM enclosure of N diffusion"),
    "psd.5a":        (0.125, "PSDM enclosure of P diffusion"),
    "psd.5b":        (0.125, "PSDM enclosure of P tap"),
    "nsd.5b":        (0.125, "NSDM enclosure of N tap"),
    "psd.7":         (0.13,  "PSDM spacing to N diffusion or tap"),
    "nsd.7":         (0.13,  "NSDM spacing to P diffusion or tap"),
    "licon.1":       (0.17,  "contact size"),
    "licon.2":       (0.17,  "contact spacing"),
    "licon.5a":      (0.04,  "diffusion enclosure of contact"),
    "licon.5c":      (0.06,  "diffusion enclosure of contact, one direction"),
    "licon.7":       (0.12,  "tap enclosure of contact, one direction"),
    "licon.8":       (0.05,  "poly enclosure of poly contact"),
    "licon.8a":      (0.08,  "poly enclosure of poly contact, one direction"),
    "licon.9":       (0.11,  "poly contact to PSDM spacing"),
    "licon.11":      (0.055, "diffusion contact to gate spacing"),
    "licon.14":      (0.19,  "poly contact to diffusion spacing"),
    "licon.15":      (0.10,  "NPC enclosure of poly contact"),
    "npc.4":         (0.09,  "NPC to gate spacing"),
    "li.3":          (0.17,  "li1 spacing"),
    "li.5":          (0.08,  "li1 enclosure of contact, one direction"),
    "met1.2":        (0.14,  "met1 spacing"),
    "met1.5":        (0.06,  "met1 enclosure of mcon, one direction"),
    "via.1a":        (0.15,  "via size"),
    "met2.2":        (0.14,  "met2 spacing"),
    "met2.4":        (0.055, "met2 enclosure of via"),
    "via2.1a":       (0.20,  "via2 size"),
    "via2.4":        (0.04,  "met2 enclosure of via2"),
    "via2.4a":       (0.085, "met2 enclosure of via2, one direction"),
    "met3.2":        (0.30,  "met3 spacing"),
    "met3.4":        (0.065, "met3 enclosure of via2"),
}


def rule(name):
    return RULES[name][0]


# ----------------------------------------------------------------------
# Kit layers, GDS layer and datatype
# ----------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li1":   (67, 20), "mcon":  (67, 44), "met1":  (68, 20),
    "via":   (68, 44), "met2":  (69, 20), "via2":  (69, 44), "met3":  (70, 20),
    "hvi":   (75, 20), "hvntm": (125, 20), "nsdm": (93, 44), "psdm":  (94, 20),
    "npc":   (95, 20), "boundary": (235, 4),
}
PINS = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}


# ----------------------------------------------------------------------
# Fixed numbers of every slice
# ----------------------------------------------------------------------

GRID        = 0.48      # routing grid in x and y
PITCH       = 32 * GRID # slice width, 15.36
RAIL        = GRID      # VGND and VPWR rails, met1
KEEPOUT     = 0.24      # device diffusion from the side edges
GATE_PITCH  = 2 * GRID  # gate columns at x = 0.48 (2k + 1)
GATE_LENGTH = rule("hvpoly.13")
CLOCK_WIDTH = 0.28      # CLK_N track, met2
DATA_WIDTH  = 0.28      # D and Q stubs, met2
TRACK_WIDTH = 0.23      # met1 channel tracks, mcon plus met1.4 each side
TAP_HEIGHT  = 0.33      # N tap strip, contact plus li.5 each side
PTAP_TOP    = 0.455     # P tap strip's top edge, which sets the N row
ELECTRODE_X = PITCH / 2 # Q reaches met3 here
STEP_REACH  = rule("licon.1") / 2 + rule("licon.5a")   # wide diffusion past a contact column
END_REACH   = rule("licon.1") / 2 + rule("licon.5c")   # row-end diffusion past its contact column
CLOCK_ROW   = 0         # channel row of the CLK_N track
DATA_ROW    = 2         # channel row of the D and Q stubs
ROW_WIDTH   = 0.84      # N and P diffusion rows; wider devices fold
CHANNEL_ROWS = 6
FIRST_GATE  = 1         # usable gate columns
LAST_GATE   = 14
SPAN_LIMIT  = 3         # gate columns that one long device may cover


def snap(value, step=0.005, up=True):
    count = value / step
    count = math.ceil(count - 1e-6) if up else math.floor(count + 1e-6)
    return round(count * step, 4)


def centred_bottom(top, least):
    """Lowest strip bottom at or above least whose centre lies on the grid."""
    step = rule("x.1")
    bottom = snap(least)
    if round((top + bottom) / step) % 2:
        bottom = round(bottom + step, 4)
    return bottom


def gate_x(column):
    return round(GRID * (2 * column + 1), 4)


def contact_x(column):
    return round(GATE_PITCH * column, 4)


# ----------------------------------------------------------------------
# Frame of every slice
# ----------------------------------------------------------------------

@dataclasses.dataclass
class Frame:
    n_width:        float = ROW_WIDTH
    p_width:        float = ROW_WIDTH
    channel_rows:   int = CHANNEL_ROWS
    height:         float = 0.0
    ptap_bottom:    float = 0.0
    ptap_top:       float = 0.0
    n_bottom:       float = 0.0
    n_top:          float = 0.0
    hvntm_bottom:   float = 0.0
    hvntm_top:      float = 0.0
    first_row:      float = 0.0
    last_row:       float = 0.0
    npc_bottom:     float = 0.0
    npc_top:        float = 0.0
    p_bottom:       float = 0.0
    p_top:          float = 0.0
    nwell_bottom:   float = 0.0
    ntap_bottom:    float = 0.0
    ntap_top:       float = 0.0
    psdm_top:       float = 0.0
    nsdm_top:       float = 0.0
    psdm_p_bottom:  float = 0.0
    nsdm_tap_bottom: float = 0.0
    ptap_inset:     float = 0.0
    ntap_inset:     float = 0.0

    @property
    def width(self):
        return PITCH

    @property
    def rows(self):
        return [round(self.first_row + GRID * index, 4) for index in range(self.channel_rows)]

    @property
    def clock_y(self):
        return self.rows[CLOCK_ROW]

    @property
    def data_y(self):
        return self.rows[DATA_ROW]

    @property
    def area(self):
        return round(self.width * self.height, 4)


def build():
    """The one frame of every slice, with each band edge taken from its kit rule."""
    frame = Frame()
    n_width, p_width, channel_rows = frame.n_width, frame.p_width, frame.channel_rows
    contact = rule("licon.1")

    # VGND side. The P tap's top edge puts the N row at 0.825 to 1.665, where
    # architecture Section 3 has it. Its bottom edge clears the HVI edge at the
    # outline by hvdifftap.22, one grid step more so that its contacts centre.
    frame.ptap_top = PTAP_TOP
    frame.ptap_bottom = centred_bottom(frame.ptap_top, max(rule("hvdifftap.22"), rule("psd.5b")))
    frame.hvntm_bottom = round(frame.ptap_top + rule("hvntm.6a"), 4)
    frame.psdm_top = frame.hvntm_bottom
    frame.n_bottom = snap(max(frame.ptap_top + rule("hvdifftap.15b"), frame.hvntm_bottom + rule("hvntm.3"),
                              frame.psdm_top + rule("psd.7")))
    frame.n_top = round(frame.n_bottom + n_width, 4)
    frame.hvntm_top = round(frame.n_top + rule("hvntm.3"), 4)
    frame.nsdm_top = frame.hvntm_top

    # Channel rows on the routing grid
    lowest = max(frame.n_top + rule("licon.14"), frame.n_top + rule("npc.4") + rule("licon.15")) + contact / 2
    frame.first_row = round(math.ceil(lowest / GRID - 1e-6) * GRID, 4)
    frame.last_row = round(frame.first_row + GRID * (channel_rows - 1), 4)
    frame.npc_bottom = round(frame.first_row - contact / 2 - rule("licon.15"), 4)
    frame.npc_top = round(frame.last_row + contact / 2 + rule("licon.15"), 4)

    # VPWR side
    frame.p_bottom = snap(max(frame.last_row + contact / 2 + rule("licon.9") + rule("psd.5a"),
                              frame.npc_top + rule("npc.4")))
    frame.psdm_p_bottom = round(frame.p_bottom - rule("psd.5a"), 4)
    frame.p_top = round(frame.p_bottom + p_width, 4)
    frame.nwell_bottom = round(frame.p_bottom - rule("hvdifftap.17"), 4)
    top = frame.p_top + max(rule("difftap.3"), rule("nsd.7") + max(rule("nsd.5b"), rule("psd.7"))) + TAP_HEIGHT + rule("hvdifftap.19")
    frame.height = round(math.ceil(top / GRID - 1e-6) * GRID, 4)
    frame.ntap_top = round(frame.height - rule("hvdifftap.19"), 4)
    frame.ntap_bottom = round(frame.ntap_top - TAP_HEIGHT, 4)
    frame.nsdm_tap_bottom = round(frame.ntap_bottom - max(rule("nsd.5b"), rule("psd.7")), 4)

    # Taps stop short of the side edges, so that an array's end slices are clean too.
    frame.ptap_inset = max(rule("hvdifftap.22"), rule("psd.5b"))
    frame.ntap_inset = max(rule("hvdifftap.19"), rule("hvdifftap.22"), rule("nsd.5b"))
    return frame


# ----------------------------------------------------------------------
# Relations that each number must keep
# ----------------------------------------------------------------------

def relations(frame):
    """(item, measured, limit, sense, rule): sense '>=' means measured >= limit."""
    contact = rule("licon.1")
    return [
        ("pitch is whole grid columns",        PITCH / GRID % 1,                                   0.0, "==", "routing grid"),
        ("height is whole grid rows",          round(frame.height / GRID % 1, 6) % 1,              0.0, "==", "routing grid"),
        ("P tap inside PSDM",                  frame.ptap_bottom,                                  rule("psd.5b"), ">=", "psd.5b"),
        ("HVI below P tap",                    frame.ptap_bottom,                                  rule("hvdifftap.22"), ">=", "hvdifftap.22"),
        ("P tap holds its contact",            frame.ptap_top - frame.ptap_bottom,                 contact, ">=", "licon.1"),
        ("PSDM above P tap",                   frame.psdm_top - frame.ptap_top,                    rule("psd.5b"), ">=", "psd.5b"),
        ("N diffusion to P tap",               frame.n_bottom - frame.ptap_top,                    rule("hvdifftap.15b"), ">=", "hvdifftap.15b"),
        ("HVNTM to P tap",                     frame.hvntm_bottom - frame.ptap_top,                rule("hvntm.6a"), ">=", "hvntm.6a"),
        ("HVNTM below N diffusion",            frame.n_bottom - frame.hvntm_bottom,                rule("hvntm.3"), ">=", "hvntm.3"),
        ("HVNTM above N diffusion",            frame.hvntm_top - frame.n_top,                      rule("hvntm.3"), ">=", "hvntm.3"),
        ("HVNTM band width",                   frame.hvntm_top - frame.hvntm_bottom,               rule("hvntm.1"), ">=", "hvntm.1"),
        ("NSDM below N diffusion",             frame.n_bottom - frame.psdm_top,                    rule("nsd.5a"), ">=", "nsd.5a"),
        ("PSDM band to N diffusion",           frame.n_bottom - frame.psdm_top,                    rule("psd.7"), ">=", "psd.7"),
        ("NSDM band to P tap",                 frame.psdm_top - frame.ptap_top,                    rule("nsd.7"), ">=", "nsd.7"),
        ("first poly contact to N diffusion",  frame.first_row - contact / 2 - frame.n_top,        rule("licon.14"), ">=", "licon.14"),
        ("NPC to N gates",                     frame.npc_bottom - frame.n_top,                     rule("npc.4"), ">=", "npc.4"),
        ("NPC to P gates",                     frame.p_bottom - frame.npc_top,                     rule("npc.4"), ">=", "npc.4"),
        ("last poly contact to PSDM",          frame.psdm_p_bottom - frame.last_row - contact / 2, rule("licon.9"), ">=", "licon.9"),
        ("PSDM below P diffusion",             frame.p_bottom - frame.psdm_p_bottom,               rule("psd.5a"), ">=", "psd.5a"),
        ("n-well to N diffusion",              frame.nwell_bottom - frame.n_top,                   rule("hvdifftap.18"), ">=", "hvdifftap.18"),
        ("n-well to P tap",                    frame.nwell_bottom - frame.ptap_top,                rule("hvdifftap.20"), ">=", "hvdifftap.20"),
        ("n-well around P diffusion",          frame.p_bottom - frame.nwell_bottom,                rule("hvdifftap.17"), ">=", "hvdifftap.17"),
        ("P diffusion to N tap",               frame.ntap_bottom - frame.p_top,                    rule("difftap.3"), ">=", "difftap.3"),
        ("NSDM band to P diffusion",           frame.nsdm_tap_bottom - frame.p_top,                rule("nsd.7"), ">=", "nsd.7"),
        ("NSDM below N tap",                   frame.ntap_bottom - frame.nsdm_tap_bottom,          rule("nsd.5b"), ">=", "nsd.5b"),
        ("PSDM band to N tap",                 frame.ntap_bottom - frame.nsdm_tap_bottom,          rule("psd.7"), ">=", "psd.7"),
        ("n-well above N tap",                 frame.height - frame.ntap_top,                      rule("hvdifftap.19"), ">=", "hvdifftap.19"),
        ("HVI above N tap",                    frame.height - frame.ntap_top,                      rule("hvdifftap.22"), ">=", "hvdifftap.22"),
        ("n-well beside N tap",                frame.ntap_inset,                                   rule("hvdifftap.19"), ">=", "hvdifftap.19"),
        ("HVI beside P tap",                   frame.ptap_inset,                                   rule("hvdifftap.22"), ">=", "hvdifftap.22"),
        ("PSDM beside P tap",                  frame.ptap_inset,                                   rule("psd.5b"), ">=", "psd.5b"),
        ("diffusion across a seam",            2 * KEEPOUT,                                        rule("hvdifftap.15a"), ">=", "hvdifftap.15a"),
        ("HVI beside diffusion",               KEEPOUT,                                            rule("hvdifftap.22"), ">=", "hvdifftap.22"),
        ("gate spacing",                       GATE_PITCH - GATE_LENGTH,                           rule("poly.2"), ">=", "poly.2"),
        ("contact to gate",                    GRID - GATE_LENGTH / 2 - contact / 2,               rule("licon.11"), ">=", "licon.11"),
        ("channel rows apart",                 GRID - TRACK_WIDTH,                                 rule("met1.2"), ">=", "met1.2"),
        ("CLK_N track width",                  CLOCK_WIDTH,                                        rule("via.1a") + 2 * rule("met2.4"), ">=", "met2.4"),
        ("data track width",                   DATA_WIDTH,                                         rule("via2.1a") + 2 * rule("via2.4"), ">=", "via2.4"),
        ("CLK_N track to data track",          (DATA_ROW - CLOCK_ROW) * GRID - (CLOCK_WIDTH + DATA_WIDTH) / 2,rule("met2.2"), ">=", "met2.2"),
        ("poly contacts of adjacent rows",     GRID - contact - 2 * rule("licon.8"),               rule("poly.2"), ">=", "poly.2"),
        ("poly contact across its gate",       (GATE_LENGTH - contact) / 2,                        rule("licon.8a"), ">=", "licon.8a"),
        ("HVNTM to P diffusion",               frame.p_bottom - frame.hvntm_top,                   rule("hvntm.5"), ">=", "hvntm.5"),
        ("diffusion past a gate at a step",    GRID - GATE_LENGTH / 2 + STEP_REACH,                rule("poly.7"), ">=", "poly.7"),
        ("diffusion step to the next gate",    GRID - GATE_LENGTH / 2 - STEP_REACH,                rule("poly.4"), ">=", "poly.4"),
        ("diffusion past a gate at a row end", GRID - GATE_LENGTH / 2 + END_REACH,                 rule("poly.7"), ">=", "poly.7"),
        ("on manufacturing grid",              max(abs(value / 0.005 - round(value / 0.005)) for value in on_grid(frame)),0.0, "<=", "x.1"),
    ]


def on_grid(frame):
    return [value for field in dataclasses.fields(frame) if isinstance(value := getattr(frame, field.name), float)]


def violations(frame):
    found = []
    for item, measured, limit, sense, name in relations(frame):
        measured, limit = round(measured, 6), round(limit, 6)
        held = {">=": measured >= limit, "<=": measured <= limit, "==": measured == limit}[sense]
        if not held:
            found.append(f"{item}: {measured:g} against {limit:g} ({name})")
    return found


def fixed():
    """The frame, refused if any relation fails."""
    frame = build()
    found = violations(frame)
    if found:
        raise ValueError("frame: " + "; ".join(found))
    return frame


def fold(width):
    """Fingers of a device of this width in a diffusion row."""
    return max(1, math.ceil(round(width / ROW_WIDTH, 6)))


# ----------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------

def contact_clearance():
    """Space between a 0.5 um gate and the diffusion contact beside it."""
    return GRID - GATE_LENGTH / 2 - rule("licon.1") / 2


def longest_gate(columns):
    """Longest gate that this many adjacent gate columns hold at the 0.5 um gate's contact clearance."""
    if columns not in range(1, SPAN_LIMIT + 1):
        raise ValueError(f"a gate covers 1 to {SPAN_LIMIT} gate columns, not {columns}")
    return round(columns * GATE_PITCH - rule("licon.1") - 2 * contact_clearance(), 4)


def span(length):
    """Gate columns that a gate of this length covers."""
    step = rule("x.1")
    if not isinstance(length, (int, float)) or not math.isfinite(length):
        raise ValueError(f"a gate length must be a number, not {length!r}")
    steps = length / step
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"a gate {length:g} um long is off the {step:g} um grid (x.1)")
    if round(steps) < round(GATE_LENGTH / step):
        raise ValueError(f"a gate {length:g} um long is shorter than the 5 V gate length "
                         f"{GATE_LENGTH:g} um (hvpoly.13)")
    for columns in range(1, SPAN_LIMIT + 1):
        if round(steps) <= round(longest_gate(columns) / step):
            return columns
    raise ValueError(f"a gate {length:g} um long is longer than {longest_gate(SPAN_LIMIT):g} um, "
                     f"the longest that {SPAN_LIMIT} gate columns hold (licon.11)")


# ----------------------------------------------------------------------
# Frame table for doc/
# ----------------------------------------------------------------------

def table(frame):
    rows = [
        ("Slice pitch (width)",            f"{PITCH:.2f}",                  "32 routing columns"),
        ("Slice height H",                 f"{frame.height:.2f}",           f"{round(frame.height / GRID)} routing rows, the same for every slice"),
        ("VGND rail, met1",                f"0 to {RAIL:.2f}",              "full width"),
        ("P tap strip",                    f"{frame.ptap_bottom:.3f} to {frame.ptap_top:.3f}", f"inset {frame.ptap_inset:.3f} from the side edges and {frame.ptap_bottom:.3f} from the bottom edge (hvdifftap.22, psd.5b)"),
        ("PSDM band at VGND",              f"0 to {frame.psdm_top:.3f}",    "full width (psd.5b)"),
        ("HVNTM and NSDM band",            f"{frame.hvntm_bottom:.3f} to {frame.hvntm_top:.3f}", "full width (hvntm.3, hvntm.6a)"),
        ("N diffusion row",                f"{frame.n_bottom:.3f} to {frame.n_top:.3f}", f"devices aligned to the top edge, at most {frame.n_width:.2f} wide (hvdifftap.15b)"),
        ("Channel rows",                   ", ".join(f"{row:.2f}" for row in frame.rows), "poly contacts, met1 tracks (licon.14)"),
        ("CLK_N track, met2",              f"{frame.clock_y:.2f}",          f"{CLOCK_WIDTH:.2f} wide, full width"),
        ("Data track, met2",               f"{frame.data_y:.2f}",           "D stub at the left edge, Q stub at the right edge"),
        ("NPC band",                       f"{frame.npc_bottom:.3f} to {frame.npc_top:.3f}", "full width (licon.15, npc.4)"),
        ("n-well band",                    f"{frame.nwell_bottom:.3f} to {frame.height:.2f}", "full width (hvdifftap.17, hvdifftap.18)"),
        ("P diffusion row",                f"{frame.p_bottom:.3f} to {frame.p_top:.3f}", f"devices aligned to the bottom edge, at most {frame.p_width:.2f} wide (licon.9, psd.5a)"),
        ("PSDM band of the P row",         f"{frame.psdm_p_bottom:.3f} to {frame.nsdm_tap_bottom:.3f}", "full width (psd.5a)"),
        ("N tap strip",                    f"{frame.ntap_bottom:.3f} to {frame.ntap_top:.3f}", f"inset {frame.ntap_inset:.2f} from the side edges (hvdifftap.19)"),
        ("NSDM band at VPWR",              f"{frame.nsdm_tap_bottom:.3f} to {frame.height:.2f}", "full width (nsd.5b, psd.7)"),
        ("VPWR rail, met1",                f"{frame.height - RAIL:.2f} to {frame.height:.2f}", "full width"),
        ("HVI",                            "whole outline",                 "merges across seams (hvi.2a)"),
        ("Gate columns",                   "x = 0.48 (2k + 1)",             f"k = {FIRST_GATE} to {LAST_GATE} usable, gate spacing {GATE_PITCH - GATE_LENGTH:.2f} (poly.2)"),
        ("Diffusion contacts",             "x = 0.96 k",                    f"contact to gate {contact_clearance():.3f} (licon.11)"),
        ("Longest gate of two columns",    f"L = {longest_gate(2):.2f}",    f"no diffusion contact between the columns, contact to gate {contact_clearance():.3f} (licon.1, licon.11)"),
        ("Longest gate of three columns",  f"L = {longest_gate(3):.2f}",    "the most columns that one long device covers, unfolded (licon.1, licon.11)"),
        ("Diffusion keep-out",             f"{KEEPOUT:.2f} from each side", f"{2 * KEEPOUT:.2f} across a seam (hvdifftap.15a)"),
        ("Electrode output, met3",         f"x = {ELECTRODE_X:.2f}",        "from the data track to the top edge"),
        ("Slice area",                     f"{frame.area:.2f} um2",         "outline"),
    ]
    return rows


def rst(frame):
    heading = "Slice frame"
    lines = [
        ".. Generated by python3 -m sweepflop.frame from sweepflop/frame.py; do not edit.",
        "",
        heading,
        "=" * len(heading),
        "",
        "1. Frame",
        "--------",
        "",
        "Every slice of every circuit and sizing is drawn in this one frame. "
        "Every coordinate below is in um from the lower left corner of the slice outline. "
        "The table gives each band of the frame and the kit rule that fixes its edge.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Item",
        "     - y or x (um)",
        "     - Note",
    ]
    for item, value, note in table(frame):
        lines += [f"   * - {item}", f"     - {value}", f"     - {note}"]
    lines += [
        "",
        "2. Rules",
        "--------",
        "",
        "The frame module checks each relation below on every build, and its tests move each one a grid step past its limit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Relation",
        "     - Value (um)",
        "     - Limit (um)",
        "     - Rule",
    ]
    for item, measured, limit, sense, name in relations(frame):
        lines += [f"   * - {item}", f"     - {measured:.3f}", f"     - {sense} {limit:.3f}", f"     - {name}"]
    return "\n".join(lines) + "\n"


def main():
    import argparse
    import sys
    parser = argparse.ArgumentParser(prog="python3 -m sweepflop.frame")
    parser.add_argument("--rst", required=True)
    options = parser.parse_args()
    try:
        frame = fixed()
    except ValueError as error:
        sys.exit(str(error))
    with open(options.rst, "w") as handle:
        handle.write(rst(frame))


if __name__ == "__main__":
    main()
