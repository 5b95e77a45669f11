#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout/kobrel_core.py  gdstk layout of the amplifier, bias and slicer
# ----------------------------------------------------------------------------
"""Draws kobrel_amp, kobrel_bias and kobrel_slicer into build/gds/{cell}.gds.

A block is a stack of rows inside a p-tap guard ring. Each row places its
elements (finger rows, taps, resistor banks) left to right; gates leave
downwards and diffusion columns upwards on metal 1 to metal 2 tracks in the
channels between rows. Nets that reach more than one channel are joined by
metal 3 spines; VSS tracks end on the guard ring. A MIM is drawn over the rows.
"""

import datetime
import sys
from pathlib import Path

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "urpm": (79, 20),
}

# ---- Rules used -------------------------------------------------------------
GRID = 0.005
GATE_GAP = 0.31          # gate to gate across an inner diffusion column
END = 0.125              # diffusion edge to the end column's centre
STRIP = (-0.62, -0.30)   # gate poly strip below the diffusion
GATE_CONTACT = -0.455    # centre of the gate licon
LEG = 0.26               # metal 1 leg width, via 1 inside by 0.055
TRACK = 0.3              # metal 2 track width, via 2 inside by 0.05
TRACK_PITCH = 0.46
SPINE = 0.34             # metal 3 spine width, via 2 inside by 0.07
SPINE_PITCH = 0.72
ROW_GAP = 0.25           # clearance between a row and its channels
ELEMENT_GAP = 0.6
RESISTOR_GAP = 1.2
RING = 0.41              # guard ring tap width
RING_MARGIN = 1.0
HEAD = 2.16              # poly resistor head: 2.0 slot with 0.08 around it
SEGMENT_GAP = 0.4
SPACING = {"nsdm": 0.38, "psdm": 0.38, "lvtn": 0.38, "rpm": 0.84, "urpm": 0.84}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def fine(value):
    """Cuts on a 0.01 grid: Magic drops diffusion contacts set on odd 5 nm steps."""
    return round(round(value / 0.01) * 0.01, 3)


class Element:
    """Shapes and terminals of one element in its own coordinates."""

    def __init__(self, kind):
        self.kind = kind            # n, p (in the n-well), r (resistor)
        self.shapes = []            # (layer, x0, y0, x1, y1)
        self.implants = []          # (layer, x0, y0, x1, y1), merged along the row
        self.terminals = []         # (net, x, y, side, layer)

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                            snap(max(x0, x1)), snap(max(y0, y1))))

    def bounds(self):
        shapes = self.shapes + self.implants
        return (min(s[1] for s in shapes), min(s[2] for s in shapes),
                max(s[3] for s in shapes), max(s[4] for s in shapes))


def contact_column(element, x, y0, y1):
    """licon, li, mcon and metal 1 up a diffusion or tap column from y0 to y1."""
    count = max(1, int((y1 - y0 + 0.16) / 0.34 + 1e-9))
    start = fine((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2)
    for index in range(count):
        y = snap(start + index * 0.34)
        element.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
    li0, li1 = start - 0.08, start + count * 0.34 - 0.17 + 0.08
    element.box("li", x - 0.085, li0, x + 0.085, li1)
    count = max(1, int((li1 - li0 + 0.18) / 0.36 + 1e-9))
    start = fine((li0 + li1) / 2 - (count * 0.36 - 0.19) / 2)
    for index in range(count):
        y = snap(start + index * 0.36)
        element.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    top = start + count * 0.36 - 0.19
    element.box("met1", x - LEG / 2, start - 0.06, x + LEG / 2, top + 0.06)
    return start - 0.06, top + 0.06


# ---- Elements ---------------------------------------------------------------

def mos(kind, width, length, columns, gate, threshold=""):
    """Finger row on one diffusion: columns[i] and columns[i + 1] flank finger i.

    A finger whose two columns are one net is a shorted dummy."""
    element = Element("p" if kind == "p" else "n")
    pitch = length + GATE_GAP
    fingers = len(columns) - 1
    right = 2 * END + fingers * pitch
    element.box("diff", 0, 0, right, width)
    implant = "psdm" if kind == "p" else "nsdm"
    element.implants.append((implant, -0.125, -0.125, snap(right + 0.125), snap(width + 0.125)))

    for index, net in enumerate(columns):
        x = END + index * pitch
        bottom, top = contact_column(element, x, 0.06, width - 0.06)
        element.terminals.append((net, x, top, "up", "met1"))

    gates = [END + (index + 0.5) * pitch for index in range(fingers)]
    real = [x for index, x in enumerate(gates) if columns[index] != columns[index + 1]]
    for index, x in enumerate(gates):
        if x in real:
            element.box("poly", x - length / 2, STRIP[0], x + length / 2, width + 0.13)
        else:
            dummy(element, x, length, width, END + (0 if index == 0 else fingers) * pitch)
    element.box("poly", real[0] - length / 2 - 0.13, STRIP[0],
                real[-1] + length / 2 + 0.13, STRIP[1])
    step = 1 if pitch >= 0.5 else 2
    contacts = real[::step]
    for x in contacts:
        y = GATE_CONTACT
        cut = fine(x - 0.085)
        element.box("licon", cut, y - 0.085, cut + 0.17, y + 0.085)
        element.box("li", cut - 0.08, y - 0.135, cut + 0.25, y + 0.135)
        element.box("mcon", cut, y - 0.085, cut + 0.17, y + 0.085)
        element.box("met1", cut - 0.045, y - 0.145, cut + 0.215, y + 0.145)
        element.terminals.append((gate, cut + 0.085, y + 0.145, "down", "met1"))
    element.box("npc", contacts[0] - 0.185, GATE_CONTACT - 0.185,
                contacts[-1] + 0.185, GATE_CONTACT + 0.185)
    if threshold == "lvt":
        element.implants.append(("lvtn", gates[0] - length / 2 - 0.18, -0.18,
                                 gates[-1] + length / 2 + 0.18, width + 0.18))
    return element


def dummy(element, x, length, width, column):
    """End finger whose gate, source and drain are all the outer column's net,
    so that LVS drops it: gate contact above the diffusion, li to the column."""
    element.box("poly", x - length / 2, -0.13, x + length / 2, width + 0.62)
    element.box("poly", x - max(length, 0.33) / 2, width + 0.29, x + max(length, 0.33) / 2, width + 0.62)
    cut, bottom = fine(x - 0.085), fine(width + 0.37)
    element.box("licon", cut, bottom, cut + 0.17, bottom + 0.17)
    element.box("npc", cut - 0.1, bottom - 0.1, cut + 0.27, bottom + 0.27)
    element.box("li", min(column - 0.085, cut - 0.08), bottom - 0.05,
                max(column + 0.085, cut + 0.25), bottom + 0.22)
    element.box("li", column - 0.085, width - 0.2, column + 0.085, bottom + 0.22)


def tap(kind, net, height):
    """Substrate (p) or n-well (n) tie: one contacted tap column."""
    element = Element(kind)
    element.box("tap", 0, 0, 0.41, height)
    implant = "nsdm" if kind == "p" else "psdm"
    element.implants.append((implant, -0.125, -0.125, 0.535, snap(height + 0.125)))
    bottom, top = contact_column(element, 0.205, 0.06, height - 0.06)
    element.terminals.append((net, 0.205, top, "up", "met1"))
    return element


def resistors(kind, width, parts, vertical=True):
    """Bank of poly resistors, each straight segments joined in metal 1.

    parts: (net_a, net_b, segments, segment_length). Vertical segments stand
    side by side; horizontal ones are stacked, one stack a resistor. net_a
    leaves downwards from the first segment, net_b from the last one's free end."""
    element = Element("r")
    pitch = width + SEGMENT_GAP
    slots = [0.0] if width < 1 else [-0.355, 0.355]
    along = 0.0         # start of the next resistor along the bank

    def box(layer, u0, v0, u1, v1, shift):
        if vertical:
            element.box(layer, shift + v0, u0, shift + v1, u1)
        else:
            element.box(layer, shift + u0, v0, shift + u1, v1)

    for net_a, net_b, segments, length in parts:
        shift = along if vertical else along + HEAD
        for index in range(segments):
            v = index * pitch
            box("poly", -HEAD, v, length + HEAD, v + width, shift)
            box("polyres", 0, v, length, v + width, shift)
            for u0 in (-HEAD, length):
                for offset in slots:
                    sv = v + width / 2 + offset
                    box("licon", u0 + 0.08, sv - 0.095, u0 + 2.08, sv + 0.095, shift)
                    for row in range(5):
                        mu = u0 + 0.275 + row * 0.36
                        box("mcon", mu, sv - 0.085, mu + 0.17, sv + 0.085, shift)
                box("li", u0, v, u0 + HEAD, v + width, shift)
                box("met1", u0 + 0.215, v + 0.03, u0 + 1.945, v + width - 0.03, shift)
            if index:
                u0 = length + 0.215 if index % 2 else -HEAD + 0.215
                box("met1", u0, v - pitch + width / 2, u0 + 1.73, v + width / 2, shift)
        last = (segments - 1) * pitch
        far = length + 1.08 if segments % 2 else -1.08
        if vertical:
            element.terminals.append((net_a, shift + width / 2, -HEAD + 0.215, "down", "met1"))
            if segments % 2:
                element.terminals.append((net_b, shift + last + width / 2, length + 1.945, "up", "met1"))
            else:
                element.terminals.append((net_b, shift + last + width / 2, -HEAD + 0.215, "down", "met1"))
            along += last + width + RESISTOR_GAP
        else:
            element.terminals.append((net_a, shift - 1.08, 0.03, "down", "met1"))
            element.terminals.append((net_b, shift + far, last + width - 0.03, "up", "met1"))
            along += length + 2 * HEAD + RESISTOR_GAP
    poly = [s for s in element.shapes if s[0] == "poly"]
    x0, y0 = min(s[1] for s in poly), min(s[2] for s in poly)
    x1, y1 = max(s[3] for s in poly), max(s[4] for s in poly)
    marker = "rpm" if kind == "high" else "urpm"
    element.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    grow = (0.46, 0.2) if vertical else (0.2, 0.46)
    outline = (marker, snap(x0 - grow[0]), snap(y0 - grow[1]), snap(x1 + grow[0]), snap(y1 + grow[1]))
    element.implants.append(outline)
    if kind == "high":
        element.implants.append(("psdm",) + outline[1:])
    return element


# ---- Block ------------------------------------------------------------------

class Block:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    def build(self, rows, spine_limit=None, spined=(), last=()):
        """Place rows bottom to top, with spines left of spine_limit; the nets
        in last take the top lanes of each channel, above the ends of the
        spines that rise from below."""
        start = RING + RING_MARGIN + 0.6
        # a net with one terminal in the block (the middle of a series stack)
        # needs no leg or track: left unrouted, it has no metal to couple
        # through (the first stage's stack nodes took 0.1 to 0.3 fF each from
        # CLKR and the later stages and closed a ring through the slicer)
        count = {}
        for row in rows:
            for element in row:
                for terminal in element.terminals:
                    count[terminal[0]] = count.get(terminal[0], 0) + 1
        for row in rows:
            for element in row:
                element.terminals = [terminal for terminal in element.terminals
                                     if count[terminal[0]] > 1 or terminal[0] in self.ports]
        placed = []
        for row in rows:
            x, previous, items = start, None, []
            for element in row:
                left, _, right, _ = element.bounds()
                if previous is not None:
                    x += RESISTOR_GAP if "r" in (previous.kind, element.kind) else ELEMENT_GAP
                x = fine(x - left)
                items.append([element, x, 0.0])
                x += right
                previous = element
            placed.append(items)
        self.right = max(item[1] + item[0].bounds()[2] for items in placed for item in items)

        def legs(items, side):
            return [(net, x + tx) for element, x, _ in items
                    for net, tx, _, where, _ in element.terminals if where == side]

        groups = [([], legs(placed[0], "down"))]
        groups += [(legs(placed[k - 1], "up"), legs(placed[k], "down")) for k in range(1, len(placed))]
        groups += [(legs(placed[-1], "up"), [])]

        # spines: nets in more than one channel, each on its own slot near its legs
        found = {}
        for index, (ups, downs) in enumerate(groups):
            for net, x in ups + downs:
                found.setdefault(net, {}).setdefault(index, []).append(x)
        limit = self.right if spine_limit is None else spine_limit
        slots = [fine(start + k * SPINE_PITCH) for k in range(int((limit - start) / SPINE_PITCH) + 1)]
        self.spine_x = {}
        for net in sorted(found, key=lambda n: sorted(x for xs in found[n].values() for x in xs)[0]):
            if net == "VSS" or (len(found[net]) < 2 and net not in spined):
                continue
            xs = sorted(x for xs in found[net].values() for x in xs)
            free = [slot for slot in slots if all(abs(slot - x) >= 0.3 for x in xs)]
            if not free:
                raise SystemExit(f"kobrel_core: {self.name}: no spine slot for {net}")
            middle = xs[len(xs) // 2]
            self.spine_x[net] = min(free, key=lambda slot: abs(slot - middle))
            slots.remove(self.spine_x[net])
        self.ring_right = fine(self.right + RING_MARGIN + 0.6)

        # tracks packed into lanes, bottom to top
        self.channels = []
        y = start
        for index, (ups, downs) in enumerate(groups):
            spans = {}
            for net, x in ups + downs:
                span = spans.setdefault(net, [x, x])
                span[0], span[1] = min(span[0], x), max(span[1], x)
            for net, span in spans.items():
                if net in self.spine_x:
                    span[0], span[1] = min(span[0], self.spine_x[net]), max(span[1], self.spine_x[net])
                if net == "VSS":
                    span[1] = self.ring_right + RING
            lanes = self.pack(ups, downs, spans, last)
            self.channels.append({net: snap(y + TRACK / 2 + lane * TRACK_PITCH)
                                  for lane, nets in enumerate(lanes) for net in nets})
            y += len(lanes) * TRACK_PITCH + ROW_GAP
            if index == len(placed):
                break
            items = placed[index]
            origin = fine(y - min(item[0].bounds()[1] for item in items))
            for item in items:
                item[2] = origin
            y = origin + max(item[0].bounds()[3] for item in items) + ROW_GAP
        self.top = y
        self.wells = []
        for index, items in enumerate(placed):
            self.draw_row(items)
        self.bridge_wells()
        self.route(placed)

    @staticmethod
    def pack(ups, downs, spans, last=()):
        """Lanes of one channel, bottom to top: tracks whose spans keep 0.6 apart
        share a lane, and a leg rising from the row below never crosses a leg
        falling from the row above on metal 1. Nets in last, and those that
        must lie above them, wait until every other net has its lane."""
        below = {net: set() for net in spans}
        for up, x_up in ups:
            for down, x_down in downs:
                if up != down and abs(x_up - x_down) < LEG + 0.2:
                    below[down].add(up)
        held = {net for net in spans if net in last}
        grown = True
        while grown:
            grown = False
            for net in spans:
                if net not in held and below[net] & held:
                    held.add(net)
                    grown = True
        lanes, done = [], set()
        while len(done) < len(spans):
            lane = []
            waiting = held if set(spans) - done - held else set()
            for net in sorted(set(spans) - done - waiting, key=lambda n: spans[n][0]):
                if below[net] <= done and all(spans[net][0] > spans[other][1] + 0.6 or
                                              spans[other][0] > spans[net][1] + 0.6 for other in lane):
                    lane.append(net)
            if not lane:
                raise SystemExit(f"kobrel_core: crossing legs among {sorted(set(spans) - done)}")
            lanes.append(lane)
            done.update(lane)
        return lanes

    def draw_row(self, placed):
        implants = {}
        for element, x, y in placed:
            for layer, x0, y0, x1, y1 in element.shapes:
                self.box(layer, x + x0, y + y0, x + x1, y + y1)
            for layer, x0, y0, x1, y1 in element.implants:
                implants.setdefault(layer, []).append([x + x0, y + y0, x + x1, y + y1])
        # same-layer implants closer than their spacing become one box
        for layer, boxes in implants.items():
            boxes.sort()
            merged = [boxes[0]]
            for box in boxes[1:]:
                last = merged[-1]
                if box[0] - last[2] < SPACING[layer]:
                    merged[-1] = [min(last[0], box[0]), min(last[1], box[1]),
                                  max(last[2], box[2]), max(last[3], box[3])]
                else:
                    merged.append(box)
            for box in merged:
                self.box(layer, *box)
        wells = [(x + e.bounds()[0], x + e.bounds()[2],
                  y + max(s[4] for s in e.shapes if s[0] in ("diff", "tap")))
                 for e, x, y in placed if e.kind == "p"]
        if wells:
            y = placed[0][2]
            well = (min(w[0] for w in wells) - 0.06, y - 0.18,
                    max(w[1] for w in wells) + 0.06, max(w[2] for w in wells) + 0.18)
            self.box("nwell", *well)
            self.wells.append(well)

    def bridge_wells(self):
        """n-wells of neighbouring rows closer than 1.27 become one."""
        for lower, upper in zip(self.wells, self.wells[1:]):
            if upper[1] - lower[3] < 1.27 and upper[1] > lower[3]:
                self.box("nwell", min(lower[0], upper[0]), lower[3] - 0.01,
                         max(lower[2], upper[2]), upper[1] + 0.01)

    def route(self, placed):
        spans = {}
        for index, items in enumerate(placed):
            for element, x, y in items:
                for net, tx, ty, side, layer in element.terminals:
                    number = index if side == "down" else index + 1
                    track = self.channels[number][net]
                    tx, ty = snap(x + tx), snap(y + ty)
                    span = spans.setdefault((number, net), [net, track, tx, tx])
                    span[2], span[3] = min(span[2], tx), max(span[3], tx)
                    if layer == "met1":
                        low, high = sorted((ty, track + (0.16 if side == "up" else -0.16)))
                        self.box("met1", tx - LEG / 2, low, tx + LEG / 2, high)
                        self.box("via", tx - 0.075, track - 0.075, tx + 0.075, track + 0.075)
                    else:
                        self.box("met3", tx - 0.2, track - 0.2, tx + 0.2, ty)
                        self.box("via2", tx - 0.1, track - 0.1, tx + 0.1, track + 0.1)
        self.tracks = {}
        for net, track, x0, x1 in spans.values():
            x0, x1 = x0 - 0.2, x1 + 0.2
            if net in self.spine_x:
                spine = self.spine_x[net]
                x0, x1 = min(x0, spine - 0.2), max(x1, spine + 0.2)
                self.box("via2", spine - 0.1, track - 0.1, spine + 0.1, track + 0.1)
            if net == "VSS":
                x1 = self.ring_right + RING / 2 + 0.2
                self.box("via", self.ring_right + RING / 2 - 0.075, track - 0.075,
                         self.ring_right + RING / 2 + 0.075, track + 0.075)
            self.box("met2", x0, track - TRACK / 2, x1, track + TRACK / 2)
            self.tracks.setdefault(net, []).append((x0, track - TRACK / 2, x1, track + TRACK / 2))
        for net, x in self.spine_x.items():
            ys = [track for n, track, _, _ in spans.values() if n == net]
            self.box("met3", x - SPINE / 2, min(ys) - 0.2, x + SPINE / 2, max(ys) + 0.2)

    def ring(self):
        """p-tap guard ring tied to VSS, contacted all round."""
        x0, y0 = 0.0, 0.0
        x1, y1 = self.ring_right + RING, self.top + RING_MARGIN
        self.outline = (x0, y0, x1, y1)
        for layer in ("tap", "li", "met1"):
            for a, b, c, d in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1),
                               (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
                self.box(layer, a, b, c, d)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + RING + 0.125)
        self.box("psdm", x0 - 0.125, y1 - RING - 0.125, x1 + 0.125, y1 + 0.125)
        self.box("psdm", x0 - 0.125, y0 - 0.125, x0 + RING + 0.125, y1 + 0.125)
        self.box("psdm", x1 - RING - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        centre = RING / 2
        for cut, pitch in (("licon", 0.34), ("mcon", 0.36)):
            for along, (a0, a1) in (("x", (x0 + 0.6, x1 - 0.6)), ("y", (y0 + 0.6, y1 - 0.6))):
                count = int((a1 - a0 - 0.17) / pitch) + 1
                for i in range(count):
                    p = a0 + i * pitch
                    if along == "x":
                        for yc in (y0 + centre, y1 - centre):
                            self.box(cut, p, yc - 0.085, p + 0.17, yc + 0.085)
                    else:
                        for xc in (x0 + centre, x1 - centre):
                            self.box(cut, xc - 0.085, p, xc + 0.085, p + 0.17)

    def mim_over(self, width, height, top_net, bottom_net, y0):
        """cap_mim_m3_1 over the rows: the metal 4 top plate reaches its net's
        spine through via 3; the bottom plate either takes via 2 down to the
        VSS tracks under a tab at its right, or carries its port label."""
        x0 = fine(self.ring_right - RING_MARGIN - 1.2 - width)
        if x0 - 0.2 - (max(self.spine_x.values()) + SPINE / 2) < 1.34:
            raise SystemExit(f"kobrel_core: {self.name}: MIM too close to the spines")
        x1, y1 = x0 + width, y0 + height
        self.box("capm", x0, y0, x1, y1)
        self.box("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        self.box("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y1 - 0.195)
        count_x, count_y = int((width - 0.4) / 0.4), int((height - 0.4) / 0.4)
        left = fine(x0 + width / 2 - (count_x * 0.4 - 0.2) / 2)
        bottom = fine(y0 + height / 2 - (count_y * 0.4 - 0.2) / 2)
        for i in range(count_x):
            for j in range(count_y):
                self.box("via3", left + 0.4 * i, bottom + 0.4 * j, left + 0.4 * i + 0.2, bottom + 0.4 * j + 0.2)
        spine = self.spine_x[top_net]
        tab = fine(y0 + height / 2)
        self.box("met4", spine - 0.2, tab - 0.2, x0 + 1.0, tab + 0.2)
        self.box("via3", spine - 0.1, tab - 0.1, spine + 0.1, tab + 0.1)
        ys = [(t[1] + t[3]) / 2 for t in self.tracks[top_net]] + [tab]
        self.box("met3", spine - SPINE / 2, min(ys) - 0.2, spine + SPINE / 2, max(ys) + 0.2)
        if bottom_net == "VSS":
            self.box("met3", x1, y0 - 0.2, x1 + 1.0, y1 + 0.2)
            found = 0
            for tx0, ty0, tx1, ty1 in self.tracks["VSS"]:
                track = (ty0 + ty1) / 2
                if tx0 < x1 + 0.4 and tx1 > x1 + 0.8 and y0 < track < y1:
                    self.box("via2", x1 + 0.5, track - 0.1, x1 + 0.7, track + 0.1)
                    found += 1
            if not found:
                raise SystemExit(f"kobrel_core: {self.name}: no VSS track under the MIM tab")
        else:
            self.plates = (bottom_net, (x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2))
        self.top = max(self.top, y1 + 0.2 + RING_MARGIN)

    def labels(self):
        plate = getattr(self, "plates", (None, None))
        for port in self.ports:
            if port == plate[0]:
                x0, y0, x1, y1 = plate[1]
                pin, text = (70, 16), (70, 5)
            elif port in self.tracks:
                x0, y0, x1, y1 = max(self.tracks[port], key=lambda t: t[2] - t[0])
                pin, text = (69, 16), (69, 5)
            else:
                raise SystemExit(f"kobrel_core: {self.name}: port {port} has no metal")
            self.box(pin, x0, y0, x1, y1)
            self.cell.add(gdstk.Label(port, ((x0 + x1) / 2, (y0 + y1) / 2),
                                      layer=text[0], texttype=text[1]))

    def write(self, folder):
        self.ring()
        self.labels()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = folder / f"{self.name}.gds"
        library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
        # the area of every shape's extent (implants past the ring included), as
        # signoff's CELL.area_um2 reads it, not the ring's outline
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{self.name}_area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
        return path


# ---- Blocks -----------------------------------------------------------------

def alternate(first, second, fingers):
    """Columns of a plain finger row: first, second, first, ..."""
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def amplifier():
    block = Block("kobrel_amp", ["VDD", "VSS", "XI", "XO", "IBAMP", "EN", "BIASOK"])
    # amplifier, equaliser, power-down clamp and enable logic
    row_n = [
        tap("n", "VSS", 1.0),
        mos("n", 5.75, 1, alternate("VSS", "XO", 20), "XI"),            # XMN 115/1
        mos("n", 5, 0.5, ["XO", "XI", "XO"], "RUNB", "lvt"),            # XMQN 10/0.5
        mos("n", 1, 0.15, ["XO", "VSS"], "ENB"),                        # XMCL
        mos("n", 0.42, 0.15, ["ENB", "VSS"], "EN"),                     # XMEN1
        mos("n", 0.42, 0.15, ["RUNB", "NA"], "EN"),                     # XMRN1
        mos("n", 0.42, 0.15, ["NA", "VSS"], "BIASOK"),                  # XMRN2
        mos("n", 0.42, 0.15, ["RUN", "VSS"], "RUNB"),                   # XMRN3
    ]
    # gate bias resistor, 150 um as 5 x 30
    row_r = [resistors("xhigh", 0.35, [("XI", "XO", 5, 30)], vertical=False)]
    # load mirror 1 : 23, XMPD's finger between the two halves of XMPL
    load = ["SL"] + alternate("SL", "XO", 12) + ["SL"]
    row_load = [
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, load, "IBAMP", "lvt"),                           # XMPL, 12 fingers
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, ["SD", "SD", "IBAMP", "IBAMP"], "IBAMP", "lvt"), # XMPD
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, alternate("SL", "XO", 11) + ["XO"], "IBAMP", "lvt"),  # XMPL, 11 fingers
        tap("p", "VDD", 1.0),
    ]
    # power-down switches, equaliser PMOS and enable logic
    row_p = [
        tap("p", "VDD", 1.0),
        mos("p", 2.875, 0.15, alternate("VDD", "SL", 8), "ENB"),        # XMSL 23/0.15
        mos("p", 1, 0.15, ["VDD", "SD"], "ENB"),                        # XMSD
        mos("p", 2, 0.15, ["XO", "XI", "XO"], "RUN"),                   # XMQP 4/0.15
        mos("p", 0.84, 0.15, ["IBAMP", "VDD"], "EN"),                   # XMPU
        mos("p", 0.84, 0.15, ["ENB", "VDD"], "EN"),                     # XMEP1
        mos("p", 0.42, 0.15, ["RUNB", "VDD"], "EN"),                    # XMRP1
        mos("p", 0.42, 0.15, ["VDD", "RUNB"], "BIASOK"),                # XMRP2
        mos("p", 0.84, 0.15, ["RUN", "VDD"], "RUNB"),                   # XMRP3
        tap("p", "VDD", 1.0),
    ]
    block.build([row_n, row_r, row_load, row_p])
    return block


def bias():
    block = Block("kobrel_bias", ["VDD", "VSS", "EN", "IBAMP", "IBDET", "IBCMP", "BIASOK"])
    # beta multiplier and output sinks, unit finger 1.25/1, gate VN:
    # K = 4 array in two halves round the unit XM1 and its 1:1 copy XMOA
    # (centroid), the 1:4 copies XMOD and XMOC at the ends, dummies outside
    beta = ["VR", "VR"] + alternate("VR", "VP", 8)[1:] + ["VR"]
    centre = ["IBDET", "IBDET", "VSS", "IBAMP", "VSS", "VN", "VSS", "VN", "VSS",
              "IBAMP", "VSS", "IBCMP", "IBCMP"]
    row_mirror = [
        tap("n", "VSS", 1.0),
        mos("n", 1.25, 1, beta, "VN"),                                  # XM2A, XM2B
        mos("n", 1.25, 1, centre, "VN"),                                # XM1, XMOA, XMOD, XMOC
        mos("n", 1.25, 1, beta, "VN"),                                  # XM2C, XM2D
        tap("n", "VSS", 1.0),
    ]
    # start-up, power-down clamps, BIASOK logic, bias resistor 30 um as 2 x 15
    row_logic = [
        tap("n", "VSS", 1.0),
        mos("n", 0.62, 1, ["NOK", "VSS"], "VN"),                        # XMKN 1:8
        mos("n", 2, 0.5, ["VST", "VSS"], "VN"),                         # XMS2
        mos("n", 1, 0.5, ["VP", "VN"], "VST"),                          # XMS3
        mos("n", 0.42, 0.15, ["VN", "VSS"], "ENB"),                     # XMPD
        mos("n", 0.42, 0.15, ["VST", "VSS"], "ENB"),                    # XMS4
        mos("n", 0.42, 0.15, ["NOK", "VSS"], "ENB"),                    # XMKR
        mos("n", 0.42, 0.15, ["ENB", "VSS"], "EN"),                     # XMEN1
        mos("n", 0.42, 0.15, ["NOKB", "VSS"], "NOK"),                   # XMK1N
        mos("n", 0.42, 0.15, ["BIASOK", "VSS"], "NOKB"),                # XMK2N
        resistors("high", 1.41, [("VR", "VSS", 2, 15)], vertical=False),  # XRB
    ]
    # PMOS mirror 2/2 fingers: XM3 and XM4 common-centroid, XMKP at the end
    mirror = ["NOK", "NOK", "VDD", "VP", "VDD", "VN", "VDD", "VN", "VDD", "VP", "VDD", "VDD"]
    row_p = [
        tap("p", "VDD", 1.0),
        mos("p", 2, 2, mirror, "VP", "lvt"),                            # XM3, XM4, XMKP
        tap("p", "VDD", 1.0),
        mos("p", 0.84, 0.15, ["VP", "VDD"], "EN"),                      # XMPU
        mos("p", 0.84, 0.15, ["ENB", "VDD"], "EN"),                     # XMEP1
        mos("p", 0.84, 0.15, ["NOKB", "VDD"], "NOK"),                   # XMK1P
        mos("p", 0.84, 0.15, ["BIASOK", "VDD"], "NOKB"),                # XMK2P
        mos("p", 0.84, 8, ["VST", "VDD"], "ENB"),                       # XMS1
        tap("p", "VDD", 1.0),
    ]
    block.build([row_mirror, row_logic, row_p], spine_limit=10.5, spined=("NOK",))
    # BIASOK delay capacitor over the rows, 900 um2 as 36 x 25
    block.mim_over(36, 25, "NOK", "VSS", 2.4)
    return block


def slicer():
    block = Block("kobrel_slicer", ["VDD", "VSS", "XI", "CLKR", "EN", "BIASOK"])
    # first stage: three units side by side, NMOS pairs in series
    row_n = [
        tap("n", "VSS", 1.0),
        mos("n", 0.84, 0.15, ["sink1", "sink1", "foot1", "first", "foot2", "sink1",
                              "foot3", "first", "first"], "input"),      # XMn1u1..3
        mos("n", 0.42, 0.15, ["first", "VSS"], "disable"),              # XMc1
        mos("n", 0.84, 0.15, ["second", "foot4", "sink2"], "first"),    # XMn2a, XMn2b
        mos("n", 0.42, 0.15, ["second", "VSS"], "disable"),             # XMc2
        mos("n", 0.42, 0.5, ["second", "hyn"], "first"),                # XMin
        mos("n", 0.42, 0.15, ["hyn", "hys"], "third"),                  # XMhn
        mos("n", 0.84, 0.15, ["third", "foot5", "sink3"], "second"),    # XMn3a, XMn3b
        mos("n", 0.84, 0.15, ["CLKR", "VSS"], "third"),                 # XMn4
        mos("n", 0.84, 0.15, ["CLKR", "VSS"], "disable"),               # XMn5
        mos("n", 0.42, 0.5, ["disable", "stack"], "EN"),                # XMa3
        mos("n", 0.42, 0.5, ["stack", "VSS"], "BIASOK"),                # XMa4
        tap("n", "VSS", 1.0),
        resistors("high", 0.35, [("VSS", "hys", 2, 6)], vertical=False),  # XRhn
    ]
    row_p = [
        tap("p", "VDD", 1.0),
        mos("p", 1.26, 0.15, ["source1", "source1", "first", "source1", "first", "first"],
            "input"),                                                   # XMp1u1..3
        mos("p", 3, 0.5, ["VDD", "head1", "VDD"], "disable"),           # XMh1 6/0.5
        mos("p", 2, 0.5, ["head2", "VDD"], "disable"),                  # XMh2
        mos("p", 1.26, 0.15, ["second", "source2"], "first"),           # XMp2
        mos("p", 2.52, 0.15, ["second", "hyp"], "first"),               # XMip
        mos("p", 2.52, 0.15, ["hyp", "hyr"], "third"),                  # XMhp
        mos("p", 1.26, 0.15, ["third", "source3"], "second"),           # XMp3
        mos("p", 2.52, 0.15, ["pass", "VDD"], "disable"),               # XMp4
        mos("p", 2.52, 0.15, ["CLKR", "pass"], "third"),                # XMp5
        mos("p", 0.42, 0.5, ["disable", "VDD"], "EN"),                  # XMa1
        mos("p", 0.42, 0.5, ["disable", "VDD"], "BIASOK"),              # XMa2
        tap("p", "VDD", 1.0),
        resistors("high", 0.35, [("hyr", "head2", 2, 9)], vertical=False),  # XRhp
    ]
    # degeneration resistors, one segment each, and the 177 um feedback resistor as
    # 6 x 29.5: every segment is one more model evaluation in each transient of the
    # macro, so the resistor is short (1.3 Mohm, with the 0.29 pF coupling capacitor)
    # and its segments long
    row_r = [
        resistors("xhigh", 0.35, [("input", "first", 6, 29.5)]),        # XRfb
        resistors("high", 0.35, [("head1", "source1", 1, 6), ("sink1", "VSS", 1, 4),
                                 ("head2", "source2", 1, 18), ("sink2", "VSS", 1, 12),
                                 ("VDD", "source3", 1, 18), ("sink3", "VSS", 1, 12)]),
    ]
    # the stage's output takes the top lane of each channel: a spine of the
    # later stages crossing its track coupled CLKR back into it (0.07 fF against
    # a gain of hundreds) and took the self-bias loop's margin to 31 degrees
    block.build([row_n, row_p, row_r], spine_limit=18, spined=("input",), last=("first", "sink1", "head1", "source1"))
    # coupling capacitor over the rows, bottom plate on XI
    block.mim_over(12, 12, "input", "XI", block.top - 14)
    return block


# ---- MIM field ----------------------------------------------------------------

UNIT = 25.0              # capm square of one cap_mim_m3_1
PITCH = 26.5
STRIPE = 2.0             # width of the metal 4 strips of a top plate
COLUMNS, ROWS = 6, 4     # C1 in the left three columns, C2 in the right three


class Field:
    """A cell drawn by hand, with no guard ring, written as the blocks are."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYER[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def label(self, net, metal, x0, y0, x1, y1):
        """Pin shape, and text on the metal's label purpose at its centre."""
        number = LAYER[metal][0]
        self.box((number, 16), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                  layer=number, texttype=5))

    def write(self, folder):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = folder / f"{self.cell.name}.gds"
        library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{self.cell.name}_area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
        return path


def caps():
    """kobrel_caps: C1 (XI) and C2 (XO), 12 units each on one metal 3 VSS plate.

    The right half mirrors the left, so C1 and C2 extract equal. XI and XO go
    down below the middle of the lower edge, where the amplifier sits under the
    field: met4, via3, a met3 island in a hole of the plate, via2, a met2 pad."""
    field = Field("kobrel_caps")
    width, height = (COLUMNS - 1) * PITCH + UNIT, (ROWS - 1) * PITCH + UNIT
    middle = width / 2
    # islands 1.4 below the capm (Magic's capm.11: 1.34), 0.5 inside their
    # holes (m3.3ab: 0.4 beside metal 3 wider than 3 um)
    top, bottom = -1.4, -2.6
    stacks = [("XI", middle - 1.75), ("XO", middle + 1.75)]
    plate = gdstk.rectangle((-0.3, bottom - 1.5), (width + 0.3, height + 0.3))
    holes = [gdstk.rectangle((x - 1.1, bottom - 0.5), (x + 1.1, top + 0.5)) for _, x in stacks]
    for polygon in gdstk.boolean(plate, holes, "not", layer=70, datatype=20):
        field.cell.add(polygon)

    # Each unit's metal 4 top plate is a cross of two strips over via3 (0.2 at
    # 0.2 gaps), which go on as the straps to the next units of the same half.
    # A full metal 4 plate extracted 58 fF more a unit (4.6 %): Magic's deck
    # couples metal 4 to the metal 3 plate through the capm, which in silicon
    # screens it; the 2 um cross leaves about 17 fF (1.3 %).
    near, far = UNIT / 2 - STRIPE / 2, UNIT / 2 + STRIPE / 2
    count = int((UNIT - 0.6 + 0.2) / 0.4)
    grid = [fine(UNIT / 2 - (count * 0.4 - 0.2) / 2 + 0.4 * i) for i in range(count)]
    inside = [v for v in grid if v > near + 0.09 and v + 0.2 < far - 0.09]
    for column in range(COLUMNS):
        for row in range(ROWS):
            x0, y0 = column * PITCH, row * PITCH
            x1, y1 = x0 + UNIT, y0 + UNIT
            field.box("capm", x0, y0, x1, y1)
            right = x0 + PITCH + 0.195 if column % (COLUMNS // 2) != COLUMNS // 2 - 1 else x1 - 0.195
            above = y0 + PITCH + 0.195 if row != ROWS - 1 else y1 - 0.195
            field.box("met4", x0 + 0.195, y0 + near, right, y0 + far)
            field.box("met4", x0 + near, y0 + 0.195, x0 + far, above)
            for u in grid:
                for v in inside:
                    field.box("via3", x0 + u, y0 + v, x0 + u + 0.2, y0 + v + 0.2)
                    if u not in inside:
                        field.box("via3", x0 + v, y0 + u, x0 + v + 0.2, y0 + u + 0.2)

    for net, x in stacks:
        field.box("met4", x - 0.6, bottom, x + 0.6, UNIT / 2 + STRIPE / 2)
        field.box("met3", x - 0.6, bottom, x + 0.6, top)
        field.box("met2", x - 0.6, bottom, x + 0.6, top)
        for vx in (x - 0.3, x + 0.1):
            for vy in (bottom + 0.3, bottom + 0.7):
                field.box("via3", vx, vy, vx + 0.2, vy + 0.2)
                field.box("via2", vx, vy, vx + 0.2, vy + 0.2)

    # XI and XO on the strips of the units over their stacks, VSS on the plate's lower strip
    inner = (COLUMNS // 2 - 1) * PITCH
    field.label("XI", "met4", inner + 0.195, near, inner + UNIT - 0.195, far)
    inner += PITCH
    field.label("XO", "met4", inner + 0.195, near, inner + UNIT - 0.195, far)
    field.label("VSS", "met3", 0, bottom - 1.4, width, bottom - 0.6)
    return field


BLOCKS = {"kobrel_amp": amplifier, "kobrel_bias": bias, "kobrel_slicer": slicer}
BLOCKS["kobrel_caps"] = caps


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    for name, make in BLOCKS.items():
        make().write(folder)


if __name__ == "__main__":
    main(sys.argv[1:])
