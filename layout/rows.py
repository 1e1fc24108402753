"""Rows of devices mirrored about x = 0, wired through channels of Metal2 tracks.

A leaf is a stack of rows. Each row is centred on x = 0 and mirror-symmetric: its left half
is given, and the right half is the same devices in reverse order with every net replaced by
its partner (XP by XN, ON by OP), so matched devices see the same surroundings and their
wires have the same length.

Below each row lies a gate channel and above it a source-drain channel. Each channel holds one
Metal2 track for every net that a terminal of the row brings into it; a terminal reaches its
track with a Metal1 line and one Via1. A net with tracks in more than one channel, or a port,
gets a Metal3 spine near the mean of its wires, with a Via2 on each of its tracks: a net and
its partner at mirrored places, a net that is its own partner on both sides.

Besides MOSFETs and taps a row may hold rhigh or rppd resistors and cap_cmim capacitors; a capacitor
reaches its row's channels through via stacks, and no spine crosses a stack's Metal3 pad.

A leaf may name nets whose wires keep a free place on either side (apart: no spine in the
neighbouring places, no track on the neighbouring levels where the two overlap), and may let
spines whose channels do not meet stand at the same place (share); by default every spine has
a place of its own.
"""

from dataclasses import dataclass, field

import gdstk

import kit
from kit import snap

GAP = 0.6             # Activ to Activ between devices of a row
TAP_GAP = 0.8         # tap Activ to device Activ (clears the pSD of either)
TRACK_WIDTH = 0.3     # Metal2 track, wide enough for a Via1 pad
TRACK_PITCH = 0.56
SPINE_WIDTH = 0.3
SPINE_PITCH = 0.56
SPINE_MIN_LENGTH = 0.6
CHANNEL_MARGIN = 0.45  # first and last track centre to the channel's edge
TRACK_CLEAR = 0.5      # end to end of two tracks that share a level
GATE_CLEAR = 0.8       # last gate track to the Activ of the row above it
SD_CLEAR = 0.5         # Activ top of the widest device to the first source-drain track


@dataclass
class Device:
    """A MOSFET of a row: kind, finger width, gate length, nets as kit.mosfet takes them."""
    kind: str
    w: float
    l: float
    nets: list

    def mirrored(self, partner):
        return Device(self.kind, self.w, self.l, [partner.get(n, n) for n in reversed(self.nets)])

    def span(self):
        return kit.mosfet_width(self.l, len(self.nets) // 2)

    def height(self):
        return self.w

    def draw(self, cell, x, y, height):
        terminals, box = kit.mosfet(cell, self.kind, x, y, self.w, self.l, self.nets)
        return terminals, box, []


@dataclass
class Tap:
    """A substrate or well tap of a row, as tall as the row's widest device; w widens it
    where a low row would leave it under the kit's minimum Activ or pSD area."""
    kind: str
    net: str
    w: float = None

    def mirrored(self, partner):
        return Tap(self.kind, partner.get(self.net, self.net), self.w)

    def span(self):
        return snap(self.w or 2 * kit.CONT_IN_ACTIV + kit.CONT)

    def height(self):
        return 0.0

    def draw(self, cell, x, y, height):
        terminal, box = kit.tap(cell, self.kind, x, y, height, self.net, self.w)
        return [terminal], box, []


# Resistor body to the side of its item: the implants and SalBlock clear a neighbour's
RESISTOR_SIDE = 0.3
# Resistor heads and implants below and above the body, for each kind
RESISTOR_END = {
    "rhigh": snap(kit.RULES["Rhi_d"] + kit.CONT + kit.CONT_IN_POLY + kit.RULES["Rhi_c"]),
    "rppd": snap(kit.RULES["Rppd_c"] + kit.CONT + kit.CONT_IN_POLY
                 + max(kit.RULES["Rppd_b"], kit.RULES["Rppd_d"])),
}
RESISTOR_DRAW = {"rhigh": kit.rhigh, "rppd": kit.rppd}


@dataclass
class Resistor:
    """A straight resistor of body w by l; nets = [bottom head, top head]; kind "rhigh"
    (high-resistance poly, the default) or "rppd" (p+ poly)."""
    w: float
    l: float
    nets: list
    kind: str = "rhigh"

    def mirrored(self, partner):
        return Resistor(self.w, self.l, [partner.get(n, n) for n in self.nets], self.kind)

    def span(self):
        return snap(self.w + 2 * RESISTOR_SIDE)

    def height(self):
        return snap(self.l + 2 * RESISTOR_END[self.kind])

    def draw(self, cell, x, y, height):
        terminals = RESISTOR_DRAW[self.kind](cell, x + RESISTOR_SIDE, y + RESISTOR_END[self.kind],
                                             self.w, self.l, self.nets)
        return terminals, (x, y, x + self.span(), y + self.height()), []


# Capacitor: the Metal5 plate fills the item's width (MIM.c on both sides), so two
# neighbours' plates lie a row gap apart and their MIMs 1.8 um apart (MIM.b)
CAP_SIDE = kit.RULES["Mim_c"]
CAP_STACK = 0.45      # bottom stack's centre above the item's bottom
CAP_BELOW = 1.5       # MIM's bottom above the item's bottom
# Top stack's centre above the MIM: its Metal5 island clears the bottom plate (Mn.e)
CAP_ABOVE = snap(kit.RULES["Mim_c"] + kit.RULES["Mn_e"]
                 + kit.CUT_SIZE["TopVia1"] / 2 + kit.RULES["TV1_c"] + 0.05)


@dataclass
class Capacitor:
    """A cap_cmim of w by l; nets = [top plate, bottom plate].

    The bottom plate (Metal5) reaches a via stack below the MIM and leaves downward; the top
    plate (TopMetal1) runs up over the MIM's edge to a stack above it and leaves upward.
    """
    w: float
    l: float
    nets: list

    def mirrored(self, partner):
        return Capacitor(self.w, self.l, [partner.get(n, n) for n in self.nets])

    def span(self):
        return snap(self.w + 2 * CAP_SIDE)

    def height(self):
        return snap(CAP_BELOW + self.l + CAP_ABOVE + kit.WIDTH["TopMetal1"] / 2)

    def draw(self, cell, x, y, height):
        centre = snap(x + self.span() / 2)
        plates = kit.cap_cmim(cell, x + CAP_SIDE, y + CAP_BELOW, self.w, self.l)
        # BOTTOM PLATE TO ITS STACK
        low = snap(y + CAP_STACK)
        pads_low = kit.via(cell, centre, low, "Metal1", "Metal5")
        island = kit.pad_size("Metal4", "Metal5")
        kit.rect(cell, "Metal5", centre - island / 2, pads_low["Metal5"][1],
                 centre + island / 2, plates["bottom"][1])
        # TOP PLATE TO ITS STACK
        high = snap(y + CAP_BELOW + self.l + CAP_ABOVE)
        pads_high = kit.via(cell, centre, high, "Metal1", "TopMetal1")
        strip = kit.WIDTH["TopMetal1"] / 2
        kit.rect(cell, "TopMetal1", centre - strip, plates["top"][3] - strip, centre + strip, high)
        top, bottom = self.nets
        terminals = [kit.Terminal(bottom, pads_low["Metal1"], "down"),
                     kit.Terminal(top, pads_high["Metal1"], "up")]
        blocked = [pads_low["Metal3"], pads_high["Metal3"]]
        return terminals, (x, y, x + self.span(), y + self.height()), blocked


@dataclass
class Row:
    """Left half from the outside in, an optional centre item or list of items (drawn as
    given, not mirrored: devices with no partner), and the row's well."""
    left: list
    centre: object = None
    nwell: bool = False
    items: list = field(default_factory=list)

    def expand(self, partner):
        right = [item.mirrored(partner) for item in reversed(self.left)]
        if self.centre is None:
            centre = []
        else:
            centre = list(self.centre) if isinstance(self.centre, (list, tuple)) else [self.centre]
        self.items = self.left + centre + right
        return self.items

    def height(self):
        return max(item.height() for item in self.items)


def _gaps(items):
    gaps = []
    for a, b in zip(items, items[1:]):
        gaps.append(TAP_GAP if isinstance(a, Tap) or isinstance(b, Tap) else GAP)
    return gaps


def _draw_row(cell, row, y):
    """Draw a row with its Activ bottom at y; returns its terminals, the items' boxes and
    the Metal3 boxes that no spine may cross."""
    items = row.items
    gaps = _gaps(items)
    total = sum(item.span() for item in items) + sum(gaps)
    x = snap(-total / 2)
    height = row.height()
    terminals, boxes, blocked = [], [], []
    for index, item in enumerate(items):
        found, box, stops = item.draw(cell, x, y, height)
        terminals += found
        blocked += stops
        boxes.append((item, box))
        x = snap(x + item.span() + (gaps[index] if index < len(gaps) else 0))
    if row.nwell:
        # One NWell over the whole row; taps need less enclosure than the PMOS
        margin = kit.NWELL_AROUND_PMOS
        left = min(b[0] for _, b in boxes) - margin
        right = max(b[2] for _, b in boxes) + margin
        kit.rect(cell, "NWell", left, y - margin, right, y + height + margin)
        # one pSD over each run of PMOS between two taps, which closes the gaps between them
        # (pSD.b); a well tap is never under it, or its Activ would be p+ and tie nothing
        runs, pmos = [], []
        for item, b in boxes:
            if isinstance(item, Tap):
                runs.append(pmos)
                pmos = []
            elif isinstance(item, Device) and item.kind == "pmos":
                pmos.append(b)
        runs.append(pmos)
        side, end = kit.PSD_AROUND_PMOS, kit.PSD_AROUND_PMOS_END
        for pmos in runs:
            if pmos:
                kit.rect(cell, "pSD", min(b[0] for b in pmos) - side, y - end,
                         max(b[2] for b in pmos) + side, y + height + end)
    return terminals, boxes, blocked


def _order(nets, partner, side):
    """Tracks of a channel, bottom to top, nested about the channel's middle.

    Nets that are their own partner take the middle; the two nets of a pair lie at the
    same distance from it, the one whose wires lean left below, so each sees its partner's
    neighbours mirrored. side(net) is the mean x of the net's wires.
    """
    alone = sorted(n for n in nets if partner.get(n, n) == n)
    lower, upper = [], []
    for net in sorted(nets, key=lambda n: (min(n, partner.get(n, n)), n)):
        mate = partner.get(net, net)
        if mate == net or net in lower or net in upper:
            continue
        if mate in nets:
            first, second = (net, mate) if side(net) <= side(mate) else (mate, net)
            lower.append(first)
            upper.insert(0, second)
        else:
            (lower if side(net) <= 0 else upper).append(net)
    return lower + alone + upper


def _slots(wanted, pitch, free=None, apart=(), reach=None):
    """Spine offsets from the axis, one per entry of wanted (name, desired offset), at least
    a pitch apart, each as near its wish as the ones placed before allow. free(name, offset),
    when given, refuses offsets where the name's spines would cross a blocked box. A name in
    apart keeps the places on either side of its own free, and never takes the place next
    to the axis, whose neighbour is its own mirror image.

    Without reach every spine has a place of its own. With reach(name), the first and last
    channel that the name's spines span, two spines share a place when their channels do
    not meet, and apart keeps free only the stretch of the neighbouring places that its
    channels span."""
    if reach is None:
        # every spine spans the same stretch, so no two share a place
        def reach(name):
            return (0, 0)
    placed = {}
    held = {}             # place -> [(first, last, of apart)]

    def meets(a, b):
        return a[0] <= b[1] and b[0] <= a[1]

    def open_for(name, candidate):
        if candidate < 0:
            return False
        span = reach(name)
        if any(meets(span, other[:2]) for other in held.get(candidate, [])):
            return False
        if name in apart and candidate == 0:
            return False
        for near in (candidate - 1, candidate + 1):
            for other in held.get(near, []):
                if (name in apart or other[2]) and meets(span, other[:2]):
                    return False
        return True

    for name, offset in sorted(wanted, key=lambda item: item[1]):
        slot = max(0, round((offset - pitch / 2) / pitch))
        for step in range(400):
            for candidate in (slot + step, slot - step):
                if (open_for(name, candidate)
                        and (free is None or free(name, snap(pitch / 2 + candidate * pitch)))):
                    break
            else:
                continue
            break
        else:
            raise ValueError(f"no place for the spine of {name}")
        held.setdefault(candidate, []).append(reach(name) + (name in apart,))
        placed[name] = snap(pitch / 2 + candidate * pitch)
    return placed


def _levels(nets, extent, partner, apart=()):
    """Levels of a channel's tracks, packed: a track takes the lowest level where it clears
    every track already there; a pair whose two tracks clear each other shares one level.
    extent(net) is the (left, right) of the net's track. No track runs on the level next to
    a track of a net in apart where the two overlap along the channel."""
    placed = []           # per level, list of (left, right, of a net in apart)
    level_of = {}

    def fits(level, spans, alone):
        if not all(right + TRACK_CLEAR <= a or b + TRACK_CLEAR <= left
                   for a, b, _ in placed[level] for left, right in spans):
            return False
        for near in (level - 1, level + 1):
            if 0 <= near < len(placed):
                for a, b, kept in placed[near]:
                    if (alone or kept) and any(left < b and a < right for left, right in spans):
                        return False
        return True

    for net in nets:
        if net in level_of:
            continue
        mate = partner.get(net, net)
        unit = [net]
        if mate != net and mate in nets and mate not in level_of:
            (a, b), (c, d) = extent(net), extent(mate)
            if b + TRACK_CLEAR <= c or d + TRACK_CLEAR <= a:
                unit.append(mate)
        spans = [extent(n) for n in unit]
        alone = any(n in apart for n in unit)
        level = 0
        while level < len(placed) and not fits(level, spans, alone):
            level += 1
        if level == len(placed):
            placed.append([])
            # the new level is empty, but the one below may hold a track that apart keeps
            # away from this one: go higher
            while not fits(level, spans, alone):
                placed.append([])
                level += 1
        placed[level] += [(left, right, alone) for left, right in spans]
        for n in unit:
            level_of[n] = level
    return level_of


def build(name, rows, partner, ports, edges=None, pack=False, labels=True, spines=None,
          apart=(), share=False):
    """Draw a leaf from its rows; partner maps each net to its mirror image (both ways).

    edges maps a port to "bottom" or "top": its spine runs on to that edge of the cell, and
    its pin is drawn there. With pack, tracks that do not overlap share a level of their
    channel, and the nets in apart (with their partners) keep a free place on either side:
    no other spine in the places beside theirs, no other track on the levels beside theirs
    where the two overlap. With share, spines whose channels do not meet may stand at the
    same place, one above the other. Each port is labelled unless labels is false (a block
    inside a larger leaf); a dict given as spines receives every spine's boxes. Returns the
    gdstk cell.
    """
    edges = edges or {}
    apart = set(apart) | {partner.get(net, net) for net in apart}
    cell = gdstk.Cell(name)

    # ROWS, each drawn at y = 0 first
    drawn = []
    for row in rows:
        row.expand(partner)
        scratch = gdstk.Cell("scratch")
        terminals, boxes, blocked = _draw_row(scratch, row, 0.0)
        drawn.append((scratch, terminals, boxes, blocked))

    # NETS OF EACH CHANNEL, bottom to top: gate channel, row, source-drain channel
    xs_of = {}
    for _, terminals, _, _ in drawn:
        for terminal in terminals:
            xs_of.setdefault(terminal.net, []).append(terminal.x)

    def side(net):
        xs = xs_of.get(net, [0.0])
        return sum(xs) / len(xs)

    # A pair's lower track goes to the net whose wires in that channel lean left, so where
    # the crossed rows swap sides the two nets swap tracks too
    channels = []
    for scratch, terminals, _, _ in drawn:
        for direction in ("down", "up"):
            here = [t for t in terminals if t.side == direction]
            nets = {t.net for t in here}

            def lean(net, here=here):
                xs = [t.x for t in here if t.net == net]
                return sum(xs) / len(xs)

            channels.append(_order(nets, partner, lean))

    # WIRES OF EACH CHANNEL
    reach = {}            # (channel, net) -> list of x where a wire lands
    for index, (_, terminals, _, _) in enumerate(drawn):
        for terminal in terminals:
            channel = 2 * index + (1 if terminal.side == "up" else 0)
            reach.setdefault((channel, terminal.net), []).append(terminal.x)

    # SPINES WANTED
    # A net needs one when it has tracks in two channels or is a port. A spine stands near
    # the mean of its net's wires: a pair's two nets at mirrored places, a net that is its
    # own partner on both sides at the mean distance of its wires from the axis
    where = {}
    for channel, nets in enumerate(channels):
        for net in nets:
            where.setdefault(net, []).append(channel)
    spined = [net for net in sorted(where) if len(where[net]) > 1 or net in ports]
    wanted = []
    for net in spined:
        mate = partner.get(net, net)
        if mate != net and mate in spined and net > mate:
            continue
        xs = xs_of.get(net, [0.0])
        if mate == net:
            wanted.append((net, sum(abs(x) for x in xs) / len(xs)))
        else:
            wanted.append((net, abs(sum(xs) / len(xs))))
    stops = [(index, box) for index, (_, _, _, row_stops) in enumerate(drawn) for box in row_stops]
    clear = kit.SPACE["Metal3"] + SPINE_WIDTH / 2

    def stretch(net):
        members = [n for n in {net, partner.get(net, net)} if n in where]
        first = min(min(where[n]) for n in members)
        last = max(max(where[n]) for n in members)
        if any(edges.get(n) == "bottom" for n in members):
            first = -1
        if any(edges.get(n) == "top" for n in members):
            last = len(channels)
        return first, last

    def place_spines(free):
        offsets = _slots(wanted, SPINE_PITCH, free if stops else None, apart,
                         stretch if share else None)
        placed = {}
        for net, offset in offsets.items():
            mate = partner.get(net, net)
            if mate == net:
                placed[net] = [-offset, offset]
            else:
                sign = -1 if side(net) <= 0 else 1
                placed[net] = [sign * offset]
                if mate in spined:
                    placed[mate] = [-sign * offset]
        return placed

    # LEVELS OF THE TRACKS IN EACH CHANNEL
    if pack:
        # A spine crosses row r when its net has tracks below and above it: from the gate
        # channel 2r or lower to the source-drain channel 2r + 1 or higher
        def crosses(net, index):
            low, high = min(where[net]), max(where[net])
            if edges.get(net) == "bottom":
                low = -1
            elif edges.get(net) == "top":
                high = len(channels)
            return low <= 2 * index and high >= 2 * index + 1

        def free_of_rows(net, offset):
            mate = partner.get(net, net)
            return not any(b[0] - clear < x < b[2] + clear and crosses(member, index)
                           for member in {net, mate} & set(spined)
                           for x in (-offset, offset) for index, b in stops)

        spine_x = place_spines(free_of_rows)

        def extent(channel, net):
            xs = reach.get((channel, net), []) + spine_x.get(net, [])
            left, right = min(xs) - TRACK_WIDTH / 2, max(xs) + TRACK_WIDTH / 2
            short = kit.MIN_AREA["Metal2"] / TRACK_WIDTH - (right - left)
            if short > 0:
                left, right = left - short / 2 - kit.GRID, right + short / 2 + kit.GRID
            return left, right

        levels = [_levels(nets, lambda net, c=c: extent(c, net), partner, apart)
                  for c, nets in enumerate(channels)]
    else:
        levels = [{net: i for i, net in enumerate(nets)} for nets in channels]

    # VERTICAL PLACES
    # A gate channel's last track sits GATE_CLEAR below its row's Activ, and a source-drain
    # channel's first track SD_CLEAR above the Activ of the row's widest device
    track_y = []          # per channel, {net: y}
    row_y = []
    y = 0.0
    for index, row in enumerate(rows):
        for level_of in (levels[2 * index], levels[2 * index + 1]):
            first = snap(y + CHANNEL_MARGIN)
            track_y.append({net: snap(first + level * TRACK_PITCH) for net, level in level_of.items()})
            last = first + max(list(level_of.values()) + [0]) * TRACK_PITCH
            if len(track_y) % 2 == 1:
                row_y.append(snap(last + GATE_CLEAR))
                y = snap(row_y[-1] + row.height() + SD_CLEAR - CHANNEL_MARGIN)
            else:
                y = snap(last + CHANNEL_MARGIN)

    # ROWS IN PLACE AND THEIR TERMINAL WIRES
    blocked = []          # Metal3 boxes that no spine may cross
    for index, (scratch, terminals, boxes, row_stops) in enumerate(drawn):
        shift = row_y[index]
        blocked += [(b[0], b[1] + shift, b[2], b[3] + shift) for b in row_stops]
        for polygon in scratch.polygons:
            cell.add(polygon.copy().translate(0, shift))
        for terminal in terminals:
            channel = 2 * index + (1 if terminal.side == "up" else 0)
            x, ty = terminal.x, track_y[channel][terminal.net]
            half = kit.CONT / 2
            if terminal.side == "up":
                kit.rect(cell, "Metal1", x - half, terminal.box[1] + shift, x + half, ty)
            else:
                kit.rect(cell, "Metal1", x - half, ty, x + half, terminal.box[3] + shift)
            kit.via(cell, x, ty, "Metal1", "Metal2", alone=False)

    # SPINE SPANS
    # Each spine spans its net's tracks, and a port with an edge runs on to that edge
    top_edge = y
    span_of = {}
    for net in spined:
        ys = [track_y[c][net] for c in where[net]]
        half = SPINE_WIDTH / 2
        low, high = min(ys) - half, max(ys) + half
        if high - low < SPINE_MIN_LENGTH:
            grow = (SPINE_MIN_LENGTH - (high - low)) / 2
            low, high = low - grow, high + grow
        if edges.get(net) == "bottom":
            low = 0.0
        elif edges.get(net) == "top":
            high = top_edge
        span_of[net] = (snap(low), snap(high))

    if not pack:
        def free(net, offset):
            mate = partner.get(net, net)
            for member in {net, mate} & set(spined):
                low, high = span_of[member]
                for x in (-offset, offset):
                    for b in blocked:
                        if (b[0] - clear < x < b[2] + clear
                                and b[1] - kit.SPACE["Metal3"] < high
                                and low < b[3] + kit.SPACE["Metal3"]):
                            return False
            return True

        spine_x = place_spines(free)

    # TRACKS AND SPINES
    spine_boxes = {}
    for channel, tracks in enumerate(track_y):
        for net, ty in tracks.items():
            xs = list(reach.get((channel, net), [])) + spine_x.get(net, [])
            if not xs:
                continue
            half = TRACK_WIDTH / 2
            # a track between two close wires is stretched to the Metal2 minimum area (M2.d)
            left, right = min(xs) - half, max(xs) + half
            short = kit.MIN_AREA["Metal2"] / TRACK_WIDTH - (right - left)
            if short > 0:
                left, right = left - short / 2 - kit.GRID, right + short / 2 + kit.GRID
            kit.rect(cell, "Metal2", left, ty - half, right, ty + half)
            for x in spine_x.get(net, []):
                kit.via(cell, x, ty, "Metal2", "Metal3", alone=False)
    for net, xs in spine_x.items():
        low, high = span_of[net]
        half = SPINE_WIDTH / 2
        for x in xs:
            box = kit.rect(cell, "Metal3", x - half, low, x + half, high)
            spine_boxes.setdefault(net, []).append(box)

    # PORTS
    for net in ports:
        if net not in spine_boxes:
            raise ValueError(f"port {net} has no wire in {name}")
        box = spine_boxes[net][0]
        if edges.get(net) == "bottom":
            box = (box[0], box[1], box[2], box[1] + SPINE_MIN_LENGTH)
        elif edges.get(net) == "top":
            box = (box[0], box[3] - SPINE_MIN_LENGTH, box[2], box[3])
        if labels:
            kit.pin(cell, net, "Metal3", box)
    if spines is not None:
        spines.update(spine_boxes)
    return cell
