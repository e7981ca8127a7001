#!/usr/bin/env python3
# ----------------------------------------------------------------------
# check.py  matched groups and guard rings of built cells
# ----------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import klayout.db as db

GRID    = 0.005
EPSILON = 1e-6

# ---- layers ----------------------------------------------------------

LAYERS = {
    "activ":     (1, 0),
    "gatpoly":   (5, 0),
    "cont":      (6, 0),
    "nsd":       (7, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "res":       (24, 0),
    "salblock":  (28, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "mim":       (36, 0),
    "thickox":   (44, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
    "polyres":   (128, 0),
    "vmim":      (129, 0),
    "topvia2":   (133, 0),
    "topmetal2": (134, 0),
}

CONDUCTORS = ("cont", "metal1", "via1", "metal2", "via2", "metal3", "via3", "metal4", "via4",
              "metal5", "topvia1", "topmetal1", "topvia2", "topmetal2", "mim", "vmim")

# lower conductor, cut, upper conductor
STACK = [
    ("diff",      "cont",    "metal1"),
    ("poly",      "cont",    "metal1"),
    ("metal1",    "via1",    "metal2"),
    ("metal2",    "via2",    "metal3"),
    ("metal3",    "via3",    "metal4"),
    ("metal4",    "via4",    "metal5"),
    ("metal5",    "topvia1", "topmetal1"),
    ("mim",       "vmim",    "topmetal1"),
    ("topmetal1", "topvia2", "topmetal2"),
]

LABELS = {
    "metal1":    (8, 25),
    "metal2":    (10, 25),
    "metal3":    (30, 25),
    "metal4":    (50, 25),
    "metal5":    (67, 25),
    "topmetal1": (126, 25),
    "topmetal2": (134, 25),
}

# layers on a ring's band, and layers off it
RING_COVER = {
    "ptap": ([("Activ", "activ"), ("pSD", "psd"), ("Metal1", "metal1")], [("NWell", "nwell")]),
    "ntap": ([("Activ", "activ"), ("NWell", "nwell"), ("Metal1", "metal1")], [("pSD", "psd")]),
}

RESISTORS = ("rsil", "rppd", "rhigh")
MOS       = ("sg13_lv_pmos", "sg13_lv_nmos")
DEVICES   = RESISTORS + ("cap_cmim",) + MOS
PATTERNS  = ("centroid", "interdigitated")


class CheckError(Exception):
    pass


def family(kind):
    if kind in RESISTORS or kind == "polyres":
        return "resistor"
    if kind == "cap_cmim":
        return "cap"
    return "mos"


# ---- description -----------------------------------------------------

KEYS = {
    "cell":    ("cell", "groups", "rings"),
    "group":   ("name", "device", "pattern", "w", "l", "members", "dummies"),
    "member":  ("name", "units", "nets"),
    "dummies": ("units", "nets"),
    "ring":    ("kind", "net", "box", "width", "pitch"),
}


def fields(record, kind, where):
    if not isinstance(record, dict):
        raise CheckError(f"{where} is not an object")
    for key in KEYS[kind]:
        if key not in record:
            raise CheckError(f"{where} has no key {key}")
    for key in record:
        if key not in KEYS[kind]:
            raise CheckError(f"{where} has an unknown key {key}")
    return record


def text(value, where):
    if not isinstance(value, str) or not value.strip():
        raise CheckError(f"{where} is not a name")
    return value


def number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} is not a number")
    if positive and value <= 0:
        raise CheckError(f"{where} = {value} is not above zero")
    return float(value)


def count(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise CheckError(f"{where} is not a whole number of at least {least}")
    return value


def names(value, where):
    if not isinstance(value, list):
        raise CheckError(f"{where} is not a list of net names")
    return [text(item, f"{where} item {index + 1}") for index, item in enumerate(value)]


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no description file {path}")
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"description {path} is not readable JSON: {error}") from error
    fields(record, "cell", "description")
    text(record["cell"], "cell")
    for key in ("groups", "rings"):
        if not isinstance(record[key], list):
            raise CheckError(f"{key} is not a list")
    if not record["groups"] and not record["rings"]:
        raise CheckError("the description names no group and no ring")
    names = []
    for index, group in enumerate(record["groups"]):
        check_group_record(group, index + 1)
        if group["name"] in names:
            raise CheckError(f"two groups are named {group['name']}")
        names.append(group["name"])
    for index, ring in enumerate(record["rings"]):
        check_ring_record(ring, index + 1)
    return record


def check_group_record(group, index):
    where = f"group {index}"
    fields(group, "group", where)
    where = f"group {text(group['name'], where + ' name')}"
    if group["device"] not in DEVICES:
        raise CheckError(f"{where} has the unknown device kind {group['device']!r}")
    if group["pattern"] not in PATTERNS:
        raise CheckError(f"{where} has the unknown pattern {group['pattern']!r}")
    number(group["w"], f"{where} w")
    number(group["l"], f"{where} l")
    if not isinstance(group["members"], list) or not group["members"]:
        raise CheckError(f"{where} members is not a list of members")
    seen = set()
    for position, member in enumerate(group["members"]):
        label = f"{where} member {position + 1}"
        fields(member, "member", label)
        name = text(member["name"], f"{label} name")
        if name in seen:
            raise CheckError(f"{where} names member {name} twice")
        seen.add(name)
        count(member["units"], f"{where} member {name} units", 1)
        nets = names(member["nets"], f"{where} member {name} nets")
        wanted = 1 if group["device"] in MOS else 2
        if (group["device"] in MOS and not nets) or (group["device"] not in MOS and len(nets) != wanted):
            raise CheckError(f"{where} member {name} has {len(nets)} nets")
    fields(group["dummies"], "dummies", f"{where} dummies")
    units = count(group["dummies"]["units"], f"{where} dummies units", 0)
    nets = names(group["dummies"]["nets"], f"{where} dummies nets")
    if units and not nets:
        raise CheckError(f"{where} dummies have units but no net")


def check_ring_record(ring, index):
    where = f"ring {index}"
    fields(ring, "ring", where)
    if ring["kind"] not in ("ptap", "ntap"):
        raise CheckError(f"{where} has the unknown kind {ring['kind']!r}")
    text(ring["net"], f"{where} net")
    box = ring["box"]
    if not isinstance(box, list) or len(box) != 4:
        raise CheckError(f"{where} box is not four coordinates")
    x1, y1, x2, y2 = (number(value, f"{where} box", positive=False) for value in box)
    if x2 <= x1 or y2 <= y1:
        raise CheckError(f"{where} box {box} is not a box with x2 > x1 and y2 > y1")
    number(ring["width"], f"{where} width")
    number(ring["pitch"], f"{where} pitch")


# ---- layout and nets -------------------------------------------------

class Geometry:
    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise CheckError(f"no layout file {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "read error"
            raise CheckError(f"layout {path} is not readable GDS: {reason}") from error
        cell = self.layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"layout {path} has no cell {cell_name}")
        cell.flatten(True)
        self.cell = cell
        self.dbu = self.layout.dbu

        # merged layers
        self.flat = {}
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.layer(layer, datatype)
            self.flat[name] = db.Region(cell.begin_shapes_rec(index)).merged()
        marker = (self.flat["polyres"] + self.flat["res"]).merged()
        self.flat["marker"] = marker
        self.flat["poly"] = self.flat["gatpoly"] - marker
        self.flat["diff"] = self.flat["activ"] - self.flat["gatpoly"]

        self.trace()
        self.read_labels()

    def trace(self):
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        l2n.threads = 1
        layers = {}
        for name in CONDUCTORS + ("gatpoly", "activ", "polyres", "res"):
            index = self.layout.layer(*LAYERS[name])
            layers[name] = l2n.make_polygon_layer(index, name)
        marker = layers["polyres"] + layers["res"]
        layers["poly"] = layers["gatpoly"] - marker
        layers["diff"] = layers["activ"] - layers["gatpoly"]
        l2n.register(layers["poly"], "poly")
        l2n.register(layers["diff"], "diff")
        for name in CONDUCTORS + ("poly", "diff"):
            l2n.connect(layers[name])
        for lower, cut, upper in STACK:
            l2n.connect(layers[lower], layers[cut])
            l2n.connect(layers[cut], layers[upper])
        l2n.extract_netlist()
        self.l2n = l2n
        self.traced = layers

    # net id at a point in dbu, or None
    def net(self, layer, x, y):
        net = self.l2n.probe_net(self.traced[layer], db.Point(round(x), round(y)))
        return None if net is None else net.cluster_id

    def read_labels(self):
        self.names = {}
        self.nets_named = {}
        self.loose = []
        for layer, (number_, datatype) in LABELS.items():
            index = self.layout.find_layer(number_, datatype)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text():
                    continue
                label = shape.text
                net = self.net(layer, label.x, label.y)
                if net is None:
                    self.loose.append(label.string)
                    continue
                self.names.setdefault(net, set()).add(label.string)
                self.nets_named.setdefault(label.string, set()).add(net)

    def named(self, name):
        nets = self.nets_named.get(name, set())
        if not nets:
            where = " (the label lies on no metal)" if name in self.loose else ""
            raise CheckError(f"no label {name} in the cell{where}")
        if len(nets) > 1:
            raise CheckError(f"label {name} names {len(nets)} separate nets")
        return next(iter(nets))

    def label_of(self, net):
        found = sorted(self.names.get(net, ()))
        return "/".join(found) if found else "an unlabelled net"

    def where(self, centre):
        return f"({centre[0] * self.dbu:.3f}, {centre[1] * self.dbu:.3f})"


# ---- unit devices ----------------------------------------------------

class Unit:
    def __init__(self, kind, box, w, l, terminals, gate=None):
        self.kind = kind
        self.box = box
        self.w = w
        self.l = l
        self.terminals = terminals
        self.gate = gate
        self.centre = centre_of(box)


def centre_of(box):
    return ((box.left + box.right) / 2.0, (box.bottom + box.top) / 2.0)


def polygons(region):
    return list(region.each())


def boxes(region):
    return {polygon.bbox().to_s() for polygon in region.each()}


# Points one dbu outside the middle of each side.
def sides(box):
    xm, ym = centre_of(box)
    return {
        "left":   (box.left - 1, ym),
        "right":  (box.right + 1, ym),
        "bottom": (xm, box.bottom - 1),
        "top":    (xm, box.top + 1),
    }


# The axis of the current and the terminal nets, when a conductor meets
# exactly two opposite sides of a body.
def across(geometry, box, layer):
    probes = {side: geometry.net(layer, *point) for side, point in sides(box).items()}
    horizontal = probes["left"] is not None and probes["right"] is not None
    vertical = probes["bottom"] is not None and probes["top"] is not None
    touched = sum(net is not None for net in probes.values())
    if horizontal == vertical or touched != 2:
        return None
    if horizontal:
        return "x", (probes["left"], probes["right"])
    return "y", (probes["bottom"], probes["top"])


def find_units(geometry):
    flat = geometry.flat
    dbu = geometry.dbu
    units = []
    broken = []

    # poly resistor bodies
    body = ((flat["gatpoly"] + flat["polyres"]) & flat["marker"]).merged()
    rsil = body.overlapping(flat["res"])
    blocked = (body - rsil).inside(flat["salblock"]).inside(flat["psd"])
    rhigh = blocked.inside(flat["nsd"])
    rppd = blocked.outside(flat["nsd"])
    kinds = {}
    for kind, region in (("rsil", rsil), ("rhigh", rhigh), ("rppd", rppd)):
        for key in boxes(region):
            kinds[key] = kind
    for polygon in polygons(body):
        box = polygon.bbox()
        kind = kinds.get(box.to_s(), "polyres")
        centre = centre_of(box)
        if kind == "polyres":
            broken.append((kind, centre, "the resistor body's marker and implants fit no kind"))
            continue
        if not polygon.is_box():
            broken.append((kind, centre, "the resistor body is not a straight rectangle"))
            continue
        found = across(geometry, box, "poly")
        if found is None:
            broken.append((kind, centre, "the resistor body has no poly head at exactly two opposite ends"))
            continue
        axis, terminals = found
        along, width = (box.width(), box.height()) if axis == "x" else (box.height(), box.width())
        units.append(Unit(kind, box, width * dbu, along * dbu, terminals))

    # MIM capacitors
    mim = flat["mim"]
    over_metal5 = boxes(mim.inside(flat["metal5"]))
    for polygon in polygons(mim):
        box = polygon.bbox()
        centre = centre_of(box)
        if not polygon.is_box():
            broken.append(("cap_cmim", centre, "the MIM is not a rectangle"))
            continue
        if box.to_s() not in over_metal5:
            broken.append(("cap_cmim", centre, "the MIM is not wholly over one Metal5 plate"))
            continue
        top = geometry.net("mim", *centre)
        bottom = geometry.net("metal5", *centre)
        units.append(Unit("cap_cmim", box, box.width() * dbu, box.height() * dbu, (top, bottom)))

    # gate fingers
    gates = ((flat["gatpoly"] & flat["activ"]) - flat["marker"]).merged()
    thick = boxes(gates.overlapping(flat["thickox"]))
    inside = boxes(gates.inside(flat["nwell"]))
    outside = boxes(gates.outside(flat["nwell"]))
    for polygon in polygons(gates):
        box = polygon.bbox()
        key = box.to_s()
        voltage = "hv" if key in thick else "lv"
        if key in inside:
            kind = f"sg13_{voltage}_pmos"
        elif key in outside:
            kind = f"sg13_{voltage}_nmos"
        else:
            kind = "mos"
        centre = centre_of(box)
        if kind == "mos":
            broken.append((kind, centre, "the gate lies partly in NWell"))
            continue
        if not polygon.is_box():
            broken.append((kind, centre, "the gate is not a rectangle"))
            continue
        found = across(geometry, box, "diff")
        if found is None:
            broken.append((kind, centre, "the gate has no diffusion on exactly two opposite sides"))
            continue
        axis, channel = found
        length, width = (box.width(), box.height()) if axis == "x" else (box.height(), box.width())
        gate = geometry.net("poly", *centre)
        units.append(Unit(kind, box, width * dbu, length * dbu, channel, gate))
    return units, broken


# ---- matched groups --------------------------------------------------

# Units of the series chain from one net to another. Each step must have
# exactly one unused unit that leads on.
def walk(units, start, end, geometry):
    current = start
    used = []
    while current != end:
        leading = [unit for unit in units if unit not in used and current in unit.terminals]
        if len(leading) != 1:
            return used, f"stops at {geometry.label_of(current)} after {len(used)} units, " \
                         f"with {len(leading)} units leading on"
        unit = leading[0]
        if unit.terminals[0] == unit.terminals[1]:
            return used, f"meets a unit shorted on {geometry.label_of(current)} at {geometry.where(unit.centre)}"
        used.append(unit)
        current = unit.terminals[1] if unit.terminals[0] == current else unit.terminals[0]
    return used, None


def terminals_of(unit):
    if unit.gate is None:
        return set(unit.terminals)
    return set(unit.terminals) | {unit.gate}


def claim(group, units, geometry):
    device = group["device"]
    claims = {id(unit): [] for unit in units}
    problems = []
    for member in group["members"]:
        name = member["name"]
        nets = [geometry.named(net) for net in member["nets"]]
        if device in RESISTORS:
            chain, stop = walk(units, nets[0], nets[1], geometry)
            if stop:
                problems.append(f"member {name}: the chain from {member['nets'][0]} to "
                                f"{member['nets'][1]} {stop}")
            for unit in chain:
                claims[id(unit)].append(name)
        elif device == "cap_cmim":
            for unit in units:
                if unit.terminals == (nets[0], nets[1]):
                    claims[id(unit)].append(name)
        else:
            for unit in units:
                if set(nets) <= terminals_of(unit):
                    claims[id(unit)].append((name, set(nets) <= set(unit.terminals)))

    # a diode-connected member also meets its neighbours' gates
    if device in MOS:
        for key, found in claims.items():
            channel = [name for name, on_channel in found if on_channel]
            everyone = [name for name, on_channel in found]
            claims[key] = channel if len(everyone) > 1 and len(channel) == 1 else everyone
    return claims, problems


def plural(number, word):
    return f"{number} {word}" if number == 1 else f"{number} {word}s"


def centroid(points):
    return (sum(point[0] for point in points) / len(points),
            sum(point[1] for point in points) / len(points))


def distance(a, b):
    return math.hypot(a[0] - b[0], a[1] - b[1])


def check_group(group, units, broken, geometry, others=None):
    device = group["device"]
    others = others or {}
    problems = []
    for kind, centre, reason in broken:
        if kind == device or (family(kind) == family(device) and kind in ("polyres", "mos")):
            problems.append(f"unit at {geometry.where(centre)}: {reason}")
    units = [unit for unit in units if unit.kind == device]

    claims, walk_problems = claim(group, units, geometry)
    problems.extend(walk_problems)
    dummy_nets = set()
    for name in group["dummies"]["nets"]:
        if name not in geometry.nets_named:
            raise CheckError(f"no label {name} in the cell")
        dummy_nets |= geometry.nets_named[name]

    members = {member["name"]: [] for member in group["members"]}
    dummies, stray = [], []
    for unit in units:
        owners = claims[id(unit)]
        if id(unit) in others:
            # a unit of another group of the same device kind
            if owners:
                problems.append(f"unit at {geometry.where(unit.centre)} is claimed by "
                                f"{', '.join(owners)} and by group {others[id(unit)]}")
            continue
        if len(owners) > 1:
            problems.append(f"unit at {geometry.where(unit.centre)} is claimed by {', '.join(owners)}")
        elif owners:
            members[owners[0]].append(unit)
        elif terminals_of(unit) <= dummy_nets:
            dummies.append(unit)
        else:
            stray.append(unit)

    # counts
    figures = [f"{name} {len(found)}" for name, found in members.items()]
    figures.append(f"dummies {len(dummies)}")
    for member in group["members"]:
        found = len(members[member["name"]])
        if found != member["units"]:
            problems.append(f"member {member['name']} has {found} units, described {member['units']}")
    if len(dummies) != group["dummies"]["units"]:
        problems.append(f"the dummies are {plural(len(dummies), 'unit')}, "
                        f"described {group['dummies']['units']}")
    if stray:
        problems.append(f"{plural(len(stray), device + ' unit')} outside every member and the dummies, "
                        f"the first at {geometry.where(stray[0].centre)}")

    # sizes
    wrong = [unit for unit in dummies + [unit for found in members.values() for unit in found]
             if abs(unit.w - group["w"]) > GRID + EPSILON or abs(unit.l - group["l"]) > GRID + EPSILON]
    if wrong:
        unit = wrong[0]
        problems.append(f"{plural(len(wrong), 'unit')} off the described w {group['w']:g} l {group['l']:g} um, "
                        f"the first at {geometry.where(unit.centre)} with w {unit.w:.4f} l {unit.l:.4f} um")

    # centroids
    centres = {name: centroid([unit.centre for unit in found]) for name, found in members.items() if found}
    if len(centres) == len(members):
        if group["pattern"] == "centroid":
            spread = max((distance(a, b) for a in centres.values() for b in centres.values()), default=0.0)
            spread *= geometry.dbu
            figures.append(f"centroid distance {spread:.4f} um")
            if spread > GRID + EPSILON:
                problems.append(f"member centroids lie {spread:.4f} um apart, more than {GRID} um")
        else:
            everything = [unit.centre for found in members.values() for unit in found]
            middle = centroid(everything)
            offset = max(distance(centre, middle) for centre in centres.values()) * geometry.dbu
            pitches = [distance(a, b) for index, a in enumerate(everything) for b in everything[index + 1:]]
            if not pitches:
                problems.append("the unit pitch cannot be measured from one unit")
            else:
                pitch = min(pitches) * geometry.dbu
                figures.append(f"centroid offset {offset:.4f} um, pitch {pitch:.4f} um")
                if offset > pitch + EPSILON:
                    problems.append(f"a member centroid lies {offset:.4f} um from the group's, "
                                    f"more than the pitch {pitch:.4f} um")
    return ", ".join(figures), problems


# ---- guard rings -----------------------------------------------------

# Distance along a rectangle's boundary to the point nearest (x, y),
# anticlockwise from the lower left corner.
def loop_position(x, y, left, bottom, right, top):
    x = min(max(x, left), right)
    y = min(max(y, bottom), top)
    if left < x < right and bottom < y < top:
        nearest = min((x - left, "left"), (right - x, "right"), (y - bottom, "bottom"), (top - y, "top"))[1]
        x = {"left": left, "right": right}.get(nearest, x)
        y = {"bottom": bottom, "top": top}.get(nearest, y)
    width, height = right - left, top - bottom
    if y == bottom:
        return x - left
    if x == right:
        return width + y - bottom
    if y == top:
        return width + height + right - x
    return 2 * width + height + top - y


def check_ring(ring, geometry):
    dbu = geometry.dbu
    flat = geometry.flat
    x1, y1, x2, y2 = (round(value / dbu) for value in ring["box"])
    width = round(ring["width"] / dbu)
    pitch = ring["pitch"]
    opening = db.Box(x1, y1, x2, y2)
    outer = opening.enlarged(width, width)
    band = db.Region(outer) - db.Region(opening)
    problems = []

    # cover
    wanted, unwanted = RING_COVER[ring["kind"]]
    for title, layer in wanted:
        bare = band - flat[layer]
        if not bare.is_empty():
            first = bare.bbox()
            problems.append(f"{bare.area() * dbu * dbu:.4f} um2 of the band lacks {title}, "
                            f"within ({first.left * dbu:.3f}, {first.bottom * dbu:.3f}) to "
                            f"({first.right * dbu:.3f}, {first.top * dbu:.3f})")
    for title, layer in unwanted:
        if not (band & flat[layer]).is_empty():
            problems.append(f"{title} lies over the band of a {ring['kind']} ring")

    # one closed loop of Activ
    loops = polygons(flat["activ"].overlapping(band))
    closed = False
    if len(loops) != 1:
        problems.append(f"the Activ over the band is {len(loops)} polygons, not one closed loop")
    elif loops[0].holes() != 1:
        problems.append(f"the Activ over the band has {loops[0].holes()} holes, not one closed loop")
    else:
        hole = db.Polygon(list(loops[0].each_point_hole(0)))
        if not (db.Region(opening) - db.Region(hole)).is_empty():
            problems.append("the hole of the Activ loop does not hold the opening")
        else:
            closed = True

    # contacts along the centre line
    half = width / 2.0
    left, bottom, right, top = x1 - half, y1 - half, x2 + half, y2 + half
    perimeter = 2 * ((right - left) + (top - bottom))
    positions = []
    for polygon in polygons(flat["cont"]):
        box = polygon.bbox()
        x = (box.left + box.right) / 2.0
        y = (box.bottom + box.top) / 2.0
        in_outer = outer.left <= x <= outer.right and outer.bottom <= y <= outer.top
        in_opening = x1 < x < x2 and y1 < y < y2
        if in_outer and not in_opening:
            positions.append(loop_position(x, y, left, bottom, right, top))
    positions.sort()

    # The generator places contacts at the pitch from one corner and gives
    # the rest of each side to its last stretch, which can reach twice the
    # pitch less one grid step. One missing contact makes two pitches.
    allowed = 2 * pitch - GRID
    if not positions:
        problems.append("no contact lies in the band")
        longest = perimeter * dbu
    else:
        gaps = [b - a for a, b in zip(positions, positions[1:])]
        gaps.append(perimeter - positions[-1] + positions[0])
        longest = max(gaps) * dbu
        if longest > allowed + EPSILON:
            problems.append(f"a stretch of {longest:.3f} um of the centre line holds no contact, "
                            f"more than {allowed:.3f} um")

    # Metal1 on the named net
    middle_x, middle_y = (x1 + x2) / 2.0, (y1 + y2) / 2.0
    probes = [(middle_x, y1 - half), (middle_x, y2 + half), (x1 - half, middle_y), (x2 + half, middle_y)]
    nets = {geometry.net("metal1", x, y) for x, y in probes}
    try:
        named = geometry.named(ring["net"])
    except CheckError as error:
        problems.append(str(error))
    else:
        if nets != {named}:
            found = " and ".join(sorted("no Metal1" if net is None else geometry.label_of(net)
                                        for net in nets))
            problems.append(f"the middles of the ring's sides hold {found}, "
                            f"not the Metal1 of {ring['net']} all round")

    summary = (f"{ring['kind']} on {ring['net']}, {'closed loop' if closed else 'open'}, "
               f"{len(positions)} contacts, longest stretch {longest:.3f} um of {allowed:.3f} um allowed")
    return summary, problems


# ---- main ------------------------------------------------------------

def check_cell(gds, description):
    try:
        record = read_description(description)
    except CheckError as error:
        return [f"FAIL {Path(description).stem} description: {error}"]
    except Exception as error:
        return [f"FAIL {Path(description).stem} description: {type(error).__name__}: {error}"]
    cell = record["cell"]
    try:
        geometry = Geometry(gds, cell)
        units, broken = find_units(geometry)
    except CheckError as error:
        return [f"FAIL {cell} layout: {error}"]
    except Exception as error:
        return [f"FAIL {cell} layout: {type(error).__name__}: {error}"]

    # Each unit claimed by one group is left out of every other group of
    # its device kind, so that two groups of one kind can differ in size.
    claimed = []
    for group in record["groups"]:
        try:
            found, _ = claim(group, [unit for unit in units if unit.kind == group["device"]], geometry)
        except CheckError:
            found = {}
        claimed.append({key for key, owners in found.items() if owners})
    lines = []
    items = []
    for index, group in enumerate(record["groups"]):
        others = {}
        for position, other in enumerate(record["groups"]):
            if position != index and other["device"] == group["device"]:
                for key in claimed[position]:
                    others.setdefault(key, other["name"])
        items.append((group["name"], check_group, (group, units, broken, geometry, others)))
    items += [(f"ring{index + 1}", check_ring, (ring, geometry)) for index, ring in enumerate(record["rings"])]
    for name, function, arguments in items:
        try:
            summary, problems = function(*arguments)
        except CheckError as error:
            lines.append(f"FAIL {cell} {name}: {error}")
            continue
        except Exception as error:
            lines.append(f"FAIL {cell} {name}: {type(error).__name__}: {error}")
            continue
        if problems:
            lines.append(f"FAIL {cell} {name}: {'; '.join(problems)} ({summary})")
        else:
            lines.append(f"PASS {cell} {name}: {summary}")
    return lines


def main(arguments):
    if not arguments or len(arguments) % 2:
        print("FAIL geometry: usage: check.py CELL.gds CELL.json [CELL.gds CELL.json ...]")
        return 1
    failed = False
    for start in range(0, len(arguments), 2):
        for line in check_cell(arguments[start], arguments[start + 1]):
            print(line, flush=True)
            failed = failed or not line.startswith("PASS ")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
