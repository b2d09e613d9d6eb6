"""Checks that every emitter-return column and the EREF pad of a drawn core stand clear on a grounded Metal1 plane."""

import argparse
import os
import sys

import klayout.db as db

STAGES = ["E1", "E2", "E3"]
PAD, PIN = (126, 0), (126, 2)
GROUND_PIN = (67, 2)
REFERENCE, REFERENCE_PIN = "EREF", (10, 2)

# the integration via stack runs from the pad down to Metal1, so nothing may sit between
BLOCKING = {"Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "MIM": (36, 0)}
VIAS = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0)}

# conductors from the bottom up, each joined to the next by the via between them
CHAIN = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0)),
         ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)), ("TopVia1", (125, 0)),
         ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)), ("TopMetal2", (134, 0))]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def walk(layout, cell, layer):
    """Every shape of a layer in the top cell, with its transformation."""
    index = layout.find_layer(*layer)
    if index is None:
        return
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        yield shapes.shape(), shapes.trans()
        shapes.next()


def texts(layout, cell, layer):
    """Every text on a layer with its position in the top cell."""
    return [(shape.text.transformed(trans).string, shape.text.transformed(trans).position())
            for shape, trans in walk(layout, cell, layer) if shape.is_text()]


def boxes(layout, cell, layer):
    """Every non-text shape of a layer as its own polygon, so that abutting pins stay apart."""
    return [shape.polygon.transformed(trans) for shape, trans in walk(layout, cell, layer)
            if not shape.is_text() and shape.polygon is not None]


def holding(polygons, point):
    return [polygon for polygon in polygons if polygon.inside(point)]


def ground_net(layers, seed):
    """Flood the conductor chain from the labelled Metal5 shape and return the Metal1 it reaches."""
    net = {name: db.Region() for name, _ in CHAIN}
    net["Metal5"] = seed
    size = -1
    while size != sum(part.count() for part in net.values()):
        size = sum(part.count() for part in net.values())
        for (lower, _), (upper, _) in zip(CHAIN, CHAIN[1:]):
            net[upper] = layers[upper].interacting(net[lower]) + net[upper]
            net[lower] = layers[lower].interacting(net[upper]) + net[lower]
            net[upper].merge()
            net[lower].merge()
    return net["Metal1"]


def square_um(area):
    return area * 1e-6


def check_column(footprint, label, layers, ground):
    """Reasons why one column is not clear, an empty list when it is."""
    reasons = []

    # nothing between the pad and the plane
    for name in BLOCKING:
        inside = layers[name] & footprint
        if not inside.is_empty():
            count = layers[name].overlapping(footprint).count()
            reasons.append(f"{name} {count} shape{'s' if count > 1 else ''} {square_um(inside.area()):.2f} um2")
    for name in VIAS:
        count = layers[name].overlapping(footprint).count()
        if count:
            reasons.append(f"{name} {count} via{'s' if count > 1 else ''}")

    # the pad's own TopMetal1 only
    pad = db.Region([polygon for polygon in layers["TopMetal1"].each() if polygon.inside(label)])
    if pad.is_empty():
        reasons.append("label not on TopMetal1")
    uncovered = footprint - pad
    if not uncovered.is_empty():
        reasons.append(f"pad misses {square_um(uncovered.area()):.2f} um2")
    others = layers["TopMetal1"].overlapping(footprint).not_interacting(pad).count()
    if others:
        reasons.append(f"TopMetal1 {others} foreign shape{'s' if others > 1 else ''}")

    return reasons + check_plane(footprint, layers, ground)


def check_plane(footprint, layers, ground):
    """Reasons why the plane does not cover a footprint wholly on ground."""
    reasons = []
    bare = footprint - layers["Metal1"]
    if not bare.is_empty():
        reasons.append(f"no Metal1 over {square_um(bare.area()):.2f} um2")
    floating = (footprint & layers["Metal1"]) - ground
    if not floating.is_empty():
        reasons.append(f"Metal1 off GND over {square_um(floating.area()):.2f} um2")
    return reasons


def check_reference(footprint, label, layers, ground):
    """Reasons why the EREF pad cannot be stitched down to the plane, an empty list when it can."""
    reasons = []
    if not any(polygon.inside(label) for polygon in layers["Metal2"].each()):
        reasons.append("label not on Metal2")

    # a Via1 under the pad must land on the plane
    foreign = layers["Via1"].overlapping(footprint).not_inside(ground).count()
    if foreign:
        reasons.append(f"Via1 {foreign} via{'s' if foreign > 1 else ''} off GND")
    return reasons + check_plane(footprint, layers, ground)


def report(kind, name, point, pins, judge, layers, ground):
    """Print one verdict line and return the exit status."""
    under = sorted(holding(pins, point), key=lambda polygon: polygon.area())
    if not under:
        print(f"{kind} {name} has no pin shape under its label at {point.x / 1000:.2f}, {point.y / 1000:.2f} um")
        return 1
    footprint = db.Region(under[0])
    frame = footprint.bbox()
    size = f"{frame.width() / 1000:.2f} x {frame.height() / 1000:.2f} um"
    reasons = judge(footprint, point, layers, ground)
    if reasons:
        print(f"{kind} {name} {size} fails: {', '.join(reasons)}")
        return 1
    print(f"{kind} {name} {size} clear")
    return 0


def read_top(path):
    """The layout of a GDS and its one top cell, or None after printing why there is none."""
    if not os.path.isfile(path):
        print(f"no GDS at {path}")
        return None
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"{path} has {len(tops)} top cells, expected one")
        return None
    return layout, tops[0]


def check(path):
    """Print one line per column and pad and return the exit status."""
    read = read_top(path)
    if read is None:
        return 1
    layout, top = read
    status = 0

    layers = {name: region(layout, top, layer) for name, layer in {**BLOCKING, **VIAS, **dict(CHAIN)}.items()}

    # ground net from the GND label
    seeds = [point for name, point in texts(layout, top, GROUND_PIN) if name == "GND"]
    seed = db.Region([polygon for polygon in layers["Metal5"].each() if any(polygon.inside(point) for point in seeds)])
    if not seeds:
        print("no GND label on the Metal5 pin layer")
        status = 1
    elif seed.is_empty():
        print("GND label is not over Metal5")
        status = 1
    ground = ground_net(layers, seed)

    # columns from the pad labels
    labels = [(name, point) for name, point in texts(layout, top, PIN) if name in STAGES]
    pins = boxes(layout, top, PIN)
    for stage in STAGES:
        if stage not in [name for name, _ in labels]:
            print(f"no {stage} column: no {stage} label on the TopMetal1 pin layer")
            status = 1
    for name, point in sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y)):
        status |= report("column", name, point, pins, check_column, layers, ground)

    # reference pad from its label on the Metal2 pin layer
    references = [point for name, point in texts(layout, top, REFERENCE_PIN) if name == REFERENCE]
    if not references:
        print(f"no {REFERENCE} pad: no {REFERENCE} label on the Metal2 pin layer")
        status = 1
    pins = boxes(layout, top, REFERENCE_PIN)
    for point in sorted(references, key=lambda point: (point.x, point.y)):
        status |= report("pad", REFERENCE, point, pins, check_reference, layers, ground)
    return status


# synthetic cases, in um: a GND bus along the bottom, a plane above it tied up through a
# via stack, and three pads and the EREF pad over the plane
def write_case(folder, name, change=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("returns")

    def box(layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(layer, text, x, y):
        top.shapes(layout.layer(*layer)).insert(db.DText(text, x, y))

    def tie(x1, y1, x2, y2, upper="Metal5"):
        """Metal from Metal1 up to a level, one via between each pair."""
        names = [name for name, _ in CHAIN]
        for index in range(0, names.index(upper) + 1):
            layer = CHAIN[index][1]
            if index % 2:
                size = 0.9 if CHAIN[index][0] == "TopVia2" else 0.42 if CHAIN[index][0] == "TopVia1" else 0.19
                x, y = (x1 + x2 - size) / 2, (y1 + y2 - size) / 2
                box(layer, x, y, x + size, y + size)
            else:
                box(layer, x1, y1, x2, y2)

    pads = {"E1": (8.0, 16.0), "E2": (22.0, 36.0), "E3": (42.0, 56.0)}
    parts = {"plane": [(0.0, 4.0, 60.0, 20.0)], "pads": dict(pads), "labels": list(STAGES), "ground": True,
             "reference": (24.0, 5.0), "reference_metal": True, "reference_label": True}
    if change:
        change(parts, box, tie)

    box(CHAIN[8][1], 0.0, 0.0, 60.0, 2.0)
    box(GROUND_PIN, 1.0, 0.0, 3.0, 0.5)
    if parts["ground"]:
        label(GROUND_PIN, "GND", 2.0, 0.25)
    box(CHAIN[8][1], 1.0, 0.0, 3.0, 6.0)
    tie(1.0, 4.0, 3.0, 6.0)
    for plane in parts["plane"]:
        box(CHAIN[0][1], *plane)
    for x1, x2 in parts["pads"].values():
        box(PAD, x1, 14.0, x2, 17.0)
    for stage, (x1, x2) in pads.items():
        box(PIN, x1, 14.0, x2, 17.0)
        if stage in parts["labels"]:
            label(PIN, stage, (x1 + x2) / 2, 15.5)
    x, y = parts["reference"]
    if parts["reference_metal"]:
        box(CHAIN[2][1], x, y, x + 2.6, y + 2.6)
    box(REFERENCE_PIN, x, y, x + 2.6, y + 2.6)
    if parts["reference_label"]:
        label(REFERENCE_PIN, REFERENCE, x + 1.3, y + 1.3)

    # routing that passes beside the columns and over them on TopMetal2
    box(BLOCKING["Metal3"], 4.0, 10.0, 58.0, 11.0)
    box(CHAIN[12][1], 28.0, 12.0, 32.0, 19.0)

    layout.write(os.path.join(folder, name + ".gds"))


def metal3_wire(parts, box, tie):
    box(BLOCKING["Metal3"], 20.0, 15.2, 38.0, 15.7)


def via(parts, box, tie):
    box(VIAS["Via2"], 48.0, 15.0, 48.19, 15.19)


def mim(parts, box, tie):
    box(BLOCKING["MIM"], 9.0, 12.0, 12.0, 15.0)


def edge_touch(parts, box, tie):
    box(BLOCKING["Metal3"], 22.0, 17.0, 36.0, 17.5)
    box(BLOCKING["Metal2"], 56.0, 14.0, 57.0, 17.0)
    box(VIAS["Via1"], 7.81, 15.0, 8.0, 15.19)


def no_plane(parts, box, tie):
    parts["plane"] = [(0.0, 4.0, 60.0, 12.0), (18.0, 12.0, 60.0, 20.0)]


def plane_slot(parts, box, tie):
    parts["plane"] = [(0.0, 4.0, 60.0, 15.0), (0.0, 15.5, 60.0, 20.0),
                      (0.0, 15.0, 30.0, 15.5), (31.0, 15.0, 60.0, 15.5)]


def floating_plane(parts, box, tie):
    parts["plane"] = [(0.0, 4.0, 38.0, 20.0), (40.0, 4.0, 60.0, 20.0)]


def tied_over_topmetal2(parts, box, tie):
    # the plane's only tie goes up to TopMetal2 and back down onto the bus
    parts["plane"] = [(0.0, 4.0, 38.0, 20.0), (40.0, 4.0, 60.0, 20.0)]
    tie(57.0, 4.0, 59.0, 6.0, upper="TopMetal2")
    box(CHAIN[12][1], 57.0, 0.0, 59.0, 6.0)
    tie(57.0, 0.0, 59.0, 2.0, upper="TopMetal2")


def pad_short(parts, box, tie):
    parts["pads"]["E1"] = (8.0, 13.0)
    box(PAD, 13.5, 14.0, 16.0, 17.0)


def no_e3_label(parts, box, tie):
    parts["labels"] = ["E1", "E2"]


def no_ground_label(parts, box, tie):
    parts["ground"] = False


def reference_stitched(parts, box, tie):
    box(VIAS["Via1"], 25.0, 6.0, 25.19, 6.19)


def reference_off_plane(parts, box, tie):
    parts["reference"] = (58.7, 5.0)


def reference_island(parts, box, tie):
    # a plane piece of its own, as when the part under Cin is cut off
    parts["plane"].append((20.0, 22.0, 30.0, 28.0))
    parts["reference"] = (24.0, 24.0)
    box(VIAS["Via1"], 25.0, 25.0, 25.19, 25.19)


def reference_pin_only(parts, box, tie):
    parts["reference_metal"] = False


def no_reference_label(parts, box, tie):
    parts["reference_label"] = False


CASES = {"clean": None, "metal3_wire": metal3_wire, "via": via, "mim": mim, "edge_touch": edge_touch,
         "no_plane": no_plane, "plane_slot": plane_slot, "floating_plane": floating_plane,
         "tied_over_topmetal2": tied_over_topmetal2, "pad_short": pad_short, "no_e3_label": no_e3_label,
         "no_ground_label": no_ground_label, "reference_stitched": reference_stitched,
         "reference_off_plane": reference_off_plane, "reference_island": reference_island,
         "reference_pin_only": reference_pin_only, "no_reference_label": no_reference_label}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--cases", metavar="FOLDER", help="write the synthetic cases into FOLDER")
    arguments = parser.parse_args()
    if arguments.cases:
        os.makedirs(arguments.cases, exist_ok=True)
        for name, change in CASES.items():
            write_case(arguments.cases, name, change)
            print(name)
        return 0
    if not arguments.gds:
        parser.error("give a GDS or --cases FOLDER")
    return check(arguments.gds)


if __name__ == "__main__":
    sys.exit(main())
