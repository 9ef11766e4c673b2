#!/usr/bin/env python3
# Synthetic layouts and netlists for the structure check, run as: structure_cases.py OUTDIR

import os
import sys

import klayout.db as db

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1_label": (8, 25),
    "psd": (14, 0), "salblock": (28, 0), "nwell": (31, 0), "nbulay": (32, 0), "tgo": (44, 0),
    "polyres": (128, 0),
}

# sizes in nm, with dbu 1 nm
WIDTH = 1000
LENGTH = 500
DIFFUSION = 600
PITCH = LENGTH + DIFFUSION
ENDCAP = 180
RISE = 600
CONTACT = 160
PAD = 400
STRIPE = 300
RING = 500
MARGIN = 600
IMPLANT = 100
WELL = 300
GRID = 5

# resistor units
BODY_WIDTH = 500
BODY_LENGTH = 2000
HEAD = 500
UNIT_PITCH = 1000
LINK = 200

SIDES = ("left", "right", "bottom", "top")


# shapes

def add(cell, layer, shape):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(shape)


def square(x, y, size):
    return db.Box(x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def pad(cell, x, y, net):
    """Contact with a Metal1 pad over it, labelled when a net is given."""
    add(cell, "cont", square(x, y, CONTACT))
    add(cell, "m1", square(x, y, PAD))
    if net:
        add(cell, "m1_label", db.Text(net, db.Trans(x, y)))


def band(outer, inner):
    return db.Region(outer) - db.Region(inner)


def snap(value):
    return GRID * round(value / GRID)


def spots(low, high):
    """Contact centres along one side of a ring, about 1 um apart and clear of the corners."""
    count = max(1, (high - low) // 1000)
    return [snap(low + (2 * i + 1) * (high - low) / (2 * count)) for i in range(count)]


# drawing helpers

def mos_row(cell, gates, nets, x0=0, y0=0, offsets=None, implant=None):
    """Fingers crossing one Activ strip, left to right. A gate of None leaves its place empty,
    so the diffusions on both sides of it must carry one net. Returns the bbox."""
    if len(nets) != len(gates) + 1:
        raise ValueError("a row of %d gates needs %d diffusion nets" % (len(gates), len(gates) + 1))
    offsets = offsets or [0] * len(gates)
    right = x0 + len(gates) * PITCH + DIFFUSION
    strip = db.Box(x0, y0, right, y0 + WIDTH)
    add(cell, "activ", strip)
    if implant:
        add(cell, implant, strip.enlarged(IMPLANT, IMPLANT))

    middle = y0 + WIDTH // 2
    for index, net in enumerate(nets):
        x = x0 + index * PITCH + DIFFUSION // 2
        add(cell, "m1", db.Box(x - STRIPE // 2, y0, x + STRIPE // 2, y0 + WIDTH))
        pad(cell, x, middle, net)

    top = y0 + WIDTH + RISE
    for index, gate in enumerate(gates):
        if gate is None:
            continue
        left = x0 + DIFFUSION + index * PITCH + offsets[index]
        add(cell, "poly", db.Box(left, y0 - ENDCAP, left + LENGTH, top))
        pad(cell, left + LENGTH // 2, top - HEAD // 2, gate)
    return db.Box(x0, y0 - ENDCAP, right, top)


def ring(cell, inner, net, tap="p", sides=SIDES, gap=False):
    """Tap ring around a box: Activ, Metal1 and contacts, under pSD (p) or in an n-well band (n).
    A gap cuts one grid out of the Activ of the bottom side. Returns the outer box."""
    outer = inner.enlarged(RING, RING)
    activ = band(outer, inner)
    if gap:
        x = inner.left + 100
        activ -= db.Region(db.Box(x, outer.bottom, x + GRID, inner.bottom))
    add(cell, "activ", activ)
    add(cell, "m1", band(outer, inner))
    implant = "psd" if tap == "p" else "nwell"
    grow = IMPLANT if tap == "p" else WELL
    add(cell, implant, band(outer.enlarged(grow, grow), inner.enlarged(-grow, -grow)))

    centre = RING // 2
    places = {
        "left": [(outer.left + centre, y) for y in spots(inner.bottom, inner.top)],
        "right": [(outer.right - centre, y) for y in spots(inner.bottom, inner.top)],
        "bottom": [(x, outer.bottom + centre) for x in spots(inner.left, inner.right)],
        "top": [(x, outer.top - centre) for x in spots(inner.left, inner.right)],
    }
    for side in sides:
        for x, y in places[side]:
            add(cell, "cont", square(x, y, CONTACT))
    if net:
        add(cell, "m1_label", db.Text(net, db.Trans(snap(inner.center().x), outer.bottom + centre)))
    return outer


def resistor_row(cell, heads, links, x0=0, y0=0):
    """rppd units side by side, current along y. heads holds (bottom net, top net) per unit,
    None for an unlabelled head, and a unit of None is left out. links are pairs of units whose
    top heads an unlabelled Metal1 bar joins, neighbours at pad height, others above the pads."""
    top = y0 + BODY_LENGTH
    for index, unit in enumerate(heads):
        if unit is None:
            continue
        x = x0 + index * UNIT_PITCH
        add(cell, "poly", db.Box(x, y0 - HEAD, x + BODY_WIDTH, top + HEAD))
        add(cell, "polyres", db.Box(x, y0, x + BODY_WIDTH, top))
        centre = x + BODY_WIDTH // 2
        pad(cell, centre, y0 - HEAD // 2, unit[0])
        pad(cell, centre, top + HEAD // 2, unit[1])

    for first, second in links:
        a = x0 + first * UNIT_PITCH + BODY_WIDTH // 2
        b = x0 + second * UNIT_PITCH + BODY_WIDTH // 2
        y = top + HEAD // 2
        if abs(second - first) == 1:
            add(cell, "m1", db.Box(min(a, b), y - PAD // 2, max(a, b), y + PAD // 2))
        else:
            high = top + HEAD + PAD
            for x in (a, b):
                add(cell, "m1", db.Box(x - LINK // 2, y, x + LINK // 2, high))
            add(cell, "m1", db.Box(min(a, b) - LINK // 2, high - LINK, max(a, b) + LINK // 2, high))

    width = len(heads) * UNIT_PITCH
    add(cell, "salblock", db.Box(x0 - IMPLANT, y0 - IMPLANT, x0 + width, top + IMPLANT))
    add(cell, "psd", db.Box(x0 - IMPLANT, y0 - HEAD - IMPLANT, x0 + width, top + HEAD + PAD + IMPLANT))


# netlists

def subckt(name, ports, lines):
    return "\n".join(["* generated by tests/cases/structure_cases.py",
                      f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


def mos_netlist(name, order="AB", fingers=2, model="sg13_hv_nmos", body="VSS", dummies=2, drains=None,
                extra=()):
    """One device a group with a common source S, and dummies from DA to S with their gates on S."""
    drains = {group: (drains or {}).get(group, "D" + group) for group in order}
    devices = [f"XM{group} {drains[group]} G{group} S {body} {model} w={fingers}u l=0.5u ng={fingers}"
               for group in order]
    devices += [f"XD{i} DA S S {body} {model} w=1u l=0.5u ng=1" for i in range(1, dummies + 1)]
    ports = sorted(set(drains.values()) | {"DA"}) + sorted("G" + group for group in order) + ["S", body]
    return subckt(name, ports, devices + list(extra))


# cases

PAIR_GATES = ["S", "GA", "GB", "GB", "GA", "S"]
PAIR_NETS = ["S", "DA", "S", "DB", "S", "DA", "S"]
SIDE_GATES = ["S", "GA", "GA", "GB", "GB", "S"]
SIDE_NETS = ["DA", "S", "DA", "S", "DB", "S", "DA"]
TRIO_GATES = ["S", "GA", "GA", "GB", "GB", "GC", "GC", "GC", "GC", "GB", "GB", "GA", "GA", "S"]
TRIO_NETS = ["DA", "S", "DA", "S", "DB", "S", "DC", "S", "DC", "S", "DB", "S", "DA", "S", "DA"]


def new_cell(name):
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell(name)


# name, moved gate, shift in nm, order of A and B in the netlist
SHIFTS = [
    ("pair_shift_b_5nm", "GB", 5, "AB"),
    ("pair_shift_b_5nm_ba", "GB", 5, "BA"),
    ("pair_shift_a_5nm", "GA", 5, "AB"),
    ("pair_shift_a_5nm_ba", "GA", 5, "BA"),
    ("pair_shift_b_3nm", "GB", 3, "AB"),
    ("pair_shift_b_2nm", "GB", 2, "AB"),
]


def shifted(gates, amounts):
    """Offsets in x of every finger, from a map of gate net to shift."""
    return [amounts.get(g, 0) for g in gates]


def nmos_pair(name, gates=PAIR_GATES, nets=PAIR_NETS, offsets=None, ring_net="VSS",
              sides=SIDES, gap=False, buried=False, nring=False):
    layout, cell = new_cell(name)
    row = mos_row(cell, gates, nets, offsets=offsets)
    outer = ring(cell, row.enlarged(MARGIN, MARGIN), ring_net, sides=sides, gap=gap)
    if nring:
        outer = ring(cell, outer.enlarged(MARGIN, MARGIN), "VDD", tap="n")
    if buried:
        add(cell, "nbulay", outer.enlarged(-RING, -RING))
    add(cell, "tgo", cell.bbox().enlarged(WELL, WELL))
    return layout


def pmos_pair(name, nring=True, island=False):
    """An island well stops short of the n-well band that the ring draws, so the ring ties another well."""
    layout, cell = new_cell(name)
    row = mos_row(cell, PAIR_GATES, PAIR_NETS, implant="psd")
    well = row.enlarged(MARGIN + RING + WELL, MARGIN + RING + WELL)
    add(cell, "nwell", row.enlarged(2 * IMPLANT, 2 * IMPLANT) if island else well)
    if nring:
        ring(cell, row.enlarged(MARGIN, MARGIN), "VDD", tap="n")
    ring(cell, well.enlarged(MARGIN, MARGIN), "VSS")
    add(cell, "tgo", cell.bbox().enlarged(WELL, WELL))
    return layout


RESISTOR_HEADS = [("VSS", "VSS"), ("PA", None), ("PB", None), ("NB", None), ("NA", None), ("VSS", "VSS")]
RESISTOR_LINKS = [(1, 4), (2, 3)]


def resistor_pair(name, heads=RESISTOR_HEADS):
    layout, cell = new_cell(name)
    resistor_row(cell, heads, RESISTOR_LINKS)
    return layout


def resistor_netlist(name, dummies=2):
    unit = "rppd w=0.5u l=2u b=0"
    lines = [f"XRA1 PA A_1 VSS {unit}", f"XRA2 A_1 NA VSS {unit}",
             f"XRB1 PB B_1 VSS {unit}", f"XRB2 B_1 NB VSS {unit}"]
    lines += [f"XRD{i} VSS VSS VSS {unit}" for i in range(1, dummies + 1)]
    return subckt(name, ["PA", "NA", "PB", "NB", "VSS"], lines)


def ring_only(name):
    layout, cell = new_cell(name)
    ring(cell, db.Box(0, 0, 4000, 2000), "VSS")
    return layout


def cases():
    """name -> (layout, netlist): a db.Layout or a text for the .gds, a text for the .spice,
    None for a file that is not written."""
    found = {}
    pair = mos_netlist

    # n-channel pair in a p+ ring
    found["pair_good"] = (nmos_pair("pair_good"), pair("pair_good"))
    found["pair_ring_gap"] = (nmos_pair("pair_ring_gap", gap=True), pair("pair_ring_gap"))
    found["pair_ring_three_sides"] = (nmos_pair("pair_ring_three_sides", sides=SIDES[:3]),
                                      pair("pair_ring_three_sides"))
    found["pair_ring_unlabelled"] = (nmos_pair("pair_ring_unlabelled", ring_net=None),
                                     pair("pair_ring_unlabelled"))
    # a p+ ring on a drain net instead of the body net VSS
    found["pair_ring_on_drain"] = (nmos_pair("pair_ring_on_drain", ring_net="DA"), pair("pair_ring_on_drain"))

    # end dummies
    found["pair_no_dummy_left"] = (nmos_pair("pair_no_dummy_left", PAIR_GATES[1:], PAIR_NETS[1:]),
                                   pair("pair_no_dummy_left", dummies=1))
    found["pair_no_dummy_right"] = (nmos_pair("pair_no_dummy_right", PAIR_GATES[:-1], PAIR_NETS[:-1]),
                                    pair("pair_no_dummy_right", dummies=1))
    found["pair_dummy_far"] = (
        nmos_pair("pair_dummy_far", ["S", None, "GA", "GB", "GB", "GA", "S", "S"],
                  ["S", "DA", "DA", "S", "DB", "S", "DA", "S", "DA"]),
        pair("pair_dummy_far", dummies=3))

    # centroids, B or A moved along the row, netlist in both orders
    for name, gate, amount, order in SHIFTS:
        found[name] = (nmos_pair(name, offsets=shifted(PAIR_GATES, {gate: amount})), pair(name, order=order))

    # dummy one and two grids out from the pitch of the matched fingers
    for name, amount in (("pair_dummy_out_5nm", -GRID), ("pair_dummy_out_10nm", -2 * GRID)):
        found[name] = (nmos_pair(name, offsets=[amount] + [0] * (len(PAIR_GATES) - 1)), pair(name))

    # A A B B is no common centroid, and three groups with the worst pair first or last
    found["pair_side_by_side"] = (nmos_pair("pair_side_by_side", SIDE_GATES, SIDE_NETS), pair("pair_side_by_side"))
    for name, amounts in (("trio_shift_b2_c5", {"GB": 2, "GC": 5}), ("trio_shift_b5_c2", {"GB": 5, "GC": 2})):
        found[name] = (nmos_pair(name, TRIO_GATES, TRIO_NETS, offsets=shifted(TRIO_GATES, amounts)),
                       pair(name, order="ABC", fingers=4))

    # p-channel pair and isolated n-channel pair
    found["pmos_good"] = (pmos_pair("pmos_good"), pair("pmos_good", model="sg13_hv_pmos", body="VDD"))
    found["pmos_no_nring"] = (pmos_pair("pmos_no_nring", nring=False),
                              pair("pmos_no_nring", model="sg13_hv_pmos", body="VDD"))
    found["pmos_well_island"] = (pmos_pair("pmos_well_island", island=True),
                                 pair("pmos_well_island", model="sg13_hv_pmos", body="VDD"))
    found["iso_good"] = (nmos_pair("iso_good", buried=True, nring=True), pair("iso_good"))
    found["iso_no_nring"] = (nmos_pair("iso_no_nring", buried=True), pair("iso_no_nring"))

    # rppd unit row
    found["res_good"] = (resistor_pair("res_good"), resistor_netlist("res_good"))
    found["res_no_dummy"] = (resistor_pair("res_no_dummy", [None] + RESISTOR_HEADS[1:]),
                             resistor_netlist("res_no_dummy", dummies=1))

    # bad inputs
    found["bad_no_gds"] = (None, pair("bad_no_gds"))
    found["bad_garbled_gds"] = ("this is a text file, not a GDS stream\n", pair("bad_garbled_gds"))
    found["bad_no_schematic"] = (nmos_pair("bad_no_schematic"), None)
    found["bad_resistor_line"] = (nmos_pair("bad_resistor_line"), pair("bad_resistor_line", extra=["R1 a b 1k"]))
    found["bad_bogus_line"] = (nmos_pair("bad_bogus_line"), pair("bad_bogus_line") + "bogus\n")
    found["bad_other_subckt"] = (nmos_pair("bad_other_subckt"), pair("other_cell"))
    found["bad_other_cell"] = (nmos_pair("other_cell"), pair("bad_other_cell"))
    found["bad_ring_only"] = (ring_only("bad_ring_only"), pair("bad_ring_only"))
    found["bad_unmatched"] = (nmos_pair("bad_unmatched"), pair("bad_unmatched", drains={"B": "DX"}))
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: structure_cases.py OUTDIR", file=sys.stderr)
        return 2
    outdir = argv[0]
    os.makedirs(outdir, exist_ok=True)
    found = cases()
    for name, (layout, netlist) in found.items():
        gds = os.path.join(outdir, name + ".gds")
        spice = os.path.join(outdir, name + ".spice")
        for path in (gds, spice):
            if os.path.exists(path):
                os.remove(path)
        if isinstance(layout, db.Layout):
            layout.write(gds)
        elif layout is not None:
            with open(gds, "w") as f:
                f.write(layout)
        if netlist is not None:
            with open(spice, "w") as f:
                f.write(netlist)
    print(f"structure_cases: {len(found)} cases in {outdir}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
