"""Checks that every line and lead of the top-level model has a clear TopMetal2 path between pins that no other net covers."""

import argparse
import json
import os
import re
import sys

import klayout.db as db

from gds_returns import CHAIN, boxes, region, texts

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "spice", "orapa60_top.spice")

NAMES = [name for name, _ in CHAIN]
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2),
              "TopMetal1": (126, 2), "TopMetal2": (134, 2)}
MIM = (36, 0)


def flood(layers, start, seed):
    """Every shape of the conductor chain joined to seed, which lies on layer start."""
    net = {name: db.Region() for name in NAMES}
    net[start] = layers[start].interacting(seed)
    size = -1
    while size != sum(part.count() for part in net.values()):
        size = sum(part.count() for part in net.values())
        for lower, upper in zip(NAMES, NAMES[1:]):
            net[upper] = (layers[upper].interacting(net[lower]) + net[upper]).merged()
            net[lower] = (layers[lower].interacting(net[upper]) + net[lower]).merged()
    return net


def um2(area):
    return area * 1e-6


def where(part):
    frame = part.bbox()
    return f"at {frame.left / 1000:.2f}, {frame.bottom / 1000:.2f} um"


def corridor(points, width):
    path = db.DPath([db.DPoint(x, y) for x, y in points], width)
    return db.Region(path.polygon().to_itype(0.001))


def model_params(path):
    """The numeric .param values of a SPICE file, and the length and width parameters of each line instance."""
    params, used = {}, []
    with open(path) as handle:
        for text in handle:
            if text.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", text):
                    params[name] = float(value)
            match = re.match(r"^X\S+\s.*\bline\s+len=\{(\w+)", text)
            if match:
                width = re.search(r"\sw=\{(\w+)\}", text)
                used.append((match[1], width[1] if width else None))
    return params, used


class Core:
    """The drawn layers of one GDS, its pin shapes and its labels."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(path)
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise ValueError(f"{path} has {len(tops)} top cells, expected one")
        top = tops[0]
        self.layers = {name: region(self.layout, top, layer) for name, layer in CHAIN}
        self.mim = region(self.layout, top, MIM)
        self.labels = []
        self.pin_shapes = {}
        for name, layer in PIN_LAYERS.items():
            self.pin_shapes[name] = boxes(self.layout, top, layer)
            self.labels += [(text, name, point) for text, point in texts(self.layout, top, layer)]

    def pins(self, name):
        """Every pin of that name: its layer, pin shape and the net under it."""
        found = []
        for text, layer, point in self.labels:
            if text != name:
                continue
            under = sorted((polygon for polygon in self.pin_shapes[layer] if polygon.inside(point)),
                           key=lambda polygon: polygon.area())
            shape = db.Region(under[0]) if under else None
            net = flood(self.layers, layer, db.Region(db.Box(point, point).enlarged(1, 1))) if under else None
            found.append({"layer": layer, "shape": shape, "point": point, "net": net})
        return found

    def cover(self, pin):
        """What lies over a pin from another net, as text; empty when nothing does."""
        found = []
        for name in NAMES[NAMES.index(pin["layer"]) + 1:]:
            foreign = (self.layers[name] & pin["shape"]) - pin["net"][name]
            if foreign.area():
                found.append(f"{name} {um2(foreign.area()):.2f} um2")
        if NAMES.index(pin["layer"]) < NAMES.index("TopMetal1"):
            mim = self.mim & pin["shape"]
            if mim.area():
                found.append(f"MIM {um2(mim.area()):.2f} um2")
        return found


def at_pin(core, name, point):
    """The pin of that name whose shape holds the point, or a reason."""
    candidates = core.pins(name)
    if not candidates:
        return None, f"no {name} label on a pin layer"
    spot = db.Point(round(point[0] * 1000), round(point[1] * 1000))
    for pin in candidates:
        if pin["shape"] is not None and pin["shape"].interacting(db.Region(db.Box(spot, spot).enlarged(1, 1))).count():
            return pin, None
    return None, f"{name} has no pin shape at {point[0]:.2f}, {point[1]:.2f} um"


def check(gds, lines_path, model):
    """Print one line per pin and per modelled line and return the exit status."""
    for path, what in ((gds, "GDS"), (lines_path, "line table"), (model, "model")):
        if not os.path.isfile(path):
            print(f"no {what} at {path}")
            return 1
    core = Core(gds)
    with open(lines_path) as handle:
        table = json.load(handle)
    params, used = model_params(model)
    clear = table["clear"]
    status = 0

    # landings: every pin that a line, a lead or a coil takes from above
    names = list(dict.fromkeys([pin for entry in table["lines"] for pin in entry["pins"] if pin] + table["landings"]))
    for name in names:
        found = core.pins(name)
        if not found:
            print(f"pin {name} fails: no {name} label on a pin layer")
            status = 1
        for pin in found:
            if pin["shape"] is None:
                reasons = ["label off its pin shape"]
            else:
                reasons = [f"covered by {part}" for part in core.cover(pin)]
            place = f"{pin['point'].x / 1000:.2f}, {pin['point'].y / 1000:.2f} um"
            if reasons:
                print(f"pin {name} {pin['layer']} {place} fails: {', '.join(reasons)}")
                status = 1
            else:
                print(f"pin {name} {pin['layer']} {place} clear")

    # free ends, which no pin holds, where the pieces of one line meet
    ends = {}
    for entry in table["lines"]:
        for index in (0, -1):
            if entry["pins"][index] is None:
                ends.setdefault(entry["nodes"][index], []).append((entry, entry["points"][index]))

    # paths on TopMetal2, each with the space kept to other nets' shapes
    paths = []
    for entry in table["lines"]:
        reasons, own = [], db.Region()
        for index in (0, -1):
            if entry["pins"][index] is not None:
                continue
            node, point = entry["nodes"][index], entry["points"][index]
            others = [(((x - point[0]) ** 2 + (y - point[1]) ** 2) ** 0.5, other["param"])
                      for other, (x, y) in ends[node] if other is not entry]
            if others and min(others)[0] > 0.001:
                reasons.append(f"its {node} end is {min(others)[0]:.2f} um from {min(others)[1]}")
        for index, name in ((0, entry["pins"][0]), (-1, entry["pins"][1])):
            if name is None:
                continue
            pin, reason = at_pin(core, name, entry["points"][index])
            if reason:
                reasons.append(reason)
            else:
                own += pin["net"]["TopMetal2"]
        band = corridor(entry["points"], entry["width"])
        foreign = (core.layers["TopMetal2"] & band.sized(round(clear * 1000))) - own
        if foreign.area():
            reasons.append(f"TopMetal2 of another net {um2(foreign.area()):.2f} um2 {where(foreign)}")
        length = sum(((x2 - x1) ** 2 + (y2 - y1) ** 2) ** 0.5
                     for (x1, y1), (x2, y2) in zip(entry["points"], entry["points"][1:]))
        if entry["param"] not in params:
            reasons.append(f"{entry['param']} is not a parameter of the model")
        elif abs(params[entry["param"]] - length) > 0.051:
            reasons.append(f"the model takes {params[entry['param']]:g} um")
        for width in dict.fromkeys(width for param, width in used if param == entry["param"]):
            if width is None:
                reasons.append("the model takes no width")
            elif width not in params:
                reasons.append(f"{width} is not a parameter of the model")
            elif abs(params[width] - entry["width"]) > 0.005:
                reasons.append(f"the model takes it {params[width]:g} um wide")
        paths.append((entry, band))
        summary = f"line {entry['param']} {'-'.join(node for node in entry['nodes'])} {length:.1f} um"
        if reasons:
            print(f"{summary} fails: {', '.join(reasons)}")
            status = 1
        else:
            print(f"{summary} clear")

    # lines of different nodes keep the space from each other, except at a modelled crossing,
    # whose overlap is printed for its estimate
    crossings = {frozenset(pair): 0 for pair in table["crossings"]}
    for index, (first, band) in enumerate(paths):
        for second, other in paths[index + 1:]:
            if set(first["nodes"]) & set(second["nodes"]):
                continue
            pair = frozenset((first["param"], second["param"]))
            if pair in crossings:
                crossings[pair] += (band & other).area()
                continue
            overlap = band & other.sized(round(clear * 1000))
            if overlap.area():
                print(f"lines {first['param']} and {second['param']} meet {where(overlap)} with no modelled crossing")
                status = 1
    for pair in table["crossings"]:
        print(f"crossing {pair[0]} and {pair[1]} overlap {um2(crossings[frozenset(pair)]):.2f} um2")

    for param in dict.fromkeys(param for param, _ in used):
        if param not in {entry["param"] for entry in table["lines"]}:
            print(f"model line {param} has no path in the line table")
            status = 1
    return status


# synthetic cases, in um: pin A on a TopMetal2 pad, pin B on Metal1 with nothing over it, a
# straight 2 um line from A to B, and pin C on TopMetal2 with a lead up to the top at 30 um
def write_case(folder, name, change=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lines")
    layer = dict(CHAIN)

    def box(where, x1, y1, x2, y2):
        top.shapes(layout.layer(*(layer[where] if where in layer else where))).insert(db.DBox(x1, y1, x2, y2))

    def pin(text, where, x1, y1, x2, y2):
        box(where, x1, y1, x2, y2)
        box(PIN_LAYERS[where], x1, y1, x2, y2)
        if text in parts["labels"]:
            top.shapes(layout.layer(*PIN_LAYERS[where])).insert(db.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))

    parts = {"labels": ["A", "B", "C"], "b_layer": "Metal1",
             "params": {"len_ab": 20.0, "lead_c": 9.0, "w_len_ab": 2.0, "w_lead_c": 2.0},
             "lines": [{"param": "len_ab", "points": [[1.0, 11.0], [21.0, 11.0]], "width": 2.0,
                        "nodes": ["A", "B"], "pins": ["A", "B"]},
                       {"param": "lead_c", "points": [[11.0, 21.0], [11.0, 30.0]], "width": 2.0,
                        "nodes": ["C", "CF"], "pins": ["C", None]}],
             "crossings": [], "extra": []}
    if change:
        change(parts, box, pin)
    pin("A", "TopMetal2", 0.0, 10.0, 2.0, 12.0)
    pin("B", parts["b_layer"], 20.0, 10.0, 22.0, 12.0)
    pin("C", "TopMetal2", 10.0, 20.0, 12.0, 22.0)
    layout.write(os.path.join(folder, name + ".gds"))

    table = {"top": 30.0, "clear": 2.0, "lines": parts["lines"], "crossings": parts["crossings"], "landings": []}
    with open(os.path.join(folder, name + ".lines.json"), "w") as handle:
        json.dump(table, handle)
    with open(os.path.join(folder, name + ".spice"), "w") as handle:
        handle.write(".param " + " ".join(f"{key}={value:g}" for key, value in parts["params"].items()) + "\n")
        for entry in parts["lines"] + parts["extra"]:
            handle.write(f"XL{entry['param']} {entry['nodes'][0]} {entry['nodes'][1]} GND line len={{{entry['param']}}} "
                         f"w={{w_{entry['param']}}}\n")


def foreign_on_line(parts, box, pin):
    box("TopMetal2", 9.0, 10.5, 11.0, 11.5)


def foreign_beside_line(parts, box, pin):
    box("TopMetal2", 9.0, 13.5, 11.0, 15.5)


def own_on_line(parts, box, pin):
    box("TopMetal2", 2.0, 10.5, 11.0, 11.5)


def foreign_under_line(parts, box, pin):
    box("TopMetal1", 9.0, 9.0, 11.0, 13.0)


def covered_pin(parts, box, pin):
    box("TopMetal1", 19.5, 9.5, 22.5, 12.5)


def pin_under_mim(parts, box, pin):
    parts["b_layer"] = "Metal5"
    box(MIM, 20.5, 10.5, 21.5, 11.5)


def own_stack(parts, box, pin):
    for name in NAMES[1:]:
        size = 0.9 if name == "TopVia2" else 0.42 if name == "TopVia1" else 0.19 if "Via" in name else None
        if size:
            box(name, 21.0 - size / 2, 11.0 - size / 2, 21.0 + size / 2, 11.0 + size / 2)
        else:
            box(name, 20.0, 10.0, 22.0, 12.0)


def crossing(parts, box, pin):
    parts["lines"].append({"param": "len_de", "points": [[5.0, 2.0], [5.0, 18.0]], "width": 2.0,
                           "nodes": ["D", "E"], "pins": [None, None]})
    parts["params"].update(len_de=16.0, w_len_de=2.0)


def modelled_crossing(parts, box, pin):
    crossing(parts, box, pin)
    parts["crossings"] = [["len_ab", "len_de"]]


def wrong_length(parts, box, pin):
    parts["params"]["len_ab"] = 25.0


def wrong_width(parts, box, pin):
    parts["params"]["w_len_ab"] = 10.0


def unmodelled_line(parts, box, pin):
    parts["extra"] = [{"param": "len_zz", "nodes": ["Z", "Y"]}]
    parts["params"].update(len_zz=3.0, w_len_zz=2.0)


def off_pin(parts, box, pin):
    parts["lines"][0]["points"][0] = [5.0, 11.0]
    parts["params"]["len_ab"] = 16.0


def no_b_label(parts, box, pin):
    parts["labels"] = ["A", "C"]


def pieces(parts, box, pin, gap=0.0):
    parts["lines"][0:1] = [{"param": "len_am", "points": [[1.0, 11.0], [11.0, 11.0]], "width": 2.0,
                            "nodes": ["A", "M"], "pins": ["A", None]},
                           {"param": "len_mb", "points": [[11.0 + gap, 11.0], [21.0, 11.0]], "width": 3.0,
                            "nodes": ["M", "B"], "pins": [None, "B"]}]
    del parts["params"]["len_ab"], parts["params"]["w_len_ab"]
    parts["params"].update(len_am=10.0, w_len_am=2.0, len_mb=10.0 - gap, w_len_mb=3.0)


def pieces_apart(parts, box, pin):
    pieces(parts, box, pin, gap=1.0)


def pieces_narrow_model(parts, box, pin):
    pieces(parts, box, pin)
    parts["params"]["w_len_mb"] = 2.0


CASES = {"clean": None, "foreign_on_line": foreign_on_line, "foreign_beside_line": foreign_beside_line,
         "own_on_line": own_on_line, "foreign_under_line": foreign_under_line, "covered_pin": covered_pin,
         "pin_under_mim": pin_under_mim, "own_stack": own_stack, "crossing": crossing,
         "modelled_crossing": modelled_crossing, "wrong_length": wrong_length, "wrong_width": wrong_width,
         "unmodelled_line": unmodelled_line, "off_pin": off_pin, "no_b_label": no_b_label, "pieces": pieces,
         "pieces_apart": pieces_apart, "pieces_narrow_model": pieces_narrow_model}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?")
    parser.add_argument("--lines", help="the line table, by default beside the GDS")
    parser.add_argument("--model", default=MODEL, help="the SPICE file that models the lines")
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
    lines = arguments.lines or re.sub(r"\.gds$", "", arguments.gds) + ".lines.json"
    return check(arguments.gds, lines, arguments.model)


if __name__ == "__main__":
    sys.exit(main())
