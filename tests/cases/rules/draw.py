import sys

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
TOP = "case"


# SHAPES

def tie(x, y):
    """A 1 um p+ substrate tie with its lower left corner at (x, y)."""
    return [("Activ", (x, y, x + 1.0, y + 1.0)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus(x1, y1, x2, y2):
    return [("Activ", (x1, y1, x2, y2))]


def beside(layer, width, space, run, neighbour=0.2, length=None):
    """A line of the given width and a neighbour that runs beside it for run um, space um away."""
    length = length or run + 10.0
    start = (length - run) / 2
    return [(layer, (0.0, 0.0, width, length)),
            (layer, (width + space, start, width + space + neighbour, start + run))]


# CASES
# Each case: its shapes, the rules that are run on it and the count of violations expected.

CASES = {
    # LU.b
    "tie_25um": (tie(0, 0) + nplus(26, 0, 28, 2), ["LU.b"], {"LU.b": 1}),
    "tie_15um": (tie(0, 0) + nplus(16, 0, 18, 2), ["LU.b"], {"LU.b": 0}),
    "tie_19um_to_19.5um": (tie(0, 0) + nplus(20, 0, 20.5, 1), ["LU.b"], {"LU.b": 0}),
    "tie_21um": (tie(0, 0) + nplus(22, 0, 22.5, 1), ["LU.b"], {"LU.b": 1}),
    "near_corner_far_end": (tie(0, 0) + nplus(6, 0, 31, 1), ["LU.b"], {"LU.b": 1}),
    "diagonal_15um_each_way": (tie(0, 0) + nplus(16, 16, 18, 18), ["LU.b"], {"LU.b": 1}),
    "diagonal_13um_each_way": (tie(0, 0) + nplus(14, 14, 14.5, 14.5), ["LU.b"], {"LU.b": 0}),
    "no_tie": (nplus(0, 0, 2, 2), ["LU.b"], {"LU.b": 1}),
    "tie_inside_nwell": (tie(0, 0) + [("NWell", (-1, -1, 2, 2))] + nplus(10, 0, 12, 2), ["LU.b"], {"LU.b": 1}),
    "ntap_far_in_nwell": (tie(0, 0) + nplus(40, 0, 42, 2) + [("NWell", (39, -1, 43, 3))], ["LU.b"], {"LU.b": 0}),
    "pplus_far": (tie(0, 0) + nplus(40, 0, 42, 2) + [("pSD", (39.8, -0.2, 42.2, 2.2))], ["LU.b"], {"LU.b": 0}),
    "two_areas_one_far": (tie(0, 0) + nplus(10, 0, 12, 2) + nplus(0, 30, 2, 32), ["LU.b"], {"LU.b": 1}),

    # M1.e and M1.f
    "m1_wide_at_0.20": (beside("Metal1", 0.5, 0.2, 2.0), ["M1.e", "M1.f"], {"M1.e": 1, "M1.f": 0}),
    "m1_wide_at_0.25": (beside("Metal1", 0.5, 0.25, 2.0), ["M1.e", "M1.f"], {"M1.e": 0, "M1.f": 0}),
    "m1_wide_at_0.22": (beside("Metal1", 0.5, 0.22, 2.0), ["M1.e"], {"M1.e": 0}),
    "m1_narrow_at_0.20": (beside("Metal1", 0.2, 0.2, 2.0), ["M1.e"], {"M1.e": 0}),
    "m1_width_0.30_at_0.20": (beside("Metal1", 0.3, 0.2, 2.0), ["M1.e"], {"M1.e": 0}),
    "m1_width_0.32_at_0.20": (beside("Metal1", 0.32, 0.2, 2.0), ["M1.e"], {"M1.e": 1}),
    "m1_run_0.6_at_0.20": (beside("Metal1", 0.5, 0.2, 0.6), ["M1.e"], {"M1.e": 0}),
    "m1_run_1.0_at_0.20": (beside("Metal1", 0.5, 0.2, 1.0), ["M1.e"], {"M1.e": 0}),
    "m1_run_1.5_at_0.20": (beside("Metal1", 0.5, 0.2, 1.5), ["M1.e"], {"M1.e": 1}),
    "m1_offset_run_0.5": ([("Metal1", (0, 0, 0.5, 10)), ("Metal1", (0.7, 9.5, 0.9, 11.5))], ["M1.e"], {"M1.e": 0}),
    "m1_two_wide_at_0.20": (beside("Metal1", 0.5, 0.2, 20.0, neighbour=0.5), ["M1.e"], {"M1.e": 1}),
    "m1_wide_12_at_0.40": (beside("Metal1", 12.0, 0.4, 15.0), ["M1.e", "M1.f"], {"M1.e": 0, "M1.f": 1}),
    "m1_wide_12_at_0.70": (beside("Metal1", 12.0, 0.7, 15.0), ["M1.e", "M1.f"], {"M1.e": 0, "M1.f": 0}),
    "m1_wide_8_at_0.40": (beside("Metal1", 8.0, 0.4, 15.0), ["M1.e", "M1.f"], {"M1.e": 0, "M1.f": 0}),
    "m1_run_8_at_0.40": (beside("Metal1", 12.0, 0.4, 8.0), ["M1.e", "M1.f"], {"M1.e": 0, "M1.f": 0}),

    # TM2.bR
    "tm2_wide_at_4": (beside("TopMetal2", 6.0, 4.0, 60.0, neighbour=2.0), ["TM2.bR"], {"TM2.bR": 1}),
    "tm2_wide_at_5.5": (beside("TopMetal2", 6.0, 5.5, 60.0, neighbour=2.0), ["TM2.bR"], {"TM2.bR": 0}),
    "tm2_width_4_at_4": (beside("TopMetal2", 4.0, 4.0, 60.0, neighbour=2.0), ["TM2.bR"], {"TM2.bR": 0}),
    "tm2_two_wide_at_4": (beside("TopMetal2", 6.0, 4.0, 60.0, neighbour=6.0), ["TM2.bR"], {"TM2.bR": 1}),
    "tm2_run_40_at_4": (beside("TopMetal2", 6.0, 4.0, 40.0, neighbour=2.0), ["TM2.bR"], {"TM2.bR": 0}),
}

# Mn.e and Mn.f
for n in range(2, 6):
    layer, rules = f"Metal{n}", [f"M{n}.e", f"M{n}.f"]
    CASES.update({
        f"m{n}_wide_at_0.22": (beside(layer, 0.5, 0.22, 2.0), rules, {f"M{n}.e": 1, f"M{n}.f": 0}),
        f"m{n}_wide_at_0.26": (beside(layer, 0.5, 0.26, 2.0), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
        f"m{n}_run_0.6_at_0.22": (beside(layer, 0.5, 0.22, 0.6), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
        f"m{n}_run_1.5_at_0.22": (beside(layer, 0.5, 0.22, 1.5), rules, {f"M{n}.e": 1, f"M{n}.f": 0}),
        f"m{n}_width_0.36_at_0.22": (beside(layer, 0.36, 0.22, 2.0), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
        f"m{n}_wide_12_at_0.40": (beside(layer, 12.0, 0.4, 15.0), rules, {f"M{n}.e": 0, f"M{n}.f": 1}),
        f"m{n}_wide_12_at_0.70": (beside(layer, 12.0, 0.7, 15.0), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
        f"m{n}_wide_8_at_0.40": (beside(layer, 8.0, 0.4, 15.0), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
        f"m{n}_two_wide_at_0.22": (beside(layer, 0.5, 0.22, 20.0, neighbour=0.5), rules, {f"M{n}.e": 1, f"M{n}.f": 0}),
        f"m{n}_two_wide_12_at_0.40": (beside(layer, 12.0, 0.4, 15.0, neighbour=12.0), rules, {f"M{n}.e": 0, f"M{n}.f": 1}),
        f"m{n}_run_8_at_0.40": (beside(layer, 12.0, 0.4, 8.0), rules, {f"M{n}.e": 0, f"M{n}.f": 0}),
    })


def write(path, shapes, top=TOP):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))


if __name__ == "__main__":
    for name, (shapes, _, _) in CASES.items():
        write(f"{sys.argv[1]}/{name}.gds", shapes)
