import os
import sys
from pathlib import Path

KITS = [Path(place) for place in os.environ.get("KLAYOUT_PATH", "").split(":") if (Path(place) / "python/sg13g2_pycell_lib").is_dir()]
if not KITS:
    sys.exit("KLAYOUT_PATH names no folder with the kit's python/sg13g2_pycell_lib")
sys.path += [str(KITS[0] / "python"), str(KITS[0] / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/int1.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CUT_SIZE = [0.19, 0.19, 0.19, 0.19, 0.42, 0.9]
CUT_SPACE = [0.22, 0.22, 0.22, 0.22, 0.42, 1.06]
ENCLOSURE = {  # (metal below, metal above) around each cut
    "Via1": (0.05, 0.05), "Via2": (0.05, 0.05), "Via3": (0.05, 0.05), "Via4": (0.05, 0.05),
    "TopVia1": (0.1, 0.42), "TopVia2": (0.5, 0.5),
}
MIN_PAD = {"Metal1": 0.4, "Metal2": 0.4, "Metal3": 0.4, "Metal4": 0.4, "Metal5": 0.4, "TopMetal1": 1.64, "TopMetal2": 2.0}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("int1")


# DRAWING PRIMITIVES

def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high, columns=1, rows=1, pads=None):
    """A stack of cuts from metal low to metal high, centred on (x, y), with pads on every metal between.

    pads gives a metal its own least (width, height), for pads that must stay inside a narrow wire.
    """
    first, last = METALS.index(low), METALS.index(high)
    cuts = {}
    for level in range(first, last):
        cut, size, space = CUTS[level], CUT_SIZE[level], CUT_SPACE[level]
        width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        for n in range(columns):
            for m in range(rows):
                left, bottom = x - width / 2 + n * (size + space), y - height / 2 + m * (size + space)
                box(cut, left, bottom, left + size, bottom + size)
        below, above = ENCLOSURE[cut]
        for metal, margin in ((METALS[level], below), (METALS[level + 1], above)):
            old = cuts.get(metal, (0, 0))
            cuts[metal] = (max(old[0], width + 2 * margin), max(old[1], height + 2 * margin))
    for metal, (width, height) in cuts.items():
        least = (pads or {}).get(metal, (MIN_PAD[metal], MIN_PAD[metal]))
        width, height = max(width, least[0]), max(height, least[1])
        box(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(grid(x), grid(y))))


PCELLS = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:
        PCELLS[key] = layout.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(grid(x), grid(y))))


def shapes(cell, layer):
    return [polygon.bbox() for polygon in db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged().each()]


def diffusions(cell):
    """x of every contacted diffusion strip of a MOS PCell, in um from its origin, left to right."""
    return sorted({(box.left + box.right) / 2000 for box in shapes(cell, "Cont")
                   if any(active.contains(box.center()) for active in shapes(cell, "Activ"))})


def mos(kind, width, length, fingers):
    """The kit's nmos or pmos, its finger width on the 5 nm grid (10 nm under 0.3 um), with a contact in every diffusion."""
    finger = round(width * 1000 / fingers)
    assert finger % 5 == 0 and (finger >= 300 or finger % 10 == 0), f"{kind} finger of {finger} nm"
    cell = pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    contacted = len(diffusions(cell))
    assert contacted == fingers + 1, f"{cell.name}: contacts in {contacted} of {fingers + 1} diffusions"
    return cell


def gate_heads(cell, x, edge, direction):
    """A poly head with one contact on every gate of the device placed at x, beyond its Activ edge at y = edge.

    direction is 1 for heads above the device and -1 for heads below it. Returns the gates' x.
    """
    centres = []
    for gate in sorted(shapes(cell, "GatPoly"), key=lambda gate: gate.left):
        left, right = x + gate.left / 1000, x + gate.right / 1000
        box("GatPoly", left, edge, right, edge + direction * 0.53)
        centre = (left + right) / 2
        box("Cont", centre - 0.08, edge + direction * 0.3, centre + 0.08, edge + direction * 0.46)
        centres.append(centre)
    return centres


# CAPACITOR ARRAY
# Sixteen columns of twelve units at the 13.3 um minimum pitch, in a ring of dummies. P and N
# columns come in pairs (PNNP...), so a TopMetal2 track only crosses top plates of its own side.
# C1 and C4 fill the four middle columns but for two CA units each, point-symmetric about the
# centre; the other columns are CA alone, their plates joined by TopMetal1 and Metal5 bridges.

PITCH, UNIT = 13.3, 11.5
COLUMNS, ROWS = 16, 12
SIDES = "PNNPPNNPPNNPPNNP"
MIDDLE = (6, 7, 8, 9)
TOP_NET = {("P", "ca"): "inn", ("P", "c1"): "c1tp", ("P", "c4"): "c4tp",
           ("N", "ca"): "inp", ("N", "c1"): "c1tn", ("N", "c4"): "c4tn"}
BOTTOM_NET = {("P", "ca"): "v1p", ("P", "c1"): "c1bp", ("P", "c4"): "c4bp",
              ("N", "ca"): "v1n", ("N", "c1"): "c1bn", ("N", "c4"): "c4bn"}
# Middle columns: (net, offset from the left edge of the MIM) of each track
TOP_TRACKS = {6: [("inp", 1.75), ("c1tn", 5.75), ("c4tn", 9.75)], 7: [("c4tp", 1.75), ("c1tp", 5.75), ("inn", 9.75)],
              8: [("inn", 1.75), ("c1tp", 5.75), ("c4tp", 9.75)], 9: [("c4tn", 1.75), ("c1tn", 5.75), ("inp", 9.75)]}
BOTTOM_TRACKS = {6: [("v1n", 11.25), ("c1bn", 7.75), ("c4bn", 3.75)], 7: [("v1p", 0.25), ("c1bp", 3.75), ("c4bp", 7.75)],
                 8: [("v1p", 11.25), ("c1bp", 7.75), ("c4bp", 3.75)], 9: [("v1n", 0.25), ("c1bn", 3.75), ("c4bn", 7.75)]}
TRACK, LINE, BOTTOM_TRACK = 2.0, 2.5, 1.0
TOP_LINE = {"inn": 13.5 * PITCH - 0.3, "inp": 0.5 * PITCH - 0.3}     # over the dummy rows


def unit_x(i):
    return 0.6 + PITCH * i


def unit_y(j):
    return 0.6 + PITCH * j


def column_x(c):
    return unit_x(c + 1)


def row_y(r):
    return unit_y(r + 1)


def branch(c, r):
    """C1 on odd rows of columns 6 and 7 and on even rows of 8 and 9, so that (r, c) and (11 - r, 15 - c) agree."""
    if c not in MIDDLE or r in (0, ROWS - 1):
        return "ca"
    return "c1" if (r % 2 == 1) == (c in (6, 7)) else "c4"


def draw_array():
    unit = pcell("cmim", w="11.5u", l="11.5u")
    assert len(shapes(unit, "Metal5")) == 1 and shapes(unit, "TopMetal1"), "cmim PCell drew no plates"
    for i in range(COLUMNS + 2):
        for j in range(ROWS + 2):
            place(unit, unit_x(i), unit_y(j))

    def bridge(x, y, up):
        """Join the unit at MIM corner (x, y) to its neighbour above (or to the right) on TopMetal1 and Metal5."""
        if up:
            box("TopMetal1", x + 0.08, y + UNIT - 0.08, x + UNIT - 0.08, y + PITCH + 0.08)
            box("Metal5", x - 0.6, y + UNIT + 0.6, x + UNIT + 0.6, y + PITCH - 0.6)
        else:
            box("TopMetal1", x + UNIT - 0.08, y + 0.08, x + PITCH + 0.08, y + UNIT - 0.08)
            box("Metal5", x + UNIT + 0.6, y - 0.6, x + PITCH - 0.6, y + UNIT + 0.6)

    # DUMMY RING
    # Both plates on VSSA; a TopVia1 in each gap ties the top plates to the Metal5 ring.
    last_i, last_j = COLUMNS + 1, ROWS + 1
    for i in range(last_i):
        for j in (0, last_j):
            bridge(unit_x(i), unit_y(j), False)
            box("TopVia1", unit_x(i) + UNIT + 0.69, unit_y(j) + UNIT / 2 - 0.21, unit_x(i) + UNIT + 1.11, unit_y(j) + UNIT / 2 + 0.21)
    for j in range(last_j):
        for i in (0, last_i):
            bridge(unit_x(i), unit_y(j), True)

    # CA COLUMNS, P UP TO INN AND V1P, N DOWN TO INP AND V1N
    for c in range(COLUMNS):
        if c in MIDDLE:
            continue
        x, side = column_x(c), SIDES[c]
        for r in range(ROWS - 1):
            bridge(x, row_y(r), True)
        centre = x + UNIT / 2
        if side == "P":
            y = row_y(ROWS - 1) + UNIT / 2
            via(centre, y, "TopMetal1", "TopMetal2")
            vwire("TopMetal2", centre, y - 1.0, TOP_LINE["inn"] + LINE / 2, TRACK)
            via(centre, y, "Metal4", "Metal5", 2, 2)
            vwire("Metal4", centre, y - 0.35, TOP_LINE["inn"] + 0.35, BOTTOM_TRACK)
            via(centre, TOP_LINE["inn"], "Metal3", "Metal4")
        else:
            y = row_y(0) + UNIT / 2
            via(centre, y, "TopMetal1", "TopMetal2")
            vwire("TopMetal2", centre, TOP_LINE["inp"] - LINE / 2, y + 1.0, TRACK)
            via(centre, y, "Metal4", "Metal5", 2, 2)
            vwire("Metal4", centre, TOP_LINE["inp"] - 0.35, y + 0.35, BOTTOM_TRACK)
            via(centre, TOP_LINE["inp"], "Metal3", "Metal4")

    # MIDDLE COLUMNS
    for c in MIDDLE:
        x = column_x(c)
        for r in range(ROWS):
            top_net = TOP_NET[SIDES[c], branch(c, r)]
            bottom_net = BOTTOM_NET[SIDES[c], branch(c, r)]
            y = row_y(r) + UNIT / 2
            offset = dict((net, offset) for net, offset in TOP_TRACKS[c])[top_net]
            via(x + offset, y, "TopMetal1", "TopMetal2")
            offset = dict((net, offset) for net, offset in BOTTOM_TRACKS[c])[bottom_net]
            via(x + offset, y, "Metal4", "Metal5", 2, 2)

    # LINES OVER AND UNDER THE DUMMY ROWS
    # inp runs in two halves, since the P tracks of the middle pass down between them.
    left, right = column_x(0) + UNIT / 2 - TRACK / 2, column_x(COLUMNS - 1) + UNIT / 2 + TRACK / 2
    hwire("TopMetal2", left, right, TOP_LINE["inn"], LINE)
    hwire("Metal3", left - 0.5, right + 0.5, TOP_LINE["inn"], 1.0)
    hwire("Metal3", left - 0.5, right + 0.5, TOP_LINE["inp"], 1.0)
    inp_left = column_x(6) + dict(TOP_TRACKS[6])["inp"]
    inp_right = column_x(9) + dict(TOP_TRACKS[9])["inp"]
    hwire("TopMetal2", column_x(1) + UNIT / 2 - TRACK / 2, inp_left + TRACK / 2, TOP_LINE["inp"], LINE)
    hwire("TopMetal2", inp_right - TRACK / 2, column_x(14) + UNIT / 2 + TRACK / 2, TOP_LINE["inp"], LINE)
    for c in MIDDLE:
        for net, offset in BOTTOM_TRACKS[c]:
            if net in ("v1p", "v1n"):
                via(column_x(c) + offset, TOP_LINE["inn" if net == "v1p" else "inp"], "Metal3", "Metal4")


# JOINS BELOW THE ARRAY
# The tracks of columns 6 and 7 go on down to the switches, the top-plate ones as Metal5 spines.
# Those of columns 8 and 9 end on TopMetal1 and Metal3 lines that join them to the spines; the
# TopMetal1 lines run over the switches.

TOP_JOINS = ["c1tp", "c4tp", "inp", "c1tn", "c4tn"]
BOTTOM_JOINS = ["c1bp", "c4bp", "c1bn", "c4bn"]
JOIN_PITCH, JOIN_WIDTH = 3.64, 2.0
SPINE_Y = -1.91


def join_y(net):
    if net in TOP_JOINS:
        return -5.5 - TOP_JOINS.index(net) * JOIN_PITCH
    return -2.0 - BOTTOM_JOINS.index(net) * 1.2


def draw_joins():
    for c in MIDDLE:
        x = column_x(c)
        down = c in (6, 7)
        for net, offset in TOP_TRACKS[c]:
            upper = TOP_LINE["inn"] + LINE / 2 if net == "inn" else row_y(ROWS - 1) + UNIT - 0.08
            if net == "inn" and not down:
                vwire("TopMetal2", x + offset, row_y(0) + UNIT / 2 - 1.0, upper, TRACK)
            elif down:
                vwire("TopMetal2", x + offset, SPINE_Y - 1.0, upper, TRACK)
                via(x + offset, SPINE_Y, "Metal5", "TopMetal2")
                if net in TOP_JOINS:
                    via(x + offset, join_y(net), "Metal5", "TopMetal1")
            else:
                vwire("TopMetal2", x + offset, join_y(net) - 1.0, upper, TRACK)
                via(x + offset, join_y(net), "TopMetal1", "TopMetal2")
        for net, offset in BOTTOM_TRACKS[c]:
            upper = TOP_LINE["inn"] + 0.35 if net == "v1p" else row_y(ROWS - 1) + UNIT / 2 + 0.35
            if net == "v1p" and not down:
                vwire("Metal4", x + offset, row_y(0) + UNIT / 2 - 0.35, upper, BOTTOM_TRACK)
            elif net == "v1n" and not down:
                vwire("Metal4", x + offset, TOP_LINE["inp"] - 0.35, upper, BOTTOM_TRACK)
            else:
                vwire("Metal4", x + offset, SPINE_Y if down else join_y(net) - 0.35, upper, BOTTOM_TRACK)
                if net in BOTTOM_JOINS:
                    via(x + offset, join_y(net), "Metal3", "Metal4")
    for net in TOP_JOINS:
        xs = [column_x(c) + offset for c in MIDDLE for name, offset in TOP_TRACKS[c] if name == net]
        hwire("TopMetal1", min(xs) - 0.95, max(xs) + 0.95, join_y(net), JOIN_WIDTH)
    for net in BOTTOM_JOINS:
        xs = [column_x(c) + offset for c in MIDDLE for name, offset in BOTTOM_TRACKS[c] if name == net]
        hwire("Metal3", min(xs) - 0.5, max(xs) + 0.5, join_y(net), 0.6)


# SWITCHES
# Two columns of ten, N and P mirrored about the gap between array columns 6 and 7. A switch is
# a slice with its NMOS and PMOS side by side; Metal3 stubs take its two terminals to the spines
# or to the Metal2 lines of vicm and vcm. Each phase has one Metal2 line a column for the NMOS
# gates and one for the PMOS gates.

AXIS = (column_x(6) + UNIT + column_x(7)) / 2
SLICE = 2.9
TAPS_Y = -7.5
FIRST_SLICE = TAPS_Y - 2.5
SWITCH_LINES = {"vicm": 0.5, "vcm": 1.1, "phi2e": 1.7, "phi1": 2.3, "rst": 2.9, "phi2": 3.5,
                "phi2eb": 9.3, "phi1b": 9.9, "rstb": 10.5, "phi2b": 11.1}
OUTER = 12.0
SWITCHES = [("c1tp", "vicm", "phi2e"), ("c1tp", "inn", "phi1"), ("c4tp", "vicm", "phi2e"), ("c4tp", "inn", "phi1"),
            ("inn", "vicm", "rst"), ("c1bp", "vinp", "phi2"), ("c1bp", "vcm", "phi1"), ("c4bp", "voutn", "phi2"),
            ("c4bp", "vcm", "phi1"), ("v1p", "vcm", "rst")]
N_SIDE = {"c1tp": "c1tn", "c4tp": "c4tn", "inn": "inp", "c1bp": "c1bn", "c4bp": "c4bn", "v1p": "v1n",
          "vinp": "vinn", "voutn": "voutp", "sp": "sn", "scp": "scn"}
EXTERNAL = {"vinp", "vinn", "voutp", "voutn"}
BUS = ["vicm", "vcm", "phi1", "phi1b", "phi2", "phi2b", "phi2e", "phi2eb", "rst", "rstb"]
BUS_PITCH = 0.7
TERMINAL = {"Metal1": (0.29, 0.32), "Metal2": (0.5, 0.3), "Metal3": (0.5, 0.3)}
ON_LINE = {"Metal1": (0.5, 0.3), "Metal2": (0.3, 0.5), "Metal3": (0.5, 0.3)}
UPRIGHT = {"Metal2": (0.3, 0.5), "Metal3": (0.3, 0.5)}


def spines():
    """{net: (layer, x)} of the tracks that come down from columns 6 and 7."""
    found = {}
    for c in (6, 7):
        for net, offset in TOP_TRACKS[c]:
            found[net] = ("Metal5", column_x(c) + offset)
        for net, offset in BOTTOM_TRACKS[c]:
            found[net] = ("Metal4", column_x(c) + offset)
    return found


def gate_contact(x, y, towards):
    """A poly contact under the gate at x whose device starts at y, and a Metal1 wire to x = towards."""
    box("GatPoly", x - 0.25, y - 0.5, x + 0.25, y - 0.18)
    box("Cont", x - 0.08, y - 0.43, x + 0.08, y - 0.27)
    end = x + 0.13 if towards < x else x - 0.13
    hwire("Metal1", towards, end, y - 0.35, 0.3)
    via(towards, y - 0.35, "Metal1", "Metal2", pads=ON_LINE)


class Column:
    """Switches in slices at x = origin + direction * d; stubs at levels above each slice's base."""

    def __init__(self, origin, direction, lines, reach, nmos, pmos, nmos_at, pmos_at, levels):
        self.origin, self.direction, self.lines, self.reach = origin, direction, lines, reach
        self.nmos, self.pmos, self.nmos_at, self.pmos_at = nmos, pmos, nmos_at, pmos_at
        self.levels, self.lowest, self.highest = levels, {}, {}

    def x(self, d):
        return self.origin + self.direction * d

    def device(self, cell, d, y):
        active = max(box.width() for box in shapes(cell, "Activ")) / 1000
        place(cell, self.x(d) if self.direction > 0 else self.x(d) - active, y)
        return max(box.height() for box in shapes(cell, "Activ")) / 1000

    def switch(self, y, a, b, phase, with_pmos=True):
        devices = [(self.nmos, self.nmos_at, phase)] + ([(self.pmos, self.pmos_at, phase + "b")] if with_pmos else [])
        heights = []
        for cell, d, gate in devices:
            heights.append(self.device(cell, d, y))
            gate_contact(self.x(d + 0.59), y, self.x(self.lines[gate]))
        for net, level, inner in ((a, self.levels[0], True), (b, self.levels[1], False)):
            strips = [d + (0.15 if inner else 1.03) for _, d, _ in devices]
            for d, height in zip(strips, heights):
                if level + 0.145 > height:      # a strip shorter than the stub's level is drawn up to it
                    vwire("Metal1", self.x(d), y + height - 0.05, y + level + 0.145, 0.16)
                via(self.x(d), y + level, "Metal1", "Metal3", pads=TERMINAL)
            if net in EXTERNAL:
                hwire("Metal3", self.x(strips[0]), self.x(OUTER), y + level, 0.3)
                label("Metal3", net, self.x(OUTER - 0.2), y + level)
                continue
            if net in self.lines:
                x = self.x(self.lines[net])
                via(x, y + level, "Metal2", "Metal3", pads=ON_LINE)
            else:
                layer, x = self.reach[net]
                via(x, y + level, "Metal3", layer, pads={"Metal3": (0.5, 0.3)})
                self.lowest[net] = min(self.lowest.get(net, y + level), y + level)
                self.highest[net] = max(self.highest.get(net, y + level), y + level)
            hwire("Metal3", x, self.x(strips[-1]), y + level, 0.3)

    def well(self, bottom, top, first, last, height):
        """NWell from bottom to top over the PMOS, and one pSD strip over them and their gate contacts."""
        self.box("NWell", self.pmos_at - 0.31, bottom, self.pmos_at + 1.49, top)
        self.box("pSD", self.pmos_at - 0.18, last - 0.62, self.pmos_at + 1.36, first + height + 0.3)

    def box(self, layer, d1, y1, d2, y2):
        box(layer, self.x(d1), y1, self.x(d2), y2)

    def taps(self, y):
        """A p-tap by the NMOS and an n-tap by the PMOS, 1 um square, at y."""
        for kind, d in (("ptap1", self.nmos_at + 0.09), ("ntap1", self.pmos_at + 0.09)):
            place(pcell(kind, w="1u", l="1u"), self.x(d) - (1.0 if self.direction < 0 else 0), y)


def draw_switches():
    nmos, pmos = mos("nmos", 1, 0.5, 1), mos("pmos", 2, 0.5, 1)
    reach = spines()
    last = FIRST_SLICE - (len(SWITCHES) - 1) * SLICE
    bottom_taps = last - 1.7
    lowest = {}
    for side in "NP":
        origin = 118.0 if side == "P" else 2 * AXIS - 118.0
        column = Column(origin, 1 if side == "P" else -1, SWITCH_LINES, reach, nmos, pmos, 4.2, 7.2, (0.2, 0.8))
        for k, (a, b, phase) in enumerate(SWITCHES):
            if side == "N":
                a, b = N_SIDE.get(a, a), N_SIDE.get(b, b)
            column.switch(FIRST_SLICE - k * SLICE, a, b, phase)
        lowest.update(column.lowest)

        # LINES DOWN TO THE BUS
        for net, d in SWITCH_LINES.items():
            top_end = FIRST_SLICE + (1.1 if net in ("vicm", "vcm") else -0.1)
            vwire("Metal2", column.x(d), bus_y(net) - 0.25, top_end, 0.3)
            via(column.x(d), bus_y(net), "Metal2", "Metal3", pads=ON_LINE)

        # WELL AND TAPS, P-TAPS TO VSSA IN THE MIDDLE, N-TAPS TO VDDA AT THE EDGE
        column.well(bottom_taps - 0.24, TAPS_Y + 1.24, FIRST_SLICE, last, 2.0)
        for y in (TAPS_Y, bottom_taps):
            column.taps(y)
            hwire("Metal1", AXIS, column.x(4.79), y + 0.5, 0.5)
            hwire("Metal1", column.x(7.79), column.x(OUTER), y + 0.5, 0.5)
            via(column.x(OUTER), y + 0.5, "Metal1", "Metal2")
        vwire("Metal2", column.x(OUTER), VDDA_Y - 0.25, TAPS_Y + 0.7, 0.4)
        via(column.x(OUTER), VDDA_Y, "Metal2", "Metal3")

    # SPINES, THE OTA'S INPUTS AND OUTPUTS ON DOWN
    for net, (layer, x) in reach.items():
        joined = join_y(net) - 0.31 if net in TOP_JOINS + BOTTOM_JOINS else 0
        end = SPINE_END.get(net, min(lowest.get(net, 0) - 0.3, joined))
        vwire(layer, x, end, SPINE_Y, 1.0)

    # VSSA DOWN THE MIDDLE
    for y in (TAPS_Y, bottom_taps):
        via(AXIS, y + 0.5, "Metal1", "Metal2")
    vwire("Metal2", AXIS, VSSA_Y - 0.25, TAPS_Y + 0.7, 0.4)
    via(AXIS, VSSA_Y, "Metal2", "Metal3")


BUS_TOP = FIRST_SLICE - (len(SWITCHES) - 1) * SLICE - 3.0
VDDA_Y = BUS_TOP - len(BUS) * BUS_PITCH - 0.3      # Metal3 supply lines under the bus
VSSA_Y = VDDA_Y - 1.0
OTA_TOP = VSSA_Y - 0.8
PAIR_TAPS_Y = OTA_TOP - 1.4
PAIR_Y = OTA_TOP - 7.8
TAIL_FINGER, NMOS_CASCODE_FINGER, PMOS_CASCODE_FINGER = 8.0, 10.0, 7.2    # finger widths of the schematic's units
TAIL_TAPS_Y = VSSA_Y - 0.5              # under the VSSA line, which takes them by vias
TAIL_Y = TAIL_TAPS_Y - 0.7 - TAIL_FINGER    # the fingers cross the pair's tail line, where the drains' vias sit
NMOS_CASCODE_Y = PAIR_Y - 1.0 - NMOS_CASCODE_FINGER     # its top 1 um under the pair, clear of the pair's lower gate line
PMOS_CASCODE_Y = NMOS_CASCODE_Y - 1.3 - 2.05 - PMOS_CASCODE_FINGER   # ring 1.3 um under the NMOS cascodes, so its nBuLay keeps NBL.e's 1 um to their N+
PMOS_RING = (AXIS - 8.5, PMOS_CASCODE_Y - 1.8, AXIS + 8.5, PMOS_CASCODE_Y + PMOS_CASCODE_FINGER + 2.05)    # Activ of its n-tap ring
PMOS_DRAINS_Y = PMOS_CASCODE_Y + 2.8    # Metal4 to the output spines, which reach down to it
LOAD_Y = PMOS_RING[1] - 6.0
LOAD_TAPS_Y = LOAD_Y - 3.0
VSSA_TAPS_Y = LOAD_Y - 4.8              # 0.56 um under the loads' nBuLay, where NBL.f asks 0.5
VSSA_LINE_Y = VSSA_TAPS_Y + 0.5         # Metal1 across the cell on those p-taps
VDDA_DROP_X = AXIS - 5.1                # between the NMOS cascodes' drain pads


def bus_y(net):
    return BUS_TOP - BUS.index(net) * BUS_PITCH


# OTA
# Mirrored about the same axis as the switches, the n branch (inp, xn, outn, yn) on the left.
# From the top: the input pair under a p-tap strip with the tail to its left, the NMOS cascodes,
# the PMOS cascodes in an n-tap ring, and the loads in their own well over n-taps and p-taps.

ABBA = "ABBAABBAABBAABBAABBA"
PAIR_PIECES = [(0, 1), (1, 2), (3, 2), (5, 2), (7, 2), (9, 2), (11, 2), (13, 2), (15, 2), (17, 2), (19, 1)]
PAIR_PITCH = 3.38                       # 3 um gate and 0.38 um shared diffusion
PAIR_X = AXIS - (len(ABBA) * PAIR_PITCH + 0.3) / 2
PAIR_LINES = {"xn": 1.0, "tail": 2.5, "xp": 4.0}   # Metal2 over the pair, tail between the drains
LOADS = ["dummy", "c", "a", "d", "b", "c", "d", "b", "d", "a", "c", "dummy"]
LOAD_NETS = {"a": ("yn", "vbp_load"), "b": ("yp", "vbp_load"), "c": ("yn", "cmfb"), "d": ("yp", "cmfb")}
LOAD_LINES = {"yn": 1.6, "cmfb": 2.4, "yp": 3.2, "vbp_load": -1.4}    # cmfb between the drains


def tap_strip(kind, x, y, width, height):
    place(pcell(kind, w=f"{width:.3f}u", l=f"{height:.3f}u"), x, y)


def ring(left, bottom, right, top):
    """An n-tap ring whose Activ spans (left, bottom)-(right, top), 1 um wide, in one NWell."""
    tap_strip("ntap1", left, top - 1.0, right - left, 1.0)
    tap_strip("ntap1", left, bottom, right - left, 1.0)
    for x in (left, right - 1.0):
        # The sides stop short of the corners, whose contacts would else crowd, and Metal1 closes the gaps.
        tap_strip("ntap1", x, bottom + 1.3, 1.0, top - bottom - 2.6)
        box("Metal1", x + 0.08, bottom + 0.9, x + 0.92, top - 0.9)
    box("NWell", left - 0.24, bottom - 0.24, right + 0.24, top + 0.24)


def strip_via(x, y, high="Metal2"):
    via(x, y, "Metal1", high, pads={"Metal1": (0.29, 0.29)})


def cascode_row(cell, gap, y, source_y, drain_y, gate_net, direction, nets, reach):
    """Both cascodes of a row, gap um either side of the axis, and their gate line above (direction 1) or below.

    With five fingers a device has its source at one end and its drain at the other. The drains
    face the axis on both sides, so the row stays mirrored and the outputs' Metal4 stays short.
    Returns the x of each side's outermost source strip, where its drop goes.
    """
    active = max(shapes(cell, "Activ"), key=lambda area: area.area())
    width, height = active.width() / 1000, active.height() / 1000
    edge = y + height if direction > 0 else y
    gates, outer = [], {}
    for side, (source, out) in nets.items():
        x = AXIS - gap - width if side == "n" else AXIS + gap
        place(cell, x, y)
        gates += gate_heads(cell, x, edge, direction)
        strips = sorted((x + strip for strip in diffusions(cell)), reverse=side == "p")
        sources, drains = strips[0::2], strips[1::2]
        for strip in sources:
            strip_via(strip, source_y)
        hwire("Metal2", min(sources) - 0.2, max(sources) + 0.2, source_y, 0.4)
        via(sources[0], source_y, "Metal2", "Metal3")
        for strip in drains:
            via(strip, drain_y, "Metal1", "Metal4", pads={"Metal1": (0.29, 0.29)})
        hwire("Metal4", drains[0], reach[out][1], drain_y, 0.5)
        outer[source] = sources[0]
    hwire("Metal1", min(gates) - 0.13, max(gates) + 0.13, edge + direction * 0.45, 0.4)
    label("Metal1", gate_net, AXIS, edge + direction * 0.45)
    return outer


def draw_ota():
    reach = spines()

    # INPUT PAIR
    y = PAIR_Y
    region = [PAIR_X + 0.15 + PAIR_PITCH * k for k in range(len(ABBA) + 1)]
    gate = [PAIR_X + 1.84 + PAIR_PITCH * k for k in range(len(ABBA))]
    for first, fingers in PAIR_PIECES:
        place(mos("nmos", 5 * fingers, 3, fingers), PAIR_X + PAIR_PITCH * first, y)
    for k, device in enumerate(ABBA):
        g = gate[k]
        if device == "A":
            box("GatPoly", g - 1.5, y + 5.0, g + 1.5, y + 5.53)
            for dx in (-0.6, 0.6):
                box("Cont", g + dx - 0.08, y + 5.3, g + dx + 0.08, y + 5.46)
        else:
            box("GatPoly", g - 1.5, y - 0.53, g + 1.5, y)
            for dx in (-0.6, 0.6):
                box("Cont", g + dx - 0.08, y - 0.46, g + dx + 0.08, y - 0.3)
    a_gates = [gate[k] for k, device in enumerate(ABBA) if device == "A"]
    b_gates = [gate[k] for k, device in enumerate(ABBA) if device == "B"]
    hwire("Metal1", min(a_gates) - 0.73, max(a_gates) + 0.73, y + 5.45, 0.4)
    hwire("Metal1", min(b_gates) - 0.73, max(b_gates) + 0.73, y - 0.45, 0.4)
    for k, x in enumerate(region):
        net = "tail" if k % 2 else ("xn" if k % 4 == 0 else "xp")
        strip_via(x, y + PAIR_LINES[net])
    hwire("Metal2", region[0] - 0.2, region[-1] + 0.2, y + PAIR_LINES["xn"], 0.8)
    hwire("Metal2", region[0] - 0.2, region[-1] + 0.2, y + PAIR_LINES["xp"], 0.8)

    # row-end dummies, all on tail
    dummy = mos("nmos", 5, 3, 1)
    ends = (PAIR_X - 4.18, region[-1] + 0.15 + 0.5)
    for x in ends:
        place(dummy, x, y)
        box("GatPoly", x + 0.34, y + 5.0, x + 3.34, y + 5.53)
        box("Cont", x + 1.76, y + 5.3, x + 1.92, y + 5.46)
        hwire("Metal1", x + 0.07, x + 3.61, y + 5.45, 0.4)
        for strip in (x + 0.15, x + 3.53):
            vwire("Metal1", strip, y + 4.9, y + 5.3, 0.16)
        strip_via(x + 0.15, y + PAIR_LINES["tail"])

    # p-taps over the pair, up to VSSA
    left, right = ends[0], ends[1] + 3.68
    tap_strip("ptap1", left, PAIR_TAPS_Y, right - left, 1.0)
    for x in (left + 1.0, AXIS, right - 1.0):
        via(x, PAIR_TAPS_Y + 0.5, "Metal1", "Metal3")
        vwire("Metal3", x, PAIR_TAPS_Y + 0.5, VSSA_Y, 0.4)

    # inputs from the spines
    via(reach["inp"][1], y + 5.45, "Metal1", "Metal5")
    via(reach["inn"][1], y - 0.45, "Metal1", "Metal5")

    # TAIL, LEFT OF THE BUS AND THE CMFB LINES, SO NO CLOCK CROSSES VBN_TAIL
    tail = mos("nmos", 10 * TAIL_FINGER, 2, 10)
    place(tail, TAIL_X, TAIL_Y)
    gates = gate_heads(tail, TAIL_X, TAIL_Y, -1)
    hwire("Metal1", gates[0] - 0.13, gates[-1] + 0.13, TAIL_Y - 0.45, 0.4)
    label("Metal1", "vbn_tail", gates[1], TAIL_Y - 0.45)
    strips = [TAIL_X + strip for strip in diffusions(tail)]
    for k, x in enumerate(strips):
        if k % 2:
            strip_via(x, y + PAIR_LINES["tail"])
        else:
            vwire("Metal1", x, TAIL_Y + TAIL_FINGER - 0.1, TAIL_TAPS_Y + 0.1, 0.16)
    hwire("Metal2", strips[1] - 0.2, ends[1] + 0.35, y + PAIR_LINES["tail"], 0.8)
    tap_strip("ptap1", strips[0] - 0.65, TAIL_TAPS_Y, strips[-1] - strips[0] + 1.3, 1.0)
    for x in (strips[0], strips[-1]):
        via(x, VSSA_Y, "Metal1", "Metal3")

    # NMOS CASCODES
    cascode_y = NMOS_CASCODE_Y
    cascode = mos("nmos", 5 * NMOS_CASCODE_FINGER, 3, 5)
    source_y = cascode_y + NMOS_CASCODE_FINGER - 0.6
    sources = cascode_row(cascode, 1.5, cascode_y, source_y, cascode_y + 0.6, "vbn_cas", -1,
                          {"n": ("xn", "v1n"), "p": ("xp", "v1p")}, reach)
    for source, x in sources.items():
        via(x, y + PAIR_LINES[source], "Metal2", "Metal3")
        vwire("Metal3", x, source_y, y + PAIR_LINES[source], 0.4)

    # PMOS CASCODES
    cascode_y = PMOS_CASCODE_Y
    cascode = mos("pmos", 5 * PMOS_CASCODE_FINGER, 0.5, 5)
    drops = cascode_row(cascode, 2.0, cascode_y, cascode_y + 0.6, PMOS_DRAINS_Y, "vbp_cas", 1,
                        {"n": ("yn", "v1n"), "p": ("yp", "v1p")}, reach)
    ring(*PMOS_RING)

    # LOADS
    # Single 0.25u/8u fingers in pairs that share a source; c and d are the CMFB parts
    # (cmfb gates, contacted above), a and b the fixed parts (vbp_load, contacted below).
    load_y = LOAD_Y
    finger = mos("pmos", 0.25, 8, 1)
    pair_width, gap = 8.44 + 8.74, 0.6          # the second finger of a pair starts on the first one's contact
    start = AXIS - (6 * pair_width + 5 * gap) / 2
    for k, part in enumerate(LOADS):
        pair, right_one = divmod(k, 2)
        x = start + pair * (pair_width + gap) + 8.44 * right_one
        place(finger, x, load_y)
        g = x + 4.37
        drain = x + (8.59 if right_one else 0.15)
        if part == "dummy":
            drain_net, gate_net = "vdda", "vdda"
        else:
            drain_net, gate_net = LOAD_NETS[part]
        if gate_net == "cmfb":
            box("GatPoly", g - 0.5, load_y + 0.38, g + 0.5, load_y + 0.68)
            box("Cont", g - 0.08, load_y + 0.45, g + 0.08, load_y + 0.61)
            vwire("Metal1", g, load_y + 0.4, load_y + LOAD_LINES["cmfb"] + 0.15, 0.3)
            strip_via(g, load_y + LOAD_LINES["cmfb"])
        else:
            box("GatPoly", g - 0.5, load_y - 0.38, g + 0.5, load_y - 0.08)
            box("Cont", g - 0.08, load_y - 0.31, g + 0.08, load_y - 0.15)
            if gate_net == "vbp_load":
                vwire("Metal1", g, load_y + LOAD_LINES["vbp_load"] - 0.15, load_y - 0.1, 0.3)
                strip_via(g, load_y + LOAD_LINES["vbp_load"])
            else:
                vwire("Metal1", g, LOAD_TAPS_Y + 0.5, load_y - 0.1, 0.3)
        if drain_net == "vdda":
            vwire("Metal1", drain, LOAD_TAPS_Y + 0.5, load_y + 0.28, 0.16)
        else:
            vwire("Metal1", drain, load_y + 0.02, load_y + LOAD_LINES[drain_net] + 0.15, 0.16)
            strip_via(drain, load_y + LOAD_LINES[drain_net])
        if right_one:
            vwire("Metal1", x + 0.15, LOAD_TAPS_Y + 0.5, load_y + 0.28, 0.16)
    row = (start, start + 6 * pair_width + 5 * gap)
    # One pSD over the row, since the fingers' own pSD stop 0.24 um apart across the gaps (pSD.b asks 0.31).
    box("pSD", row[0] - 0.18, load_y - 0.3, row[1] + 0.18, load_y + 0.6)
    for net in ("yn", "yp", "cmfb", "vbp_load"):
        hwire("Metal2", row[0], row[1], load_y + LOAD_LINES[net], 0.3)
    label("Metal2", "vbp_load", row[0] + 1, load_y + LOAD_LINES["vbp_load"])
    for net, x in drops.items():
        via(x, load_y + LOAD_LINES[net], "Metal2", "Metal3")
        vwire("Metal3", x, load_y + LOAD_LINES[net], cascode_y + 0.6, 0.4)

    # well and n-taps on VDDA, p-taps on VSSA under them
    tap_strip("ntap1", row[0] - 1.0, LOAD_TAPS_Y, row[1] - row[0] + 2.0, 1.0)
    box("NWell", row[0] - 1.24, LOAD_TAPS_Y - 0.24, row[1] + 1.24, load_y + 0.61)
    tap_strip("ptap1", row[0] - 1.0, VSSA_TAPS_Y, row[1] - row[0] + 2.0, 1.0)


# CMFB
# Each side has its four units in a row beside the OTA, Cc next to the switches, and its
# switches in a short column between them and the OTA. Metal4 spines on the column's outer
# edge carry the capacitor nodes, which reach them on Metal5.

CMFB_ORIGIN = 58.5
CMFB_LINES = {"vcm": 0.5, "vbp_load": 1.1, "phi2": 1.7, "phi1": 2.3, "rst": 2.9, "phi2b": 8.7, "phi1b": 9.3}
CMFB_SPINES = {"v1n": -0.6, "cmfb": -1.6, "scn": -2.6, "sn": -3.6}
CMFB_SLICE, CMFB_FIRST = 2.0, -59.5
CMFB_SWITCHES = [("sn", "v1n", "phi2", True), ("sn", "vcm", "phi1", True), ("scn", "cmfb", "phi2", False),
                 ("scn", "vbp_load", "phi1", False), ("cmfb", "vbp_load", "rst", False)]
CAPS_Y = -72.4                          # bottom of the Metal5 plates
OUTPUT_JOG_Y = -67.5                    # Metal4 from the CMFB column to the OTA output spine
P_SIDE = {value: key for key, value in N_SIDE.items()}


def draw_cmfb():
    nmos, pmos = mos("nmos", 0.3, 0.5, 1), mos("pmos", 0.6, 0.5, 1)
    unit = pcell("cmim", w="11.5u", l="11.5u")
    for side in "NP":
        direction = 1 if side == "N" else -1
        origin = CMFB_ORIGIN if side == "N" else 2 * AXIS - CMFB_ORIGIN
        name = (lambda net: net) if side == "N" else (lambda net: P_SIDE.get(net, net))
        reach = {name(net): ("Metal4", origin + direction * d) for net, d in CMFB_SPINES.items()}
        column = Column(origin, direction, CMFB_LINES, reach, nmos, pmos, 3.6, 6.6, (0.15, 0.8))
        last = CMFB_FIRST
        for k, (a, b, phase, with_pmos) in enumerate(CMFB_SWITCHES):
            if side == "P" and "vbp_load" in (a, b) and "cmfb" in (a, b):
                continue                # the reset switch is on the N side only
            last = CMFB_FIRST - k * CMFB_SLICE
            column.switch(last, name(a), name(b), phase, with_pmos)

        # TAPS, N ABOVE THE PMOS AND P BELOW THE LAST SLICE
        pmos_last = CMFB_FIRST - CMFB_SLICE
        tap_y = CMFB_FIRST + 1.4
        column.well(pmos_last - 0.31, tap_y + 1.24, CMFB_FIRST, pmos_last, 0.6)
        place(pcell("ntap1", w="1u", l="1u"), column.x(6.69) - (1.0 if direction < 0 else 0), tap_y)
        bottom_tap = last - 1.8
        place(pcell("ptap1", w="1u", l="1u"), column.x(3.69) - (1.0 if direction < 0 else 0), bottom_tap)
        via(column.x(4.19), bottom_tap + 0.5, "Metal1", "Metal3")
        vwire("Metal3", column.x(4.19), VSSA_LINE_Y, bottom_tap + 0.5, 0.4)
        via(column.x(4.19), VSSA_LINE_Y, "Metal1", "Metal3")

        # n-tap to VDDA, on Metal3 across the OTA's tail line and on Metal2 across VSSA
        x = column.x(7.19)
        via(x, tap_y + 0.5, "Metal1", "Metal3")
        vwire("Metal3", x, tap_y + 0.5, OTA_TOP - 0.3, 0.4)
        via(x, OTA_TOP - 0.3, "Metal2", "Metal3")
        vwire("Metal2", x, OTA_TOP - 0.3, VDDA_Y + 0.25, 0.4)
        via(x, VDDA_Y, "Metal2", "Metal3")

        # LINES
        # Metal2 from the bus, Metal3 across the OTA's tail line, Metal2 again in the column
        for net, d in CMFB_LINES.items():
            x = column.x(d)
            if net == "vbp_load":
                via(x, last - 0.8, "Metal2", "Metal3", pads=UPRIGHT)
                vwire("Metal2", x, last - 1.0, CMFB_FIRST - 2 * CMFB_SLICE + 1.0, 0.3)
                vwire("Metal3", x, LOAD_Y + LOAD_LINES["vbp_load"], last - 0.8, 0.3)
                via(x, LOAD_Y + LOAD_LINES["vbp_load"], "Metal2", "Metal3", pads=ON_LINE)
                continue
            if net == "rst" and side == "P":
                continue
            vwire("Metal2", x, OTA_TOP - 0.1, bus_y(net) + 0.25, 0.3)
            via(x, bus_y(net), "Metal2", "Metal3", pads=ON_LINE)
            via(x, OTA_TOP, "Metal2", "Metal3", pads=UPRIGHT)
            vwire("Metal3", x, tap_y + 2.0, OTA_TOP, 0.3)
            via(x, tap_y + 2.0, "Metal2", "Metal3", pads=UPRIGHT)
            lowest = min(CMFB_FIRST - k * CMFB_SLICE for k, switch in enumerate(CMFB_SWITCHES)
                         if net in (switch[2], switch[2] + "b", switch[0], switch[1]))
            vwire("Metal2", x, lowest - 0.5, tap_y + 2.0, 0.3)

        # CAPACITORS
        right = origin + direction * (min(CMFB_SPINES.values()) - 0.3 - 0.6)
        corner = [right - 12.1 - 13.3 * u if side == "N" else right + 0.6 + 13.3 * u for u in range(4)]
        y = CAPS_Y + 0.6
        for x in corner:
            place(unit, x, y)
        for pair in ((0, 1), (2, 3)):
            x = min(corner[pair[0]], corner[pair[1]])
            box("TopMetal1", x + UNIT - 0.08, y + 0.08, x + PITCH + 0.08, y + UNIT - 0.08)
            box("Metal5", x + UNIT + 0.6, y - 0.6, x + PITCH - 0.6, y + UNIT + 0.6)
        top_nets = ((corner[0], name("v1n"), CAPS_Y + 13.7), (corner[2], name("sn"), CAPS_Y + 15.0))
        for x, net, level in top_nets:
            box("TopMetal1", x + 3.0, y + 11.0, x + 8.5, level + 0.82)
            via(x + 5.75, level, "Metal5", "TopMetal1")
            hwire("Metal5", x + 5.75, reach[net][1], level, 0.62)
            via(reach[net][1], level, "Metal4", "Metal5")
        x = corner[2]
        box("Metal5", x + 4.0, CAPS_Y - 1.25, x + 7.5, CAPS_Y)
        hwire("Metal5", x + 4.0, reach[name("scn")][1], CAPS_Y - 1.0, 0.5)
        via(reach[name("scn")][1], CAPS_Y - 1.0, "Metal4", "Metal5")
        hwire("Metal5", right, reach["cmfb"][1], CAPS_Y + 6.35, 1.0)
        via(reach["cmfb"][1], CAPS_Y + 6.35, "Metal4", "Metal5", 2, 2)

        # SPINES
        ends = {name("v1n"): (OUTPUT_JOG_Y, CAPS_Y + 13.7), name("sn"): (None, CAPS_Y + 15.0),
                name("scn"): (CAPS_Y - 1.0, None), "cmfb": (LOAD_Y + LOAD_LINES["cmfb"], CAPS_Y + 6.35)}
        for net, (low, high) in ends.items():
            low = min(value for value in (low, column.lowest.get(net)) if value is not None)
            high = max(value for value in (high, column.highest.get(net)) if value is not None)
            vwire("Metal4", reach[net][1], low - 0.3, high + 0.3, 0.6)
        via(reach["cmfb"][1], LOAD_Y + LOAD_LINES["cmfb"], "Metal2", "Metal4", pads={"Metal2": (0.5, 0.3)})
        hwire("Metal4", reach[name("v1n")][1], spines()[name("v1n")][1], OUTPUT_JOG_Y, 0.5)


# BUS AND SUPPLIES
# The phases, vicm and vcm run on Metal3 under the switches, VDDA and VSSA under them.

EDGE = 2.0
TAIL_X = CMFB_ORIGIN - 26.5             # its p-taps end short of the bus, which starts at CMFB_ORIGIN - 0.3
VDDA_LINE = (CMFB_ORIGIN - 7.4, 2 * AXIS - CMFB_ORIGIN + 7.4)
SPINE_END = {"inp": PAIR_Y + 5.45, "inn": PAIR_Y - 0.45, "v1n": PMOS_DRAINS_Y - 0.25, "v1p": PMOS_DRAINS_Y - 0.25}


def draw_supplies():
    left, right = CMFB_ORIGIN - 0.3, 2 * AXIS - CMFB_ORIGIN + 0.3
    for net in BUS:
        hwire("Metal3", left, right, bus_y(net), 0.35)
        label("Metal3", net, left + 0.3, bus_y(net))
    width = (COLUMNS + 2) * PITCH - 0.6
    hwire("Metal3", *VDDA_LINE, VDDA_Y, 0.5)
    hwire("Metal3", EDGE - 0.3, width - EDGE + 0.3, VSSA_Y, 0.5)
    label("Metal3", "vdda", VDDA_LINE[0] + 1.0, VDDA_Y)
    label("Metal3", "vssa", EDGE + 1.0, VSSA_Y)
    label("Metal3", "v1p", column_x(0) + UNIT / 2, TOP_LINE["inn"])
    label("Metal3", "v1n", column_x(0) + UNIT / 2, TOP_LINE["inp"])

    # phi1e and phi1eb are ports that INT1 does not use
    for k, net in enumerate(("phi1e", "phi1eb")):
        hwire("Metal3", left, left + 4.0, bus_y(BUS[0]) + (k + 1) * BUS_PITCH, 0.35)
        label("Metal3", net, left + 0.3, bus_y(BUS[0]) + (k + 1) * BUS_PITCH)

    # DUMMY RING AND THE P-TAPS UNDER THE LOADS TO VSSA AT BOTH EDGES
    for x in (EDGE, width - EDGE):
        via(x, PITCH / 2 - 0.3, "Metal3", "Metal5")
        vwire("Metal3", x, VSSA_LINE_Y, PITCH / 2 - 0.3, 0.6)
        via(x, VSSA_LINE_Y, "Metal1", "Metal3")
    hwire("Metal1", EDGE, width - EDGE, VSSA_LINE_Y, 0.6)

    # VDDA DOWN TO THE PMOS CASCODE RING ON METAL2 UNDER VSSA, AND ON TO THE LOADS' N-TAPS
    x, y = VDDA_DROP_X, PMOS_RING[3] - 0.5
    via(x, VDDA_Y, "Metal2", "Metal3")
    vwire("Metal2", x, VSSA_Y - 0.7, VDDA_Y, 0.4)
    via(x, VSSA_Y - 0.7, "Metal2", "Metal3")
    vwire("Metal3", x, y, VSSA_Y - 0.7, 0.4)
    via(x, y, "Metal1", "Metal3")
    low, high = LOAD_TAPS_Y + 0.5, PMOS_RING[1] + 0.5
    via(AXIS, high, "Metal1", "Metal3")
    vwire("Metal3", AXIS, low, high, 0.4)
    via(AXIS, low, "Metal1", "Metal3")


draw_array()
draw_joins()
draw_switches()
draw_ota()
draw_cmfb()
draw_supplies()

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
