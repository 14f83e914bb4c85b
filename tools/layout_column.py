#!/usr/bin/env python3
"""Draw brv_column and its leaf cells into one GDS file.

Usage: layout_column.py OUT_GDS [--png OUT_PNG]

Each leaf is a stack of diffusions along the bitlines (the cell is two stacks side by side), with every
gate across the column. Drain and source strips reach vertical Metal2 tracks on Metal1, and gates reach
them on Metal3 from contacts on the left. Device sizes are read from spice/ on every run; which device
sits where, and which net each strip carries, is fixed below.
"""

import re
import struct
import sys
import zlib
from pathlib import Path

import gdstk
import numpy

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# layer numbers: the kit's KLayout DRC deck, layer definitions (front end), and the EDI stream layer
# mapping table for SG13, metal and via entries (drawing 0, label 25)
ACTIV, GATPOLY, CONT, PSD, NWELL, THICKOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0)}
LABEL = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25)}

# geometry, um
X0 = 0.75  # left edge of every diffusion; gate contacts sit to its left
CONTACT, CONTACT_SPACE, CONTACT_ENCLOSURE, CONTACT_GATE = 0.16, 0.18, 0.07, 0.11
MIN_CONTACTED = 0.30  # narrower fingers get a wider diffusion under their contacts
FLARE_GAP = 0.07
STRIP = 0.21  # metal1 over a strip of contacts, wide enough for via1
TRACK, TRACK_PITCH = 0.20, 0.42
LINE, LINE_PITCH = 0.30, 0.60
# the data lines belong to one column, so they stop short of its sides and abutted columns keep them apart
OWN_LINES = {"D", "DOUT"}
OWN_LINE_INSET = 0.2
VIA_SIZE = 0.19
# line centre above the diffusion below it, and the next diffusion's least distance above the centre
LINE_GAP = 0.35
ENDCAP = 0.05
POLY_ENDCAP = 0.18
ACTIVE_SPACE = 0.21
# tracks may pass over the diffusions, because strips and gates reach them on metal1 and metal3
TRACK_START = X0 + 0.3
OXIDE_MARGIN = 0.27
WELL_MARGIN = {"lv": 0.31, "hv": 0.62}
TIE_WELL_MARGIN = {"lv": 0.24, "hv": 0.62}
# the sense inputs keep their slots from the isolation pair to the sense amplifier, with a supply
# track midway between them; the bitlines take theirs from the cell
SENSE = {"SA_P": 3, "SA_N": 7}


def snap(value):
    return round(value / GRID) * GRID


def read_sizes(leaf):
    """{instance: (model, w, l, ng)} from the leaf's .subckt in spice/."""
    text = (ROOT / "spice" / f"{leaf}.spice").read_text()
    body = re.search(rf"^\.subckt\s+{leaf}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit(f"spice/{leaf}.spice: no .subckt {leaf}")
    sizes = {}
    for line in body.group(0).splitlines():
        line = line.split("$", 1)[0].strip()
        if not line.upper().startswith("X"):
            continue
        words = line.split()
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sg13_")), None)
        if model is None:
            continue
        sizes[words[0].upper()] = (model, float(params["w"].rstrip("u")), float(params["l"].rstrip("u")),
                                   int(params.get("ng", "1")))
    return sizes


def box(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(min(x1, x2)), snap(min(y1, y2))), (snap(max(x1, x2)), snap(max(y1, y2))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[level][0], texttype=LABEL[level][1]))


class Finger:
    def __init__(self, name, kind, oxide, width, length, below, gate, above):
        self.name, self.kind, self.oxide = name, kind, oxide
        self.width, self.length = width, length
        self.below, self.gate, self.above = below, gate, above


class Diffusion:
    """One piece of Activ: strips of contacts between the gates of its fingers, bottom to top."""

    def __init__(self, fingers=(), tie=None, net=None, oxide="lv", width=0.0):
        self.fingers = list(fingers)
        if fingers:
            self.kind, self.oxide = fingers[0].kind, fingers[0].oxide
            self.width = fingers[0].width
        else:
            self.kind, self.oxide, self.width = tie, oxide, width
        self.net = net
        self.dummy = False

    def net_of_dummy(self):
        return self.fingers[0].gate

    @property
    def well(self):
        return "n" if self.kind in ("p", "ntap") else "p"

    @property
    def flared(self):
        return self.width < MIN_CONTACTED

    def gap(self):
        return CONTACT_GATE + (FLARE_GAP if self.flared else 0.0)

    def layout(self, y):
        """Strip centres and gate spans from bottom edge y; returns (strips, gates, top)."""
        if not self.fingers:
            return [(y + MIN_CONTACTED / 2, self.net)], [], y + MIN_CONTACTED
        strips, gates = [], []
        edge = CONTACT_ENCLOSURE + CONTACT + self.gap()
        strips.append((y + CONTACT_ENCLOSURE + CONTACT / 2, self.fingers[0].below))
        position = y + edge
        for index, finger in enumerate(self.fingers):
            gates.append((position, position + finger.length, finger))
            position += finger.length
            if index + 1 < len(self.fingers):
                strips.append((position + self.gap() + CONTACT / 2, finger.above))
                position += 2 * self.gap() + CONTACT
        strips.append((position + self.gap() + CONTACT / 2, self.fingers[-1].above))
        return strips, gates, position + edge


def chain(sizes, *entries):
    """Fingers of the devices given as (instance, net below, gate, net above), with their fingers
    alternating; consecutive devices share a strip where the nets and finger widths allow."""
    pieces, current = [], []
    for name, below, gate, above in entries:
        model, width, length, count = sizes[name]
        kind = "p" if "pmos" in model else "n"
        oxide = "hv" if "_hv_" in model else "lv"
        for index in range(count):
            low, high = (below, above) if index % 2 == 0 else (above, below)
            finger = Finger(name, kind, oxide, width / count, length, low, gate, high)
            if current and (current[-1].above != low or abs(current[-1].width - finger.width) > 1e-6
                            or current[-1].oxide != oxide or current[-1].kind != kind):
                pieces.append(Diffusion(current))
                current = []
            current.append(finger)
    pieces.append(Diffusion(current))
    return pieces


def common_centroid(sizes, first, second, dummy_net):
    """ABBA row of two equal devices between dummy fingers, each entry (instance, drain, gate, source).
    A device of one finger is drawn as two of half the width. The A and B fingers of each half share
    one diffusion where their sources are the same net."""
    (name_a, drain_a, gate_a, source_a), (name_b, drain_b, gate_b, source_b) = first, second
    model, width, length, count = sizes[name_a]
    if sizes[name_b] != sizes[name_a]:
        raise SystemExit(f"{name_a} and {name_b} must be equal for their common-centroid row")
    count = count if count % 2 == 0 else 2 * count
    kind = "p" if "pmos" in model else "n"
    oxide = "hv" if "_hv_" in model else "lv"
    finger_width = width / count

    def finger(name, below, gate, above):
        return Finger(name, kind, oxide, finger_width, length, below, gate, above)

    def dummy():
        item = Diffusion([finger("DUMMY", dummy_net, dummy_net, dummy_net)])
        item.dummy = True
        return item

    def half(lower, upper):
        if lower.above == upper.below:
            return [Diffusion([lower, upper])]
        return [Diffusion([lower]), Diffusion([upper])]

    # a dummy between the halves too, so that every drain strip faces a dummy's strip
    row = [dummy()]
    for _ in range(count // 2):
        row += [*half(finger(name_a, drain_a, gate_a, source_a), finger(name_b, source_b, gate_b, drain_b)), dummy()]
    for _ in range(count // 2):
        row += [*half(finger(name_b, drain_b, gate_b, source_b), finger(name_a, source_a, gate_a, drain_a)), dummy()]
    return row


def spacing(lower, upper):
    """Activ to Activ along the stack: Act.b, TGO.a with TGO.b, and NWell enclosure and space."""
    if lower.well == upper.well:
        return ACTIVE_SPACE if lower.oxide == upper.oxide else 2 * OXIDE_MARGIN

    def margin(item):
        table = TIE_WELL_MARGIN if item.kind in ("ntap", "ptap") else WELL_MARGIN
        return table[item.oxide]

    return max(margin(lower) + margin(upper), 2 * OXIDE_MARGIN if lower.oxide != upper.oxide else 0.0)


def draw_item(cell, item, x0, strips, gates, bottom, top, slot_x, shield_x, across, width, rail=False, reach=None,
              floor=0.0):
    """One diffusion with its contacts, its strips out to their tracks on metal1, and each gate's contact
    stack on the left with its metal3 stub out to the gate's track. A net in reach runs its strips and
    stubs on to that x, past its own track, to match the other net of its pair. Every strip and stub
    runs on at least to floor."""
    reach = reach or {}
    far = floor + VIA_SIZE / 2 + ENDCAP if floor else 0.0
    wide = max(item.width, MIN_CONTACTED)
    box(cell, ACTIV, x0, bottom, x0 + item.width, top)
    if item.fingers:
        for centre, _ in strips:
            half = CONTACT / 2 + CONTACT_ENCLOSURE
            box(cell, ACTIV, x0, max(bottom, centre - half), x0 + wide, min(top, centre + half))
    for centre, net in strips:
        count = max(1, int((wide - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE + 1e-6) // (CONTACT + CONTACT_SPACE)))
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        first = snap(x0 + (wide - span) / 2 + CONTACT / 2)
        for index in range(count):
            square(cell, CONT, first + index * (CONTACT + CONTACT_SPACE), centre, CONTACT)
        left = max(x0 + 0.02, first - CONTACT / 2 - ENDCAP)
        right = first + (count - 1) * (CONTACT + CONTACT_SPACE) + CONTACT / 2 + ENDCAP
        if item.dummy or net not in slot_x:
            left = x0 + 0.02
        else:
            x = slot_x[net]
            left = max(x0 + 0.02, min(left, x - VIA_SIZE / 2 - ENDCAP))
            right = max(right, max(x, reach.get(net, x)) + VIA_SIZE / 2 + ENDCAP)
            square(cell, VIA[1], x, centre, VIA_SIZE)
        right = max(right, left + 0.45, far)
        if net in across or rail:
            left, right = 0.0, width
            for x in shield_x.get(net, []):
                square(cell, VIA[1], x, centre, VIA_SIZE)
        box(cell, METAL[1], left, centre - STRIP / 2, right, centre + STRIP / 2)
    for low, high, finger in gates:
        box(cell, GATPOLY, x0 - 0.52, low, x0 + finger.width + POLY_ENDCAP, high)
        centre = (low + high) / 2
        box(cell, GATPOLY, x0 - 0.52, centre - 0.15, x0 - 0.20, centre + 0.15)
        square(cell, CONT, x0 - 0.36, centre, CONTACT)
        box(cell, METAL[1], x0 - 0.52, centre - 0.15, x0 - 0.20, centre + 0.15)
        if item.dummy and not floor:
            continue
        square(cell, VIA[1], x0 - 0.36, centre, VIA_SIZE)
        box(cell, METAL[2], x0 - 0.55, centre - 0.15, x0 - 0.05, centre + 0.15)
        square(cell, VIA[2], x0 - 0.36, centre, VIA_SIZE)
        if item.dummy:
            # a stub on the dummy's supply. the a fingers of an abba row lie at its ends, and without it
            # their stubs pick up the next device's gate (sae at the resets and the tail) and the b fingers' don't
            x = max(slot_x[finger.gate], floor)
            left, right = x0 - 0.36 - VIA_SIZE / 2 - ENDCAP, x + VIA_SIZE / 2 + ENDCAP
        elif finger.gate in across:
            left, right = 0.0, width
        else:
            x = max(slot_x[finger.gate], reach.get(finger.gate, 0.0), floor)
            left, right = x0 - 0.36 - VIA_SIZE / 2 - ENDCAP, x + VIA_SIZE / 2 + ENDCAP
        box(cell, METAL[3], left, centre - TRACK / 2, right, centre + TRACK / 2)
        if finger.gate in slot_x:
            square(cell, VIA[2], slot_x[finger.gate], centre, VIA_SIZE)
    if item.dummy:
        # dummy: gate, drain and source joined on metal1 and tied to the supply track
        x = slot_x[item.fingers[0].gate]
        box(cell, METAL[1], x0 - 0.52, strips[0][0] - STRIP / 2, x0 - 0.20, strips[-1][0] + STRIP / 2)
        for centre, _ in strips:
            box(cell, METAL[1], x0 - 0.52, centre - STRIP / 2, max(x0 + wide - 0.02, far), centre + STRIP / 2)
        centre = strips[-1][0]
        box(cell, METAL[1], x0, centre - STRIP / 2, x + VIA_SIZE / 2 + ENDCAP, centre + STRIP / 2)
        square(cell, VIA[1], x, centre, VIA_SIZE)


class Leaf:
    """A stack of diffusions with its Metal2 tracks, and a strip of Metal3 lines for its ports below."""

    def __init__(self, name, items, lines=(), up=(), down=(), through=(), slots=None, shields=None, pairs=(),
                 across=None, balanced=False):
        self.name, self.lines = name, list(lines)
        self.sequence = [each for item in items for each in item]
        self.items = [item for item in self.sequence if not isinstance(item, Line)]
        self.across, self.balanced = across, balanced
        self.fixed, self.shields = dict(slots or {}), dict(shields or {})
        self.pairs = list(pairs)
        self.up, self.down, self.through = set(up), set(down), set(through)
        self.vertical = self.up | self.down

    def place(self):
        """y of every diffusion, strip and gate; the tracks each net needs and their spans."""
        self.strip_height = len(self.lines) * LINE_PITCH + (0.6 if self.lines else 0.0)
        y = self.strip_height + 0.9
        self.placed, previous = [], None
        inline_y, floor = {}, 0.0
        for item in self.sequence:
            if isinstance(item, Line):
                inline_y[item.net] = y + LINE_GAP
                floor = inline_y[item.net] + LINE_GAP
                continue
            if previous is not None:
                y = max(y + spacing(previous, item), floor)
            strips, gates, top = item.layout(y)
            self.placed.append((item, y, top, strips, gates))
            y, previous = top, item
        self.height = snap(y + 0.9)
        self.max_width = max(item.width for item in self.items)

        points = {}
        for item, _, _, strips, gates in self.placed:
            if item.dummy:
                points.setdefault(item.net_of_dummy(), []).append(strips[-1][0])
                continue
            for centre, net in strips:
                points.setdefault(net, []).append(centre)
            for low, high, finger in gates:
                points.setdefault(finger.gate, []).append((low + high) / 2)
        self.points = points
        self.line_y = {net: self.strip_height - 0.3 - (index + 0.5) * LINE_PITCH for index, net in enumerate(self.lines)}
        self.line_y.update(inline_y)
        spans = {}
        for net, ys in points.items():
            low, high = min(ys), max(ys)
            if net in self.line_y:
                low, high = min(low, self.line_y[net]), max(high, self.line_y[net])
            if net in self.through:
                low, high = 0.0, self.height
            elif net in self.down:
                low = 0.0
            elif net in self.up:
                high = self.height
            if len(ys) > 1 or net in self.line_y or net in self.vertical or net in self.through:
                spans[net] = (low, high)
        for net in self.through:
            spans[net] = (0.0, self.height)
        # the two tracks of a pair run the same length, so gate stubs cross both or neither
        for pair in self.pairs:
            low, high = min(spans[net][0] for net in pair), max(spans[net][1] for net in pair)
            for net in pair:
                spans[net] = (low, high)
        self.spans = spans

    def assign(self):
        """Metal2 slot of every track: fixed ones and shields first, then each span in the lowest slot it fits."""
        slots, taken = {}, {}
        for slot, net in self.shields.items():
            # a net's name in a tuple keeps the slot clear only beside that net's track
            taken[slot] = [self.spans[net[0]] if isinstance(net, tuple) else (-99.0, 99.0 + self.height)]
        for net, slot in self.fixed.items():
            if net in self.spans:
                slots[net] = slot
                taken.setdefault(slot, []).append(self.spans[net])
        for net, (low, high) in sorted(((n, s) for n, s in self.spans.items() if n not in slots), key=lambda pair: pair[1]):
            slot = next(s for s in range(64) if all(high + 0.6 < a or b + 0.6 < low for a, b in taken.get(s, [])))
            slots[net] = slot
            taken.setdefault(slot, []).append((low, high))
        self.slots = slots
        return max([*slots.values(), *self.shields], default=0) + 1

    def draw(self, library, width, track_start):
        cell = library.new_cell(self.name)
        self.cell, self.width = cell, width
        slot_x = {net: track_start + slot * TRACK_PITCH for net, slot in self.slots.items()}
        self.slot_x = slot_x
        shield_x = {}
        for slot, net in self.shields.items():
            if net is None or isinstance(net, tuple):
                continue
            shield_x.setdefault(net, []).append(track_start + slot * TRACK_PITCH)
        reach = {net: max(slot_x[other] for other in pair) for pair in self.pairs for net in pair}
        if self.across:
            # every strip and stub runs on past the far bitline, so that both bitlines cross the same nets
            far = slot_x[self.across]
            reach = {net: max(reach.get(net, far), far) for net in slot_x}
        for item, bottom, top, strips, gates in self.placed:
            floor = 0.0
            if self.balanced:
                # every strip and stub beside a pair runs past both of its tracks, so that the two
                # tracks cross the same nets
                floor = max([slot_x[net] for pair in self.pairs for net in pair
                             if self.spans[net][0] - 0.6 < top and bottom < self.spans[net][1] + 0.6], default=0.0)
            draw_item(cell, item, X0, strips, gates, bottom, top, slot_x, shield_x, set(), width, reach=reach,
                      floor=floor)

        self.draw_implants(cell, width)

        for net, (low, high) in self.spans.items():
            x = slot_x[net]
            box(cell, METAL[2], x - TRACK / 2, max(0.0, low - 0.15) if low > 0 else low,
                x + TRACK / 2, min(self.height, high + 0.15) if high < self.height else high)
        for net, xs in shield_x.items():
            for x in xs:
                box(cell, METAL[2], x - TRACK / 2, 0.2, x + TRACK / 2, self.height - 0.2)
        for net, y in self.line_y.items():
            inset = OWN_LINE_INSET if net in OWN_LINES else 0.0
            box(cell, METAL[3], inset, y - LINE / 2, width - inset, y + LINE / 2)
            for x in [slot_x[net], *shield_x.get(net, [])]:
                square(cell, VIA[2], x, y, VIA_SIZE)
            label(cell, 3, net, 0.3, y)
        for net in self.vertical | self.through:
            if net in slot_x and net not in self.line_y:
                label(cell, 2, net, slot_x[net], self.spans[net][0] + 0.1 if self.spans[net][0] > 0 else 0.1)
        return cell

    def draw_implants(self, cell, width):
        """pSD over runs of P+ Activ, NWell over runs of N-well items, ThickGateOx over runs of hv items."""

        def runs(test):
            found, start = [], None
            for index, (item, _, _, _, _) in enumerate(self.placed):
                if test(item) and start is None:
                    start = index
                if not test(item) and start is not None:
                    found.append((start, index - 1))
                    start = None
            if start is not None:
                found.append((start, len(self.placed) - 1))
            return [(self.placed[a], self.placed[b]) for a, b in found]

        for first, last in runs(lambda item: item.kind in ("p", "ptap")):
            low = 0.03 if first[0].kind == "ptap" else 0.18
            high = 0.03 if last[0].kind == "ptap" else 0.18
            box(cell, PSD, 0.0, first[1] - low, width, last[2] + high)
        for first, last in runs(lambda item: item.well == "n"):
            margin = [TIE_WELL_MARGIN if i.kind == "ntap" else WELL_MARGIN for i in (first[0], last[0])]
            box(cell, NWELL, 0.0, first[1] - margin[0][first[0].oxide], width, last[2] + margin[1][last[0].oxide])
        for first, last in runs(lambda item: item.oxide == "hv"):
            box(cell, THICKOX, 0.0, first[1] - OXIDE_MARGIN, width, last[2] + OXIDE_MARGIN)


class Bitcell:
    """The cell in two stacks side by side: its thick-oxide devices on the left, inside a ThickGateOx band
    that runs the length of the array, and its thin-oxide devices on the right. The substrate tie and the
    well tie lie on the cell's edges, each shared with the mirrored neighbour. BL and BLB each have an
    empty slot on both sides, a VSS track beyond the right one and a column of gate contacts beyond the
    left one, so that the two see nearly the same load and the same supply."""

    name = "brv_bitcell"

    def __init__(self, sizes):
        self.left = [*chain(sizes, ("XPD_B", "VSS", "A", "B")), *chain(sizes, ("XPG_A", "A", "WL", "BL")),
                     *chain(sizes, ("XPU_A", "A", "B", "VDD"))]
        self.right = [*chain(sizes, ("XPD_A", "VSS", "B", "A")), *chain(sizes, ("XPG_B", "B", "WL", "BLB")),
                      *chain(sizes, ("XPU_B", "B", "A", "VDD"))]
        if any(item.oxide != "hv" for item in self.left) or any(item.oxide != "lv" for item in self.right):
            raise SystemExit("brv_bitcell: the drawing expects PD_B, PG_A and PU_A in sg13_hv and the rest in sg13_lv")

    def place(self, track_start):
        slot = lambda k: track_start + k * TRACK_PITCH
        self.left_width = max(item.width for item in self.left)
        self.oxide_edge = snap(X0 + self.left_width + 0.34)
        self.x_right = snap(max(self.oxide_edge + OXIDE_MARGIN, X0 + self.left_width + POLY_ENDCAP + 0.18 + 0.52,
                                slot(5) + TRACK / 2 + 0.21 + 0.55))
        first = next(k for k in range(6, 64) if slot(k) - TRACK / 2 >= self.x_right - 0.05 + 0.21)
        self.bitline_slots = {"BL": 1, "BLB": first + 1}
        self.left_slots = {"BL": 1, "VSS": 3, "A": 4, "B": 5}
        self.right_slots = {"BLB": first + 1, "VSS": first + 3, "VDD": first + 4, "A": first + 5, "B": first + 6}
        self.shields = {0: None, 2: None, first: None, first + 2: None}
        self.count = first + 7

        def stack(items, y):
            placed = []
            for index, item in enumerate(items):
                if index:
                    y += spacing(items[index - 1], item)
                strips, gates, top = item.layout(y)
                placed.append([item, y, top, strips, gates])
                y = top
            return placed

        edge = MIN_CONTACTED / 2 + ACTIVE_SPACE
        pull_down_b, access_a, pull_up_a = self.left
        pull_down_a, access_b, pull_up_b = self.right
        left = stack([pull_down_b, access_a], edge)
        right = stack([pull_down_a], edge)
        word_a = sum(left[1][4][0][:2]) / 2
        _, probe, _ = access_b.layout(0.0)
        low = max(right[0][2] + ACTIVE_SPACE, word_a - sum(probe[0][:2]) / 2)
        if low + sum(probe[0][:2]) / 2 > word_a:
            left = stack([pull_down_b, access_a], edge + low + sum(probe[0][:2]) / 2 - word_a)
            word_a = sum(left[1][4][0][:2]) / 2
            low = word_a - sum(probe[0][:2]) / 2
        right += stack([access_b], low)
        self.word_y = word_a
        self.well_edge = max(left[1][2] + WELL_MARGIN["hv"], right[1][2] + WELL_MARGIN["lv"])
        tall_a = pull_up_a.layout(0.0)[2]
        tall_b = pull_up_b.layout(0.0)[2]
        top = max(self.well_edge + WELL_MARGIN["hv"] + tall_a, self.well_edge + WELL_MARGIN["lv"] + tall_b)
        self.height = snap(top + edge)
        left += stack([pull_up_a], top - tall_a)
        right += stack([pull_up_b], top - tall_b)
        self.placed_left, self.placed_right = left, right

        # metal3 jumpers join the a and b tracks of the two sides where no gate stub is near
        stubs = [sum(gate[:2]) / 2 for placed in (left, right) for entry in placed for gate in entry[4]]
        free = lambda y, taken: all(abs(y - other) >= 0.41 for other in taken)
        candidates = [0.6 + 0.005 * k for k in range(int((self.height - 1.2) / 0.005))]
        self.jumpers = {}
        for net in ("B", "A"):
            taken = stubs + list(self.jumpers.values())
            self.jumpers[net] = snap(next(y for y in candidates if free(y, taken)))

        points = {}
        for side, placed in (("left", left), ("right", right)):
            for item, _, _, strips, gates in placed:
                for centre, net in strips:
                    points.setdefault((side, net), []).append(centre)
                for low_edge, high_edge, finger in gates:
                    points.setdefault((side, finger.gate), []).append((low_edge + high_edge) / 2)
        for net, y in self.jumpers.items():
            points[("left", net)].append(y)
            points[("right", net)].append(y)
        self.points = {"WL": [self.word_y]}
        self.spans = {key: (min(ys), max(ys)) for key, ys in points.items() if key[1] in ("A", "B")}
        self.max_width = self.x_right + MIN_CONTACTED - X0

    def assign(self):
        return self.count

    def draw(self, library, width, track_start):
        cell = library.new_cell(self.name)
        self.cell = cell
        slot = lambda k: track_start + k * TRACK_PITCH
        left_x = {net: slot(k) for net, k in self.left_slots.items()}
        right_x = {net: slot(k) for net, k in self.right_slots.items()}
        self.slot_x = {"BL": left_x["BL"], "VSS": left_x["VSS"], "BLB": right_x["BLB"], "VDD": right_x["VDD"]}
        height = self.height

        for x0, placed, slots in ((X0, self.placed_left, left_x), (self.x_right, self.placed_right, right_x)):
            for item, bottom, top, strips, gates in placed:
                draw_item(cell, item, x0, strips, gates, bottom, top, slots, {}, {"WL"}, width)
                for index, (centre, net) in enumerate(strips):
                    if net in slots or net not in ("VSS", "VDD"):
                        continue
                    # a supply strip next to its rail joins it directly
                    rail = 0.0 if net == "VSS" else height
                    if not (index == 0 and net == "VSS" or index == len(strips) - 1 and net == "VDD"):
                        raise SystemExit(f"brv_bitcell: the {net} strip of {item.fingers[0].name} is not next to its rail")
                    box(cell, METAL[1], x0 + 0.02, min(rail, centre), x0 + 0.28, max(rail, centre))

        # ties and rails on both edges
        for y, kind, net in ((0.0, "ptap", "VSS"), (height, "ntap", "VDD")):
            for x0, tie_width in ((X0, self.left_width), (self.x_right, 0.5)):
                item = Diffusion(tie=kind, net=net, width=tie_width)
                draw_item(cell, item, x0, [(y, net)], [], y - MIN_CONTACTED / 2, y + MIN_CONTACTED / 2, {}, {}, set(),
                          width, rail=True)
            for x in [side[net] for side in (left_x, right_x) if net in side]:
                square(cell, VIA[1], x, y, VIA_SIZE)

        # tracks
        for net, x in (("BL", left_x["BL"]), ("VSS", left_x["VSS"]), ("BLB", right_x["BLB"]), ("VSS", right_x["VSS"]),
                       ("VDD", right_x["VDD"])):
            box(cell, METAL[2], x - TRACK / 2, -0.15, x + TRACK / 2, height + 0.15)
            label(cell, 2, net, x, 0.5)
        for (side, net), (low, high) in self.spans.items():
            x = (left_x if side == "left" else right_x)[net]
            box(cell, METAL[2], x - TRACK / 2, low - 0.15, x + TRACK / 2, high + 0.15)
        for net, y in self.jumpers.items():
            box(cell, METAL[3], left_x[net] - VIA_SIZE / 2 - ENDCAP, y - TRACK / 2, right_x[net] + VIA_SIZE / 2 + ENDCAP,
                y + TRACK / 2)
            square(cell, VIA[2], left_x[net], y, VIA_SIZE)
            square(cell, VIA[2], right_x[net], y, VIA_SIZE)
        label(cell, 3, "WL", 0.3, self.word_y)

        # implants: a thick-oxide band on the left, n-well over the pull-ups and the top tie, p+ over
        # the bottom tie and the pull-ups
        box(cell, THICKOX, 0.0, -MIN_CONTACTED / 2 - OXIDE_MARGIN, self.oxide_edge, height + MIN_CONTACTED / 2 + OXIDE_MARGIN)
        box(cell, NWELL, 0.0, self.well_edge, width, height + MIN_CONTACTED / 2 + TIE_WELL_MARGIN["hv"])
        box(cell, PSD, 0.0, -MIN_CONTACTED / 2 - 0.03, width, MIN_CONTACTED / 2 + 0.03)
        pull_ups = [self.placed_left[-1], self.placed_right[-1]]
        box(cell, PSD, 0.0, min(entry[1] for entry in pull_ups) - 0.18, width, max(entry[2] for entry in pull_ups) + 0.18)
        return cell


def tie(kind, net, width=1.0, oxide="lv"):
    return [Diffusion(tie=kind, net=net, oxide=oxide, width=width)]


class Line:
    """A metal3 line across the leaf between two diffusions, clear of the gate stubs on both sides."""

    def __init__(self, net):
        self.net = net


def line_across(net):
    return [Line(net)]


def leaves():
    bitcell = read_sizes("brv_bitcell")
    precharge = read_sizes("brv_precharge")
    isolation = read_sizes("brv_isolation")
    write = read_sizes("brv_write_driver")
    sense = read_sizes("brv_sense_amp")
    balance = {"XMN_BAL": read_sizes("brv_column")["XMN_BAL"]}
    cell = Bitcell(bitcell)
    cell.place(TRACK_START)
    bitlines = cell.bitline_slots
    near = {slot + step: None for slot in bitlines.values() for step in (-1, 1)}

    # both bitlines get a supply track two slots to their right and nothing for two slots to their left,
    # as in the cell, where BL has the column edge on its left
    def beside_bitlines(supply):
        return {**near, bitlines["BLB"] - 3: None, bitlines["BLB"] - 2: None,
                bitlines["BL"] + 2: supply, bitlines["BLB"] + 2: supply}

    bal = Leaf("brv_balance", [
        tie("ptap", "VSS", 1.0, "hv"),
        chain(balance, ("XMN_BAL", "VSS", "VSS", "BLB")),
    ], lines=["VSS"], through=["BL", "BLB"], slots=bitlines, shields=beside_bitlines("VSS"), across="BLB")

    pre = Leaf("brv_precharge", [
        chain(precharge, ("XMP_BL", "VDD", "PRE_N", "BL"), ("XMP_EQ", "BL", "PRE_N", "BLB"),
              ("XMP_BLB", "BLB", "PRE_N", "VDD")),
        tie("ntap", "VDD"),
    ], lines=["PRE_N", "VDD"], through=["BL", "BLB"], slots=bitlines, shields=beside_bitlines("VDD"),
        across="BLB")

    # the gating logic in the middle, next to its other half across the well edge
    wd = Leaf("brv_write_driver", [
        tie("ntap", "VDD"),
        chain(write, ("XMP_HEAD", "VDD", "WDEN_B", "TOP")),
        chain(write, ("XMP_BL", "BL", "BLB", "TOP"), ("XMP_BLB", "TOP", "BL", "BLB")),
        chain(write, ("XMP_GL2", "GL", "WDEN_B", "GL_M"), ("XMP_GL1", "GL_M", "D", "VDD"),
              ("XMP_GLB1", "VDD", "DB", "GLB_M"), ("XMP_GLB2", "GLB_M", "WDEN_B", "GLB")),
        chain(write, ("XMP_DB", "DB", "D", "VDD"), ("XMP_EB", "VDD", "WDEN", "WDEN_B")),
        chain(write, ("XMN_DB", "DB", "D", "VSS"), ("XMN_EB", "VSS", "WDEN", "WDEN_B")),
        chain(write, ("XMN_GL1", "GL", "D", "VSS"), ("XMN_GL2", "VSS", "WDEN_B", "GL"),
              ("XMN_GLB1", "GLB", "DB", "VSS"), ("XMN_GLB2", "VSS", "WDEN_B", "GLB")),
        chain(write, ("XMN_DBL", "BL", "GL", "VSS")),
        chain(write, ("XMN_DBLB", "BLB", "GLB", "VSS")),
        chain(write, ("XMN_FOOT", "FOOT", "WDEN", "VSS")),
        chain(write, ("XMN_BL", "BL", "BLB", "FOOT"), ("XMN_BLB", "FOOT", "BL", "BLB")),
        tie("ptap", "VSS"),
    ], lines=["WDEN", "D", "VDD", "VSS"], through=["BL", "BLB"], slots=bitlines,
        shields=beside_bitlines("VSS"), across="BLB")

    iso = Leaf("brv_isolation", [
        tie("ptap", "VSS"),
        chain(isolation, ("XMN_P", "SA_P", "ISO_B", "BL")),
        chain(isolation, ("XMN_N", "BLB", "ISO_B", "SA_N")),
        chain(isolation, ("XMP_P", "SA_P", "ISO", "BL")),
        chain(isolation, ("XMP_N", "BLB", "ISO", "SA_N")),
        tie("ntap", "VDD"),
    ], lines=["ISO", "ISO_B", "VDD", "VSS"], up=["BL", "BLB"], down=["SA_P", "SA_N"],
        slots={**bitlines, **SENSE}, shields={**near, 4: None, 5: "VSS", 6: None, bitlines["BLB"] + 2: None},
        pairs=[("BL", "BLB"), ("SA_P", "SA_N")])

    # from the foot: the halves of the nand latch, each above its half of the output buffer, the pmos latch,
    # the resets and the equaliser, the sae line, then the nmos latch, the pair and the tail next to the
    # isolation pair above. in each group every device on a latch output is across the centre from its
    # partner, and a pair net's end strip faces a tie or a dummy on both sides.
    # the resets sit above the pmos latch. in an earlier drawing the sae gate below it, next to an output
    # inverter, coupled 0.17 fF more to that side's output and moved the offset by 4 mV at tt
    sa = Leaf("brv_sense_amp", [
        tie("ptap", "VSS"),
        chain(sense, ("XMN_OUT", "DOUT", "QB", "VSS")),
        chain(sense, ("XMN_Q2", "Q", "QB", "NQ"), ("XMN_Q1", "NQ", "OUT_N", "VSS"),
              ("XMN_QB1", "VSS", "OUT_P", "NQB"), ("XMN_QB2", "NQB", "Q", "QB")),
        tie("ptap", "VSS"),
        tie("ntap", "VDD"),
        chain(sense, ("XMP_OUT", "DOUT", "QB", "VDD")),
        chain(sense, ("XMP_QF", "VDD", "QB", "Q"), ("XMP_Q", "Q", "OUT_N", "VDD"),
              ("XMP_QB", "VDD", "OUT_P", "QB"), ("XMP_QBF", "QB", "Q", "VDD")),
        tie("ntap", "VDD"),
        common_centroid(sense, ("XMP_LP", "OUT_N", "OUT_P", "VDD"), ("XMP_LN", "OUT_P", "OUT_N", "VDD"), "VDD"),
        chain(sense, ("XMP_ROP", "OUT_N", "SAE", "VDD"), ("XMP_RON", "VDD", "SAE", "OUT_P")),
        chain(sense, ("XMP_EQ", "OUT_N", "SAE", "OUT_P")),
        tie("ntap", "VDD"),
        line_across("SAE"),
        common_centroid(sense, ("XMN_LP", "OUT_N", "OUT_P", "DI_P"), ("XMN_LN", "OUT_P", "OUT_N", "DI_N"), "VSS"),
        common_centroid(sense, ("XMN_INP", "DI_P", "SA_P", "TAIL"), ("XMN_INN", "DI_N", "SA_N", "TAIL"), "VSS"),
        chain(sense, ("XMN_TAIL", "TAIL", "SAE", "VSS")),
        tie("ptap", "VSS"),
    ], lines=["DOUT", "VDD", "VSS"], up=["SA_P", "SA_N"],
        slots={**SENSE, "TAIL": 5, "DI_P": 2, "DI_N": 8, "OUT_P": 1, "OUT_N": 9,
               "QB": 3, "Q": 7, "DOUT": 4, "NQ": 2, "NQB": 2},
        # no vss shields beside the latch outputs, which cost 4.7 fF on each. the empty slots put the gate
        # contacts on the left and the vss track on the right about as far from out_p as from out_n.
        # q and qb keep a slot away from the outputs. beside them, each took 1.8 fF of the output that
        # switches it, a miller load on that output as it falls. slots 2 and 8 stay clear beside the vdd
        # track, so that it takes the centre
        shields={0: None, 2: ("VDD",), 4: ("SA_P",), 6: ("SA_N",), 8: ("VDD",), 10: None, 11: None},
        pairs=[("SA_P", "SA_N"), ("DI_P", "DI_N"), ("OUT_P", "OUT_N")],
        balanced=True)
    return cell, bal, pre, wd, iso, sa


PICTURE_LAYERS = [(NWELL, (232, 217, 160), 1.0), (THICKOX, (150, 150, 150), 0.35), (ACTIV, (63, 163, 77), 0.9),
                  (PSD, (240, 160, 160), 0.3), (GATPOLY, (214, 39, 40), 0.9), (METAL[1], (31, 119, 180), 0.45),
                  (METAL[2], (148, 103, 189), 0.5), (METAL[3], (23, 190, 207), 0.35), (METAL[4], (90, 90, 90), 0.35)]


def raster(cell, scale, rotate=False):
    """RGB image of a cell at scale pixels per um, drawn rectangle by rectangle; rotate lays it on its side."""
    (x1, y1), (x2, y2) = cell.bounding_box()
    columns, rows = int(round((x2 - x1) * scale)), int(round((y2 - y1) * scale))
    image = numpy.full((rows, columns, 3), 255.0)
    for layer, colour, alpha in PICTURE_LAYERS:
        mask = numpy.zeros((rows, columns), bool)
        for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
            (a, b), (c, d) = polygon.bounding_box()
            # every shape drawn here is a rectangle, so its bounding box is the shape
            left, right = int(round((a - x1) * scale)), int(round((c - x1) * scale))
            bottom, top = int(round((b - y1) * scale)), int(round((d - y1) * scale))
            mask[rows - max(top, bottom + 1):rows - bottom, left:max(right, left + 1)] = True
        image[mask] = (1 - alpha) * image[mask] + alpha * numpy.array(colour)
    image = image.astype(numpy.uint8)
    return numpy.rot90(image) if rotate else image


def write_png(path, image):
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data) & 0xFFFFFFFF)

    rows, columns, _ = image.shape
    raw = b"".join(b"\x00" + image[row].tobytes() for row in range(rows))
    header = struct.pack(">IIBBBBB", columns, rows, 8, 2, 0, 0, 0)
    Path(path).write_bytes(b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(raw, 9))
                           + chunk(b"IEND", b""))


def picture(top, bitcell, sense, path):
    """The column on its side across the top, the sense amplifier on its side and one cell below it."""
    column = raster(top, 6, rotate=True)
    amplifier = raster(sense, 24, rotate=True)
    cell = raster(bitcell, 30)
    gap = 12
    lower = max(amplifier.shape[0], cell.shape[0])
    width = max(column.shape[1], amplifier.shape[1] + gap + cell.shape[1]) + 2 * gap
    canvas = numpy.full((3 * gap + column.shape[0] + lower, width, 3), 255, numpy.uint8)
    canvas[gap:gap + column.shape[0], gap:gap + column.shape[1]] = column
    y = 2 * gap + column.shape[0]
    canvas[y:y + amplifier.shape[0], gap:gap + amplifier.shape[1]] = amplifier
    x = 2 * gap + amplifier.shape[1]
    canvas[y:y + cell.shape[0], x:x + cell.shape[1]] = cell
    write_png(path, canvas)


def main():
    arguments = sys.argv[1:]
    png = None
    if "--png" in arguments:
        at = arguments.index("--png")
        png = Path(arguments[at + 1])
        del arguments[at:at + 2]
    if len(arguments) != 1:
        raise SystemExit(__doc__)
    out = Path(arguments[0])
    cell, bal, pre, wd, iso, sa = parts = leaves()
    for part in parts[1:]:
        part.place()
    slots = max(part.assign() for part in parts)
    max_width = max(part.max_width for part in parts)
    track_start = TRACK_START
    width = snap(max(track_start + (slots - 1) * TRACK_PITCH + TRACK / 2, X0 + max_width + POLY_ENDCAP) + 0.35)

    library = gdstk.Library("brv_column", unit=1e-6, precision=1e-9)
    for part in parts:
        part.draw(library, width, track_start)

    top = library.new_cell("brv_column")
    straps = {"VSS": 1.4, "VDD": 3.2}
    strap_lines = []
    y = 0.0
    periphery = [(sa, "VDD_SA"), (iso, "VDD"), (wd, "VDD"), (pre, "VDD_PRE"), (bal, "VDD")]
    for part, supply in periphery:
        top.add(gdstk.Reference(part.cell, (0, y)))
        for net, line in part.line_y.items():
            name = supply if net == "VDD" else net
            if name in straps:
                strap_lines.append((name, y + line))
            else:
                label(top, 3, name, 0.3, y + line)
        y += part.height

    # array strip: vdd and vss lines that the cells' supply tracks reach
    strip = 2 * LINE_PITCH + 0.6
    for index, net in enumerate(["VDD", "VSS"]):
        line = y + 0.3 + (index + 0.5) * LINE_PITCH
        box(top, METAL[3], 0.0, line - LINE / 2, width, line + LINE / 2)
        strap_lines.append((net, line))
        x = cell.slot_x[net]
        box(top, METAL[2], x - TRACK / 2, line - 0.15, x + TRACK / 2, y + strip)
        square(top, VIA[2], x, line, VIA_SIZE)
    for net in ("BL", "BLB"):
        x = cell.slot_x[net]
        box(top, METAL[2], x - TRACK / 2, y, x + TRACK / 2, y + strip)
    y += strip

    for row in range(16):
        if row % 2 == 0:
            top.add(gdstk.Reference(cell.cell, (0, y + row * cell.height)))
        else:
            top.add(gdstk.Reference(cell.cell, (0, y + (row + 1) * cell.height), x_reflection=True))
        local = cell.points["WL"][0]
        if row % 2:
            local = cell.height - local
        label(top, 3, f"WL{row}", width / 2, y + row * cell.height + local)
    height = y + 16 * cell.height

    for net, x in straps.items():
        box(top, METAL[4], x - 0.25, 0.0, x + 0.25, height)
        label(top, 4, net, x, height - 1.0)
    for net, line in strap_lines:
        square(top, VIA[3], straps[net], line, VIA_SIZE)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    print(f"{out}: column {width:.3f} x {height:.3f} um, cell {width:.3f} x {cell.height:.3f} um, {slots} track slots")
    if png:
        picture(top, cell.cell, sa.cell, png)


if __name__ == "__main__":
    main()
