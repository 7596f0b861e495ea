#!/usr/bin/env python3
"""ISHEL analog core layout."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# GDS layers, as in the kit's Magic technology file (calma table)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "urpm": (79, 20), "polyres": (66, 13), "capm": (89, 44),
    "m3pin": (70, 16), "m3label": (70, 5),
}

# Rules and pitches in nm, from the kit's KLayout deck and Magic's full rules
GRID = 5
STUB = 230            # first-metal stub: 0.17 mcon with 0.03 on each side
PAD = 320             # via1 landing: 0.15 cut with 0.085 on each side
TRACK = 600           # second-metal track pitch
SPINE = 800           # third-metal spine pitch
SPINE_W = 400
SPINE_GAP = 2000      # rows to the first spine line, more than the 1.34 um of MIM plates to other met3
ISLAND_GAP = 600      # between diffusion islands of one ring
BLOCK_GAP = 1800      # between rings, wells and capacitors (nwell.2a is 1.27 um)
DEEP_GAP = 4200       # deep n-well block to an n-well beside it: 4.5 um (nwell.7) less the block's 0.4 um n-well rim
RING = 410            # tap ring: 0.17 licon with 0.12 on each side (licon.7)
RING_SIDE = 700       # ring to diffusion, left and right
RING_FOOT = 600       # ring to diffusion, below
RING_HEAD = 400       # ring to the gate contacts, above
GATE_ROOM = 940       # contact-to-contact pitch that leaves room for a gate stub between
RES_PITCH = 830       # precision resistor pitch (0.35 bodies, 0.48 apart)
RES_HEAD = 2080       # poly beyond the resistor body: 2.0 um licon and 0.08 um
RES_W = 350


def snap(value):
    """Round a length in nm down to the manufacturing grid."""
    return int(math.floor(value / GRID + 1e-9)) * GRID


def nm(microns):
    value = round(microns * 1000)
    if value % GRID:
        raise ValueError(f"{microns} um is off the {GRID} nm grid")
    return value


# Netlist
class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params

    @property
    def kind(self):
        if "fet" in self.model:
            return "pmos" if "pfet" in self.model else "nmos"
        return "res" if "res_" in self.model else "cap"


def read_netlist(path, cell):
    """Ports and devices of one subcircuit, with their parameters in um as written."""
    text = re.sub(r"\n\+", " ", path.read_text())
    body = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    ports, devices = body[1].split(), {}
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0] not in "xX":
            raise SystemExit(f"{path}: {words[0]} is no kit device; a drawn block has no ideal elements")
        params = dict(word.split("=") for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        device = Device(words[0], plain[:-1], plain[-1], {k.lower(): float(v) for k, v in params.items()})
        devices[device.name] = device
    return ports, devices


# Drawing
class Art:
    """Boxes by layer, texts, and the first-metal stubs that leave the drawing upward."""

    def __init__(self):
        self.boxes, self.texts, self.stubs = [], [], []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def stub(self, x, net, y):
        """A first-metal stub at x for net, drawn from y up to its track with the channel wiring."""
        self.stubs.append((x, net, y))

    def add(self, other, dx=0, dy=0):
        move = db.Trans(dx, dy)
        self.boxes += [(layer, box.transformed(move)) for layer, box in other.boxes]
        self.texts += [(layer, text.transformed(move)) for layer, text in other.texts]
        self.stubs += [(x + dx, net, y + dy) for x, net, y in other.stubs]

    def bbox(self):
        box = db.Box()
        for _, one in self.boxes:
            box += one
        return box

    def write(self, layout, cell):
        regions = {}
        for layer, box in self.boxes:
            regions.setdefault(layer, db.Region()).insert(box)
        for layer, region in regions.items():
            cell.shapes(layout.layer(*LAYER[layer])).insert(region.merged())
        for layer, text in self.texts:
            cell.shapes(layout.layer(*LAYER[layer])).insert(text)


def contact_row(start, end, size, space):
    """Centres of the most cuts of size and space that fit between start and end, centred."""
    count = max(1, (end - start - size) // (size + space) + 1)
    first = start + snap((end - start - (count - 1) * (size + space) - size) / 2) + size // 2
    return [first + n * (size + space) for n in range(count)]


def mos_island(finger_w, length, regions, gate, gate_at):
    """One diffusion with len(regions) - 1 gate fingers; regions are the source and drain nets.

    gate_at is the finger under the gate contact, or "left" or "right" for a contact beyond the
    island's end, where the outer source or drain stub stands between the gate and the rest.
    """
    fingers = len(regions) - 1
    gap = max(60, snap((GATE_ROOM - length - 170) / 2 + GRID - 1))
    art, centres = Art(), [145]
    for _ in range(fingers):
        centres.append(centres[-1] + 85 + gap + length + gap + 85)
    width = centres[-1] + 145
    art.box("diff", 0, 0, width, finger_w)
    bar, top = finger_w + 170, finger_w + 500
    lefts = [centre + 85 + gap for centre in centres[:-1]]
    for left in lefts:
        art.box("poly", left, -150, left + length, top)
    # gate contact
    if gate_at == "left":
        xg = -325
    elif gate_at == "right":
        xg = width + 325
    else:
        xg = lefts[gate_at] + length // 2
    art.box("poly", min(lefts[0], xg - 135), bar, max(lefts[-1] + length, xg + 135), top)
    art.box("licon", xg - 85, finger_w + 250, xg + 85, finger_w + 420)
    art.box("npc", xg - 185, finger_w + 150, xg + 185, finger_w + 520)
    art.box("li", xg - 115, bar, xg + 115, top)
    art.box("mcon", xg - 85, finger_w + 250, xg + 85, finger_w + 420)
    art.box("m1", xg - STUB // 2, finger_w + 190, xg + STUB // 2, finger_w + 480)
    art.stub(xg, gate, finger_w + 190)
    # source and drain columns
    for centre, net in zip(centres, regions):
        cuts = contact_row(60, finger_w - 60, 170, 170)
        low, high = cuts[0] - 85 - 80, cuts[-1] + 85 + 80
        if high - low < 370:
            low = snap((low + high) / 2 - 185)
            high = low + 370
        for y in cuts:
            art.centred("licon", centre, y, 170, 170)
        art.box("li", centre - 85, low, centre + 85, high)
        vias = contact_row(low, high, 170, 190)
        for y in vias:
            art.centred("mcon", centre, y, 170, 170)
        art.box("m1", centre - STUB // 2, vias[0] - 145, centre + STUB // 2, vias[-1] + 145)
        art.stub(centre, net, vias[0] - 145)
    return art, top


def ring(art, x1, y1, x2, y2, net, kind, inner=True):
    """A tap ring whose inner edge is the box given, tied to net by a stub at its top left corner."""
    tap, implant = ("tap", "psdm") if kind == "nmos" else ("tap", "nsdm")
    a1, b1, a2, b2 = x1 - RING, y1 - RING, x2 + RING, y2 + RING
    for box in ((a1, b1, a2, y1), (a1, y2, a2, b2), (a1, b1, x1, b2), (x2, b1, a2, b2)):
        art.box(tap, *box)
        art.box("li", *box)
    art.box(implant, a1 - 125, b1 - 125, a2 + 125, y1 + 125)
    art.box(implant, a1 - 125, y2 - 125, a2 + 125, b2 + 125)
    art.box(implant, a1 - 125, b1 - 125, x1 + 125, b2 + 125)
    art.box(implant, x2 - 125, b1 - 125, a2 + 125, b2 + 125)
    middle = RING // 2
    for x in contact_row(x1 + 200, x2 - 200, 170, 830):
        art.centred("licon", x, b1 + middle, 170, 170)
        art.centred("licon", x, y2 + middle, 170, 170)
    for y in contact_row(y1 + 200, y2 - 200, 170, 830):
        art.centred("licon", a1 + middle, y, 170, 170)
        art.centred("licon", x2 + middle, y, 170, 170)
    # tie at the top left corner
    art.centred("licon", a1 + middle, y2 + middle, 170, 170)
    art.centred("mcon", a1 + middle, y2 + middle, 170, 170)
    art.box("m1", a1 + middle - STUB // 2, y2 + middle - 145, a1 + middle + STUB // 2, y2 + middle + 145)
    art.stub(a1 + middle, net, y2 + middle - 145)
    if inner:
        art.box("nsdm" if kind == "nmos" else "psdm", x1 + 125, y1 + 125, x2 - 125, y2 - 125)
    if kind == "pmos":
        art.box("nwell", a1 - 180, b1 - 180, a2 + 180, b2 + 180)


class Cell:
    """A cell being drawn: its netlist, and the count of fingers that each device has been given."""

    def __init__(self, name, schematic):
        self.name = name
        self.ports, self.devices = read_netlist(schematic, name)
        self.fingers = {}
        self.placed = set()

    def device(self, name):
        if name not in self.devices:
            raise SystemExit(f"{self.name}: the placement names {name}, which is not in the netlist")
        self.placed.add(name)
        return self.devices[name]


def parse_unit(token):
    """'XM1' or 'XM1:2' (a device and its fingers in this island), or '~W/L' (a dummy, in um).

    A trailing '!' puts the island's drain first, at its left; a trailing '<' or '>' puts its gate
    contact beyond its left or right end.
    """
    marks = re.search(r"[!<>]*$", token)[0]
    token = token[:len(token) - len(marks)]
    side = "left" if "<" in marks else "right" if ">" in marks else None
    if token.startswith("~"):
        width, length = token[1:].split("/")
        return None, 1, (nm(float(width)), nm(float(length))), "!" in marks, side
    name, _, count = token.partition(":")
    return name, int(count or 1), None, "!" in marks, side


def count_fingers(cell, rows):
    for row in rows:
        for block in row:
            if block[0] in ("nmos", "pmos"):
                for token in block[2].split():
                    name, count, *_ = parse_unit(token)
                    if name:
                        cell.fingers[name] = cell.fingers.get(name, 0) + count


def transistors(cell, kind, well, tokens):
    """A row of diffusion islands inside one tap ring (and, for PMOS, one n-well on net well)."""
    islands, x = [], 0
    for token in tokens.split():
        name, count, dummy, flip, side = parse_unit(token)
        if dummy:
            finger_w, length = dummy
            regions, gate = [well] * (count + 1), well
        else:
            device = cell.device(name)
            if device.kind != kind:
                raise SystemExit(f"{cell.name}: {name} is {device.kind}, placed in a {kind} ring")
            drain, gate, source, body = device.nets
            if body != well:
                raise SystemExit(f"{cell.name}: {name} has its body on {body}, placed in a ring on {well}")
            finger_w = nm(device.params["w"] / cell.fingers[name])
            length = nm(device.params["l"])
            regions = [(drain if flip else source) if n % 2 == 0 else (source if flip else drain) for n in range(count + 1)]
        island, top = mos_island(finger_w, length, regions, gate, side or count // 2)
        box = island.bbox()
        islands.append((island, x - box.left, top))
        x += box.width() + ISLAND_GAP
    # gates in line, so that short islands have short stubs
    art, head = Art(), max(top for _, _, top in islands)
    for island, left, top in islands:
        art.add(island, left, head - top)
    foot = min(head - top for _, _, top in islands)
    ring(art, -RING_SIDE, foot - RING_FOOT, x - ISLAND_GAP + RING_SIDE, head + RING_HEAD, well, kind)
    return art


def resistors(cell, tokens):
    """Straight precision resistor segments side by side, bottom to top, with a dummy at each end."""
    names = tokens.split()
    segments = [cell.device(name) for name in names]
    length = {nm(one.params["l"]) for one in segments}
    if len(length) != 1:
        raise SystemExit(f"{cell.name}: the resistors of one bank must have one length")
    body = length.pop()
    total = body + 2 * RES_HEAD
    body_net = {one.nets[2] for one in segments}
    if len(body_net) != 1:
        raise SystemExit(f"{cell.name}: the resistors of one bank must share their body net")
    body_net = body_net.pop()
    # ends: the net that a segment shares with the one before lies on the same side
    ends = []
    for n, one in enumerate(segments):
        a, b = one.nets[:2]
        if n == 0:
            shared = set(one.nets[:2]) & set(segments[1].nets[:2]) if len(segments) > 1 else {b}
            right = shared.pop()
            ends.append((a if right == b else b, right))
        else:
            left, right = ends[-1]
            if left in (a, b):
                ends.append((left, b if left == a else a))
            elif right in (a, b):
                ends.append((b if right == a else a, right))
            else:
                raise SystemExit(f"{cell.name}: {names[n]} is not in series with {names[n - 1]}")
    art = Art()
    rows = [(body_net, body_net)] + ends + [(body_net, body_net)]
    for n, (left, right) in enumerate(rows):
        y = n * RES_PITCH
        art.box("poly", 0, y, total, y + RES_W)
        art.box("polyres", RES_HEAD, y, RES_HEAD + body, y + RES_W)
        art.box("npc", -95, y - 95, total + 95, y + RES_W + 95)
        for head in (0, RES_HEAD + body):
            art.box("licon", head + (80 if head == 0 else 0), y + 80, head + (RES_HEAD if head == 0 else 2000), y + 270)
        art.box("li", 0, y, RES_HEAD + 80, y + RES_W)
        art.box("li", RES_HEAD + body - 80, y, total, y + RES_W)
        if n in (0, len(rows) - 1):
            # dummy: both heads on the ring
            art.box("li", -1200, y, 0, y + RES_W)
            art.box("li", total, y, total + 1200, y + RES_W)
            continue
        for x0, x1 in ((0, RES_HEAD), (RES_HEAD + body, total)):
            cuts = contact_row(x0 + 60, x1 - 60, 170, 190)
            for x in cuts:
                art.centred("mcon", x, y + RES_W // 2, 170, 170)
            art.box("m1", cuts[0] - 145, y + 40, cuts[-1] + 145, y + RES_W - 40)
    # jumpers between neighbours that share a net, and stubs for the chain's ends
    chain = rows[1:-1]
    for side, x0, x1 in ((0, 0, RES_HEAD), (1, RES_HEAD + body, total)):
        for n in range(len(chain)):
            y = (n + 1) * RES_PITCH
            net = chain[n][side]
            if n + 1 < len(chain) and chain[n + 1][side] == net:
                art.box("m1", x0 + 60, y + 40, x1 - 60, y + RES_PITCH + RES_W - 40)
            elif n == 0 or chain[n - 1][side] != net:
                column = -500 if side == 0 else total + 500
                art.box("m1", min(column - STUB // 2, x0 + 60), y + 40, max(column + STUB // 2, x1 - 60), y + RES_W - 40)
                art.stub(column, net, y + 40)
    top = (len(rows) - 1) * RES_PITCH + RES_W
    art.box("psdm", -110, -110, total + 110, top + 110)
    art.box("urpm", -200, -460, total + 200, top + 460)
    ring(art, -1200, -1200, total + 1200, top + 1200, body_net, "nmos", inner=False)
    return art


def plate_exit(art, x, top, net):
    """From a fourth-metal strip that ends 2.1 um above top: via3, a third-metal island, via2, met2 and via1 to a stub."""
    art.box("m3", x - 300, top + 1400, x + 300, top + 2100)
    art.centred("via3", x, top + 1900, 200, 200)
    art.centred("via2", x, top + 1600, 200, 200)
    art.box("m2", x - 185, top + 1415, x + 185, top + 2460)
    art.centred("via", x, top + 2300, 150, 150)
    art.centred("m1", x, top + 2300, PAD, PAD)
    art.stub(x, net, top + 2140)


def capacitor(cell, name):
    """A MIM capacitor: its top plate through via3 and met4 to a stub above it, its bottom plate to a stub at its left."""
    device = cell.device(name)
    top_net, bottom_net = device.nets
    w, l = nm(device.params["w"]), nm(device.params["l"])
    art = Art()
    art.box("capm", 0, 0, w, l)
    art.box("m3", -200, -200, w + 200, l + 200)
    for x in contact_row(300 - 100, w - 300 + 100, 200, 200):
        for y in contact_row(300 - 100, l - 300 + 100, 200, 200):
            art.centred("via3", x, y, 200, 200)
    art.box("m4", 200, 200, w - 200, l - 200)
    # top plate: met4 strip up, via3 to a met3 island, via2, met2, via1
    xc = w // 2
    art.box("m4", xc - 300, l - 200, xc + 300, l + 2100)
    plate_exit(art, xc, l, top_net)
    # bottom plate: met3 tab at the left, via2, met2, via1
    art.box("m3", -1600, -200, -200, 400)
    art.centred("via2", -1100, 100, 200, 200)
    art.box("m2", -1285, -85, -915, 885)
    art.centred("via", -1100, 700, 150, 150)
    art.centred("m1", -1100, 700, PAD, PAD)
    art.stub(-1100, bottom_net, 540)
    return art


# Deep n-well with isolated p-wells
LAYER["dnwell"] = (64, 18)
POCKET_EDGE = 300     # ring implant to the p-well edge
POCKET_WALL = 1000    # n-well between two p-wells (nwell.1 is 0.84 um)
POCKET_TAP = 500      # p-well edge to the n-tap ring
DEEP_EDGE = 1500      # p-wells to the deep n-well edge (nwell.6 asks 1.03 um)
DEEP_NWELL = 400      # n-well beyond the deep n-well edge (nwell.5a)


def isolated(cell, well, pockets):
    """NMOS rings side by side, each in its own p-well on its ring net, inside one deep n-well on net well.

    The n-well fills the deep n-well around the rings, so each p-well is a hole in it and is parted from
    its neighbours by a wall that reaches down to the deep n-well.
    """
    # fingers here, which count_fingers leaves out of the table
    count_fingers(cell, [[("nmos", net, tokens) for net, tokens in pockets]])

    # rings in line at their tops, each in its p-well
    drawn = [transistors(cell, "nmos", net, tokens) for net, tokens in pockets]
    art, x, holes = Art(), 0, []
    head = max(one.bbox().height() for one in drawn)
    for one in drawn:
        box = one.bbox()
        art.add(one, x - box.left, head - box.top)
        holes.append(db.Box(x, head - box.height(), x + box.width(), head).enlarged(POCKET_EDGE, POCKET_EDGE))
        x += box.width() + 2 * POCKET_EDGE + POCKET_WALL
    inner = db.Box()
    for hole in holes:
        inner += hole

    # n-tap ring and its wells
    taps = Art()
    ring(taps, inner.left - POCKET_TAP, inner.bottom - POCKET_TAP, inner.right + POCKET_TAP, inner.top + POCKET_TAP, well, "pmos", inner=False)
    art.boxes += [(layer, box) for layer, box in taps.boxes if layer != "nwell"]
    art.stubs += taps.stubs
    deep = inner.enlarged(DEEP_EDGE, DEEP_EDGE)
    art.box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    nwell = db.Region(deep.enlarged(DEEP_NWELL, DEEP_NWELL)) - db.Region(holes)
    for piece in nwell.decompose_trapezoids_to_region().each():
        box = piece.bbox()
        art.box("nwell", box.left, box.bottom, box.right, box.top)
    return art


# MIM capacitor with clear contacts
def clear_capacitor(cell, name):
    """capacitor(), with the via3 array of the plate kept 0.1 um inside its met4 at every size.

    capacitor() leaves no met4 around the outer cuts when the side less 0.6 um is a multiple of the
    0.4 um cut pitch, as at 25 and 27 um.
    """
    art = capacitor(cell, name)
    device = cell.devices[name]
    w, l = nm(device.params["w"]), nm(device.params["l"])
    art.boxes = [(layer, box) for layer, box in art.boxes if layer != "via3" or box.top > l]
    for x in contact_row(300, w - 300, 200, 200):
        for y in contact_row(300, l - 300, 200, 200):
            art.centred("via3", x, y, 200, 200)
    return art


# MIM unit
def mim_unit(art, x, y, w, l, margin, inset, contacts=True):
    """A MIM plate with its lower left corner at x, y: met3 margin around it, via3 up to met4 inset inside."""
    art.box("capm", x, y, x + w, y + l)
    art.box("m3", x - margin, y - margin, x + w + margin, y + l + margin)
    if not contacts:
        return
    for cx in contact_row(x + inset + 100, x + w - inset - 100, 200, 200):
        for cy in contact_row(y + inset + 100, y + l - inset - 100, 200, 200):
            art.centred("via3", cx, cy, 200, 200)
    art.box("m4", x + inset, y + inset, x + w - inset, y + l - inset)


# Capacitor array
UNIT_GAP = 2000       # between unit plates: 1.34 um from a plate to other met3 beyond the margins
UNIT_MARGIN = 600     # met3 beyond each plate, wide enough for a via2 beside it
UNIT_INSET = 1000     # met4 inside each plate, small because Magic counts it as wiring to the bottom plate
STRAP = 1000          # met4 strap between top plates


def capacitor_array(cell, grid):
    """Unit MIM capacitors on a grid, top row first, '~' for a dummy with both plates on VSS.

    Neighbours that share a net are joined, bottom plates by met3 across the gap and top plates by met4.
    All live units must share their top-plate net, which leaves on met4 up the gap to the left of its
    first unit. Each bottom-plate net leaves on a via2 in the margin at the left of its first unit and
    on met2 up that gap.
    """
    rows = [line.split() for line in grid]
    if len({len(row) for row in rows}) != 1:
        raise SystemExit(f"{cell.name}: the rows of a capacitor array must have one length")
    units = {}
    for r, row in enumerate(rows):
        for c, token in enumerate(row):
            if token != "~":
                device = cell.device(token)
                units[r, c] = (device.nets[0], device.nets[1], nm(device.params["w"]), nm(device.params["l"]))
    sizes = {(w, l) for _, _, w, l in units.values()}
    if len(sizes) != 1:
        raise SystemExit(f"{cell.name}: the units of a capacitor array must have one size")
    w, l = sizes.pop()
    tops = {top for top, *_ in units.values()}
    if len(tops) != 1:
        raise SystemExit(f"{cell.name}: the live units of a capacitor array must share their top plate")
    top_net = tops.pop()
    for r, row in enumerate(rows):
        for c, token in enumerate(row):
            units.setdefault((r, c), ("VSS", "VSS", w, l))
    count_r = len(rows)
    pitch_x, pitch_y = w + UNIT_GAP, l + UNIT_GAP
    art = Art()

    def corner(r, c):
        return c * pitch_x, (count_r - 1 - r) * pitch_y

    def first(net, side):
        return min(place for place, one in units.items() if one[side] == net)

    # first units of the top-plate net and of each bottom-plate net, where they leave
    exit_r, exit_c = first(top_net, 0)
    bottom_exits = {net: first(net, 1) for net in sorted({one[1] for one in units.values()})}

    # units, dummies without contacts
    for (r, c), (_, bottom, *_) in units.items():
        x, y = corner(r, c)
        mim_unit(art, x, y, w, l, UNIT_MARGIN, UNIT_INSET, bottom != "VSS")

    # bottom plates joined across the gaps, except where the top-plate exit rises
    bridges = set()
    for (r, c), (_, bottom, *_) in units.items():
        for dr, dc in ((0, 1), (1, 0)):
            other = units.get((r + dr, c + dc))
            if not other or other[1] != bottom:
                continue
            if dc and c + 1 == exit_c and r < exit_r:
                continue
            x, y = corner(r, c)
            if dc:
                art.box("m3", x + w, y - UNIT_MARGIN, x + pitch_x, y + l + UNIT_MARGIN)
            else:
                art.box("m3", x - UNIT_MARGIN, y - UNIT_GAP, x + w + UNIT_MARGIN, y)
            bridges.add(((r, c), (r + dr, c + dc)))

    # top plates of live units strapped on met4
    for (r, c), (top, bottom, *_) in units.items():
        if top != top_net or bottom == "VSS":
            continue
        x, y = corner(r, c)
        right, below = units.get((r, c + 1)), units.get((r + 1, c))
        if right and right[0] == top_net and right[1] != "VSS" and bottom_exits.get(right[1]) != (r, c + 1):
            art.box("m4", x + w - UNIT_INSET, y + l // 2 - STRAP // 2,
                    x + pitch_x + UNIT_INSET, y + l // 2 + STRAP // 2)
        if below and below[0] == top_net and below[1] != "VSS":
            art.box("m4", x + w // 2 - STRAP // 2, y - UNIT_GAP - UNIT_INSET, x + w // 2 + STRAP // 2, y + UNIT_INSET)

    # dummy top plates tied to their bottom plates on a bridge, with met4 only at the tie
    # A full met4 plate on a dummy would face the live plates beside it and load the top-plate net.
    for (r, c), (top, bottom, *_) in units.items():
        if bottom != "VSS":
            continue
        x, y = corner(r, c)
        for (dr, dc) in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            pair = tuple(sorted([(r, c), (r + dr, c + dc)]))
            if pair not in bridges:
                continue
            if dc:
                edge = x + w if dc > 0 else x
                inward = -1 if dc > 0 else 1
                xv = edge - inward * UNIT_GAP // 2
                for step in (400, 800):
                    for dy in (-200, 200):
                        art.centred("via3", edge + inward * step, y + l // 2 + dy, 200, 200)
                art.centred("via3", xv, y + l // 2, 200, 200)
                art.box("m4", edge + inward * 1000, y + l // 2 - 400, xv - inward * 300, y + l // 2 + 400)
            else:
                edge = y if dr > 0 else y + l
                inward = 1 if dr > 0 else -1
                yv = edge - inward * UNIT_GAP // 2
                for step in (400, 800):
                    for dx in (-200, 200):
                        art.centred("via3", x + w // 2 + dx, edge + inward * step, 200, 200)
                art.centred("via3", x + w // 2, yv, 200, 200)
                art.box("m4", x + w // 2 - 400, edge + inward * 1000, x + w // 2 + 400, yv - inward * 300)
            break
        else:
            raise SystemExit(f"{cell.name}: the dummy in row {r + 1}, column {c + 1} of the array has no dummy beside it")

    # top-plate net: met4 up the gap, then via3, met3, via2, met2 and via1 to its stub
    top = (count_r - 1) * pitch_y + l
    x, y = corner(exit_r, exit_c)
    xs = x - UNIT_GAP // 2
    art.box("m4", xs - 300, y + l // 2 - STRAP // 2, x + UNIT_INSET, y + l // 2 + STRAP // 2)
    art.box("m4", xs - 300, y + l // 2 - STRAP // 2, xs + 300, top + 2100)
    plate_exit(art, xs, top, top_net)

    # bottom-plate nets: via2 in the margin at the left of the first unit, met2 up the gap
    for net, (r, c) in bottom_exits.items():
        x, y = corner(r, c)
        xv = x - 250
        art.centred("via2", xv, y + l - 300, 200, 200)
        art.box("m2", xv - 185, y + l - 485, xv + 185, top + 2460)
        art.centred("via", xv, top + 2300, 150, 150)
        art.centred("m1", xv, top + 2300, PAD, PAD)
        art.stub(xv, net, top + 2140)
    return art


def draw_block(cell, block):
    if block[0] in ("nmos", "pmos"):
        return transistors(cell, block[0], block[1], block[2])
    if block[0] == "res":
        return resistors(cell, block[1])
    if block[0] == "cap":
        return capacitor(cell, block[1])
    if block[0] == "dnwell":
        return isolated(cell, block[1], block[2])
    if block[0] == "clearcap":
        return clear_capacitor(cell, block[1])
    if block[0] == "array":
        return capacitor_array(cell, block[1])
    raise SystemExit(f"unknown block {block[0]}")


# Channels and spine
def wire(cell, rows, order, spine_order, short=False):
    """Place the rows bottom up, with a channel of tracks above each, and the spine at the left.

    With short, a spine line that is not a port spans only its own channels rather than running to the top.
    """
    art, y, channels = Art(), 0, []
    for row in rows:
        # blocks in line at their tops, where their stubs leave
        x, row_art = 0, Art()
        drawn = [draw_block(cell, block) for block in row]
        height = max(one.bbox().height() for one in drawn)
        for n, one in enumerate(drawn):
            box = one.bbox()
            row_art.add(one, x - box.left, y + height - box.top)
            x += box.width() + BLOCK_GAP
            # wider gap between a deep n-well and a PMOS ring
            pair = {block[0] for block in row[n:n + 2]}
            if pair == {"dnwell", "pmos"}:
                x += DEEP_GAP - BLOCK_GAP
        art.add(row_art)
        top = row_art.bbox().top
        nets = []
        for _, net, _ in sorted(row_art.stubs):
            if net not in nets:
                nets.append(net)
        nets.sort(key=lambda net: order.get(net, 0))
        tracks = {net: top + 700 + n * TRACK for n, net in enumerate(nets)}
        channels.append((row_art.stubs, tracks))
        y = top + 700 + (len(nets) - 1) * TRACK + 700
    height = y
    missing = set(cell.devices) - cell.placed
    if missing:
        raise SystemExit(f"{cell.name}: the placement leaves out {', '.join(sorted(missing))}")
    # spine: every port, and every net in more than one channel
    seen = {}
    for _, tracks in channels:
        for net in tracks:
            seen[net] = seen.get(net, 0) + 1
    spined = list(cell.ports) + [net for net in seen if seen[net] > 1 and net not in cell.ports]
    spined.sort(key=lambda net: spine_order.index(net) if net in spine_order else len(spine_order))
    columns = {net: -SPINE_GAP - (len(spined) - 1 - n) * SPINE for n, net in enumerate(spined)}  # left to right
    for stubs, tracks in channels:
        for net, ty in tracks.items():
            xs = [x for x, one, _ in stubs if one == net]
            for x, one, y0 in stubs:
                if one == net:
                    art.box("m1", x - STUB // 2, y0, x + STUB // 2, ty)
                    art.centred("m1", x, ty, PAD, PAD)
                    art.centred("via", x, ty, 150, 150)
            left, right = min(xs) - PAD // 2, max(xs) + PAD // 2
            if net in columns:
                xc = columns[net]
                left = xc - 185
                art.centred("via2", xc, ty, 200, 200)
                art.centred("m2", xc, ty, 370, 370)
            art.box("m2", left, ty - PAD // 2, right, ty + PAD // 2)
    for net, xc in columns.items():
        ys = [tracks[net] for _, tracks in channels if net in tracks]
        low = min(ys) - 200 if ys else height - 2000
        high = max(ys) + 200 if short and ys and net not in cell.ports else height
        art.box("m3", xc - SPINE_W // 2, low, xc + SPINE_W // 2, high)
        if net in cell.ports:
            art.box("m3pin", xc - SPINE_W // 2, height - 800, xc + SPINE_W // 2, height)
            art.texts.append(("m3label", db.Text(net, xc, height - 400)))
    return art


# Placement tables, rows bottom to top. A row is a list of blocks:
#   ("nmos" | "pmos", ring net, "units")  one tap ring (and n-well) of diffusion islands
#   ("res", "names")                       a bank of resistor segments, bottom to top
#   ("cap", "name")                        a MIM capacitor
#   ("dnwell", net, [(p-well net, "units")]) NMOS rings in isolated p-wells of one deep n-well on net
# A unit is a device, a device and its fingers there ("XMP4A:2"), or a dummy ("~16/4", W/L in um).
BIAS = {
    "rows": [
        # reference resistor
        [("res", "XR7 XR6 XR5 XR4 XR3 XR2 XR1")],
        # mirror and sinks, reference copies
        [("nmos", "VSS", "~2.2/8 XMO4 XMF4 XMF1 XMO1 XMF2 XMO2 XMV5 XMN1 XMN2 XMF3 XMO3 ~2.2/8 XMW1 XMW2 XMW3 XMW4"),
         ("pmos", "VDD", "~8/4 XMS2 XMP3:1"),
         ("pmos", "rs", "~16/4 XMP4A:2 XMP4B:2 XMP4C:2 XMP4D:2 ~16/4"),
         ("pmos", "VDD", "XMP3:1 XMV1 ~8/4")],
        # start-up leg, edge detector, ready logic, VCM follower
        [("cap", "XCS"), ("cap", "XCD"), ("cap", "XCK2"), ("cap", "XCK1"),
         ("pmos", "VDD", "~1/4 XMK3 XMK5 XMK4 XMK2 XMK1P XMD1 XMS1 XMS1B XMI1P XMI2P XMA1P XMI3P XMH1P ~0.6/16"),
         ("nmos", "VSS", "~1/1 XMK1N XMD2 XMD3 XMI1N XMI2N XMA1N XMI3N XMH1N XMV4 XMV2 XMV3 ~1/1")],
        # SPD trigger
        [("pmos", "VDD", "XMT4B XMT4A XMT5 XMT6B XMT6A XMT7P"),
         ("nmos", "VSS", "XMT1B XMT1A XMT2 XMT3B XMT3A XMT7N")],
    ],
    # The mirror gates lie between the supplies in every channel and on the spine, and the ready and SPD
    # nets far from them, because 4 fF from RDY to ng kicked the reference by 70% when RDY rose.
    "order": {"VSS": -6, "ng": -5, "rs": -4, "pg": -3, "VDD": -2, "SPD": 3, "spd_trig": 3, "spd_b": 4,
              "kick_rise": 5, "kick_fall": 5, "sense": 6, "settled": 7, "settled_b": 8, "hold_mid": 8,
              "HOLD": 9, "ARM": 9, "RDY": 9},
    "spine": ["ARM", "RDY", "HOLD", "SPD", "spd_trig", "VCM", "IGUARD", "ITH", "ICMP", "IPRE", "vcm_gate", "start",
              "VDD", "pg", "rs", "ng", "VSS"],
}

COMPARATOR = {
    "rows": [
        # tail mirror
        [("pmos", "VDD", "~2/4 xtail_1 xtail_2 xtail_3 xtail_4 xbias_diode xtail_5 xtail_6 xtail_7 xtail_8 ~2/4")],
        # input pair
        [("pmos", "tail", "~6.7/1 xinput_p:2 xinput_n:2 xinput_n:2 xinput_p:2 ~6.7/1")],
        # loads and the second stage's copies
        [("nmos", "VSS", "xcopy_n ~0.5/2 xcopy_p ~1.75/4 xload_p:1 xcross_n:1 xload_n:1 xcross_p:1 xcross_p:1 xload_n:1 xcross_n:1 xload_p:1 ~1.75/4 xhold")],
        # second stage and the starved inverter's switches
        [("nmos", "VSS", "xswitch_n xready_n"),
         ("pmos", "VDD", "xready_p ~1/2 xmirror_diode xmirror_out ~1/2 xswitch_p")],
        # starving devices, keeper and output hold
        [("pmos", "VDD", "xhead_1 xhead_2 xhead_3 xhead_4 xkeep_source xkeep_p xsink_feed"),
         ("nmos", "VSS", "xfoot_1 xfoot_2 xkeep_sink xkeep_n xsink_diode xhold_out")],
        # output stage
        [("pmos", "VDD", "xdrive_p xinvert_p"),
         ("nmos", "VSS", "xinvert_n xdrive_n")],
    ],
    # The first stage's rows are adjacent and its two outputs run on short spine lines with a quiet track
    # between them, because their wiring sets most of the 10 kb/s delay.
    # second low in its channel and the output stage's nets high; the spine left to right, ports in their
    # order, so that INN and INP lie far from DATA and starved
    "order": {"second": -10, "INN": -10, "INP": -9, "first_p": -3, "tail": -2, "VSS": -2, "first_n": -1,
              "starved": 10, "inverted": 11, "DATA": 12},
    "spine": ["VDD", "VSS", "INP", "INN", "ICMP", "SPD", "RDY", "DATA", "starved"],
    "short": True,
}

THRESHOLD = {
    "rows": [
        # unit mirror from ITH
        [("pmos", "VDD", "~0.5/4 XMSB1 XMSB2 XMSB3 XMSB4 XMSB5 XMSB6 XMSB7 XMSB8 XMD1 XMD2 XMD3 XMD4 XMS1 XMN1 XMS2 "
                         "XMD5 XMD6 XMD7 XMD8 XMSB9 XMSB10 XMSB11 XMSB12 XMSB13 XMSB14 XMSB15 XMSB16 ~0.5/4")],
        # C_TH, element and replicas with their feeds, copy sink and ties, followers, start-up switches
        [("cap", "XCTH"),
         ("dnwell", "VDD", [("copy", "XMRA XMRA2"), ("VTH", "~1/2 XMA2 XMA1 ~3.2/2"), ("VOUT", "~1/2 XMB1 XMB2 XMRB XMRB2")]),
         ("pmos", "VDD", "~0.5/4 XMR2B XMR2 XMR1 XMR1B ~0.5/4"),
         ("nmos", "VSS", "XMTIE XMTIEC XMIN ~1/8 XMK1 XMND XMK2 XMK3 ~1/8"),
         ("pmos", "shift", "~5/4 XMFA:1 XMFB:2 XMFA:1 ~5/4"),
         ("pmos", "VDD", "XMSBSW XMIP")],
    ],
    # Each replica gate runs beside the end that it follows, with a supply between the two, because VOUT's
    # swing on gate_vout would otherwise reach gate_vth. Where no supply runs, ITH parts gate_vout from nbias,
    # since a kick on ITH moves both branches alike. RDY and reset lie at the far side from VTH.
    "order": {"copy": -11, "gate_vth": -10, "VTH": -9, "middle": -8, "VDD": -7, "VOUT": -6, "gate_vout": -5,
              "ITH": -4, "VSS": -3, "nbias": -2, "shift": 1, "shift_boost": 2, "reset": 8, "RDY": 9},
    "spine": ["RDY", "reset", "shift_boost", "shift", "nbias", "ITH", "VSS", "gate_vout", "VOUT", "VDD", "VTH", "gate_vth"],
    "short": True,
}

# Two more blocks here:
#   ("clearcap", "name")                   a MIM capacitor as above, for sizes where capacitor() crowds its cuts
#   ("array", ["rows"])                    unit MIM capacitors on a grid, top row first, "~" a dummy on VSS
PREAMP = {
    "netlist": "ishel_preamp.spice",
    "rows": [
        # second pole, reset delay and common-mode filter
        [("clearcap", "XCP"), ("clearcap", "XCR"), ("clearcap", "XCCM1"),
         ("clearcap", "XCCM2"), ("clearcap", "XCCM3"), ("clearcap", "XCCM4"), ("clearcap", "XCCM5")],
        # cascodes and the common-mode pseudo-resistor, mirror, bias and switches, tail source, cascode bias
        [("pmos", "drain_out", "XMPC1:4"),
         ("pmos", "drain_ref", "XMPC2:4"),
         ("pmos", "reference", "XMCM"),
         ("nmos", "VSS", "~7.5/1 XMNU1:2 XMNU2:2 XMNU2:2 XMNU1:2 ~7.5/1 XMNL1 XMNL2 XMNL2 XMNL1 "
                         "~4/4 XMND XMCS XMRF ~4/4 XMBYP XMIN"),
         ("pmos", "VDD", "~8/1 XMTAIL:8 XMTAIL:8 XMBD:3 XMTAIL:8 XMTAIL:7 ~8/1 XMBN XMIP"),
         ("pmos", "tail", "XMCB1 XMCB2")],
        # input pair, feedback pseudo-resistor and reset switch beside the capacitor array
        [("pmos", "tail", "~25/0.5 XMIN1:2 XMIN2:2 XMIN2:2 XMIN1:2 XMIN1:2 XMIN2:2 XMIN2:2 XMIN1:2 ~25/0.5"),
         ("pmos", "summing", "XMFB"),
         ("nmos", "VSS", "XMRST"),
         ("array", ["~ ~ ~ ~ ~ ~ ~ ~ ~ ~ ~",
                    "~ XCIN1 XCIN2 XCIN3 XCIN4 XCIN5 XCIN6 XCIN7 XCIN8 ~ ~",
                    "~ XCIN9 XCIN10 XCIN11 XCIN12 XCF XCIN13 XCIN14 XCIN15 XCIN16 ~",
                    "~ XCIN17 XCIN18 XCIN19 XCIN20 XCIN21 XCIN22 XCIN23 XCIN24 XCIN25 ~",
                    "~ ~ XCIN26 XCIN27 XCIN28 XCIN29 XCIN30 XCIN31 XCIN32 XCIN33 ~",
                    "~ ~ ~ ~ ~ ~ ~ ~ ~ ~ ~"])],
    ],
    # The reference lies next to VSS in every channel and on the spine, and VOUT far from it, because VOUT
    # coupled into the reference returns amplified by the non-inverting gain of 34: 24 fF from VOUT raised
    # the gain by 1.1 dB. VOUT takes the outer spine line and the top track of its channels below the inputs,
    # with RDY and the reset gate at the far side, which keeps its wiring load low for the upper corner. The
    # summing node and the gate take the top tracks of the last channel and the spine lines nearest the cell,
    # so that their lines stay short.
    "order": {"RDY": -10, "reset": -9, "VSS": -8, "reference": -7, "VDD": -6, "IPRE": -5, "tail": -4,
              "drain_ref": -3, "drain_out": -2, "VOUT": 5, "ENV": 8, "gate": 9, "summing": 10},
    "spine": ["VOUT", "SPD", "RDY", "reset", "VCM", "IPRE", "drain_out", "drain_ref", "tail", "VDD", "VSS",
              "reference", "ENV", "gate", "summing"],
    "short": True,
}

GUARD = {
    "rows": [
        # high side of the window, with the gates that it drives
        [("pmos", "high_tail", "~0.5/1 xhigh_ref_1 xhigh_ref_2 xhigh_in xhigh_ref_3 xhigh_ref_4 ~0.5/1"),
         ("nmos", "VSS", "xset_high xhold_high xdone_high ~1/2 xhigh_sink_1 xhigh_sink_2! xhigh_diode! xhigh_sink_3 "
                         "xhigh_sink_4! ~1/2")],
        # IGUARD units, the diodes spread along the row
        [("pmos", "VDD", "~0.5/4 xhigh_tail xdiode_1 xhold_sense xhold_source xdiode_2 xqual_sense xqual_source xdiode_3 "
                         "xlow_load xlow_load_2 xlow_tail xlow_tail_2 xdiode_4 ~0.5/4")],
        # timers
        [("cap", "xqual_cap"), ("cap", "xhold_cap"),
         ("nmos", "VSS", "xqual_reset xqual_arm xhold_low xqual_done_reset xqual_done_arm xdone_low xarm_n"),
         ("pmos", "VDD", "xqual_switch xhold_arm xdone_arm xarm_p")],
        # low side of the window and its gain stage
        [("nmos", "VSS", "xlow_gain ~1/2 xlow_sink_1 xlow_sink_2! xlow_diode_2 xlow_diode_1 xlow_sink_3 xlow_sink_4! ~1/2"),
         ("pmos", "low_tail", "~0.5/1 xlow_ref_1 xlow_ref_2 xlow_ref_3 xlow_ref_4 xlow_ref_5 xlow_ref_6 xlow_ref_7 xlow_ref_8 "
                              "xlow_in xlow_ref_9 xlow_ref_10 xlow_ref_11 xlow_ref_12 xlow_ref_13 xlow_ref_14 xlow_ref_15 "
                              "xlow_ref_16 ~0.5/1")],
        # hold latch pull-downs and the output gate
        [("nmos", "VSS", "xset_low xclear_done xclear_arm xlatch_idle_n xlatch_active_n xout_idle_n:2 xout_arm_n"),
         ("pmos", "VDD", "xout_arm_p xout_idle_p1 xout_idle_p2")],
        # hold latch pull-ups and their limiters
        [("pmos", "VDD", "xlimit_idle_1 xlimit_idle_2 xlimit_idle_3 xlatch_idle_p xlatch_active_p xlimit_active_3 "
                         "xlimit_active_2 xlimit_active_1")],
    ],
    # The window's outputs, the mirror gates and the timer nodes move at a unit's current, so every fF on them
    # delays the guard. Each side of the window keeps its output, mirror gate and the gates that it drives in its
    # own row, with VSS between the output and the mirror gate, because coupling between them slows the mirror's
    # release. ramp runs beside high_mirror, so its fall at a high-side fire helps that release. The latch nodes and
    # HOLD lie at the far side of every channel and at the left of the spine.
    "order": {"high": -12, "low": -12, "high_ref_1": -11, "high_ref_2": -11, "high_ref_3": -11, "low_diode": -11,
              "high_tail": -10.8, "VSS": -10.5, "high_mirror": -10, "low_mirror": -10, "qual": -9, "qual_feed": -8.5,
              "low_tail": -8, "low_b": -7, "ramp": -6, "done": -5, "IGUARD": -4.5, "ARM": -4.5, "qual_done": -4,
              "VOUT": -5.8, "VCM": -5.7, "idle": 8, "VDD": 9, "active": 10, "HOLD": 11},
    "spine": ["HOLD", "active", "idle", "ARM", "arm_b", "IGUARD", "VDD", "VCM", "VOUT", "VSS", "done", "ramp", "low_tail",
              "qual_feed", "qual", "low_b", "qual_done", "high_tail"],
    "short": True,
}

CELLS = {"ishel_bias": BIAS, "ishel_comparator": COMPARATOR, "ishel_preamp_loop": PREAMP, "ishel_threshold": THRESHOLD,
         "ishel_guard": GUARD}


def build(name, table, folder):
    cell = Cell(name, ROOT / "ip" / table.get("netlist", f"{name}.spice"))
    count_fingers(cell, table["rows"])
    art = wire(cell, table["rows"], table["order"], table["spine"], table.get("short", False))
    box = art.bbox()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    moved = Art()
    moved.add(art, -box.left, -box.bottom)
    moved.write(layout, top)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    print(f"layout: {name}: {len(cell.placed)} devices, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um, {path}")
    return path


def plot(gds, png):
    """A picture of the layout in the kit's layer colours: 1600 pixels wide for a long cell, else 1000."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(kit))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1600 if box.width() > 2 * box.height() else 1000
    view.save_image(str(png), width, round(width * box.height() / box.width()) + 60)
    print(f"layout: plot {png}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="where the GDS files go")
    parser.add_argument("--plots", type=Path, help="also write layout_*.png here")
    args = parser.parse_args(argv)
    args.folder.mkdir(parents=True, exist_ok=True)
    for name, table in CELLS.items():
        gds = build(name, table, args.folder)
        if args.plots:
            plot(gds, args.plots / f"layout_{name.split('_')[1]}.png")


if __name__ == "__main__":
    sys.exit(main())
