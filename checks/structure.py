#!/usr/bin/env python3
# Structure check: matched groups share a gate-area centroid, rows of matched fingers end in
# dummies, and the rings a cell needs are closed, contacted and tied.
#
#   $PYTHON_EXE checks/structure.py --gds build/gds --schematic build/netlist/regression CELL...

import argparse
import os
import re
import sys
from fractions import Fraction

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "salblock": (28, 0), "via2": (29, 0),
    "m3": (30, 0), "nwell": (31, 0), "nbulay": (32, 0), "tgo": (44, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "polyres": (128, 0),
}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25), "m5": (67, 25)}
STACK = ["cont", "m1", "via1", "m2", "via2", "m3", "via3", "m4", "via4", "m5"]

MOS = {"sg13_hv_nmos": "hv_nmos", "sg13_hv_pmos": "hv_pmos",
       "sg13_lv_nmos": "lv_nmos", "sg13_lv_pmos": "lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
PROBE = 2  # dbu beyond a gate or body edge
BREAK = 2000  # dbu between two blocks that never share a row


class CheckError(Exception):
    pass


# schematic

def read_schematic(path, cell):
    """Flat device list of CELL from a SPICE netlist: (name, model, nets) tuples, and its ports."""
    if not os.path.isfile(path):
        raise CheckError(f"no schematic {path}")
    with open(path, errors="replace") as f:
        raw = f.read().splitlines()

    lines = []
    for number, text in enumerate(raw, 1):
        text = text.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            continue
        lines.append((number, text.split(";")[0].strip()))

    subckts = {}
    current = None
    for number, text in lines:
        words = text.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise CheckError(f"{path}:{number}: cannot parse '{text}'")
            ports = [w for w in words[2:] if "=" not in w]
            current = {"ports": ports, "body": []}
            subckts[words[1]] = current
        elif head == ".ends":
            if current is None:
                raise CheckError(f"{path}:{number}: .ends with no .subckt")
            current = None
        elif head == ".end":
            pass
        elif head.startswith("x") and current is not None:
            current["body"].append((number, words))
        else:
            raise CheckError(f"{path}:{number}: cannot parse '{text}'")
    if current is not None:
        raise CheckError(f"{path}: .subckt with no .ends")
    if cell not in subckts:
        raise CheckError(f"{path}: no subcircuit {cell}")

    devices = []

    def flatten(name, mapping, prefix, depth):
        if depth > 20:
            raise CheckError(f"{path}: subcircuits nest too deep at {name}")
        for number, words in subckts[name]["body"]:
            plain = [w for w in words[1:] if "=" not in w]
            if not plain:
                raise CheckError(f"{path}:{number}: instance with no model")
            model, nets = plain[-1], plain[:-1]
            local = [mapping.get(n, prefix + n) for n in nets]
            if model in MOS:
                if len(nets) != 4:
                    raise CheckError(f"{path}:{number}: {model} needs 4 nets, has {len(nets)}")
                devices.append((prefix + words[0], model, local))
            elif model in RESISTORS:
                if len(nets) != 3:
                    raise CheckError(f"{path}:{number}: {model} needs 3 nets, has {len(nets)}")
                devices.append((prefix + words[0], model, local))
            elif model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(nets):
                    raise CheckError(f"{path}:{number}: {model} has {len(ports)} ports, given {len(nets)}")
                flatten(model, dict(zip(ports, local)), prefix + words[0] + "/", depth + 1)
            else:
                raise CheckError(f"{path}:{number}: unknown device or subcircuit '{model}'")

    ports = subckts[cell]["ports"]
    flatten(cell, {p: p for p in ports}, "", 0)
    if not devices:
        raise CheckError(f"{path}: {cell} holds no device")
    return devices, set(ports)


# layout

def load_layout(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path} has no cell {cell}")
    return layout, top


class Extraction:
    """Nets of a flat layout, named by their labels, and the regions the checks use."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        raw = {}
        for name, (layer, datatype) in LAYERS.items():
            raw[name] = l2n.make_polygon_layer(layout.layer(layer, datatype), name)
        self.raw = raw

        self.gate = (raw["activ"] & raw["poly"]).merged()
        # Magic draws an rppd body on PolyRes alone, the kit's PCells on GatPoly under it
        self.body = raw["polyres"].merged()
        self.sd = raw["activ"] - raw["poly"]
        self.poly = raw["poly"] - raw["polyres"]
        l2n.register(self.sd, "sd")
        l2n.register(self.poly, "poly_wire")

        l2n.connect(self.sd)
        l2n.connect(self.poly)
        for name in STACK:
            l2n.connect(raw[name])
        l2n.connect(self.sd, raw["cont"])
        l2n.connect(self.poly, raw["cont"])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(raw[lower], raw[upper])
        for metal, (layer, datatype) in LABELS.items():
            text = l2n.make_text_layer(layout.layer(layer, datatype), metal + "_label")
            l2n.connect(raw[metal], text)
            # Magic may also write labels on the drawing layer
            drawn = l2n.make_text_layer(layout.layer(*LAYERS[metal]), metal + "_text")
            l2n.connect(raw[metal], drawn)
        l2n.extract_netlist()

    def net(self, region, x, y):
        """(id, name) of the net at a point in dbu, or None where nothing conducts."""
        net = self.l2n.probe_net(region, db.DPoint(x * self.dbu, y * self.dbu))
        if net is None:
            return None
        return (net.cluster_id, net.name or None)

    def covered(self, polygon, name):
        return db.Region(polygon).not_inside(self.raw[name]).is_empty()

    def touches(self, polygon, name):
        return not db.Region(polygon).interacting(self.raw[name]).is_empty()


def polygon_centroid(polygon):
    """Area and centroid of a polygon's hull, exact, in dbu."""
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    twice_area = 0
    cx = cy = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if twice_area == 0:
        box = polygon.bbox()
        return 0, (Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))
    return abs(Fraction(twice_area, 2)), (Fraction(cx, 3 * twice_area), Fraction(cy, 3 * twice_area))


def probe_ends(extraction, region, box):
    """Nets on the two sides of a gate or body: across x first, then across y."""
    xc = (box.left + box.right) / 2
    yc = (box.bottom + box.top) / 2
    left = extraction.net(region, box.left - PROBE, yc)
    right = extraction.net(region, box.right + PROBE, yc)
    if left and right:
        return "v", (left, right)
    below = extraction.net(region, xc, box.bottom - PROBE)
    above = extraction.net(region, xc, box.top + PROBE)
    if below and above:
        return "h", (below, above)
    return None, None


def measure(extraction, polygon, region, what):
    """Box, place, nets at both ends, area and centroid of a gate or a resistor body."""
    box = polygon.bbox()
    orientation, ends = probe_ends(extraction, region, box)
    where = (box.center().x * extraction.dbu, box.center().y * extraction.dbu)
    if orientation is None:
        raise CheckError("%s at (%.3f, %.3f) um has nothing on two opposite sides" % (what, *where))
    area, centre = polygon_centroid(polygon)
    return {"box": box, "where": where, "orientation": orientation, "ends": ends, "area": area,
            "centre": centre, "length": box.width() if orientation == "v" else box.height()}


def find_elements(extraction):
    """Every MOS finger and resistor body, with its nets and shape."""
    elements = []
    for polygon in extraction.gate.each():
        element = measure(extraction, polygon, extraction.sd, "gate")
        in_well = extraction.covered(polygon, "nwell")
        centre = element["box"].center()
        element.update({
            "family": "mos",
            "kind": ("hv_" if extraction.covered(polygon, "tgo") else "lv_") + ("pmos" if in_well else "nmos"),
            "gate": extraction.net(extraction.poly, centre.x, centre.y),
            "isolated": not in_well and extraction.touches(polygon, "nbulay"),
        })
        elements.append(element)
    for polygon in extraction.body.each():
        element = measure(extraction, polygon, extraction.poly, "resistor body")
        if not extraction.touches(polygon, "salblock"):
            kind = "rsil"
        elif extraction.touches(polygon, "nsd"):
            kind = "rhigh"
        else:
            kind = "rppd"
        # a body's row runs across its current, so it takes the turned orientation
        element.update({"family": "res", "kind": kind, "isolated": False,
                        "orientation": "h" if element["orientation"] == "v" else "v"})
        elements.append(element)
    return elements


# groups

def schematic_groups(devices, ports):
    """Groups of the schematic: parallel MOS devices merge, series resistors chain through
    nets that are no port. Each group: kind, role (device or dummy), nets, names."""
    groups = {}
    resistors = []
    for name, model, nets in devices:
        if model in MOS:
            drain, gate, source, body = nets
            role = "dummy" if gate == source else "device"
            key = (MOS[model], gate, frozenset([drain, source]) if drain != source else frozenset([drain]))
            group = groups.setdefault(key, {"kind": MOS[model], "family": "mos", "role": role,
                                            "names": [], "gate": gate, "ends": {drain, source},
                                            "sources": set(), "bodies": set()})
            group["names"].append(name)
            group["sources"].add(source)
            group["bodies"].add(body)
            if group["role"] != role:
                raise CheckError(f"devices {group['names'][0]} and {name} share nets but not their roles")
        else:
            resistors.append((name, model, nets[0], nets[1], nets[2]))

    for chain in chains(resistors, lambda net: net not in ports):
        names = [r[0] for r in chain["units"]]
        kinds = {r[1] for r in chain["units"]}
        if len(kinds) != 1:
            raise CheckError(f"resistors {', '.join(names)} are in series but of kinds {', '.join(sorted(kinds))}")
        key = (kinds.pop(), frozenset(chain["ends"]))
        groups[key] = {"kind": key[0], "family": "res", "role": chain["role"],
                       "names": names, "ends": set(chain["ends"]), "sources": set(),
                       "bodies": {r[4] for r in chain["units"]}}
    return groups


def find(parent, item):
    """Root of item in a union-find forest held as parent[item], a list or a dict."""
    while parent[item] != item:
        item = parent[item]
    return item


def chains(units, internal):
    """Series chains of two-terminal units (name, kind, a, b), joined at internal nets
    that exactly two unit ends touch."""
    touches = {}
    for unit in units:
        for net in unit[2:4]:
            touches[net] = touches.get(net, 0) + 1
    parent = list(range(len(units)))

    by_net = {}
    for index, unit in enumerate(units):
        if unit[2] == unit[3]:
            continue
        for net in unit[2:4]:
            if internal(net) and touches[net] == 2:
                if net in by_net:
                    parent[find(parent, index)] = find(parent, by_net[net])
                else:
                    by_net[net] = index

    found = {}
    for index, unit in enumerate(units):
        found.setdefault(find(parent, index), []).append(unit)
    result = []
    for members in found.values():
        if len(members) == 1 and members[0][2] == members[0][3]:
            result.append({"units": members, "ends": {members[0][2]}, "role": "dummy"})
            continue
        count = {}
        for unit in members:
            for net in unit[2:4]:
                count[net] = count.get(net, 0) + 1
        ends = {net for net, n in count.items() if not (internal(net) and touches[net] == 2)}
        result.append({"units": members, "ends": ends, "role": "device"})
    return result


def name_matches(layout_net, schematic_net, ports):
    """A labelled layout net matches the schematic net of its name, where a net inside an
    instance (x1/n) is labelled as the flat extracted netlist names it (x1_n)."""
    _, name = layout_net
    if name is None:
        return schematic_net not in ports
    return name == schematic_net.replace("/", "_")


def shorted_dummy(groups, kind, family, net):
    """The group of a finger or resistor with every terminal on one net. LVS drops such
    dummies, so the schematic need not list them."""
    name = net[1] or "(unlabelled)"
    key = ("shorted", kind, name)
    groups.setdefault(key, {"kind": kind, "family": family, "role": "dummy", "names": [f"dummy on {name}"],
                            "gate": name, "ends": {name}, "sources": {name}, "bodies": set()})
    return key


def assign(elements, groups, ports):
    """Give every layout element the schematic group it belongs to; unmatched ones are failures."""
    failures = []
    for element in elements:
        if element["family"] != "mos":
            continue
        a, b = element["ends"]
        candidates = []
        for key, group in groups.items():
            if group["family"] != "mos" or group["kind"] != element["kind"] or key[0] == "shorted":
                continue
            if not name_matches(element["gate"], group["gate"], ports):
                continue
            ends = sorted(group["ends"])
            if len(ends) == 1:
                ends = ends * 2
            if (name_matches(a, ends[0], ports) and name_matches(b, ends[1], ports)) or \
               (name_matches(a, ends[1], ports) and name_matches(b, ends[0], ports)):
                candidates.append(key)
        shorted = element["gate"] is not None and element["gate"][0] == a[0] == b[0]
        if len(candidates) != 1 and shorted:
            element["group"] = shorted_dummy(groups, element["kind"], "mos", a)
        elif len(candidates) != 1:
            names = lambda net: net[1] or "(unlabelled)"
            what = "matches no schematic device" if not candidates else "matches more than one schematic device"
            failures.append("%s finger at (%.3f, %.3f) um with gate %s between %s and %s %s"
                            % (element["kind"], *element["where"], names(element["gate"]),
                               names(a), names(b), what))
            element["group"] = None
        else:
            element["group"] = candidates[0]

    resistors = [e for e in elements if e["family"] == "res"]
    units = [(index, e["kind"], e["ends"][0], e["ends"][1]) for index, e in enumerate(resistors)]
    for chain in chains(units, lambda net: net[1] is None):
        members = [resistors[u[0]] for u in chain["units"]]
        kind = members[0]["kind"]
        if chain["role"] == "dummy":
            key = None
            for k, group in groups.items():
                if group["family"] == "res" and group["kind"] == kind and group["role"] == "dummy":
                    net = next(iter(chain["ends"]))
                    if name_matches(net, next(iter(group["ends"])), ports):
                        key = k
                        break
        else:
            names = {net[1] for net in chain["ends"]}
            key = None
            for k, group in groups.items():
                if group["family"] == "res" and group["kind"] == kind and k[0] != "shorted" \
                        and None not in names and {n.replace("/", "_") for n in group["ends"]} == names:
                    key = k
        if key is None and chain["role"] == "dummy":
            key = shorted_dummy(groups, kind, "res", next(iter(chain["ends"])))
        for member in members:
            member["group"] = key
        if key is None:
            first = members[0]
            failures.append("%s body at (%.3f, %.3f) um between %s matches no schematic resistor"
                            % (kind, *first["where"], " and ".join(sorted(n[1] or "(unlabelled)" for n in chain["ends"]))))
    return failures


def overlaps(box, other):
    return box.left < other.right and other.left < box.right and \
        box.bottom < other.top and other.bottom < box.top


def matched_sets(elements, groups):
    """Groups of one kind and channel length form a matched set when their drawn fingers
    interleave, or when they share a source that is not their body (a pair's tail) or a
    source and a gate (a mirror)."""
    drawn = {}
    for element in elements:
        key = element.get("group")
        if key is not None and groups[key]["role"] == "device":
            drawn.setdefault(key, []).append(element)
    keys = sorted(drawn, key=lambda k: min(e["where"] for e in drawn[k]))
    extent = {}
    for key in keys:
        box = db.Box()
        for element in drawn[key]:
            box += element["box"]
        extent[key] = box
    parent = {key: key for key in keys}

    for i, first in enumerate(keys):
        for second in keys[i + 1:]:
            a, b = drawn[first], drawn[second]
            if a[0]["kind"] != b[0]["kind"]:
                continue
            if {e["length"] for e in a} != {e["length"] for e in b}:
                continue
            if overlaps(extent[first], extent[second]) or wired(groups[first], groups[second]):
                parent[find(parent, second)] = find(parent, first)
    sets = {}
    for key in keys:
        sets.setdefault(find(parent, key), []).append(key)
    return [members for members in sets.values() if len(members) > 1], drawn


def wired(first, second):
    bodies = first["bodies"] | second["bodies"]
    for source in first["sources"] & second["sources"]:
        if source not in bodies or first["gate"] == second["gate"]:
            return True
    return False


def label(group):
    return group["names"][0] if len(group["names"]) == 1 else f"{group['names'][0]}..{group['names'][-1]}"


def centroid(elements):
    total = sum(e["area"] for e in elements)
    x = sum(e["area"] * e["centre"][0] for e in elements) / total
    y = sum(e["area"] * e["centre"][1] for e in elements) / total
    return x, y


def check_centroids(sets, drawn, groups, grid, dbu):
    """Worst centroid distance of each matched set; a set fails at half a grid or more."""
    failures = []
    worst = Fraction(0)
    for members in sets:
        centres = {key: centroid(drawn[key]) for key in members}
        for i, first in enumerate(members):
            for second in members[i + 1:]:
                dx = abs(centres[first][0] - centres[second][0])
                dy = abs(centres[first][1] - centres[second][1])
                distance = max(dx, dy)
                worst = max(worst, distance)
                if 2 * distance >= grid:
                    failures.append("centroids of %s and %s differ by (%.4f, %.4f) um, not on one grid point"
                                    % (label(groups[first]), label(groups[second]),
                                       float(dx) * dbu, float(dy) * dbu))
    return failures, worst


def rows(elements):
    """Rows of elements of one family and orientation: their extents across the row overlap,
    and along it no more than BREAK lies between neighbours, so two blocks side by side keep
    rows of their own."""
    found = []
    for family in ("mos", "res"):
        for orientation in ("v", "h"):
            chosen = [e for e in elements if e["family"] == family and e["orientation"] == orientation]
            if orientation == "v":
                across, along = (lambda b: (b.bottom, b.top)), (lambda b: (b.left, b.right))
            else:
                across, along = (lambda b: (b.left, b.right)), (lambda b: (b.bottom, b.top))
            chosen.sort(key=lambda e: along(e["box"]))
            parent = list(range(len(chosen)))
        
            for i, first in enumerate(chosen):
                low, high = across(first["box"])
                end = along(first["box"])[1]
                for k in range(i + 1, len(chosen)):
                    start = along(chosen[k]["box"])[0]
                    if start - end > BREAK:
                        break
                    other_low, other_high = across(chosen[k]["box"])
                    if other_low < high and low < other_high:
                        parent[find(parent, k)] = find(parent, i)
            groups = {}
            for i, element in enumerate(chosen):
                groups.setdefault(find(parent, i), []).append(element)
            for members in groups.values():
                members.sort(key=lambda e: sum(along(e["box"])))
                found.append((orientation, members))
    return found


def check_dummies(elements, sets, groups, grid):
    """Every row of matched fingers ends in a dummy at both ends, no farther out than its pitch."""
    matched = {key for members in sets for key in members}
    failures = []
    count = 0
    for orientation, row in rows(elements):
        place = [((e["box"].left + e["box"].right) if orientation == "v" else (e["box"].bottom + e["box"].top)) / 2
                 for e in row]
        inside = [i for i, e in enumerate(row) if e.get("group") in matched]
        if not inside:
            continue
        count += 1
        first, last = inside[0], inside[-1]
        pitch = max((place[i + 1] - place[i] for i in range(first, last)), default=None)
        where = row[first]["where"][1] if orientation == "v" else row[first]["where"][0]
        axis = "y" if orientation == "v" else "x"
        for side, index, neighbour in (("left" if orientation == "v" else "below", first, first - 1),
                                       ("right" if orientation == "v" else "above", last, last + 1)):
            ok = 0 <= neighbour < len(row)
            if ok:
                group = row[neighbour].get("group")
                ok = group is not None and groups[group]["role"] == "dummy"
            if ok and pitch is not None:
                ok = abs(place[neighbour] - place[index]) <= pitch + grid
            if not ok:
                failures.append("no end dummy %s of the matched fingers in the row at %s = %.3f um"
                                % (side, axis, where))
    return failures, count


def check_rings(extraction, elements, groups):
    """p+ ring on the NMOS body around NMOS fingers; n+ ring in the PMOS fingers' own n-well, on
    their body, around them; n+ ring in an n-well over the nBuLay of an isolated p-well."""
    raw = extraction.raw
    ptap = ((raw["activ"] & raw["psd"]) - raw["nwell"]).merged()
    ntap = ((raw["activ"] & raw["nwell"]) - raw["psd"]).merged()
    wells = raw["nwell"].merged()
    buried = raw["nbulay"].merged()
    mos = [e for e in elements if e["family"] == "mos"]
    needs = [
        ("p+ ring", "NMOS", ptap, [e for e in mos if e["kind"].endswith("nmos")], None, True),
        ("n-well ring", "PMOS", ntap, [e for e in mos if e["kind"].endswith("pmos")], wells, True),
        ("n-well ring", "isolated p-well", ntap, [e for e in mos if e["isolated"]], buried, False),
    ]
    failures = []
    rings = set()
    for ring_name, what, taps, inner, home, on_body in needs:
        if not inner:
            continue
        loops = []
        for polygon in taps.each():
            for hole in range(polygon.holes()):
                loops.append((polygon, db.Polygon(list(polygon.each_point_hole(hole)))))
        outside = []
        used = {}
        for element in sorted(inner, key=lambda e: e["where"]):
            centre = element["box"].center()
            around = [(ring, hole) for ring, hole in loops if hole.inside(centre)]
            if home is not None:
                region = home.interacting(db.Region(element["box"]))
                if ring_name == "n-well ring" and home is buried:
                    region = wells.interacting(region)
                around = [(ring, hole) for ring, hole in around
                          if not region.interacting(db.Region(ring)).is_empty()]
            if not around:
                outside.append(element)
            for pair in around:
                used.setdefault(str(pair[0]), (pair, []))[1].append(element)
        if outside:
            where = "" if home is None else " in their n-well" if home is wells else " over their nBuLay"
            failures.append("no closed %s around the %s fingers (%d of them, first at (%.3f, %.3f) um)%s"
                            % (ring_name, what, len(outside), *outside[0]["where"], where))
        for (ring, hole), enclosed in used.values():
            bodies = set()
            if on_body:
                for element in enclosed:
                    key = element.get("group")
                    if key is not None and not element["isolated"]:
                        bodies |= groups[key]["bodies"]
            key = (ring_name, str(ring))
            if key in rings:
                continue
            rings.add(key)
            failures += ring_contacts(extraction, ring, hole, ring_name, bodies)
    return failures, len(rings)


def ring_contacts(extraction, ring, hole, ring_name, bodies):
    """Contacts on all four sides, clear of the corners, and a tie to the body net."""
    outer, inner = ring.bbox(), hole.bbox()
    contacts = extraction.raw["cont"] & db.Region(ring)
    failures = []
    bands = {
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
    }
    where = (inner.center().x * extraction.dbu, inner.center().y * extraction.dbu)
    for side, band in bands.items():
        if contacts.interacting(db.Region(band)).is_empty():
            failures.append("the %s around (%.3f, %.3f) um has no contact on its %s side"
                            % (ring_name, *where, side))
    if not contacts.is_empty():
        centre = next(iter(contacts.each())).bbox().center()
        net = extraction.net(extraction.sd, centre.x, centre.y)
        if net is None or net[1] is None:
            failures.append("the %s around (%.3f, %.3f) um is tied to no labelled net" % (ring_name, *where))
        elif bodies and net[1] not in bodies:
            failures.append("the %s around (%.3f, %.3f) um is on %s, not on the body net %s of the devices inside"
                            % (ring_name, *where, net[1], " or ".join(sorted(bodies))))
    return failures


# one cell

def check_cell(cell, gds, schematic, grid_um):
    devices, ports = read_schematic(schematic, cell)
    layout, top = load_layout(gds, cell)
    grid = round(grid_um / layout.dbu)
    extraction = Extraction(layout, top)
    elements = find_elements(extraction)
    if not elements:
        raise CheckError(f"no transistor or resistor found in {gds}")

    groups = schematic_groups(devices, ports)
    failures = assign(elements, groups, ports)
    drawn_keys = {e.get("group") for e in elements}
    for key, group in groups.items():
        if group["role"] == "device" and key not in drawn_keys:
            failures.append(f"schematic device {label(group)} has no finger in the layout")

    sets, drawn = matched_sets(elements, groups)
    centroid_failures, worst = check_centroids(sets, drawn, groups, grid, layout.dbu)
    dummy_failures, row_count = check_dummies(elements, sets, groups, grid)
    ring_failures, ring_count = check_rings(extraction, elements, groups)
    failures += centroid_failures + dummy_failures + ring_failures
    summary = "%d elements, %d matched sets, worst centroid distance %.4f um, %d rows ended by dummies, %d rings" % (
        len(elements), len(sets), float(worst) * layout.dbu, row_count, ring_count)
    return failures, summary


def main(argv):
    parser = argparse.ArgumentParser(description="structure check of matched primitives")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("--schematic", required=True, help="folder of CELL.spice")
    parser.add_argument("--grid", type=float, default=0.005, help="drawing grid in um")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)

    failed = 0
    for cell in args.cells:
        gds = os.path.join(args.gds, cell + ".gds")
        schematic = os.path.join(args.schematic, cell + ".spice")
        try:
            failures, summary = check_cell(cell, gds, schematic, args.grid)
        except CheckError as error:
            failures, summary = [str(error)], "not checked"
        except Exception as error:
            failures, summary = ["check crashed: %s: %s" % (type(error).__name__, error)], "not checked"
        if failures:
            failed += 1
            print(f"structure: {cell}: FAIL ({summary})")
            for failure in failures:
                print(f"structure:   {failure}")
        else:
            print(f"structure: {cell}: PASS ({summary})")
    print(f"structure: {len(args.cells)} cells, {len(args.cells) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
