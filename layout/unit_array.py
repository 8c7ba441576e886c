#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ip"))
import gen_unit_array as array  # noqa: E402

# LAYERS (GDS number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = 25                           # label datatype on a metal's number

# RULES USED (um)
CUT = 0.19                          # Via1 to Via4
CUT_PITCH = 0.48                    # arrays of more than 3 x 3 need 0.29 between cuts
CONTACT = 0.16
CONTACT_PITCH = 0.4
GATE_PAD = 0.26                     # Metal1 round a gate contact
WIRE = 0.3                          # stubs, tracks and trunks
TRUNK_PITCH = 4.0
TRUNK_WIDTH = 3.0                   # a 16-unit cell's
TAP_ACTIV = 0.36
TAP_PSD = 0.5                       # pSD area at least 0.25 um^2
TAP_PITCH = 16.8                    # every diffusion within 20 um of a tap
RING_GAP = 1.0

# Drain stub offsets inside the unit for the rows with the source below (A) and above (B): the two rows
# of a pair share a channel and a column, so their stubs must not meet.
STUB_A = 0.9
STUB_B = 1.8
USAGE = "usage: python3 layout/unit_array.py [GDS]  (default build/layout/unit_array.gds)"


def kit_library():
    """Registers the kit's PCell library SG13_dev, or stops with the reason."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("layout/unit_array.py: PDK_ROOT is not set; it must hold ihp-sg13g2")
    python = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    for folder in (python / "sg13g2_pycell_lib", python / "pycell4klayout-api" / "source" / "python"):
        if not folder.is_dir():
            raise SystemExit(f"layout/unit_array.py: the kit has no {folder}")
    sys.path[:0] = [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("layout/unit_array.py: the kit's PCell library SG13_dev did not register")
    return db


class Drawing:
    def __init__(self, db):
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("unit_array")
        self.unit = self.layout.create_cell("nmos", "SG13_dev", {
            "model": "sg13_lv_nmos", "w": f"{array.UNIT_WIDTH:g}u", "l": f"{array.UNIT_LENGTH:g}u", "ng": "1"})
        if self.unit is None:
            raise SystemExit("layout/unit_array.py: SG13_dev drew no nmos")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(self.db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, metal, text, x, y):
        index = self.layout.layer(METAL[metal][0], TEXT)
        self.top.shapes(index).insert(self.db.DText(text, self.db.DTrans(x, y)))

    def cut(self, level, x, y):
        self.box(VIA[level], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def cuts(self, levels, x1, y1, x2, y2):
        """Via arrays of the given levels, centred in the box, 0.1 um in from its edges."""
        columns = int((abs(x2 - x1) - 0.2 - CUT) / CUT_PITCH) + 1
        rows = int((abs(y2 - y1) - 0.2 - CUT) / CUT_PITCH) + 1
        x0 = (x1 + x2) / 2 - (columns - 1) * CUT_PITCH / 2
        y0 = (y1 + y2) / 2 - (rows - 1) * CUT_PITCH / 2
        for level in levels:
            for i in range(columns):
                for j in range(rows):
                    self.cut(level, x0 + i * CUT_PITCH, y0 + j * CUT_PITCH)

    def place_unit(self, x, y, source_below):
        """The kit's nmos turned so that W runs along x: diffusion x..x+3, y..y+2.08."""
        db = self.db
        if source_below:
            trans = db.DTrans(db.DTrans.M45, x, y)
        else:
            trans = db.DTrans(db.DTrans.R270, x, y + array.DEVICE_HEIGHT)
        self.top.insert(db.DCellInstArray(self.unit.cell_index(), trans))

        # gate contact on the left end of the poly
        middle = y + array.DEVICE_HEIGHT / 2
        self.box(GATPOLY, x - 0.53, y + array.DIFFUSION, x, y + array.DIFFUSION + array.UNIT_LENGTH)
        self.box(CONT, x - 0.46, middle - CONTACT / 2, x - 0.30, middle + CONTACT / 2)
        self.box(METAL[1], x - 0.51, middle - GATE_PAD / 2, x - 0.25, middle + GATE_PAD / 2)
        return x - 0.38, middle


def row_bottom(row):
    strap = array.strap_y(array.strap_of(row))
    offset = array.TAP_HEIGHT / 2 + array.TAP_GAP
    return strap + offset if array.source_below(row) else strap - offset - array.DEVICE_HEIGHT


def track_y(channel, track):
    top_of_a = array.strap_y(channel) + array.TAP_HEIGHT / 2 + array.TAP_GAP + array.DEVICE_HEIGHT
    return top_of_a + array.CHANNEL_MARGIN + array.TRACK_WIDTH / 2 + track * array.TRACK_PITCH


def trunk_x(cell):
    index = array.PORT_ORDER.index(cell)
    return array.array_centre_x() + (index - (len(array.PORT_ORDER) - 1) / 2) * TRUNK_PITCH


def draw(db):
    drawing = Drawing(db)
    grid = array.placement()
    left = array.bus_inner_x(-1) - array.BUS_WIDTH
    right = array.bus_inner_x(1) + array.BUS_WIDTH
    bottom = array.strap_y(0) - array.STRAP_HEIGHT / 2
    top = array.strap_y(array.STRAPS - 1) + array.STRAP_HEIGHT / 2
    lanes = {}                      # (channel, track): x of every via on it

    # UNITS AND DUMMIES
    for row in range(array.RING):
        channel = row // 2
        for column in range(array.RING):
            x, y = column * array.PITCH_X, row_bottom(row)
            below = array.source_below(row)
            gate_x, gate_y = drawing.place_unit(x, y, below)
            strap_edge = y + array.STRAP_OVERLAP if below else y + array.DEVICE_HEIGHT - array.STRAP_OVERLAP
            drain_strip = (y + array.DEVICE_HEIGHT - 0.23, y + array.DEVICE_HEIGHT - 0.07) if below else (y + 0.07, y + 0.23)
            cell = grid.get((row, column), array.DUMMY)
            if array.is_dummy_place(row, column):
                drawing.box(METAL[1], x - 0.51, gate_y, x - 0.25, strap_edge)
                drawing.box(METAL[1], x + 2.9, drain_strip[0], x + 3.3, drain_strip[1])
                drawing.box(METAL[1], x + 3.08, drain_strip[0] if below else drain_strip[1], x + 3.3, strap_edge)
                continue

            # gate down or up to the VBN track, drain to its cell's track
            vbn = track_y(channel, 0)
            drawing.box(METAL[1], x - 0.51, gate_y, x - 0.25, vbn + (WIRE / 2 if below else -WIRE / 2))
            drawing.cut(1, gate_x, vbn)
            lanes.setdefault((channel, 0), []).append(gate_x)
            track = 1 + array.PORT_ORDER.index(cell)
            lane = track_y(channel, track)
            stub = x + (STUB_A if below else STUB_B)
            if below:
                drawing.box(METAL[1], stub, drain_strip[0], stub + WIRE, lane + WIRE / 2)
            else:
                drawing.box(METAL[1], stub, lane - WIRE / 2, stub + WIRE, drain_strip[1])
            drawing.cut(1, stub + WIRE / 2, lane)
            lanes.setdefault((channel, track), []).append(stub + WIRE / 2)

    # DRAIN TRACKS AND TRUNKS
    # Each cell's trunk runs down to its port on the bottom edge; the units' paths to it differ in length.
    # A trunk's width follows its cell's weight, so that every unit sees about the same drop on its drain
    # wire: the units' output conductance turns that drop into current (with equal 0.3 um trunks the small
    # binary cells ran 0.1 % high).
    port_y = bottom - RING_GAP - TAP_ACTIV - 1.0
    for cell in array.PORT_ORDER:
        track, x = 1 + array.PORT_ORDER.index(cell), trunk_x(cell)
        width = max(round(TRUNK_WIDTH * array.UNITS[cell] / 16 / 0.02) * 0.02, WIRE)
        vias = max(1, int((width - 0.1) / 0.45))
        channels = [channel for channel in range(array.RING // 2) if (channel, track) in lanes]
        for channel in channels:
            for i in range(vias):
                via_x = x + (i - (vias - 1) / 2) * 0.45
                lanes[channel, track].append(via_x)
                drawing.cut(2, via_x, track_y(channel, track))
        drawing.box(METAL[3], x - width / 2, port_y, x + width / 2, track_y(max(channels), track) + WIRE / 2)
        drawing.label(3, f"s_{cell}", x, port_y + 0.5)
    for (channel, track), xs in lanes.items():
        if track:
            y = track_y(channel, track)
            drawing.box(METAL[2], min(xs) - 0.25, y - WIRE / 2, max(xs) + 0.25, y + WIRE / 2)

    # VBN MESH
    # Track 0 of every channel, joined by a Metal2 bus on each side.
    for side in (-1, 1):
        inner = array.bus_inner_x(side)
        x1, x2 = inner - side * 0.7, inner - side * 1.7
        drawing.box(METAL[2], x1, track_y(0, 0) - WIRE / 2, x2, track_y(array.RING // 2 - 1, 0) + WIRE / 2)
    for channel in range(array.RING // 2):
        y = track_y(channel, 0)
        drawing.box(METAL[2], array.bus_inner_x(-1) + 0.7, y - WIRE / 2, array.bus_inner_x(1) - 0.7, y + WIRE / 2)
    drawing.label(2, "VBN", array.bus_inner_x(-1) + 1.2, track_y(array.RING // 4, 0))

    # VSS STRAPS, TAPS AND BUSES
    # The side buses stack Metal1 to Metal5 and are fed at mid-height by a Metal5 bar across the array,
    # where the port is. Every strap holds a few single-contact substrate taps, enough for the latch-up
    # distance (LU.b). Magic gives tap diffusion no resistance, so a continuous tap strip under a strap
    # becomes an ideal wire beside it in the extraction and hides the strap's drop.
    half = array.STRAP_HEIGHT / 2
    tap = TAP_ACTIV / 2
    for strap in range(array.STRAPS):
        y = array.strap_y(strap)
        drawing.box(METAL[1], left, y - half, right, y + half)
        for step in range(-2, 3):
            x = array.array_centre_x() + step * TAP_PITCH
            drawing.box(ACTIV, x - tap, y - tap, x + tap, y + tap)
            drawing.box(PSD, x - TAP_PSD / 2, y - TAP_PSD / 2, x + TAP_PSD / 2, y + TAP_PSD / 2)
            drawing.box(CONT, x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)
        for side in (-1, 1):
            inner = array.bus_inner_x(side)
            drawing.cuts((1, 2, 3, 4), inner, y - half, inner + side * array.BUS_WIDTH, y + half)
    for side in (-1, 1):
        inner = array.bus_inner_x(side)
        for level in METAL:
            drawing.box(METAL[level], inner, bottom, inner + side * array.BUS_WIDTH, top)

    # SUBSTRATE RING
    # Its own Metal1, joined to the left bus at one point only, so that it carries no VSS current.
    outer = (left - RING_GAP - TAP_ACTIV, bottom - RING_GAP - TAP_ACTIV, right + RING_GAP + TAP_ACTIV, top + RING_GAP + TAP_ACTIV)
    inner_edge = (left - RING_GAP, bottom - RING_GAP, right + RING_GAP, top + RING_GAP)
    sides = [(outer[0], outer[1], inner_edge[0], outer[3]), (inner_edge[2], outer[1], outer[2], outer[3]),
             (outer[0], outer[1], outer[2], inner_edge[1]), (outer[0], inner_edge[3], outer[2], outer[3])]
    for x1, y1, x2, y2 in sides:
        drawing.box(ACTIV, x1, y1, x2, y2)
        drawing.box(METAL[1], x1, y1, x2, y2)
        drawing.box(PSD, x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07)
        along_x = x2 - x1 > y2 - y1
        length = x2 - x1 - 2 * (TAP_ACTIV + 0.3) if along_x else y2 - y1 - 0.2
        count = int((length - CONTACT) / CONTACT_PITCH) + 1
        for i in range(count):
            offset = -(count - 1) * CONTACT_PITCH / 2 + i * CONTACT_PITCH
            cx = (x1 + x2) / 2 + (offset if along_x else 0)
            cy = (y1 + y2) / 2 + (0 if along_x else offset)
            drawing.box(CONT, cx - CONTACT / 2, cy - CONTACT / 2, cx + CONTACT / 2, cy + CONTACT / 2)
    middle = (bottom + top) / 2
    drawing.box(METAL[1], outer[0], middle - 0.5, left, middle + 0.5)
    drawing.box(METAL[5], left, middle - array.BAR_WIDTH / 2, right, middle + array.BAR_WIDTH / 2)
    drawing.label(5, "VSS", array.array_centre_x(), middle)
    return drawing.layout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1 or (argv and argv[0].startswith("-")):
        raise SystemExit(USAGE)
    target = Path(argv[0]) if argv else ROOT / "build" / "layout" / "unit_array.gds"
    layout = draw(kit_library())
    target.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(target))


if __name__ == "__main__":
    main()
