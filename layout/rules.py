import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD.block": (7, 21), "pSD": (14, 0), "NWell": (31, 0), "PWell.block": (46, 21),
    "IND": (27, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}

REACH = 20.0                    # LU.b, N+ to substrate tie
CIRCLE_POINTS = 256

# rule: (layer, wider than, run above, least space), all in um
SPACING = {"M1.e": ("Metal1", 0.3, 1.0, 0.22), "M1.f": ("Metal1", 10.0, 10.0, 0.6)}
for n in range(2, 6):
    SPACING[f"M{n}.e"] = (f"Metal{n}", 0.39, 1.0, 0.24)
    SPACING[f"M{n}.f"] = (f"Metal{n}", 10.0, 10.0, 0.6)
SPACING["TM2.bR"] = ("TopMetal2", 5.0, 50.0, 5.0)

RULES = ["LU.b"] + list(SPACING)


class CannotRun(Exception):
    pass


# INPUT

def load(path, top_name):
    if not Path(path).is_file():
        raise CannotRun(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path} is not a readable layout ({error})".replace("\n", " "))
    if not layout.has_cell(top_name):
        raise CannotRun(f"{path} has no cell {top_name}")
    return layout, layout.cell(top_name)


def layer_name(name):
    number, datatype = LAYERS[name]
    return f"{name} ({number}/{datatype})"


class Design:
    def __init__(self, layout, cell):
        self.layout, self.cell, self.dbu = layout, cell, layout.dbu
        self.regions = {}

    def region(self, name):
        if name not in self.regions:
            index = self.layout.find_layer(*LAYERS[name])
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            region.merge()
            self.regions[name] = region
        return self.regions[name]

    def needed(self, name, rule):
        region = self.region(name)
        if region.is_empty():
            raise CannotRun(f"{layer_name(name)} is empty in {self.cell.name}, so {rule} can't run")
        return region

    def um(self, value):
        return value * self.dbu

    def place(self, box):
        return f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}) to ({self.um(box.right):.3f}, {self.um(box.top):.3f})"


# LU.B, N+ WITHIN REACH OF A SUBSTRATE TIE
# N+ and ties are derived as the kit's deck derives them, but the test is on the whole area: what
# is left of an N+ area after removing the tie's 20 um reach fails. The kit's deck passes an area
# that only touches that reach.

def circle(radius):
    # Vertices on the circle, so the reach falls short of 20 um by at most 2 nm between them.
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def latchup(design):
    activ = design.needed("Activ", "LU.b")
    wells = design.region("NWell") + design.region("PWell.block")
    nplus = (activ - design.region("pSD") - design.region("nSD.block") - wells).merged()
    ties = ((activ & design.region("pSD")) - wells).merged()
    if nplus.is_empty():
        return [], f"LU.b: no N+ Activ outside NWell in {design.cell.name}, nothing to measure"

    # reach of the ties
    radius = REACH / design.dbu
    reach = ties.minkowski_sum(circle(radius)).merged()
    beyond = (nplus - reach).merged()

    edges = [edge for tie in ties.each() for edge in tie.each_edge()]
    found = []
    for part in beyond.each():
        where = f"LU.b {layer_name('Activ')} N+ at {design.place(part.bbox())}"
        if not edges:
            found.append(f"{where}: {part.area() * design.dbu ** 2:.2f} um2 with no substrate tie in the cell")
            continue
        farthest = max(min(edge.euclidian_distance(point) for edge in edges) for point in part.each_point_hull())
        found.append(f"{where}: {part.area() * design.dbu ** 2:.2f} um2 lies beyond {REACH:g} um of a substrate tie, "
                     f"a corner of it {design.um(farthest):.2f} um away")
    return found, None


# WIDE-METAL SPACING
# The kit's width and run are kept: a wide part is what survives shrinking by half the width
# threshold and growing back, and the run is the projection of the neighbour's edge onto the
# wide part's edge, above the run threshold. The kit's deck checks metal against its own wide
# part, where the wide part's coincident edges shield a second wide line from the check. Here
# every space under the limit is found on the merged layer first, then kept where one of its
# edges borders a wide part.

def overlap(edge, other):
    length = edge.length()
    ux, uy = edge.dx() / length, edge.dy() / length
    ends = sorted((p.x - edge.p1.x) * ux + (p.y - edge.p1.y) * uy for p in (other.p1, other.p2))
    return max(0.0, min(ends[1], length) - max(ends[0], 0.0))


def wide_space(design, rule):
    layer, wider, run, space = SPACING[rule]
    metal = design.needed(layer, rule)
    half = round(wider / 2 / design.dbu)
    wide = (metal - design.region("IND") if rule.startswith("TM2") else metal).sized(-half).sized(half)
    if wide.is_empty():
        return [], None
    border = metal.edges() & wide.edges()

    found = []
    for pair in metal.space_check(round(space / design.dbu)).each():
        longest = 0.0
        for near, far in ((pair.first, pair.second), (pair.second, pair.first)):
            for part in (db.Edges([near]) & border).each():
                longest = max(longest, overlap(part, far))
        if longest > run / design.dbu:
            found.append(f"{rule} {layer_name(layer)} at {design.place(pair.bbox())}: space {design.um(pair.distance()):.3f} um "
                         f"over a run of {design.um(longest):.3f} um beside a line wider than {wider:g} um, "
                         f"needs {space:g} um")
    return found, None


# REPORT

def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of IHP SG13G2, measured apart from the kit's deck")
    parser.add_argument("gds")
    parser.add_argument("top")
    parser.add_argument("--only", nargs="+", metavar="RULE", help=f"some of {' '.join(RULES)}")
    options = parser.parse_args(argv)
    unknown = sorted(set(options.only or []) - set(RULES))
    if unknown:
        print(f"rules: unknown rule {' '.join(unknown)}; known are {' '.join(RULES)}")
        return 2
    chosen = [rule for rule in RULES if rule in (options.only or RULES)]

    try:
        design = Design(*load(options.gds, options.top))
    except CannotRun as error:
        print(f"ERROR {error}")
        return 2

    counts, failed = {}, []
    for rule in chosen:
        try:
            found, note = latchup(design) if rule == "LU.b" else wide_space(design, rule)
        except CannotRun as error:
            print(f"ERROR {error}")
            failed.append(rule)
            continue
        if note:
            print(f"note: {note}")
        for line in found:
            print(line)
        counts[rule] = len(found)

    print()
    for rule in chosen:
        print(f"{rule:8} {counts[rule] if rule in counts else 'not run'}")
    violations = sum(counts.values())
    if failed:
        print(f"rules: FAIL, {len(failed)} of {len(chosen)} rules could not run on {options.top}, {violations} violations")
        return 2
    if violations:
        print(f"rules: FAIL, {violations} violations on {options.top}")
        return 1
    print(f"rules: PASS, {len(chosen)} rules clean on {options.top}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
