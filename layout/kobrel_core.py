#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout/kobrel_core.py  gdstk layout of the MIM field and the core beneath it
# ----------------------------------------------------------------------------
"""Draws kobrel_amp, kobrel_bias, kobrel_slicer and kobrel_caps into
build/gds/{cell}.gds; with --floorplan OUT.png also the macro's floorplan.

A block is a stack of rows inside a p-tap guard ring, on diffusion, poly, li,
metal 1 and metal 2 only, so that the MIM field can lie above it. Each row
places its elements (finger rows, taps, resistor banks) left to right; its
diffusion columns reach metal 2 tracks over the row, its gates and resistor
ends tracks in the channels between rows. A net whose tracks lie in several
bands is joined by a metal 1 spine in a slot that its rows share; VSS tracks
end on the guard ring. The field, kobrel_caps, is C1 and C2 on one metal 3
VSS plate.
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
SPINE_PITCH = 0.46       # metal 1 spines in a slot
SLOT_MARGIN = 0.3        # slot edge to its first spine
OVER_FIRST = 0.3         # first track over a row, above its diffusion's foot
ROW_GAP = 0.25           # clearance between a row and its channels
ELEMENT_GAP = 0.6
RESISTOR_GAP = 1.2
RING = 0.41              # guard ring tap width
RING_MARGIN = 0.3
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
        self.terminals = []         # (net, x, y, side, bottom): side column, up or down
        self.extent = None          # bounds of an element with no shapes (a slot)
        self.down_ok = False        # its columns may leave downwards
        self.up_ok = True           # its columns may leave upwards
        self.matched = False        # tracks that cross it span it whole

    def box(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, snap(min(x0, x1)), snap(min(y0, y1)),
                            snap(max(x0, x1)), snap(max(y0, y1))))

    def height(self):
        """Top of the diffusion or resistor: tracks over the element lie below it."""
        if self.extent:
            return self.extent[3]
        return max(s[4] for s in self.shapes if s[0] in ("diff", "tap", "polyres"))

    def bounds(self):
        if self.extent:
            return self.extent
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

def mos(kind, width, length, columns, gate, threshold="", capacitor=False, matched=False):
    """Finger row on one diffusion: columns[i] and columns[i + 1] flank finger i.

    A finger whose two columns are one net is a shorted dummy, unless the row
    is a capacitor (gate over a channel tied to one net). A lone short finger
    has its gate contact beside the diffusion, so that both its columns can
    leave downwards past the gate strip."""
    element = Element("p" if kind == "p" else "n")
    pitch = length + GATE_GAP
    fingers = len(columns) - 1
    right = 2 * END + fingers * pitch
    side = fingers == 1 and pitch < 0.9
    element.box("diff", 0, 0, right, width)
    implant = "psdm" if kind == "p" else "nsdm"
    element.implants.append((implant, -0.125, -0.125, snap(right + 0.125), snap(width + 0.125)))

    for index, net in enumerate(columns):
        x = END + index * pitch
        bottom, top = contact_column(element, x, 0.06, width - 0.06)
        element.terminals.append((net, x, top, "column", bottom))

    gates = [END + (index + 0.5) * pitch for index in range(fingers)]
    real = [x for index, x in enumerate(gates)
            if capacitor or columns[index] != columns[index + 1]]
    for index, x in enumerate(gates):
        if x in real:
            element.box("poly", x - length / 2, STRIP[0], x + length / 2, width + 0.13)
        else:
            dummy(element, x, length, width, END + (0 if index == 0 else fingers) * pitch)
    if side:
        # the cut on the 0.01 grid at most 0.245 past the diffusion (licon.14: 0.19)
        cuts = [round(int((right + 0.245) / 0.01 + 1e-6) * 0.01, 3)]
        element.box("poly", real[0] - length / 2, STRIP[0], cuts[0] + 0.25, STRIP[1])
    else:
        element.box("poly", real[0] - length / 2 - 0.13, STRIP[0],
                    real[-1] + length / 2 + 0.13, STRIP[1])
        cuts = [fine(x - 0.085) for x in real[::1 if pitch >= 0.5 else 2]]
    for cut in cuts:
        y = GATE_CONTACT
        element.box("licon", cut, y - 0.085, cut + 0.17, y + 0.085)
        element.box("li", cut - 0.08, y - 0.135, cut + 0.25, y + 0.135)
        element.box("mcon", cut, y - 0.085, cut + 0.17, y + 0.085)
        element.box("met1", cut - 0.045, y - 0.145, cut + 0.215, y + 0.145)
        element.terminals.append((gate, cut + 0.085, y + 0.145, "down", y + 0.145))
    # npc 0.1 around each gate licon (licon.15), from the cuts as set on their grid
    element.box("npc", cuts[0] - 0.1, GATE_CONTACT - 0.185,
                cuts[-1] + 0.27, GATE_CONTACT + 0.185)
    if threshold == "lvt":
        element.implants.append(("lvtn", gates[0] - length / 2 - 0.18, -0.18,
                                 gates[-1] + length / 2 + 0.18, width + 0.18))
    element.matched = matched
    element.down_ok = side or pitch >= 0.9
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


def flipped(element):
    """The element upside down: its gates and resistor ends leave upwards, its
    columns downwards, and upwards only where they could leave downwards before."""
    top = element.height()

    def turn(shape):
        layer, x0, y0, x1, y1 = shape
        return (layer, x0, snap(top - y1), x1, snap(top - y0))

    element.shapes = [turn(s) for s in element.shapes]
    element.implants = [turn(s) for s in element.implants]
    sides = {"down": "up", "up": "down"}
    element.terminals = [(net, x, snap(top - bottom), sides.get(side, side), snap(top - y))
                         for net, x, y, side, bottom in element.terminals]
    element.up_ok, element.down_ok = element.down_ok, True
    return element


def tap(kind, net, height):
    """Substrate (p) or n-well (n) tie: one contacted tap column."""
    element = Element(kind)
    element.box("tap", 0, 0, 0.41, height)
    implant = "nsdm" if kind == "p" else "psdm"
    element.implants.append((implant, -0.125, -0.125, 0.535, snap(height + 0.125)))
    bottom, top = contact_column(element, 0.205, 0.06, height - 0.06)
    element.terminals.append((net, 0.205, top, "column", bottom))
    element.down_ok = True
    return element


def resistors(kind, width, parts, vertical=True, up=False):
    """Bank of poly resistors, each straight segments joined in metal 1.

    parts: (net_a, net_b, segments, segment_length). Vertical segments stand
    side by side; horizontal ones are stacked, one stack a resistor. net_a
    leaves downwards from the first segment (up: upwards, beside the stack's
    left end), net_b from the last one's free end."""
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
            element.terminals.append((net_a, shift + width / 2, -HEAD + 0.215, "down", -HEAD + 0.215))
            if segments % 2:
                element.terminals.append((net_b, shift + last + width / 2, length + 1.945, "up", length + 1.945))
            else:
                element.terminals.append((net_b, shift + last + width / 2, -HEAD + 0.215, "down", -HEAD + 0.215))
            along += last + width + RESISTOR_GAP
        else:
            if up:
                element.box("met1", shift - HEAD - 0.62, 0.03, shift - HEAD + 0.5, width - 0.03)
                element.terminals.append((net_a, shift - HEAD - 0.49, 0.03, "up", 0.03))
            else:
                element.terminals.append((net_a, shift - 1.08, 0.03, "down", 0.03))
            element.terminals.append((net_b, shift + far, last + width - 0.03, "up", last + width - 0.03))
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


def bank(kind, width, parts):
    """Horizontal resistors stacked one above another, left ends aligned.

    parts as for resistors(). Each end reaches a metal 2 track at its own
    height that runs to the left or right, to its net's slot (VSS: to the
    ring), so a bank needs no channel and its segments keep one pitch."""
    element = Element("r")
    pitch = width + SEGMENT_GAP
    v = 0.0
    for net_a, net_b, segments, length in parts:
        part = resistors(kind, width, [(net_a, net_b, segments, length)], vertical=False)
        for layer, x0, y0, x1, y1 in part.shapes:
            if layer != "npc":
                element.box(layer, x0, v + y0, x1, v + y1)
        a, b = part.terminals
        element.terminals.append((net_a, a[1], v + width / 2, "left", v + width / 2))
        side = "right" if segments % 2 else "left"
        y = v + (segments - 1) * pitch + width / 2
        element.terminals.append((net_b, b[1], y, side, y))
        v += segments * pitch
    poly = [s for s in element.shapes if s[0] == "poly"]
    x0, y0 = min(s[1] for s in poly), min(s[2] for s in poly)
    x1, y1 = max(s[3] for s in poly), max(s[4] for s in poly)
    element.box("npc", x0 - 0.095, y0 - 0.095, x1 + 0.095, y1 + 0.095)
    outline = ("rpm" if kind == "high" else "urpm", snap(x0 - 0.2), snap(y0 - 0.46),
               snap(x1 + 0.2), snap(y1 + 0.46))
    element.implants.append(outline)
    if kind == "high":
        element.implants.append(("psdm",) + outline[1:])
    return element


# ---- Block ------------------------------------------------------------------

def slot(label, nets):
    """Empty column of a row for the metal 1 spines of nets; rows that hold a
    slot of the same label have it at the same x, so its spines cross them.
    A net given as (net, n) gets a spine n pitches wide."""
    element = Element("s")
    element.label = label
    element.widths = dict(net if isinstance(net, tuple) else (net, 1) for net in nets)
    element.nets = list(element.widths)
    pitches = sum(element.widths.values())
    width = 2 * SLOT_MARGIN + LEG + (pitches - 1) * SPINE_PITCH
    element.extent = (0.0, 0.0, snap(width), 0.0)
    return element


class Block:
    """Rows of elements, bottom to top, inside a p-tap guard ring.

    Diffusion columns reach metal 2 tracks over their own row; gates, and the
    resistors' ends, reach tracks in the channels between rows. A net whose
    tracks lie in more than one band is joined by a metal 1 spine in a slot
    that its rows share. VSS tracks end on the ring. Only diffusion, poly, li,
    metal 1 and metal 2 are used, so the MIM field can lie above."""

    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYER[layer] if isinstance(layer, str) else layer
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=layer_number, datatype=datatype))

    # ---- placement --------------------------------------------------------

    def place(self, rows):
        """x of every element, left to right, slots of one label aligned."""
        start = RING + RING_MARGIN
        placed = []
        for row in rows:
            x, previous, items = start, None, []
            for element in row:
                left, _, right, _ = element.bounds()
                if previous is not None and "s" not in (previous.kind, element.kind):
                    x += RESISTOR_GAP if "r" in (previous.kind, element.kind) else ELEMENT_GAP
                x = fine(x - left)
                items.append([element, x, 0.0])
                x += right
                previous = element
            placed.append(items)
        labels = []
        for items in placed:
            labels += [item[0].label for item in items
                       if item[0].kind == "s" and item[0].label not in labels]
        for label in labels:
            found = [(items, n) for items in placed for n, item in enumerate(items)
                     if item[0].kind == "s" and item[0].label == label]
            target = max(items[n][1] for items, n in found)
            for items, n in found:
                shift = target - items[n][1]
                for item in items[n:]:
                    item[1] = fine(item[1] + shift)
        return placed

    # ---- bands and lanes --------------------------------------------------

    def build(self, rows, wide=None, apart=None):
        """wide: {net: lanes} for nets given several tracks over each row (straps).
        apart: {net: [nets]}: tracks of these never run side by side in
        neighbouring lanes (a sensitive node kept off the nets that swing)."""
        wide = wide or {}
        self.apart = {}
        for net, others in (apart or {}).items():
            for other in others:
                self.apart.setdefault(net, set()).add(other)
                self.apart.setdefault(other, set()).add(net)
        count = {}
        for row in rows:
            for element in row:
                for terminal in element.terminals:
                    count[terminal[0]] = count.get(terminal[0], 0) + 1
        # a net with one terminal (the middle of a series stack) gets no metal
        for row in rows:
            for element in row:
                element.terminals = [t for t in element.terminals
                                     if count[t[0]] > 1 or t[0] in self.ports]
        placed = self.place(rows)
        self.right = max(item[1] + item[0].bounds()[2] for items in placed for item in items)
        self.ring_right = fine(self.right + RING_MARGIN)
        self.slots = {}
        self.spine_width = {}
        for items in placed:
            for element, x, _ in items:
                if element.kind == "s":
                    used = 0
                    for net, pitches in element.widths.items():
                        spine = fine(x + SLOT_MARGIN + LEG / 2 + (used + (pitches - 1) / 2)
                                     * SPINE_PITCH)
                        used += pitches
                        self.spine_width[net] = LEG + (pitches - 1) * SPINE_PITCH
                        if self.slots.setdefault(net, spine) != spine:
                            raise SystemExit(f"kobrel_core: {self.name}: {net} in two slots")

        def terminals(items, sides):
            return [(t[0], snap(x + t[1]), t, element, index)
                    for index, (element, x, _) in enumerate(items)
                    for t in element.terminals if t[3] in sides]

        rows_n = len(placed)
        # channel k lies below row k; channel rows_n above the last row
        downs = [terminals(items, ("down",)) for items in placed] + [[]]
        ups = [[]] + [terminals(items, ("up",)) for items in placed]
        columns = [terminals(items, ("column",)) for items in placed]
        # ends of a bank: metal 2 tracks at their own height over the row
        self.stubs = [terminals(items, ("left", "right")) for items in placed]

        # a column reaches a channel where its net has gate or resistor legs, else
        # a track over its own row
        fixed = [{t[0] for t in downs[k] + ups[k]} for k in range(rows_n + 1)]
        # or a bank's end in the row on its other side, whose spine then crosses
        # that row only
        for k in range(rows_n):
            fixed[k] |= {t[0] for t in self.stubs[k]} - {"VSS"}
            fixed[k + 1] |= {t[0] for t in self.stubs[k]} - {"VSS"}
        self.column_side = {}
        for k in range(rows_n):
            for net in sorted({t[0] for t in columns[k]}):
                mine = [t for t in columns[k] if t[0] == net]
                if net == "VSS":
                    side = "over"
                elif net in fixed[k] and all(t[3].down_ok for t in mine):
                    side = "down"
                    downs[k] += mine
                elif net in fixed[k + 1] and all(t[3].up_ok for t in mine):
                    side = "up"
                    ups[k + 1] += mine
                else:
                    side = "over"
                self.column_side[(k, net)] = side
        over = []
        for k, items in enumerate(placed):
            mine = [t for t in columns[k] if self.column_side[(k, t[0])] == "over"]
            height = max(element.height() for element, _, _ in items)
            capacity = max(0, int((height - OVER_FIRST - TRACK / 2) / TRACK_PITCH) + 1)
            lanes, spill = self.pack_over(mine, items, capacity, wide)
            blocked = sorted({t[0] for t in spill if not t[3].up_ok})
            if blocked:
                raise SystemExit(f"kobrel_core: {self.name}: no lane over row {k} for "
                                 f"{', '.join(blocked)}")
            for t in spill:
                self.column_side[(k, t[0])] = "up"
            ups[k + 1] += spill
            over.append(lanes)
        # a spine that ends in a channel is a leg there, which the legs from the
        # channel's other side must not cross; levels: channel k 2k, row k 2k + 1
        levels = {}
        for k in range(rows_n + 1):
            for t in ups[k] + downs[k]:
                levels.setdefault(t[0], set()).add(2 * k)
        for k in range(rows_n):
            for net in {n for lane in over[k] for n in lane} | {t[0] for t in self.stubs[k]}:
                levels.setdefault(net, set()).add(2 * k + 1)
        spine_ups = [[] for _ in range(rows_n + 1)]
        spine_downs = [[] for _ in range(rows_n + 1)]
        for net, x in self.slots.items():
            found = levels.get(net, set())
            if len(found) > 1 and min(found) % 2 == 0:
                spine_downs[min(found) // 2].append((net, x))  # falls to its lowest lane
            if len(found) > 1 and max(found) % 2 == 0:
                spine_ups[max(found) // 2].append((net, x))    # rises to its highest
        channels = [self.pack_channel(ups[k] + spine_ups[k], downs[k] + spine_downs[k],
                                      placed[k] if k < rows_n else [],
                                      placed[k - 1] if k > 0 else [])
                    for k in range(rows_n + 1)]

        # heights: channel k, row k, ..., channel rows_n
        y = RING + RING_MARGIN
        self.lane_y = {}
        origins = []
        for k in range(rows_n + 1):
            lanes = channels[k]
            for lane, nets in enumerate(lanes):
                for net in nets:
                    self.lane_y[("c", k, net)] = snap(y + TRACK / 2 + lane * TRACK_PITCH)
            y += len(lanes) * TRACK_PITCH + self.gap(placed, k, lanes)
            if k == rows_n:
                break
            items = placed[k]
            origin = fine(y - min(item[0].bounds()[1] for item in items))
            origins.append(origin)
            for item in items:
                item[2] = origin
            for lane, nets in enumerate(over[k]):
                for net in nets:
                    self.lane_y.setdefault(("o", k, net), []).append(
                        snap(origin + OVER_FIRST + lane * TRACK_PITCH))
            y = origin + max(item[0].bounds()[3] for item in items) + ROW_GAP
        self.top = y + RING_MARGIN - ROW_GAP

        self.wells = []
        for items in placed:
            self.draw_row(items)
        self.bridge_wells()
        self.route(placed, downs, ups, columns, over, channels)

    @staticmethod
    def gap(placed, k, lanes):
        """Clearance above channel k: none at an empty channel by the ring, whose
        margin is enough unless the row beside it has p implant at that edge
        (psdm.1 to the ring's)."""
        if lanes or 0 < k < len(placed):
            return ROW_GAP
        items = placed[0] if k == 0 else placed[-1]
        edge = [item[0].bounds()[1 if k == 0 else 3] for item in items]
        edge = min(edge) if k == 0 else max(edge)
        for element, _, _ in items:
            for layer, x0, y0, x1, y1 in element.implants:
                if layer == "psdm" and abs((y0 if k == 0 else y1) - edge) < ROW_GAP:
                    return ROW_GAP
        return 0.0

    @staticmethod
    def span(points, items, stretch=True):
        """x range of a track through points, stretched over every matched element
        that it crosses, so that each finger of a matched group sees the same metal."""
        x0, x1 = min(points) - 0.2, max(points) + 0.2
        if stretch:
            for element, x, _ in items:
                if getattr(element, "matched", False):
                    left, _, right, _ = element.bounds()
                    if x0 < x + right and x1 > x + left:
                        x0, x1 = min(x0, x + left), max(x1, x + right)
        return x0, x1

    def reach(self, net, points):
        if net == "VSS":
            points = points + [self.ring_right + RING / 2]
        if net in self.slots:
            half = (self.spine_width[net] - LEG) / 2
            points = points + [self.slots[net] - half, self.slots[net] + half]
        return points

    def beside(self, net, span, lane):
        """A track of net over span would run beside one that it must keep apart
        from in lane (a list of (net, x0, x1))."""
        return any(other in self.apart.get(net, ()) and span[0] < x1 and x0 < span[1]
                   for other, x0, x1 in lane)

    def pack_over(self, terms, items, capacity, wide):
        """Lanes over a row for its diffusion columns, packed bottom to top; nets
        that find no lane spill into the channel above."""
        spans = {}
        for net, x, *_ in terms:
            spans.setdefault(net, []).append(x)
        tracks = []
        for net, xs in spans.items():
            x0, x1 = self.span(self.reach(net, xs), items)
            copies = wide.get(net, 1)
            tracks += [((net, n), x0, x1) for n in range(copies)]
        # a column that may not leave upwards (gates above it) reaches only the
        # lanes within its own height
        most = {}
        for net, x, t, element, _ in terms:
            if not element.up_ok:
                top = int((t[2] - 0.16 - OVER_FIRST) / TRACK_PITCH)
                most[net] = min(most.get(net, top), top)
        tracks.sort(key=lambda t: (most.get(t[0][0], capacity), t[1], str(t[0])))
        lanes = []
        spill = set()
        for track in tracks:
            limit = min(capacity, most.get(track[0][0], capacity - 1) + 1)
            net, span = track[0][0], track[1:]
            near = [[(t[0][0], t[1], t[2]) for t in lane] for lane in lanes] + [[]]
            for index, lane in enumerate(lanes[:limit]):
                if all(track[1] > other[2] + 0.6 or other[1] > track[2] + 0.6 for other in lane) \
                        and not self.beside(net, span, near[index - 1] if index else []) \
                        and not self.beside(net, span, near[index + 1]):
                    lane.append(track)
                    break
            else:
                while len(lanes) < limit and self.beside(net, span, near[len(lanes) - 1]
                                                         if lanes else []):
                    lanes.append([])            # an empty lane between them
                    near.append([])
                if len(lanes) < limit:
                    lanes.append([track])
                else:
                    spill.add(net)
        # a net spills whole, so that its columns share one track
        lanes = [[t for t in lane if t[0][0] not in spill] for lane in lanes]
        lanes = [[t[0][0] for t in lane] for lane in lanes if lane or self.apart]
        return lanes, [t for t in terms if t[0] in spill]

    def pack_channel(self, ups, downs, above, below):
        """Lanes of one channel, bottom to top: tracks whose spans keep 0.6 apart
        share a lane, and a leg rising from the row below never crosses a leg
        falling from the row above on metal 1."""
        spans = {}
        for net, x, *_ in ups + downs:
            spans.setdefault(net, []).append(x)
        spans = {net: self.span(self.reach(net, xs), above + below)
                 for net, xs in spans.items()}
        blocked = {net: set() for net in spans}
        for up, x_up, *_ in ups:
            for down, x_down, *_ in downs:
                if up != down and abs(x_up - x_down) < LEG + 0.2:
                    blocked[down].add(up)
        lanes, done = [], set()
        while len(done) < len(spans):
            lane, held = [], False
            below = [(n,) + spans[n] for n in lanes[-1]] if lanes else []
            for net in sorted(set(spans) - done, key=lambda n: (spans[n][0], n)):
                if blocked[net] <= done and all(spans[net][0] > spans[other][1] + 0.6 or
                                                spans[other][0] > spans[net][1] + 0.6
                                                for other in lane):
                    if self.beside(net, spans[net], below):
                        held = True
                    else:
                        lane.append(net)
            if not lane and held:
                lanes.append([])                # an empty lane between them
                continue
            if not lane:
                left = sorted(set(spans) - done)
                pairs = sorted({(d, u) for d in left for u in blocked[d] if u in left})
                raise SystemExit(f"kobrel_core: {self.name}: crossing legs among {left}: "
                                 + ", ".join(f"{d} falls past {u}" for d, u in pairs))
            lanes.append(lane)
            done.update(lane)
        return lanes

    # ---- drawing ----------------------------------------------------------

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

    def leg(self, x, y_from, lane):
        """Metal 1 from a terminal to its lane, and via 1 with 0.085 of metal 1
        above and below it; a leg next to another one on the same lane shares
        its via through a metal 1 bar."""
        self.box("met1", x - LEG / 2, min(y_from, lane - 0.16), x + LEG / 2,
                 max(y_from, lane + 0.16))
        near = [v for v in self.vias.get(lane, []) if abs(v - x) < LEG + 0.14]
        if near:
            self.box("met1", min(x, near[0]) - LEG / 2, lane - 0.16,
                     max(x, near[0]) + LEG / 2, lane + 0.16)
            return
        self.vias.setdefault(lane, []).append(x)
        self.box("via", x - 0.075, lane - 0.075, x + 0.075, lane + 0.075)

    def route(self, placed, downs, ups, columns, over, channels):
        self.vias = {}
        tracks = {}  # (band, net, lane y) -> [x...]
        for k, items in enumerate(placed):
            origin = items[0][2]
            mine = {net for lane in over[k] for net in lane}
            for net, x, t, element, _ in columns[k]:
                if net not in mine:
                    continue
                top, bottom = origin + t[2], origin + t[4]
                for lane in self.lane_y[("o", k, net)]:
                    inside = bottom + 0.16 <= lane <= top - 0.16
                    self.leg(x, lane if inside else top, lane)
                    tracks.setdefault((("o", k), net, lane), []).append(x)
            for net, x, t, element, _ in self.stubs[k]:
                lane = snap(origin + t[2])
                self.leg(x, lane, lane)
                tracks.setdefault((("o", k), net, lane, "stub"), []).append(x)
        for k in range(len(placed) + 1):
            for net, x, t, element, index in ups[k]:
                lane = self.lane_y[("c", k, net)]
                self.leg(x, placed[k - 1][0][2] + t[2], lane)
                tracks.setdefault((("c", k), net, lane), []).append(x)
            for net, x, t, element, index in downs[k]:
                lane = self.lane_y[("c", k, net)]
                self.leg(x, placed[k][0][2] + t[4], lane)
                tracks.setdefault((("c", k), net, lane), []).append(x)

        self.tracks = {}
        spines = {}
        drawn = []
        for (band, net, lane, *_), xs in tracks.items():
            k = band[1]
            near = []
            if band[0] == "o":
                near = placed[k]
            else:
                near = (placed[k] if k < len(placed) else []) + (placed[k - 1] if k else [])
            x0, x1 = self.span(self.reach(net, xs), near)
            if net == "VSS":
                self.box("via", self.ring_right + RING / 2 - 0.075, lane - 0.075,
                         self.ring_right + RING / 2 + 0.075, lane + 0.075)
            self.box("met2", x0, lane - TRACK / 2, x1, lane + TRACK / 2)
            self.tracks.setdefault(net, []).append((x0, lane - TRACK / 2, x1, lane + TRACK / 2))
            for other, y, a, b in drawn:
                if other != net and abs(y - lane) < TRACK + 0.14 and x0 < b + 0.14 and a < x1 + 0.14:
                    raise SystemExit(f"kobrel_core: {self.name}: tracks of {net} and {other} "
                                     f"meet at y = {lane:.3f}")
            drawn.append((net, lane, x0, x1))
            if net != "VSS":
                spines.setdefault(net, set()).add(lane)
        missing = []

        def bands_of(net):
            """Bands of a net's tracks; a bank's ends at several heights count as two."""
            bands = sorted({f"{key[0][0]}{key[0][1]}" for key in tracks if key[1] == net})
            stubs = {key[2] for key in tracks if key[1] == net and len(key) > 3}
            return bands + (["bank"] if len(stubs) > 1 else [])

        for net in spines:
            bands = bands_of(net)
            if len(bands) > 1 and net not in self.slots:
                missing.append(f"{net} in {', '.join(bands)}")
        if missing:
            raise SystemExit(f"kobrel_core: {self.name}: tracks in several bands and no "
                             f"slot: {'; '.join(missing)}")
        # a leg of a net close beside its spine, on the same lane, joins it
        for net, lanes in spines.items():
            if len(bands_of(net)) < 2:
                continue
            x = self.slots[net]
            for lane in lanes:
                for v in self.vias.get(lane, []):
                    if abs(v - x) < LEG + 0.14:
                        self.box("met1", min(x, v) - LEG / 2, lane - 0.16,
                                 max(x, v) + LEG / 2, lane + 0.16)
        for net, lanes in spines.items():
            if len(bands_of(net)) < 2:
                continue
            x = self.slots[net]
            low, high = min(lanes), max(lanes)
            for k, items in enumerate(placed):
                origin = items[0][2]
                bottom = origin + min(item[0].bounds()[1] for item in items)
                top = origin + max(item[0].bounds()[3] for item in items)
                if bottom < high and top > low and not any(
                        e.kind == "s" and net in e.nets for e, _, _ in items):
                    raise SystemExit(f"kobrel_core: {self.name}: the spine of {net} "
                                     f"crosses row {k}, which has no slot for it")
            half = self.spine_width[net] / 2
            self.box("met1", x - half, low - 0.16, x + half, high + 0.16)
            count = int(round((2 * half - LEG) / SPINE_PITCH)) + 1
            for lane in lanes:
                for n in range(count):
                    via = x + (n - (count - 1) / 2) * SPINE_PITCH
                    self.box("via", via - 0.075, lane - 0.075, via + 0.075, lane + 0.075)

    def ring(self):
        """p-tap guard ring tied to VSS, contacted all round."""
        x0, y0 = 0.0, 0.0
        x1, y1 = self.ring_right + RING, self.top + RING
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

    def labels(self):
        for port in self.ports:
            if port not in self.tracks:
                raise SystemExit(f"kobrel_core: {self.name}: port {port} has no metal")
            x0, y0, x1, y1 = max(self.tracks[port], key=lambda t: t[2] - t[0])
            self.box((69, 16), x0, y0, x1, y1)
            self.cell.add(gdstk.Label(port, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                      layer=69, texttype=5))

    def write(self, folder):
        self.ring()
        self.labels()
        return write_cell(self.cell, folder)


def write_cell(cell, folder):
    """cell into folder/NAME.gds; prints the area of every shape's extent
    (implants past the ring included), as signoff's CELL.area_um2 reads it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = folder / f"{cell.name}.gds"
    library.write_gds(path, timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{cell.name}_area_um2 = {(x1 - x0) * (y1 - y0):.1f}")
    return path


# ---- Blocks -----------------------------------------------------------------

def alternate(first, second, fingers):
    """Columns of a plain finger row: first, second, first, ..."""
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def amplifier():
    block = Block("kobrel_amp", ["VDD", "VSS", "XI", "XO", "IBAMP", "EN", "BIASOK"])
    left = slot("left", ["XI", "XO", ("VDD", 3), ("SL", 3), "IBAMP"])
    right = slot("right", ["RUNB", "ENB", "RUN"])
    # gate bias resistor, 150 um as 5 x 30, both ends up to the amplifier
    row_r = [left, resistors("xhigh", 0.35, [("XI", "XO", 5, 30)], vertical=False, up=True)]
    # amplifier, equaliser and clamp
    row_n = [
        left,
        tap("n", "VSS", 1.0),
        mos("n", 5.75, 1, alternate("VSS", "XO", 20), "XI"),            # XMN 115/1
        mos("n", 5, 0.5, ["XO", "XI"], "RUNB", "lvt"),                  # XMQN 10/0.5
        mos("n", 5, 0.5, ["XI", "XO"], "RUNB", "lvt"),                  # XMQN
        mos("n", 1, 0.15, ["XO", "VSS"], "ENB"),                        # XMCL
        tap("n", "VSS", 1.0),
        right,
    ]
    # load mirror 1 : 23 in two rows, XMPD beside its first half; series switches
    load = ["SL"] + alternate("SL", "XO", 12) + ["SL"]
    row_load = [
        left,
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, load, "IBAMP", "lvt", matched=True),              # XMPL, 12 fingers
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, ["SD", "SD", "IBAMP", "IBAMP"], "IBAMP", "lvt", matched=True),  # XMPD
        mos("p", 2.875, 0.15, alternate("VDD", "SL", 8), "ENB"),        # XMSL 23/0.15
        mos("p", 1, 0.15, ["VDD", "SD"], "ENB"),                        # XMSD
        mos("p", 4, 0.15, ["XO", "XI"], "RUN"),                         # XMQP
        tap("p", "VDD", 1.0),
        right,
    ]
    # second half of the load, clamps and enable logic
    row_logic = [
        left,
        tap("p", "VDD", 1.0),
        mos("p", 4, 1, alternate("SL", "XO", 11) + ["XO"], "IBAMP", "lvt", matched=True),  # XMPL
        mos("p", 0.84, 0.15, ["IBAMP", "VDD"], "EN"),                   # XMPU
        mos("p", 0.84, 0.15, ["ENB", "VDD"], "EN"),                     # XMEP1
        mos("p", 0.42, 0.15, ["RUNB", "VDD"], "EN"),                    # XMRP1
        mos("p", 0.42, 0.15, ["VDD", "RUNB"], "BIASOK"),                # XMRP2
        mos("p", 0.84, 0.15, ["RUN", "VDD"], "RUNB"),                   # XMRP3
        tap("p", "VDD", 1.0),
        mos("n", 0.42, 0.15, ["ENB", "VSS"], "EN"),                     # XMEN1
        mos("n", 0.42, 0.15, ["RUNB", "NA"], "EN"),                     # XMRN1
        mos("n", 0.42, 0.15, ["NA", "VSS"], "BIASOK"),                  # XMRN2
        mos("n", 0.42, 0.15, ["RUN", "VSS"], "RUNB"),                   # XMRN3
        tap("n", "VSS", 1.0),
        right,
    ]
    block.build([row_r, row_n, row_load, row_logic], wide={"VSS": 3, "VDD": 3, "SL": 3})
    return block


def bias():
    block = Block("kobrel_bias", ["VDD", "VSS", "EN", "IBAMP", "IBDET", "IBCMP", "BIASOK"])
    left = slot("left", ["VN", "VP", "VR", "NOK", "ENB", "VST", "IBAMP", "VDD"])
    # bias resistor 30 um as 2 x 15; BIASOK delay, a MOS capacitor 12/4 on NOK
    row_r = [
        left,
        resistors("high", 1.41, [("VR", "VSS", 2, 15)], vertical=False, up=True),  # XRB
        mos("n", 6, 4, ["VSS"] * 3, "NOK", "lvt", capacitor=True),      # XCKD
    ]
    # beta multiplier and output sinks, unit finger 1.25/1, gate VN, in two rows
    # turned about their common centre: XM2A..D at the outer ends, XM1 and its
    # 1:1 copy XMOA inside them, the 1:4 copies XMOD and XMOC at the ends of the
    # centre; start-up beside them
    beta = ["VR", "VR"] + alternate("VR", "VP", 8)[1:] + ["VR"]
    centre = ["VSS", "VSS", "VN", "VSS", "IBAMP", "VSS"]
    row_beta_1 = [
        left,
        tap("n", "VSS", 1.0),
        mos("n", 1.25, 1, beta, "VN", matched=True),                    # XM2A, XM2B
        mos("n", 1.25, 1, centre + ["IBDET", "IBDET"], "VN", matched=True),  # XM1, XMOA, XMOD
        tap("n", "VSS", 1.0),
        mos("n", 0.42, 4.8, ["NOK", "VR"], "VN"),                       # XMKN, source on VR
    ]
    row_beta_2 = [
        left,
        tap("n", "VSS", 1.0),
        mos("n", 1.25, 1, ["IBCMP", "IBCMP"] + centre[::-1], "VN", matched=True),  # XMOC, XMOA, XM1
        mos("n", 1.25, 1, beta, "VN", matched=True),                    # XM2C, XM2D
        tap("n", "VSS", 1.0),
        mos("n", 1, 0.5, ["VP", "VN"], "VST"),                          # XMS3
        mos("n", 2, 0.5, ["VST", "VSS"], "VN"),                         # XMS2
    ]
    # PMOS mirror 2/2 fingers: XM3 and XM4 common-centroid
    mirror = ["VDD", "VDD", "VP", "VDD", "VN", "VDD", "VN", "VDD", "VP", "VDD", "VDD"]
    row_p = [
        left,
        tap("p", "VDD", 1.0),
        mos("p", 2, 2, mirror, "VP", "lvt", matched=True),              # XM3, XM4
        tap("p", "VDD", 1.0),
        mos("p", 0.5, 4, ["NOK", "VDD"], "VP", "lvt"),                  # XMKP 1:32
    ]
    # enable, start-up pull-up, power-down clamps and BIASOK logic
    row_logic = [
        left,
        tap("p", "VDD", 1.0),
        mos("p", 0.84, 8, ["VST", "VDD"], "ENB"),                       # XMS1
        mos("p", 0.84, 0.15, ["VP", "VDD"], "EN"),                      # XMPU
        mos("p", 0.84, 0.15, ["ENB", "VDD"], "EN"),                     # XMEP1
        mos("p", 0.84, 0.15, ["NOKB", "VDD"], "NOK"),                   # XMK1P
        mos("p", 0.84, 0.15, ["BIASOK", "VDD"], "NOKB"),                # XMK2P
        tap("p", "VDD", 1.0),
        mos("n", 0.42, 0.15, ["VN", "VSS"], "ENB"),                     # XMPD
        mos("n", 0.42, 0.15, ["VST", "VSS"], "ENB"),                    # XMS4
        mos("n", 0.42, 0.15, ["NOK", "VSS"], "ENB"),                    # XMKR
        mos("n", 0.42, 0.15, ["ENB", "VSS"], "EN"),                     # XMEN1
        mos("n", 0.42, 0.15, ["NOKB", "VSS"], "NOK"),                   # XMK1N
        mos("n", 0.42, 0.15, ["BIASOK", "VSS"], "NOKB"),                # XMK2N
    ]
    block.build([row_r, row_beta_1, row_beta_2, row_p, row_logic])
    return block


def coupling_capacitor(block, size, top_net, bottom_net):
    """cap_mim_m3_1 in the block's top right corner, over the ring and what lies
    beneath; its metal 4 top plate reaches top_net's highest metal 2 track
    through a strap, via 3, a metal 3 island and via 2; the bottom plate
    carries bottom_net's port label."""
    x1, y1 = block.ring_right + RING, block.top + RING
    x0, y0 = x1 - size - 0.4, y1 - size - 0.4
    block.box("met3", x0, y0, x1, y1)
    block.box("capm", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    block.box("met4", x0 + 0.395, y0 + 0.395, x1 - 0.395, y1 - 0.395)
    count = int((size - 0.4) / 0.4)
    start = fine(x0 + 0.2 + size / 2 - (count * 0.4 - 0.2) / 2)
    for i in range(count):
        for j in range(count):
            x, y = start + 0.4 * i, start - x0 + y0 + 0.4 * j
            block.box("via3", x, y, x + 0.2, y + 0.2)
    tx0, ty0, tx1, ty1 = max(block.tracks[top_net], key=lambda t: t[1])
    x, y = fine(tx0 + 0.5), snap((ty0 + ty1) / 2)
    block.box("met4", x - 0.2, y - 0.2, x0 + 1.0, y + 0.2)
    block.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    block.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    block.box((70, 16), x0, y0, x1, y1)
    block.cell.add(gdstk.Label(bottom_net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                               layer=70, texttype=5))


def slicer():
    # XI is labelled on the coupling capacitor's bottom plate
    block = Block("kobrel_slicer", ["VDD", "VSS", "CLKR", "EN", "BIASOK"])
    fb = slot("fb", ["input", "first"])
    hy = slot("hy", ["hyr", "hys"])
    mid = slot("mid", ["second", "third"])
    left = slot("left", ["sink3", "source3", "source1", "sink1", "source2", "sink2"])
    right = slot("right", ["head1", "head2"])
    vdd = slot("vdd", ["VDD"])
    # squaring stage's hysteresis unit and clamp, output gate, enable gate;
    # upside down, so that their gates share the channel above with the first
    # stage's
    row_rest = [hy, mid] + [flipped(element) for element in (
        mos("n", 0.42, 0.15, ["hyn", "hys"], "third"),                  # XMhn
        mos("n", 0.42, 0.5, ["second", "hyn"], "first"),                # XMin
        mos("n", 0.42, 0.15, ["second", "VSS"], "disable"),             # XMc2
        mos("p", 2.52, 0.15, ["second", "hyp"], "first"),               # XMip
        mos("p", 2.52, 0.15, ["hyp", "hyr"], "third"),                  # XMhp
        mos("p", 2.52, 0.15, ["CLKR", "pass"], "third"),                # XMp5
        mos("p", 2.52, 0.15, ["pass", "VDD"], "disable"),               # XMp4
        tap("p", "VDD", 1.26),
        mos("p", 0.42, 0.5, ["disable", "VDD"], "BIASOK"),              # XMa2
        mos("p", 0.42, 0.5, ["disable", "VDD"], "EN"),                  # XMa1
        mos("n", 0.42, 0.5, ["disable", "stack"], "EN"),                # XMa3
        mos("n", 0.42, 0.5, ["stack", "VSS"], "BIASOK"),                # XMa4
        mos("n", 0.84, 0.15, ["CLKR", "VSS"], "disable"),               # XMn5
        mos("n", 0.84, 0.15, ["CLKR", "VSS"], "third"),                 # XMn4
    )] + [vdd]
    # first stage: three units, NMOS pairs in series, with the squaring stage's
    # unit between them; third stage, headers
    row_first = [
        fb, hy, mid,
        mos("n", 0.84, 0.15, ["third", "foot3", "sink3"], "second"),    # XMn3a, XMn3b
        mos("n", 0.42, 0.15, ["first", "VSS"], "disable"),              # XMc1
        mos("n", 0.84, 0.15, ["sink1", "sink1", "foot1u1", "first", "foot1u2", "sink1", "sink1"],
            "input", matched=True),                                     # XMn1u1, XMn1u2
        mos("n", 0.84, 0.15, ["second", "second", "foot2", "sink2", "sink2"], "first",
            matched=True),                                              # XMn2a, XMn2b
        mos("n", 0.84, 0.15, ["sink1", "sink1", "foot1u3", "first", "first"], "input",
            matched=True),                                              # XMn1u3
        mos("p", 1.26, 0.15, ["third", "source3"], "second"),           # XMp3
        mos("p", 1.26, 0.15, ["source1", "source1", "first", "source1", "source1"], "input",
            matched=True),                                              # XMp1u1, XMp1u2
        mos("p", 1.26, 0.15, ["source2", "source2", "second", "second"], "first",
            matched=True),                                              # XMp2
        mos("p", 1.26, 0.15, ["source1", "source1", "first", "first"], "input",
            matched=True),                                              # XMp1u3
        tap("p", "VDD", 1.26),
        mos("p", 2, 0.5, ["VDD", "head1", "VDD", "head1"], "disable"),  # XMh1 6/0.5
        mos("p", 2, 0.5, ["head2", "VDD"], "disable"),                  # XMh2 2/0.5
        vdd,
    ]
    # the stage resistors in one bank, one segment each, all in one direction;
    # the hysteresis unit's XRhp and XRhn beside XRp2 and XRn2, which they track
    row_bank = [
        fb, hy, left,
        bank("high", 0.35, [("source1", "head1", 1, 6),                 # XRp1
                            ("sink1", "VSS", 1, 4),                     # XRn1
                            ("source2", "head2", 1, 18),                # XRp2
                            ("hyr", "head2", 1, 18),                    # XRhp
                            ("source3", "VDD", 1, 18),                  # XRp3
                            ("sink3", "VSS", 1, 12),                    # XRn3
                            ("sink2", "VSS", 1, 12),                    # XRn2
                            ("hys", "VSS", 1, 12)]),                    # XRhn
        right, vdd,
    ]
    # feedback resistor 177 um as 6 x 29.5: every segment is one more model
    # evaluation in each transient of the macro
    row_fb = [fb, bank("xhigh", 0.35, [("first", "input", 6, 29.5)])]  # XRfb
    # the first stage's input and output kept off each other and off the later
    # stages' nets, whose swing they would otherwise carry back into the first
    # stage (design log rows 29 and 31)
    swing = ["second", "third", "CLKR", "pass", "hyp", "hyn", "hyr", "hys"]
    block.build([row_rest, row_first, row_bank, row_fb],
                apart={"input": swing + ["first"], "first": swing})
    # coupling capacitor over the bank and the feedback resistor's far end
    coupling_capacitor(block, 12, "input", "XI")                        # XCc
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
        return write_cell(self.cell, folder)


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


BLOCKS = {"kobrel_amp": amplifier, "kobrel_bias": bias, "kobrel_slicer": slicer,
          "kobrel_caps": caps}


# ---- Floorplan ----------------------------------------------------------------

# The macro, um from its lower left corner. The MIM field (kobrel_caps as drawn)
# lies over every analog block; its XI edge (left) has a strip beside it for the
# floating coupling capacitors, drawn in the slicer and the regulator at their
# left ends; the logic strip runs along the lower edge with its pins on its upper
# side, under the supply straps.
EDGE = 2.0
EDGE_STRIP = 13.0                       # XI edge strip for the coupling units
LOGIC_SIZE = (162.0, 24.0)              # the stock flow's die, estimate
GAP = 2.5                               # logic strip to the field's plate
LOGIC_PINS = ["det", "clk_r", "ana_en", "stop", "clk_en", "en", "rdy", "bias_ok"]
# lower left corners from the field's plate corner; drawn blocks take their
# drawn size, the others an estimate (w, h); the slicer is placed mirrored, so
# that its coupling capacitor lies in the XI edge strip
PLACES = {
    "kobrel_slicer": (-EDGE_STRIP + 0.5, 0.5),
    "kobrel_clkgate": (26.0, 0.5, 26.0, 22.0),
    "kobrel_amp": (56.0, 0.5),
    "kobrel_bias": (106.0, 0.5),
    "kobrel_peakdet": (-EDGE_STRIP + 0.5, 40.0, 36.0, 26.0),
    "kobrel_cmp": (27.0, 40.0, 20.0, 18.0),
    "kobrel_aac": (-EDGE_STRIP + 0.5, 70.0, 40.0, 35.0),
}
PINS = {"XI": ("left", 0.85), "XO": ("right", 0.6), "VDD": ("left", 0.06),
        "VSS": ("right", 0.06), "EN": ("bottom", 0.4), "CLK": ("bottom", 0.5),
        "RDY": ("bottom", 0.6)}


def floorplan(sizes, path):
    """Outlines and names of the macro's regions, as a small PNG; returns the
    macro's size."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle

    field_w, field_h = sizes["kobrel_caps"]
    fx, fy = EDGE + EDGE_STRIP, EDGE + LOGIC_SIZE[1] + GAP
    macro = (fx + field_w + EDGE, fy + field_h + EDGE)
    figure, axes = plt.subplots(figsize=(8.4, 6.8), dpi=100)

    def rect(box, text="", style="-", colour="k", fill="none", size=7):
        x0, y0, x1, y1 = box
        axes.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=fill != "none",
                                 facecolor=fill, edgecolor=colour, linestyle=style, lw=0.9))
        if text:
            axes.text((x0 + x1) / 2, (y0 + y1) / 2, text, ha="center", va="center", fontsize=size)

    rect((0, 0) + macro, colour="#404040")
    # capm units: the plate's margin is 0.3 at the sides and top, and holds the
    # XI and XO stacks under the lower edge
    ux0, uy0 = fx + 0.3, fy + field_h - 0.3 - ((ROWS - 1) * PITCH + UNIT)
    for column in range(COLUMNS):
        for row in range(ROWS):
            x, y = ux0 + column * PITCH, uy0 + row * PITCH
            rect((x, y, x + UNIT, y + UNIT), ("C1 (XI)" if column < 3 else "C2 (XO)")
                 if row == ROWS - 1 else "", colour="#b080d0", size=6)
    rect((fx, fy, fx + field_w, fy + field_h), colour="#8040a0")
    rect((EDGE, fy, fx, fy + field_h), colour="#8040a0", style=":")
    axes.text(EDGE + EDGE_STRIP / 2, fy + field_h - 1, "coupling\nunits", ha="center", va="top",
              fontsize=6)
    middle = ux0 + ((COLUMNS - 1) * PITCH + UNIT) / 2
    for net, x in (("XI", middle - 1.75), ("XO", middle + 1.75)):
        rect((x - 0.6, uy0 - 2.6, x + 0.6, uy0 - 1.4), fill="#c03030", colour="#c03030")
        axes.text(x, uy0 - 4.5 if net == "XI" else uy0 - 7, f"{net} stack", ha="center",
                  fontsize=5.5, color="#c03030")
    logic = (fx + (field_w - LOGIC_SIZE[0]) / 2, EDGE)
    rect(logic + (logic[0] + LOGIC_SIZE[0], EDGE + LOGIC_SIZE[1]),
         "kobrel_ctrl (stock flow): logic strip, estimate", fill="#e8f0e0")
    for n, pin in enumerate(LOGIC_PINS):
        x = logic[0] + (n + 0.5) * LOGIC_SIZE[0] / len(LOGIC_PINS)
        axes.text(x, EDGE + LOGIC_SIZE[1] - 1.0, pin, ha="center", va="top", fontsize=5.5)
    for net, y in (("VDD", EDGE + 4), ("VSS", EDGE + 16)):
        rect((0, y, macro[0], y + 4), f"{net} strap, met5", colour="#c06000", style=":", size=6)
    for name, place in PLACES.items():
        drawn = len(place) == 2
        if drawn and name not in sizes:
            raise SystemExit(f"kobrel_core: the floorplan places {name}, which was not drawn")
        w, h = sizes[name] if drawn else place[2:]
        x, y = fx + place[0], fy + place[1]
        label = f"{name[7:]}\n{w:.0f} x {h:.0f}" + ("" if drawn else "\n(estimate)")
        rect((x, y, x + w, y + h), label, style="-" if drawn else "--", colour="#205080",
             fill="#dde8f4" if drawn else "none")
    for name, (side, share) in PINS.items():
        x, y = {"left": (0, share * macro[1]), "right": (macro[0], share * macro[1]),
                "bottom": (share * macro[0], 0)}[side]
        axes.plot([x], [y], "s", color="#c06000", ms=5)
        axes.text(x, y - 4 if side == "bottom" else y + 2, name, ha="center", fontsize=7)
    axes.text(macro[0] / 2, macro[1] + 2, f"Kobrel floorplan: {macro[0]:.1f} x {macro[1]:.1f} um "
              f"= {macro[0] * macro[1]:,.0f} um2 (budget 25,000)", ha="center", fontsize=8)
    axes.set_xlim(-6, macro[0] + 6)
    axes.set_ylim(-8, macro[1] + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(path)
    print(f"kobrel_core: wrote {path}: macro {macro[0]:.1f} x {macro[1]:.1f} um")
    return macro


def main(arguments):
    plan = None
    if arguments[:1] == ["--floorplan"]:
        if len(arguments) < 2:
            raise SystemExit("usage: kobrel_core.py [--floorplan OUT.png] [GDS_FOLDER]")
        plan, arguments = Path(arguments[1]), arguments[2:]
    folder = Path(arguments[0]) if arguments else Path("build/gds")
    folder.mkdir(parents=True, exist_ok=True)
    sizes = {}
    for name, make in BLOCKS.items():
        block = make()
        block.write(folder)
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        sizes[name] = (x1 - x0, y1 - y0)
    if plan:
        floorplan(sizes, plan)


if __name__ == "__main__":
    main(sys.argv[1:])
