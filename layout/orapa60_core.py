# orapa60_core drawn from the kit's PCells with straight metal
import atexit
import json
import math
import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api/source/python")]

# The kit's PCell library writes its preprocessed modules to fixed names in the temp folder,
# so two drawings at once (the planted faults' copies, the crossing cases) collide there.
# Each drawing takes a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="orapa60-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

import bias_switch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build/gds/orapa60_core.gds")

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GDS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134,
       "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}

# via between METALS[i] and METALS[i + 1]: name, size, space in an array, enclosure below, enclosure above
VIAS = [("Via1", 0.19, 0.29, 0.05, 0.05), ("Via2", 0.19, 0.29, 0.05, 0.05), ("Via3", 0.19, 0.29, 0.05, 0.05),
        ("Via4", 0.19, 0.29, 0.05, 0.05), ("TopVia1", 0.42, 0.42, 0.1, 0.42), ("TopVia2", 0.9, 1.06, 0.5, 0.5)]

# sheet and via resistance from the kit's typical parasitics
SHEET = {"Metal2": 0.088, "TopMetal1": 0.018, "TopMetal2": 0.011}
VIA_OHM = {"Via1": 9.0, "Via2": 9.0, "Via3": 9.0, "Via4": 9.0, "TopVia1": 2.2, "TopVia2": 1.1}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("orapa60_core")
via_count = {}
devices = db.Region()   # transistor and resistor cells, which the ground plane keeps clear of
ground = db.Region()    # substrate ties and the Csh stack, which the plane joins


def nm(value):
    return 5 * int(round(value * 200))


def box(layer, x1, y1, x2, y2, datatype=0):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    top.shapes(layout.layer(GDS[layer], datatype)).insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))
    return (x1, y1, x2, y2)


def via_array(name, size, space, region, tag=None):
    x1, y1, x2, y2 = region
    columns = int(math.floor((x2 - x1 - size) / (size + space) + 1e-9)) + 1
    rows = int(math.floor((y2 - y1 - size) / (size + space) + 1e-9)) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {name} in {region}")
    x0 = nm((x1 + x2 - (columns * size + (columns - 1) * space)) / 2) / 1000
    y0 = nm((y1 + y2 - (rows * size + (rows - 1) * space)) / 2) / 1000
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(name, x, y, x + size, y + size)
    if tag:
        via_count[(tag, name)] = via_count.get((tag, name), 0) + columns * rows
    return columns * rows


def count_vias(name, size, space, region):
    """Vias that an array of the kit's minimum pitch holds in region, without drawing them."""
    x1, y1, x2, y2 = region
    columns = int(math.floor((x2 - x1 - size) / (size + space) + 1e-9)) + 1
    rows = int(math.floor((y2 - y1 - size) / (size + space) + 1e-9)) + 1
    return max(columns, 0) * max(rows, 0)


def stack(region, bottom, upper, tag=None, draw=None):
    """Metal on every level from bottom to upper over region, with full via arrays between."""
    low, high = METALS.index(bottom), METALS.index(upper)
    x1, y1, x2, y2 = region
    for level in range(low, high + 1):
        if draw is None or METALS[level] in draw:
            box(METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        name, size, space, below, above = VIAS[level]
        inset = max(below, above)
        via_array(name, size, space, (x1 + inset, y1 + inset, x2 - inset, y2 - inset), tag)


def pin(name, layer, x1, y1, x2, y2):
    box(layer, x1, y1, x2, y2, 2)
    top.shapes(layout.layer(GDS[layer], 2)).insert(db.Text(name, nm((x1 + x2) / 2), nm((y1 + y2) / 2)))
    return ((x1 + x2) / 2, (y1 + y2) / 2)


def place(pcell, params, x, y, rotation=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    trans = db.Trans(rotation, False, nm(x), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))
    if pcell in ("npn13G2", "rppd"):
        devices.insert(cell.bbox().transformed(trans))
    if pcell == "ptap1":
        ground.insert(cell.bbox().transformed(trans))
    return cell


# npn13G2 as the PCell draws it, origin at the first emitter
def npn(x, y, emitters):
    place("npn13G2", {"Nx": emitters}, x, y)
    span = 1.85 * (emitters - 1)
    collector_top = 1.46 if emitters > 1 else 1.25
    return {"x": x, "y": y, "span": span, "centre": x + span / 2,
            "bar": (x - 0.925, x + span + 0.925),
            "base": (x - 0.975, y - 1.26, x + span + 0.975, y - 1.02),
            "collector": (x - 0.925, y + 1.02, x + span + 0.925, y + collector_top),
            "emitter": (x - 0.925, y - 0.785, x + span + 0.925, y + 0.77),
            "box": (x - 3.35, y - 3.33, x + span + 3.35, y + 3.78)}


def rppd(x, y, width, length):
    """Unbent rppd with its body along y; returns the lower and upper Metal1 pads."""
    place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


def cmim(x, y, width, length=None):
    """MIM capacitor placed by the lower left corner of its Metal5 plate, width along x."""
    length = width if length is None else length
    cell = place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x + 0.6, y + 0.6)
    plate = db.Region(cell.begin_shapes_rec(layout.layer(126, 0))).bbox()
    bottom = (x, y, x + width + 1.2, y + length + 1.2)
    return {"bottom": bottom, "top": (x + 0.6 + plate.left / 1000, y + 0.6 + plate.bottom / 1000,
                                      x + 0.6 + plate.right / 1000, y + 0.6 + plate.top / 1000)}


def ptap(x, y):
    place("ptap1", {"w": "1u", "l": "1u"}, x, y)
    return (x + 0.08, y + 0.03, x + 0.92, y + 0.97)


def resistance(layer, length, width):
    return SHEET[layer] * length / width


# floorplan: one row of signal devices along the top edge, decoupling in the band below
CAP_LOW = 7.3                       # decoupling plates start above the isolation resistors
CAP_LENGTH = 45.44
CAP_PLATE_TOP = CAP_LOW + 0.6 + CAP_LENGTH
TAB = 1.8                           # TopMetal1 tab from a pad down to its decoupling plate
PAD = (CAP_PLATE_TOP + 1.64 + TAB, CAP_PLATE_TOP + 1.64 + TAB + 3.0)   # emitter pads
Y = PAD[1] + 7.0                    # every device's first emitter
HEIGHT = Y + 5.06                   # C12 reaches the top edge
COLLECTOR = (Y + 2.27, Y + 4.63)    # collector TopMetal1 and TopMetal2, 1.5 um above the emitter bar
EMITTER_TOP = COLLECTOR[0] - 1.64   # emitter TopMetal1 keeps the TopMetal1 space below it
COLLECTOR_LOW = Y + 3.21            # top of the collector's Metal1 to Metal5
EMITTER_LOW = Y - 2.2               # emitter Metal3 to Metal5 reach down to here
FEED_BUS = (Y - 6.9, Y - 5.9)       # the stages' feed bus (FEED), above the pads, below the Rst and Rs2 pads
CAP_TOP = PAD[0] - 1.0
GND_TOP = 2.4
SUPPLY_LOW = GND_TOP + 0.24         # the isolation resistors' supply side: 0.24 um above the ground bus, the
                                    # Metal(n) space beside a line wider than 0.39 um over more than 1 um
RAIL_TOP = 3.6
STRIP = 4.0                         # the gaps left of Q1 and of Q2a, where the supply strips once ran
LINE = 2.0                          # width of a line or lead drawn at integration, TopMetal2's least
CLEAR = 2.0                         # TopMetal2 space, kept around every line

# capacitor shapes (w along x, l along y), the same as in the schematic; the signal
# capacitors keep the height of the row and grow along x
CIN = (21.3, 21.3)
C12 = (15.33, 5.52)
C23 = (10.98, 7.88)
CSH = (4.6, 4.6)
CD1 = (30.02, 33.2)
CBUS = (14.6, 45.44)
CSN1 = (17.5, 45.44)
CD2 = (43.91, 45.44)
CD3 = (43.91, 45.44)


def collector_stack(device, tag):
    """Collector bar stacked straight up to TopMetal1, with two rows of Via1 to Via4."""
    x1, x2 = device["bar"]
    box("Metal1", x1, device["y"] + 1.02, x2, COLLECTOR_LOW)
    for level in range(1, 5):
        box(METALS[level], x1, COLLECTOR[0], x2, COLLECTOR_LOW)
    for level in range(0, 4):
        name, size, space, _, _ = VIAS[level]
        via_array(name, size, space, (x1 + 0.05, COLLECTOR[0] + 0.05, x2 - 0.05, COLLECTOR_LOW - 0.05), tag)
    box("TopMetal1", x1, COLLECTOR[0], x2, COLLECTOR[1])
    via_array("TopVia1", 0.42, 0.42, (x1 + 0.42, COLLECTOR[0] + 0.42, x2 - 0.42, COLLECTOR_LOW - 0.1), tag)


def collector_pad(x1, x2, tag):
    """TopMetal2 over a collector's TopMetal1, with one row of TopVia2."""
    box("TopMetal2", x1, COLLECTOR[0], x2, COLLECTOR[1])
    via_array("TopVia2", 0.9, 1.06, (x1 + 0.5, COLLECTOR[0] + 0.5, x2 - 0.5, COLLECTOR[1] - 0.5), tag)


def emitter_stack(device, tag):
    """Emitter bar stacked down onto a TopMetal1 strap that runs to its stage's pad."""
    x1, y1, x2, y2 = device["emitter"]
    via_array("Via2", 0.19, 0.29, (x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05), tag)
    for level in range(2, 5):
        box(METALS[level], x1, EMITTER_LOW, x2, y2)
    for level in range(2, 4):
        name, size, space, _, _ = VIAS[level]
        via_array(name, size, space, (x1 + 0.05, EMITTER_LOW + 0.05, x2 - 0.05, y2 - 0.05), tag)
    box("TopMetal1", x1, PAD[0], x2, EMITTER_TOP)
    via_array("TopVia1", 0.42, 0.42, (x1 + 0.42, EMITTER_LOW + 0.1, x2 - 0.42, EMITTER_TOP - 0.42), tag)


def emitter_pad(name, x1, x2):
    """TopMetal1 pad under a stage's straps, the footprint of its return column, labelled at its centre."""
    box("TopMetal1", x1, PAD[0], x2, PAD[1])
    pad_boxes[name] = (x1, PAD[0], x2, PAD[1])
    return pin(name, "TopMetal1", x1, PAD[0], x2, PAD[1])


def base_feed(device, pad, x1=None, x2=None):
    """Metal1 from a resistor's upper pad straight up to the base bar."""
    bx1, by1, bx2, by2 = device["base"]
    box("Metal1", max(bx1, pad[0]) if x1 is None else x1, pad[1], min(bx2, pad[2]) if x2 is None else x2, by2)


def to_iref(pad):
    """Metal1 from a bias feed's lower pad down into the stages' feed bus (FEED, behind the bias
    switch from IREF), which stays well above the plane."""
    x1, y1, x2, y2 = pad
    low = min(y1, FEED_BUS[1] - 0.35)
    box("Metal1", x1, low, x2, y2)
    via_array("Via1", 0.19, 0.22, (x1 + 0.05, low + 0.05, x2 - 0.05, FEED_BUS[1] - 0.05))


def decoupling_to_pad(cap, pad_x1, pad_x2, tag):
    """Bottom plate widened up to a TopMetal1 tab under its stage's emitter pad, short of the
    return column, and tied to the tab by TopVia1."""
    x1, x2 = max(cap["bottom"][0], pad_x1) + 0.5, min(cap["bottom"][2], pad_x2) - 0.5
    box("Metal5", x1, cap["bottom"][3], x2, PAD[0] - 0.2)
    box("TopMetal1", x1, PAD[0] - TAB, x2, PAD[0])
    via_array("TopVia1", 0.42, 0.42, (x1 + 0.42, PAD[0] - TAB + 0.42, x2 - 0.42, PAD[0] - 0.42), tag)


def land_on_plate(cap, x1, x2, y1, tag):
    """TopMetal2 down over a capacitor's top plate, tied to it by TopVia2."""
    box("TopMetal2", x1, y1, x2, cap["top"][3])
    via_array("TopVia2", 0.9, 1.06, (x1 + 0.5, y1 + 0.5, x2 - 0.5, cap["top"][3] - 0.5), tag)


def landing(name, region, bottom, tag=None):
    """A split pin taken from above: a via stack from bottom up to a TopMetal2 pin over region."""
    stack(region, bottom, "TopMetal2", tag)
    return pin(name, "TopMetal2", *region)


def line(param, points, width=LINE, nodes=None):
    """A line or lead that orapa60_top.spice models and integration draws on TopMetal2, from
    a pin centre through its corners; its length is the sum of the straight runs."""
    length = sum(math.hypot(x2 - x1, y2 - y1) for (x1, y1), (x2, y2) in zip(points, points[1:]))
    lines.append({"param": param, "points": [[round(x, 3), round(y, 3)] for x, y in points], "width": round(width, 3),
                  "length": round(length, 3), "nodes": nodes, "pins": [node if node in pins else None for node in nodes]})
    return length


pins = {}
pad_boxes = {}
lines = []

# input: Cin on the RFIN edge, the VCC1 strip, Q1 with Rst and Rb1 under its base bar
cin = cmim(0.0, HEIGHT - CIN[1] - 1.2, *CIN)
box("TopMetal1", 0.0, cin["top"][1], cin["top"][2], cin["top"][3])
pins["RFIN"] = pin("RFIN", "TopMetal1", 0.0, cin["top"][1], 1.0, cin["top"][3])
VCC1_X = cin["bottom"][2] + 0.8
# B1A and B1 in the gap between Cin and Q1, each on a stack up to TopMetal2 that keeps the
# TopMetal1 space from the Cin plate and Q1's strap: B1A on a tab of the Cin bottom plate at
# the top edge, B1 on a Metal1 bar out of the left end of Rst, under the Q1 strap
GAP = (cin["top"][2] + 1.64, VCC1_X + STRIP + 0.3 - 1.64)
box("Metal5", cin["bottom"][2] - 0.5, HEIGHT - 5.34, GAP[1], HEIGHT)
pins["B1A"] = landing("B1A", (GAP[0], HEIGHT - 5.34, GAP[1], HEIGHT), "Metal5", "b1a")

q1 = npn(VCC1_X + STRIP + 0.3 + 0.925, Y, 6)
rst_low, rst_high = rppd(q1["x"] - 1.575, Y - 4.95, 12.4, 0.5)
base_feed(q1, rst_high)
rb1_low, rb1_high = rppd(q1["base"][2] + 1.5, Y - 4.95 - 0.69, 0.5, 1.19)
box("Metal1", rst_high[2] - 0.5, rst_high[1], rb1_high[2], rst_high[3])
to_iref(rb1_low)
box("Metal1", GAP[0], rst_low[1], rst_low[0] + 0.5, rst_low[3])
pins["B1"] = landing("B1", (GAP[0], rst_low[1], GAP[1], rst_low[1] + 2.0), "Metal1", "b1")
collector_stack(q1, "c1")
emitter_stack(q1, "e1")

# C12 right of the input collector, its top plate level with the collector's TopMetal1
c12 = cmim(q1["bar"][1] + 1.1, HEIGHT - C12[1] - 1.2, *C12)
box("TopMetal1", q1["bar"][1] - 1.0, COLLECTOR[0], c12["top"][0] + 1.0, c12["top"][3])
collector_pad(q1["bar"][1] - 4.0, q1["bar"][1], "c1")
pins["C1"] = pin("C1", "TopMetal2", q1["bar"][1] - 4.0, COLLECTOR[0], q1["bar"][1], COLLECTOR[1])
VCC2_X = c12["bottom"][2] + 0.3

# driver pair about X_DRIVER, 2 um apart, one Rs2 half under each base bar: their inner
# ends join at B2 and Rb2a and Rb2b feed their outer ends
SPREAD = 11.75
X_DRIVER = VCC2_X + STRIP + 2.0 + 0.925 + 7.4 + SPREAD
q2a = npn(X_DRIVER - SPREAD - 7.4, Y, 9)
q2b = npn(X_DRIVER + SPREAD - 7.4, Y, 9)
rs2a_low, rs2a_high = rppd(X_DRIVER - 21.7, Y - 4.95, 21.2, 0.5)
rs2b_low, rs2b_high = rppd(X_DRIVER + 0.5, Y - 4.95, 21.2, 0.5)
base_feed(q2a, rs2a_high)
base_feed(q2b, rs2b_high)
rb2a_low, rb2a_high = rppd(X_DRIVER - 21.7 - 1.6, Y - 4.95 - 0.2, 0.5, 0.70)
rb2b_low, rb2b_high = rppd(X_DRIVER + 21.7 + 1.1, Y - 4.95 - 0.2, 0.5, 0.70)
box("Metal1", rb2a_high[0], rs2a_high[1], rs2a_high[0] + 0.5, rs2a_high[3])
box("Metal1", rs2b_high[2] - 0.5, rs2b_high[1], rb2b_high[2], rs2b_high[3])
box("Metal1", rs2a_low[2] - 0.5, rs2a_low[1], rs2b_low[0] + 0.5, rs2a_low[3])
to_iref(rb2a_low)
to_iref(rb2b_low)
# B2 on a stack over the joint of the Rs2 halves, between the driver devices, and C12B on a
# tab below the C12 plate at the same height, so the C12B-B2 line is straight; both keep the
# TopMetal1 space above the pad band, C12B also from the C12 plate and the Cbus tab
LANDING = (PAD[1] + 1.66, PAD[1] + 3.66)
box("Metal2", X_DRIVER - 1.0, rs2a_low[1], X_DRIVER + 1.0, LANDING[1])
via_array("Via1", 0.19, 0.29, (X_DRIVER - 0.95, rs2a_low[1] + 0.05, X_DRIVER + 0.95, rs2a_low[3] - 0.05), "b2")
pins["B2"] = landing("B2", (X_DRIVER - 1.0, LANDING[0], X_DRIVER + 1.0, LANDING[1]), "Metal2", "b2")
for device in (q2a, q2b):
    collector_stack(device, "c2")
    emitter_stack(device, "e2")
# one TopMetal2 bar for the pair, C2 on its axis
box("TopMetal2", q2a["bar"][0], COLLECTOR[0], q2b["bar"][1], COLLECTOR[1])
for device in (q2a, q2b):
    collector_pad(device["centre"] - 2.5, device["centre"] + 2.5, "c2")
pins["C2"] = pin("C2", "TopMetal2", X_DRIVER - 2.0, COLLECTOR[0], X_DRIVER + 2.0, COLLECTOR[1])

# output pair about X_OUTPUT, spaced by one device width, C23 between them
PAIR_PITCH = 43.0
X_OUTPUT = q2b["box"][2] + 2.0 + 3.35 + 7.4 + PAIR_PITCH / 2
q3a = npn(X_OUTPUT - PAIR_PITCH / 2 - 7.4, Y, 9)
q3b = npn(X_OUTPUT + PAIR_PITCH / 2 - 7.4, Y, 9)
base_landings = {}
for device, name, collector in ((q3a, "B3A", "C3A"), (q3b, "B3B", "C3B")):
    low, high = rppd(device["centre"] - 0.25, Y - 4.95 - 0.2, 0.5, 0.70)
    base_feed(device, high)
    to_iref(low)
    # the base bar brought out on Metal1 toward C23, past the strap by the TopMetal1 space, to
    # a stack up to TopMetal2 that stands above C23B's landing
    bx1, by1, bx2, by2 = device["base"]
    if device is q3a:
        x1 = device["bar"][1] + 1.72
        box("Metal1", bx2 - 0.1, by1, x1 + 0.5, by2)
    else:
        x1 = device["bar"][0] - 1.72 - 3.0
        box("Metal1", x1 + 2.5, by1, bx1 + 0.1, by2)
    base_landings[name] = (x1, x1 + 3.0)
    pins[name] = landing(name, (x1, LANDING[1] + 2.0, x1 + 3.0, LANDING[1] + 4.0), "Metal1", name.lower())
    collector_stack(device, "c3")
    emitter_stack(device, "e3")
    x = device["centre"]
    collector_pad(x - 3.0, x + 3.0, "c3")
    pins[collector] = pin(collector, "TopMetal2", x - 2.0, COLLECTOR[0], x + 2.0, COLLECTOR[1])
pins["E3"] = emitter_pad("E3", q3a["bar"][0], q3b["bar"][1])
# the driver's pad reaches from the VCC2 strip to the E3 pad, for a low-resistance stitch
pins["E2"] = emitter_pad("E2", VCC2_X + STRIP + 0.4, q3a["bar"][0] - 1.64)

# C23 on the pair's axis, C23T at the corner nearest the driver
c23 = cmim(X_OUTPUT - C23[0] / 2 - 0.6, HEIGHT - C23[1] - 1.2, *C23)
# C23B on two tabs of the bottom plate, one under each base landing, so both base lines are
# equal and short; each tab keeps the TopMetal1 space from the top plate and the pad band
c23b_pins = []
for x1, x2 in base_landings.values():
    near = c23["bottom"][0] + 1.0 if x1 < X_OUTPUT else c23["bottom"][2] - 1.0
    box("Metal5", min(x1, near), LANDING[0], max(x2, near), c23["bottom"][1] + 0.5)
    c23b_pins.append(landing("C23B", (x1, LANDING[0], x2, LANDING[1]), "Metal5", "c23b"))
pins["C23B"] = c23b_pins[0]
pins["C23T"] = pin("C23T", "TopMetal1", c23["top"][0], c23["top"][3] - 1.0, c23["top"][0] + 1.0, c23["top"][3])
VCC_X = max(q3b["bar"][1], q3b["centre"] + 3.0) + 0.3
VCC_WIDTH = 8.0

# output network on the right edge: Csh right under Cblk, their top plates joined over
# 2 um and OUTM on the Cblk plate, so no wire on OUTM is longer than the plates themselves
cblk = cmim(VCC_X + VCC_WIDTH + 1.2, HEIGHT - 26.97, 25.77)
WIDTH = cblk["bottom"][2]
csh = cmim(cblk["bottom"][0], cblk["bottom"][1] - 1.5 - CSH[1] - 1.2, *CSH)
pins["RFOUT"] = pin("RFOUT", "Metal5", WIDTH - 1.0, cblk["bottom"][1] + 2.0, WIDTH, cblk["bottom"][3] - 2.0)
box("TopMetal1", csh["top"][0], csh["top"][1], csh["top"][2], cblk["top"][1] + 1.0)
pins["OUTM"] = pin("OUTM", "TopMetal1", cblk["top"][0], cblk["top"][3] - 4.0, cblk["top"][0] + 4.0, cblk["top"][3])
# Csh returns through a via stack under a 3 um extension of its bottom plate, straight down to
# the ground plane, in place of a 34 um Metal5 strip to the bottom bus
CSH_RETURN = (csh["bottom"][0], csh["bottom"][1] - 3.0, csh["bottom"][2], csh["bottom"][1])
stack(CSH_RETURN, "Metal1", "Metal5", "csh")
ground.insert(db.Box(*(nm(value) for value in CSH_RETURN)))

# decoupling band: Cd1 under Cin, Cbus, then Cd2 and Cd3 under their stages' pads
# Cd1's bottom plate 0.6 um below Cin's, the Metal5 space between lines wider than 10 um
# that run side by side for more than 10 um
cd1 = cmim(0.0, cin["bottom"][1] - 0.6 - CD1[1] - 1.2, *CD1)
# the VCC1 damping capacitor beside Cd1, its top plate joined to Cd1's
csn1 = cmim(cd1["bottom"][2] + 1.2, CAP_LOW, *CSN1)
box("TopMetal1", cd1["top"][2] - 1.0, cd1["top"][1] + 1.0, csn1["top"][0] + 1.0, cd1["top"][3] - 1.0)
cbus = cmim(csn1["bottom"][2] + 1.2, CAP_LOW, *CBUS)
# Cd3 ends under the VCC strip, Cd2 right beside it
cd3 = cmim(VCC_X + VCC_WIDTH - CD3[0] - 1.2, CAP_LOW, *CD3)
cd2 = cmim(cd3["bottom"][0] - 1.2 - CD2[0] - 1.2, CAP_LOW, *CD2)
assert cd2["bottom"][0] >= cbus["bottom"][2] + 1.2
assert max(cap["top"][3] for cap in (cbus, cd2, cd3)) <= PAD[0] - TAB - 1.64 + 0.001 and cbus["bottom"][3] <= CAP_TOP + 0.001
decoupling_to_pad(cd2, pad_boxes["E2"][0], pad_boxes["E2"][2], "cd2")
decoupling_to_pad(cd3, pad_boxes["E3"][0], pad_boxes["E3"][2], "cd3")

# C12B on a tab below the C12 plate, level with B2, left of the Cbus tab by the TopMetal1 space
C12B_X = cbus["top"][0] + 0.3 - 1.7
box("Metal5", C12B_X - 2.0, LANDING[0], C12B_X, c12["bottom"][1] + 0.5)
pins["C12B"] = landing("C12B", (C12B_X - 2.0, LANDING[0], C12B_X, LANDING[1]), "Metal5", "c12b")

# reference under the Cin plates, Rref under its base, the emitter down to its own pad (EREF)
qref = npn(cin["bottom"][2] - 4.6, Y, 1)
xr = qref["x"]
RREF_LENGTH = 16.35
rref_low, rref_high = rppd(xr + 1.2, Y - 3.82 - RREF_LENGTH - 0.43, 0.5, RREF_LENGTH)
box("Metal1", xr + 0.4, rref_high[1], rref_high[2], qref["base"][3])
# Rref's lower end is REP, the replica's drain, which the bias switch block brings up from under it

# reference collector: IREF, over on Metal3 and out to the IREF pin on the left edge, level with
# the feed bus; the bias switch block takes IREF down from this Metal3 to the switch and to Cref
IREF_METAL3 = FEED_BUS
qx1, qx2 = qref["bar"]
box("Metal1", qx1, qref["y"] + 1.02, qx2, COLLECTOR[0] + 0.53)
box("Metal2", qx1, COLLECTOR[0], qx2, COLLECTOR[0] + 0.53)
via_array("Via1", 0.19, 0.29, (qx1 + 0.05, COLLECTOR[0] + 0.05, qx2 - 0.05, COLLECTOR[0] + 0.48), "qref")
box("Metal3", qx1, COLLECTOR[0], xr + 3.5, COLLECTOR[0] + 1.0)
via_array("Via2", 0.19, 0.29, (qx1 + 0.05, COLLECTOR[0] + 0.05, qx2 - 0.05, COLLECTOR[0] + 0.48), "qref")
box("Metal3", xr + 2.5, IREF_METAL3[0], xr + 3.5, COLLECTOR[0] + 1.0)
box("Metal3", 0.0, IREF_METAL3[0], xr + 3.5, IREF_METAL3[1])
pins["IREF"] = pin("IREF", "Metal3", 0.0, IREF_METAL3[0], 1.0, IREF_METAL3[1])

# Cbus top plate up to a via stack on the bus, clear of the E1 pad
tab_x1 = cbus["top"][0] + 0.3
tab_x2 = tab_x1 + 2.5
box("TopMetal1", tab_x1, cbus["top"][3] - 1.0, tab_x2, FEED_BUS[1] + 0.4)
stack((tab_x1, FEED_BUS[0], tab_x2, FEED_BUS[1]), "Metal2", "Metal5", draw=METALS[2:5])
via_array("TopVia1", 0.42, 0.42, (tab_x1 + 0.42, FEED_BUS[0] + 0.1, tab_x2 - 0.42, FEED_BUS[1] - 0.1))

# the stages' feed bus (FEED) under every base feed, from the bias switch's riser right of Cin
assert bias_switch.FEED_X[0] >= cin["bottom"][2] + 0.5 and bias_switch.FEED_X[1] <= q1["bar"][0] - 1.0
box("Metal2", bias_switch.FEED_X[0], FEED_BUS[0], q3b["centre"] + 1.0, FEED_BUS[1])

# ground bus and substrate ties along the bottom edge; Cd1, Cbus and Csh drop onto it
box("Metal5", 0.0, 0.0, WIDTH, GND_TOP)
for x in [6.0, 45.0, 90.0, 130.0, WIDTH - 12.0, WIDTH - 3.0]:
    ptap(x, 0.5)
    stack((x + 0.08, 0.53, x + 0.92, 1.47), "Metal1", "Metal5", draw=METALS[1:5])
pins["GND"] = pin("GND", "Metal5", 10.0, 0.0, 12.0, 0.5)
box("Metal5", 0.0, 0.0, 1.6, cd1["bottom"][1])


# isolation resistors under their capacitors, on the VCC rail
def isolation(x, width, cap, name):
    low, high = rppd(x, RAIL_TOP, width, 1.0)
    # supply side down onto the rail
    stack((x + 0.02, SUPPLY_LOW, x + width - 0.02, low[3]), "Metal1", "Metal5", name + "_supply")
    via_array("TopVia1", 0.42, 0.42, (x + 0.12, SUPPLY_LOW + 0.1, x + width - 0.12, RAIL_TOP - 0.42), name + "_supply")
    # isolated side up into the capacitor's top plate
    top_y = CAP_LOW - 0.7
    stack((x + 0.02, high[1], x + width - 0.02, top_y), "Metal1", "Metal5", name)
    x1, x2 = max(x + 0.02, cap["top"][0]), min(x + width - 0.02, cap["top"][2])
    box("TopMetal1", x1, RAIL_TOP + 1.64, x2, cap["top"][1] + 1.0)
    via_array("TopVia1", 0.42, 0.42, (x1 + 0.42, RAIL_TOP + 2.06, x2 - 0.42, top_y - 0.1), name)


RISO1_X = 2.2
isolation(RISO1_X, 30.0, cd1, "VCC1")
RISO2_X = cd2["bottom"][0] + 0.5
isolation(RISO2_X, 60.0, cd2, "VCC2")
box("Metal5", cbus["bottom"][0], 0.0, min(cbus["bottom"][2], RISO2_X - 0.4), cbus["bottom"][1])

# bias switch block under Cd1 and Rref's lower end, and Cref (layout/bias_switch.py); its VCC
# comes from the Metal4 of Riso1's supply side
switch_block = bias_switch.draw(sys.modules[__name__], rref_low, IREF_METAL3, FEED_BUS, cbus, cd2,
                                (RISO1_X + 0.02, SUPPLY_LOW, RISO1_X + 30.0 - 0.02, RAIL_TOP - 0.13))

# VCC1 damping resistor on the rail, between the Csn1 plate and the ground bus
RSN1_X = RISO1_X + 30.0 + 1.5
RSN1_WIDTH = 33.5
sn_low, sn_high = rppd(RSN1_X, RAIL_TOP, RSN1_WIDTH, 0.5)
stack((RSN1_X + 0.02, GND_TOP - 0.5, RSN1_X + RSN1_WIDTH - 0.02, sn_low[3]), "Metal1", "Metal5")
stack((RSN1_X + 0.02, sn_high[1], min(RSN1_X + RSN1_WIDTH, csn1["bottom"][2] - 0.5), CAP_LOW + 0.5), "Metal1", "Metal5")
box("TopMetal1", RISO1_X, 0.0, VCC_X + VCC_WIDTH, RAIL_TOP)

# supply pins on TopMetal2 over their decoupling plates. The strip from each up to the top
# edge, where its feed coil attaches, is a lead that integration draws and orapa60_top.spice
# models, so the core draws none of it. VCC1 lands on the Csn1 plate (joined to Cd1's) and
# its lead runs up over C12's left end, VCC2's lead over C12's middle and then right below
# the pads to Cd2, so neither crosses the C12B-B2 line; each keeps the TopMetal2 space from
# the C1 pad, from the other and from C12B
VCC1_LEAD = (q1["bar"][1] + CLEAR, q1["bar"][1] + CLEAR + 2.2)
VCC2_LEAD = (VCC1_LEAD[1] + CLEAR, C12B_X - 2.0 - CLEAR)
land_on_plate(csn1, VCC1_LEAD[0], VCC1_LEAD[1], csn1["top"][3] - 6.0, "VCC1")
pins["VCC1"] = pin("VCC1", "TopMetal2", VCC1_LEAD[0], csn1["top"][3] - 6.0, VCC1_LEAD[1], csn1["top"][3])

VCC2_LANDING = (cd2["top"][0] + 1.0, cd2["top"][0] + 7.0)
VCC2_RUN = (PAD[0] - 3.0 - 0.15, PAD[0] - 0.15)
land_on_plate(cd2, VCC2_LANDING[0], VCC2_LANDING[1], cd2["top"][3] - 3.0, "VCC2")
pins["VCC2"] = pin("VCC2", "TopMetal2", VCC2_LANDING[0], cd2["top"][3] - 3.0, VCC2_LANDING[1], cd2["top"][3])

# VCC keeps its strip from Cd3 down to the rail, which feeds Riso1 and Riso2
box("TopMetal2", VCC_X, 0.0, VCC_X + VCC_WIDTH, cd3["top"][3])
via_array("TopVia2", 0.9, 1.06, (VCC_X + 0.5, 0.5, VCC_X + VCC_WIDTH - 0.5, RAIL_TOP - 0.5), "VCC")
via_array("TopVia2", 0.9, 1.06, (VCC_X + 0.5, cd3["top"][3] - 4.0, cd3["top"][2] - 0.5, cd3["top"][3] - 0.5), "VCC_cd3")
pins["VCC"] = pin("VCC", "TopMetal2", VCC_X, cd3["top"][3] - 4.0, VCC_X + VCC_WIDTH, cd3["top"][3])


# emitter returns. Each strap and each column is a straight bar whose partial self-inductance
# is the mean of the filament mutual inductance over its cross-section (Grover, Inductance
# Calculations, the exact formula for two parallel filaments), with the current uniform
MU0_OVER_2PI = 0.2          # pH per um
COLUMN_HEIGHT = 4.93        # Metal1 top to TopMetal1 bottom, the kit's typical stack (sg13g2_typ.itf)
STITCH_HEIGHT = 3.59        # Metal1 top to Metal5 bottom, the same stack


def filament_mutual(length, spacing):
    """Mutual inductance in pH of two parallel filaments of equal length, side by side."""
    return MU0_OVER_2PI * (length * math.asinh(length / spacing) - math.hypot(length, spacing) + spacing)


def offsets(width, steps):
    """Midpoints and weights of |x1 - x2| for two points drawn evenly across width."""
    step = width / steps
    return [((i + 0.5) * step, 2 * (width - (i + 0.5) * step) / width ** 2 * step) for i in range(steps)]


def bar_inductance(length, width, thickness, steps=240):
    """Partial self-inductance in pH of a straight bar of that cross-section."""
    return sum(wa * wb * filament_mutual(length, math.hypot(a, b))
               for a, wa in offsets(width, steps) for b, wb in offsets(thickness, steps))


def bar_mutual(length, width, pitch, steps=480):
    """Mutual inductance in pH of two thin parallel bars of one width, centres pitch apart."""
    step = 2 * width / steps
    total = 0.0
    for i in range(steps):
        shift = -width + (i + 0.5) * step
        total += (width - abs(shift)) / width ** 2 * step * filament_mutual(length, pitch + shift)
    return total


def column_vias(region):
    """The stitch that integration places in a column: full arrays from Metal1 to TopMetal1."""
    x1, y1, x2, y2 = region
    counts = {}
    for level in range(5):
        name, size, space, below, above = VIAS[level]
        inset = max(below, above)
        counts[name] = count_vias(name, size, space, (x1 + inset, y1 + inset, x2 - inset, y2 - inset))
    return counts


def stage_return(tag, devices, pad_name):
    """Strap and column of one stage: resistance in ohm, inductance in pH and the figures behind them."""
    count = len(devices)
    x1, y1, x2, y2 = devices[0]["emitter"]
    width = x2 - x1
    strap_length = y1 - pins[pad_name][1]
    strap_ohm = sum(VIA_OHM[name] * count / via_count[(tag, name)] for name in ("Via2", "Via3", "Via4", "TopVia1"))
    strap_ohm += resistance("TopMetal1", strap_length, width)
    strap_ph = bar_inductance(strap_length, width, 2.0)
    if count == 2:
        pitch = devices[1]["centre"] - devices[0]["centre"]
        strap_ph = (strap_ph + bar_mutual(strap_length, width, pitch)) / 2
    column = pad_boxes[pad_name]
    stitch = column_vias(column)
    column_ohm = sum(VIA_OHM[name] / number for name, number in stitch.items())
    column_ph = bar_inductance(COLUMN_HEIGHT, column[2] - column[0], column[3] - column[1])
    return {"ohm": strap_ohm / count + column_ohm, "ph": strap_ph + column_ph, "strap_um": strap_length,
            "strap_ph": strap_ph, "column": column, "column_ph": column_ph, "column_ohm": column_ohm,
            "stitch": stitch}


returns = {"E2": stage_return("e2", [q2a, q2b], "E2"), "E3": stage_return("e3", [q3a, q3b], "E3")}

# the input stage's pad grows to the right until its return drops, per emitter, what the
# driver's and output stage's drop on average, so that the returns add nothing to the
# spread of the stage currents
target = (18 * returns["E2"]["ohm"] + 18 * returns["E3"]["ohm"]) / 2 / 6
e1_right = q1["bar"][1]
while True:
    pad_boxes["E1"] = (q1["bar"][0], PAD[0], e1_right, PAD[1])
    pins["E1"] = ((q1["bar"][0] + e1_right) / 2, (PAD[0] + PAD[1]) / 2)
    returns["E1"] = stage_return("e1", [q1], "E1")
    if returns["E1"]["ohm"] <= target or e1_right + 0.5 > cbus["top"][0] + 0.3 - 1.64:
        break
    e1_right += 0.5
pins["E1"] = emitter_pad("E1", q1["bar"][0], e1_right)

# reference emitter: a Metal2 strap down to the EREF pad, whose stitch to the plane is one
# Via1 array. The reference drops about a third of what the stages drop per emitter, because
# the hotter stages run high otherwise (idle testbench over the five corners, with Rref);
# 0.6 um carries 1 mA at 2 mA/um
REF_WIDTH = 0.6
REF_PAD = 2.6
ref_x1 = qref["emitter"][0]
ref_stitch = count_vias("Via1", 0.19, 0.29, (0, 0, REF_PAD - 0.1, REF_PAD - 0.1))
ref_target = 1.0
REF_STRAP_LENGTH = 0.1 * math.floor((ref_target - VIA_OHM["Via1"] / ref_stitch) * REF_WIDTH / SHEET["Metal2"] / 0.1)
ref_bottom = qref["emitter"][1] - REF_STRAP_LENGTH
box("Metal2", ref_x1, ref_bottom, ref_x1 + REF_WIDTH, qref["emitter"][1] + 0.2)
box("Metal2", ref_x1 + REF_WIDTH - REF_PAD, ref_bottom - REF_PAD, ref_x1 + REF_WIDTH, ref_bottom)
pins["EREF"] = pin("EREF", "Metal2", ref_x1 + REF_WIDTH - REF_PAD, ref_bottom - REF_PAD, ref_x1 + REF_WIDTH, ref_bottom)
ref_ohm = resistance("Metal2", REF_STRAP_LENGTH, REF_WIDTH) + VIA_OHM["Via1"] / ref_stitch

# substrate ties under every return column, a few um apart
for name, (x1, y1, x2, y2) in pad_boxes.items():
    ties = max(1, int((x2 - x1 - 1.0) // 8.0) + 1)
    for index in range(ties):
        x = x1 + 0.5 + (x2 - x1 - 2.0) * (index + 0.5) / ties
        ptap(x, (y1 + y2) / 2 - 0.5)

# ground plane: Metal1 from the bottom ties up to the pads' top edge, kept 0.7 um from every
# other Metal1 (the wide-metal space is 0.6 um) and clear of the transistor and resistor cells
# and of the Cblk plate, so RFOUT stays unloaded; Metal2 stitches it below the pads where free
# The kit wants a slit in any Metal1 or Metal2 wider than 30 um, so the plane carries 2 um holes
# on a 20 um grid, away from the return columns
metal1 = db.Region(top.begin_shapes_rec(layout.layer(GDS["Metal1"], 0))) - ground
keepout = metal1.sized(nm(0.7)) + devices.sized(nm(0.3))
keepout.insert(db.Box(nm(cblk["bottom"][0] - 0.7), nm(cblk["bottom"][1] - 0.7), nm(WIDTH), nm(HEIGHT)))
columns = db.Region()
for x1, y1, x2, y2 in pad_boxes.values():
    columns.insert(db.Box(nm(x1 - 1.0), nm(y1 - 1.0), nm(x2 + 1.0), nm(y2)))
holes = db.Region()
for i in range(int(WIDTH // 20.0) + 1):
    for j in range(int(PAD[1] // 20.0) + 1):
        holes.insert(db.Box(nm(9.0 + 20.0 * i), nm(9.0 + 20.0 * j), nm(11.0 + 20.0 * i), nm(11.0 + 20.0 * j)))
holes = holes.not_interacting(columns + ground)
outline = db.Region(db.Box(0, nm(0.3), nm(WIDTH), nm(PAD[1])))
# under the Cin plates the plane reaches up to the reference, so the EREF pad stands on it
outline.insert(db.Box(0, nm(PAD[1]), nm(cin["bottom"][2]), nm(qref["box"][1] - 0.4)))
plane = (outline - keepout - holes).sized(nm(-0.4)).sized(nm(0.4)) & outline
top.shapes(layout.layer(GDS["Metal1"], 0)).insert(plane)

metal2 = db.Region(top.begin_shapes_rec(layout.layer(GDS["Metal2"], 0)))
stitched = plane.sized(nm(-0.1)) & db.Region(db.Box(0, nm(0.3), nm(WIDTH), nm(PAD[0] - 0.5)))
stitched = (stitched - metal2.sized(nm(0.7))).sized(nm(-0.6)).sized(nm(0.6))
top.shapes(layout.layer(GDS["Metal2"], 0)).insert(stitched)
for piece in stitched.decompose_trapezoids_to_region(1).each():
    x1, y1, x2, y2 = (value / 1000 for value in (piece.bbox().left, piece.bbox().bottom, piece.bbox().right, piece.bbox().top))
    if piece.is_box() and x2 - x1 >= 1.0 and y2 - y1 >= 1.0:
        for row in range(int((y2 - y1 - 0.4) // 6.0) + 1):
            y = y1 + 0.2 + 6.0 * row
            via_array("Via1", 0.19, 0.29, (x1 + 0.2, y, x2 - 0.2, min(y + 0.9, y2 - 0.2)), "plane")

# the lines and leads that orapa60_top.spice models, from pin centre to pin centre or up to
# the top edge, where a coil attaches. Outside the core, the C3A and C3B lines run 1 um above
# the edge to C3, midway between them, and the C2-C23T line above them, so each keeps the
# TopMetal2 space from the other and from the C3A pad, and the two cross once, over C23T
def up(name, rise=0.0):
    return (pins[name][0], HEIGHT + rise)


# The two interstage lines are drawn wider than LINE for less inductance. C12B-B2 has room up
# to 7 um before it nears the VCC2 lead. C2-C23T is drawn as three pieces. The leg down onto
# C23T is held to the width that keeps the TopMetal2 space from C3, where Lc3 and Ls attach
# (5 um). The leg up from C2 stands on the driver's own bar and is 20 um wide, about twice the
# height over the plane, where the strip formula of line.spice still holds within about 1 %.
# The run is kept to 10 um, because the line's inductance is part of the interstage match: a
# 20 um run took 0.2 dB more gain and brought the model's OP1dB error at tt to 0.97 dB
C12_WIDTH = 6.0
C2_DROP_WIDTH = math.floor(20 * (X_OUTPUT - pins["C23T"][0] - CLEAR)) / 10
C2_RUN_WIDTH = 10.0
C2_RISE_WIDTH = 20.0
C3_RUN = 1.0
C2_RUN = C3_RUN + (LINE + C2_RUN_WIDTH) / 2 + CLEAR
line("len_c12", [pins["C12B"], pins["B2"]], C12_WIDTH, ["C12B", "B2"])
line("len_c2_rise", [pins["C2"], up("C2", C2_RUN)], C2_RISE_WIDTH, ["C2", "C2R"])
line("len_c2_run", [up("C2", C2_RUN), up("C23T", C2_RUN)], C2_RUN_WIDTH, ["C2R", "C23R"])
line("len_c2_drop", [up("C23T", C2_RUN), pins["C23T"]], C2_DROP_WIDTH, ["C23R", "C23T"])
for base, c23b in zip(("B3A", "B3B"), c23b_pins):
    line("len_c23", [c23b, pins[base]], nodes=["C23B", base])
for collector in ("C3A", "C3B"):
    line("len_c3", [pins[collector], up(collector, C3_RUN), (X_OUTPUT, HEIGHT + C3_RUN)], nodes=[collector, "C3"])
for name in ("C1", "C2", "OUTM"):
    line(f"lead_{name.lower()}", [pins[name], up(name)], nodes=[name, name + "F"])
line("lead_vcc1", [pins["VCC1"], up("VCC1")], VCC1_LEAD[1] - VCC1_LEAD[0], ["VCC1", "VCC1F"])
run = (VCC2_RUN[0] + VCC2_RUN[1]) / 2
x_up = (VCC2_LEAD[0] + VCC2_LEAD[1]) / 2
line("lead_vcc2", [pins["VCC2"], (pins["VCC2"][0], run), (x_up, run), (x_up, HEIGHT)], VCC2_LEAD[1] - VCC2_LEAD[0],
     ["VCC2", "VCC2F"])
line("lead_vcc", [pins["VCC"], up("VCC")], VCC_WIDTH, ["VCC", "VCCF"])
CROSSINGS = [["len_c2_drop", "len_c3"]]   # modelled as cross_c3

# write
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
with open(OUTPUT.replace(".gds", ".lines.json"), "w") as handle:
    json.dump({"top": HEIGHT, "clear": CLEAR, "lines": lines, "crossings": CROSSINGS, "landings": ["B1A", "B1"]},
              handle, indent=1)


for param in dict.fromkeys(entry["param"] for entry in lines):
    lengths = [entry["length"] for entry in lines if entry["param"] == param]
    widths = sorted({entry["width"] for entry in lines if entry["param"] == param})
    print(f"{'split' if param.startswith('len') else 'lead'} {param} = {max(lengths):.1f} um, "
          f"{len(lengths)} line{'s' if len(lengths) > 1 else ''} {'/'.join(f'{w:g}' for w in widths)} um wide")
bbox = top.bbox()
print(f"core {bbox.width() / 1000:.2f} x {bbox.height() / 1000:.2f} um, {bbox.width() * bbox.height() / 1e6:.0f} um2")
for name, figures in returns.items():
    x1, y1, x2, y2 = figures["column"]
    stitch = ", ".join(f"{via} {number}" for via, number in figures["stitch"].items())
    print(f"return {name} = {figures['ohm']:.3f} ohm {figures['ph']:.2f} pH: strap {figures['strap_um']:.1f} um "
          f"{figures['strap_ph']:.2f} pH, column {x2 - x1:.2f} x {y2 - y1:.2f} x {COLUMN_HEIGHT} um "
          f"{figures['column_ph']:.2f} pH {figures['column_ohm']:.3f} ohm, stitch {stitch}")
print(f"return EREF = {ref_ohm:.3f} ohm: strap {REF_WIDTH} x {REF_STRAP_LENGTH:.1f} um on Metal2, "
      f"stitch Via1 {ref_stitch} under a {REF_PAD} um pad")
x1, y1, x2, y2 = CSH_RETURN
print(f"return Csh = {bar_inductance(STITCH_HEIGHT, x2 - x1, y2 - y1):.2f} pH: stack {x2 - x1:.2f} x {y2 - y1:.2f} x "
      f"{STITCH_HEIGHT} um, Via1 to Via4 {via_count[('csh', 'Via1')]} each")
print(f"plane Metal1 {plane.area() / 1e6:.0f} um2, Metal2 {stitched.area() / 1e6:.0f} um2, Via1 {via_count.get(('plane', 'Via1'), 0)}")
for tag in sorted({tag for tag, _ in via_count}):
    print(f"vias {tag}: " + ", ".join(f"{name} {count}" for (each, name), count in sorted(via_count.items()) if each == tag))
x1, y1, x2, y2 = switch_block
print(f"bias switch block {x2 - x1:.1f} x {y2 - y1:.1f} um at {x1:.2f}, {y1:.2f} um, EN pin on the left edge at y = "
      f"{pins['EN'][1]:.2f} um")
