"""Checks the kit's Metal1 to Metal5 spaces beside wide lines (M1.e, M1.f, Mn.e, Mn.f) on a drawn GDS.

The kit's DRC deck, as the sign-off run and the kit's own run_drc.py (metaln table) run it,
reports neither rule where it is broken, so this check stands in for them.
Each rule is the space that any metal keeps beside a line wider than a width, where the two
run side by side for more than a length (SG13G2 Layout Rules, sections 5.16 and 5.17)."""

import argparse
import os
import sys

import klayout.db as db

from gds_returns import read_top

METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}

# rule: space in um, beside a line wider than (um), over a parallel run of more than (um)
RULES = {"Metal1": [("M1.e", 0.22, 0.3, 1.0), ("M1.f", 0.6, 10.0, 10.0)],
         **{f"Metal{n}": [(f"M{n}.e", 0.24, 0.39, 1.0), (f"M{n}.f", 0.6, 10.0, 10.0)] for n in range(2, 6)}}


def nm(value):
    return int(round(value * 1000))


def violations(layout, cell):
    """(rule, space in um, x, y) of every pair of edges closer than a rule allows."""
    found = []
    for name, layer in METALS.items():
        index = layout.find_layer(*layer)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        for rule, space, width, run in RULES[name]:
            # the parts of the metal at least `width` wide, as the kit's deck finds them
            wide = metal.sized(-nm(width / 2)).sized(nm(width / 2))
            boundary = wide.edges()
            pairs = metal.space_check(nm(space), False, db.Metrics.Euclidian, None, nm(run) + 1, None)
            for pair in pairs.each():
                # one side of the gap must lie on a wide part for more than the run
                beside = max((db.Edges([edge]) & boundary).length() for edge in (pair.first, pair.second))
                if beside > nm(run):
                    centre = pair.bbox().center()
                    found.append((rule, pair.distance() / 1000, centre.x / 1000, centre.y / 1000))
    return found


def check(path):
    read = read_top(path)
    if read is None:
        return 1
    found = violations(*read)
    for rule, distance, x, y in found:
        print(f"{rule} fails: {distance:.3f} um at {x:.3f}, {y:.3f} um")
    if not found:
        print("wide-line spaces clear on " + ", ".join(METALS))
    return 1 if found else 0


# synthetic cases: a 0.86 um line above a 2.4 um bus (Mn.e) and two 12 um plates side by
# side over 12 um (Mn.f), each at a gap that breaks its rule and at the gap it asks for
CASES = {
    "narrow_gap_e": ("Metal5", [(0, 0, 30, 2.4), (2, 2.61, 28, 3.47)]),
    "kept_gap_e": ("Metal5", [(0, 0, 30, 2.4), (2, 2.64, 28, 3.47)]),
    "narrow_gap_f": ("Metal5", [(0, 0, 12, 12), (0, 12.31, 12, 24.31)]),
    "kept_gap_f": ("Metal5", [(0, 0, 12, 12), (0, 12.6, 12, 24.6)]),
    "short_run_e": ("Metal3", [(0, 0, 30, 2.4), (2, 2.61, 2.9, 3.47)]),
    "narrow_pair": ("Metal2", [(0, 0, 30, 0.3), (0, 0.51, 30, 0.81)]),
}


def write_cases(folder):
    os.makedirs(folder, exist_ok=True)
    for name, (metal, boxes) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        index = layout.layer(*METALS[metal])
        for x1, y1, x2, y2 in boxes:
            cell.shapes(index).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
        layout.write(os.path.join(folder, f"{name}.gds"))
        print(name)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cases", metavar="FOLDER", help="write the synthetic cases into FOLDER")
    args = parser.parse_args()
    if args.cases:
        write_cases(args.cases)
        return 0
    if not args.gds:
        parser.error("give a GDS or --cases FOLDER")
    return check(args.gds)


if __name__ == "__main__":
    sys.exit(main())
