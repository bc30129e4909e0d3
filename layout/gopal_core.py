import sys
from pathlib import Path

import gdstk

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
CAPM = (89, 44)
RPM = (86, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

GRID = 0.005

# res_high_po unit, 2.85 um fixed width
UNIT_WIDTH = 2.85
UNIT_LENGTH = 88.0
HEAD = 2.08
SLOT = 0.19
SLOT_LENGTH = 2.0
SLOT_PITCH = 0.71
UNIT_SPACE = 0.48
TAP_SPACE = 0.48
TAP_WIDTH = 0.17


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def grow(rect, margin):
    x0, y0, x1, y1 = rect
    return (x0 - margin, y0 - margin, x1 + margin, y1 + margin)


def cuts(cell, layer, rect, size, space, margin):
    """Centred array of square cuts inside rect, margin from its edges."""
    # place in whole grid steps, since a float floor can push a cut 5 nm out of its tap
    x0, y0, x1, y1 = (round(edge / GRID) for edge in grow(rect, -margin))
    step = round(size / GRID)
    pitch = step + round(space / GRID)
    columns = (x1 - x0 - step) // pitch + 1
    rows = (y1 - y0 - step) // pitch + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {size} um cut in {rect}")
    left = x0 + (x1 - x0 - step - (columns - 1) * pitch) // 2
    bottom = y0 + (y1 - y0 - step - (rows - 1) * pitch) // 2
    for column in range(columns):
        for row in range(rows):
            x = (left + column * pitch) * GRID
            y = (bottom + row * pitch) * GRID
            box(cell, layer, x, y, x + size, y + size)


def mcon_row(cell, met1):
    cuts(cell, MCON, met1, 0.17, 0.19, 0.06)


def via1_row(cell, met1):
    cuts(cell, VIA1, met1, 0.15, 0.17, 0.085)
    box(cell, MET2, *met1)


def resistor_unit(cell, x, y, width=UNIT_WIDTH, length=UNIT_LENGTH):
    """One res_high_po bar, body from (x, y) upward; returns its bottom and top met1 heads."""
    right = x + width
    top = y + length
    poly = box(cell, POLY, x, y - HEAD, right, top + HEAD)
    box(cell, POLYRES, x, y, right, top)
    box(cell, NPC, *grow(poly, 0.095))

    slots = max(1, round((width - 0.01) / SLOT_PITCH))
    first = x + (width - slots * SLOT - (slots - 1) * (SLOT_PITCH - SLOT)) / 2
    heads = []
    for start, end in ((y - SLOT_LENGTH, y), (top, top + SLOT_LENGTH)):
        for slot in range(slots):
            left = first + slot * SLOT_PITCH
            box(cell, LICON, left, start, left + SLOT, end)
        box(cell, LI, x, start - 0.08, right, end + 0.08)
        met1 = box(cell, MET1, x + 0.02, start - 0.025, right - 0.02, end + 0.02)
        mcon_row(cell, met1)
        heads.append(met1)
    return heads


def substrate_tap(cell, x0, y0, x1, y1):
    """P+ tap ring whose inner edge is (x0, y0, x1, y1), with its own licon rows and li."""
    width = TAP_WIDTH
    strips = (
        (x0 - width, y0 - width, x1 + width, y0),
        (x0 - width, y1, x1 + width, y1 + width),
        (x0 - width, y0, x0, y1),
        (x1, y0, x1 + width, y1),
    )
    for strip in strips:
        box(cell, TAP, *strip)
        box(cell, LI, *strip)

    # the side rows stop short of the corner cuts
    for strip in strips[:2]:
        cuts(cell, LICON, strip, 0.17, 0.17, 0.0)
    for strip in strips[2:]:
        sx0, sy0, sx1, sy1 = strip
        cuts(cell, LICON, (sx0, sy0 + 0.17, sx1, sy1 - 0.17), 0.17, 0.17, 0.0)
    return (x0 - width, y0 - width, x1 + width, y1 + width)


def pin(cell, name, rect, layer=MET1_PIN, along=0.5):
    x0, y0, x1, y1 = rect
    box(cell, layer, *rect)
    cell.add(gdstk.Label(name, (snap(x0 + along * (x1 - x0)), snap((y0 + y1) / 2)), layer=layer[0], texttype=layer[1]))


def join(cell, layer, one, other):
    box(cell, layer, min(one[0], other[0]), max(one[1], other[1]), max(one[2], other[2]), min(one[3], other[3]))


def gopal_div():
    cell = gdstk.Cell("gopal_div")

    # matching order, left to right: a dummy at each end, xtop in the middle
    order = ["dummy", "xbot1", "xtop", "xbot2", "dummy"]
    pitch = UNIT_WIDTH + UNIT_SPACE
    bottom = []
    top = []
    for index in range(len(order)):
        low, high = resistor_unit(cell, index * pitch, 0.0)
        bottom.append(low)
        top.append(high)
    dummy_left, xbot1, xtop, xbot2, dummy_right = range(len(order))

    # implants over the whole array
    array = (0.0, -HEAD, len(order) * pitch - UNIT_SPACE, UNIT_LENGTH + HEAD)
    box(cell, RPM, *grow(array, 0.2))

    # substrate tap, which is vss and the resistor body
    ring = substrate_tap(cell, *grow(array, TAP_SPACE))
    box(cell, PSDM, *grow(ring, 0.125))

    # dummies shorted to the ring in li
    ring_left = ring[0] + TAP_WIDTH
    ring_right = ring[2] - TAP_WIDTH
    for head in (bottom[dummy_left], top[dummy_left]):
        box(cell, LI, ring_left - 0.01, head[1], head[0], head[3])
    for head in (bottom[dummy_right], top[dummy_right]):
        box(cell, LI, head[2], head[1], ring_right + 0.01, head[3])

    # fb: lower ends of xbot1 and xtop
    join(cell, MET1, bottom[xbot1], bottom[xtop])

    # mid: upper ends of xbot1 and xbot2, in met2 over the sense head
    via1_row(cell, top[xbot1])
    via1_row(cell, top[xbot2])
    join(cell, MET2, top[xbot1], top[xbot2])

    # vss: lower end of xbot2 through the right dummy's head to the ring
    join(cell, MET1, bottom[xbot2], bottom[dummy_right])

    # ports, in the schematic's order
    pin(cell, "sense", top[xtop])
    pin(cell, "fb", (bottom[xbot1][2], bottom[xbot1][1], bottom[xtop][0], bottom[xbot1][3]))
    pin(cell, "vss", (bottom[xbot2][2], bottom[xbot2][1], bottom[dummy_right][0], bottom[xbot2][3]))
    return cell


# transistor strips
CONTACT = 0.5
SHORT_GATE = 1.05
PAD_HALF = 0.2
ENDCAP = 0.15
BAR_GAP = 0.35
BAR = 0.47
DEVICE_SPACE = 1.0
RING = 0.41
RING_SPACE = 0.5
WELL_SPACE = 1.3

# wiring
TRACK = 0.32
TRACK_PITCH = 0.6
CHANNEL_MARGIN = 0.7
COLUMN_PITCH = 0.8


def alternate(source, drain, fingers):
    return [drain if column % 2 else source for column in range(fingers + 1)]


def implants(cell, diff, kind):
    """A device's select over its diffusion, p+ for the p kinds, and LVTN for the low-threshold ones."""
    box(cell, PSDM if kind.startswith("p") else NSDM, *grow(diff, 0.125))
    if kind.endswith("lvt"):
        box(cell, LVTN, *grow(diff, 0.18))


def strip(cell, x, y, width, length, nets, gates, kind, bar="top"):
    """Fingers in one diffusion; nets name its contact columns, gates each finger's gate net."""
    # a gate shorter than about 0.6 um has no room for its own contact, so its pad is widened past
    # the finger and the contact columns move out to keep their met1 clear of it
    contact = max(CONTACT, SHORT_GATE - length)
    half = max(length / 2 - 0.1, PAD_HALF)
    pitch = length + contact
    right = x + len(gates) * pitch + contact
    top = y + width
    diff = box(cell, DIFF, x, y, right, top)
    implants(cell, diff, kind)

    terminals = []
    for column, net in enumerate(nets):
        centre = x + column * pitch + contact / 2
        cuts(cell, LICON, (centre - 0.085, y + 0.12, centre + 0.085, top - 0.12), 0.17, 0.17, 0.0)
        box(cell, LI, centre - 0.165, y, centre + 0.165, top)
        met1 = box(cell, MET1, centre - TRACK / 2, y + 0.04, centre + TRACK / 2, top - 0.04)
        cuts(cell, MCON, (centre - 0.085, y + 0.1, centre + 0.085, top - 0.1), 0.17, 0.19, 0.0)
        terminals.append((net, met1))

    if bar == "top":
        bar_low, bar_high = top + BAR_GAP, top + BAR_GAP + BAR
        poly_low, poly_high = y - ENDCAP, bar_high
    else:
        bar_low, bar_high = y - BAR_GAP - BAR, y - BAR_GAP
        poly_low, poly_high = bar_low, top + ENDCAP

    # one bar for each run of fingers on the same gate net
    start = 0
    for finger, net in enumerate(gates):
        left = x + contact + finger * pitch
        middle = left + length / 2
        box(cell, POLY, left, poly_low, left + length, poly_high)
        landing = box(cell, LI, middle - half, bar_low + 0.07, middle + half, bar_high - 0.07)
        cuts(cell, LICON, landing, 0.17, 0.17, 0.08)
        box(cell, MET1, *landing)
        cuts(cell, MCON, landing, 0.17, 0.19, 0.06)
        terminals.append((net, landing))
        if finger == len(gates) - 1 or gates[finger + 1] != net:
            first = x + contact + start * pitch + length / 2
            run = (min(first - length / 2, first - half), bar_low, max(left + length, middle + half), bar_high)
            box(cell, POLY, *run)
            box(cell, NPC, *grow(run, 0.1))
            start = finger + 1
    return terminals, (x, min(poly_low, bar_low), right, max(poly_high, bar_high))


def device(cell, x, y, kind, drain, gate, source, width, length, fingers, bar="top"):
    return strip(cell, x, y, width, length, alternate(source, drain, fingers), [gate] * fingers, kind, bar)


def tap_ring(cell, inner, kind):
    """Tap ring around inner, p+ on the substrate or n+ in a well; returns its outer edge."""
    x0, y0, x1, y1 = inner
    outer = grow(inner, RING)
    strips = (
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    )
    for part in strips:
        box(cell, TAP, *part)
        box(cell, LI, *part)
        box(cell, PSDM if kind == "p" else NSDM, *grow(part, 0.125))
    for part in strips[:2]:
        cuts(cell, LICON, part, 0.17, 0.17, 0.12)
    for part in strips[2:]:
        cuts(cell, LICON, (part[0], part[1] + 0.1, part[2], part[3] - 0.1), 0.17, 0.17, 0.12)
    return outer


def ring_contact(cell, ring, x, side):
    """An mcon on the ring's top or bottom side at x, under a met1 pad."""
    y = ring[3] - RING / 2 if side == "top" else ring[1] + RING / 2
    mcon_at(cell, x, y)
    return box(cell, MET1, x - TRACK / 2, y - 0.145, x + TRACK / 2, y + 0.145)


def mcon_at(cell, x, y):
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)


def group(cell, x, y, devices, kind, well=None):
    """Strips side by side, in their own tap ring and, for pfets, their own well."""
    terminals = []
    extent = None
    left = x + RING + RING_SPACE + 0.2
    for draw in devices:
        found, bounds = draw(cell, left, y)
        terminals += found
        extent = bounds if extent is None else (extent[0], min(extent[1], bounds[1]), bounds[2], max(extent[3], bounds[3]))
        left = bounds[2] + DEVICE_SPACE
    ring = tap_ring(cell, grow(extent, RING_SPACE), "n" if kind == "p" else "p")
    if kind == "p":
        box(cell, NWELL, *grow(ring, 0.18))
        # the well is the source: tie it under every source stub that crosses the ring
        for net, rect in terminals:
            if net == well and rect[3] - rect[1] > 1.0:
                mcon_at(cell, (rect[0] + rect[2]) / 2, ring[3] - RING / 2)
    return terminals, ring


class Channel:
    """Horizontal met2 tracks, one a net: the lower ones take stubs from the row below, the upper ones from the row above."""

    def __init__(self, bottom, lower, upper):
        self.y = {}
        level = bottom + CHANNEL_MARGIN
        for side, nets in (("lower", lower), ("upper", upper)):
            for net in nets:
                self.y[(side, net)] = level
                level += TRACK_PITCH
        self.top = level - TRACK_PITCH + CHANNEL_MARGIN
        self.reach = {key: [] for key in self.y}

    def via(self, cell, x, key):
        y = self.y[key]
        box(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.reach[key].append(x)

    def stub(self, cell, rect, net, side):
        x = (rect[0] + rect[2]) / 2
        y = self.y[(side, net)]
        box(cell, MET1, x - TRACK / 2, min(rect[1], y - TRACK / 2), x + TRACK / 2, max(rect[3], y + TRACK / 2))
        self.via(cell, x, (side, net))

    def draw(self, cell):
        tracks = {}
        for (side, net), xs in self.reach.items():
            if xs:
                y = self.y[(side, net)]
                tracks[(side, net)] = box(cell, MET2, min(xs) - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
        return tracks


def column(cell, x, ends):
    """A vertical met1 at x joining the tracks given as (channel, side, net)."""
    ys = [channel.y[(side, net)] for channel, side, net in ends]
    box(cell, MET1, x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)
    for channel, side, net in ends:
        channel.via(cell, x, (side, net))


def route(cell, terminals, below, above, down):
    for net, rect in terminals:
        if net in down:
            below.stub(cell, rect, net, "upper")
        else:
            above.stub(cell, rect, net, "lower")


def resistor_group(cell, x, y, width, order):
    """Bars in order, each piece of the same length, a dummy at each end, in a p+ ring."""
    pitch = width + UNIT_SPACE
    names = ["dummy"] + [name for name, _ in order] + ["dummy"]
    length = order[0][1]
    heads = []
    for index, name in enumerate(names):
        low, high = resistor_unit(cell, x + index * pitch, y, width, length)
        heads.append((name, low, high))
    array = (x, y - HEAD, x + len(names) * pitch - UNIT_SPACE, y + length + HEAD)
    box(cell, RPM, *grow(array, 0.2))
    ring = tap_ring(cell, grow(array, TAP_SPACE), "p")
    box(cell, PSDM, *grow(ring, 0.125))

    # dummies shorted to the ring in li
    for head in heads[0][1:]:
        box(cell, LI, ring[0] + RING - 0.01, head[1], head[0], head[3])
    for head in heads[-1][1:]:
        box(cell, LI, head[2], head[1], ring[2] - RING + 0.01, head[3])
    return heads[1:-1], ring


# adaptive tail: the copy xsc and the sense diode xsd share one strip, drain columns
# in the order xsc xsd xsc xsd xsc, so both centroids sit at its middle
SENSE_DRAINS = ["tail", "sensed", "tail", "sensed", "tail"]


def sense_pair(cell, x, top):
    nets = ["vss"]
    for drain in SENSE_DRAINS:
        nets += [drain, "vss"]
    return strip(cell, x, top - 10.0, 10.0, 1.0, nets, ["sensed"] * (len(nets) - 1), "n")


# replica limit and the feed-forward clamp, tops aligned with the copy
# name, drain, gate, source, finger width, length, fingers
REPLICA_LIMIT = [
    ("xlim", "isense", "lbias", "sensed", 7.0, 1.0, 4),
    ("xla", "lbias", "lbias", "lmid", 1.0, 1.0, 1),
    ("xlb", "lmid", "lmid", "vss", 1.43, 1.0, 1),
    ("xfc", "ffs", "ffs", "vss", 1.0, 1.0, 1),
]


def adaptive_tail(cell, x, top):
    """The adaptive tail beside the fixed one, tops aligned at top so that taller devices grow downward."""
    devices = [lambda c, left, y: sense_pair(c, left, top)]
    devices += [
        (lambda c, left, y, d=entry: device(c, left, top - d[4], "n", *d[1:]))
        for entry in REPLICA_LIMIT
    ]
    return group(cell, x, 0.0, devices, "n")


# feed-forward capacitor, four units in two rows of two on one met3 plate that carries vin,
# each unit's capm under its own met4 sheet, the sheets joined by met4 straps and carrying ffs
CAP_UNIT = 29.5
CAP_GAP = 0.84
CAP_STRAP = 4.0
PLATE = 0.14
CAP_VIA_PITCH = 2.0
CAP_ISLAND_GAP = 1.5


def capacitor_unit(cell, x, y, size=CAP_UNIT):
    capm = box(cell, CAPM, x, y, x + size, y + size)
    box(cell, MET4, *capm)
    count = int((size - 0.6) // CAP_VIA_PITCH) + 1
    margin = (size - 0.2 - (count - 1) * CAP_VIA_PITCH) / 2
    for column in range(count):
        for row in range(count):
            vx = x + margin + column * CAP_VIA_PITCH
            vy = y + margin + row * CAP_VIA_PITCH
            box(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    return capm


def feed_forward_capacitor(cell, x, y, channel):
    """The 7 pF of MIM units from (x, y), joined to the vin and ffs tracks of channel below it."""
    side = 2 * CAP_UNIT + CAP_GAP
    plate = box(cell, MET3, x, y, x + side + 2 * PLATE, y + side + 2 * PLATE)
    pitch = CAP_UNIT + CAP_GAP
    units = [capacitor_unit(cell, x + PLATE + column * pitch, y + PLATE + row * pitch)
             for row in range(2) for column in range(2)]

    # straps across the gaps, left to right in each row, then bottom to top in each column
    # the straps are over 3 um wide because a narrower one leaves two pieces of Magic's wide-metal
    # halo 0.04 um apart in the gap, which its met4.5a reads as a spacing error
    middle = (CAP_UNIT - CAP_STRAP) / 2
    for left, right in ((0, 1), (2, 3)):
        low = units[left][1] + middle
        box(cell, MET4, units[left][2], low, units[right][0], low + CAP_STRAP)
    for lower, upper in ((0, 2), (1, 3)):
        low = units[lower][0] + middle
        box(cell, MET4, low, units[lower][3], low + CAP_STRAP, units[upper][1])

    # vin: the plate reaches down to its track
    vin_y = channel.y[("upper", "vin")]
    strap = box(cell, MET3, x, vin_y - 0.25, x + 2.0, y)
    via2_row(cell, channel, (strap[0], vin_y - 0.16, strap[2], vin_y + 0.16), "vin")

    # ffs: met4 down to a met3 island on its track, clear of the plate
    ffs_y = channel.y[("upper", "ffs")]
    island = (x + 2.0 + CAP_ISLAND_GAP, ffs_y - 0.25, x + 2.0 + CAP_ISLAND_GAP + 2.0, ffs_y + 0.55)
    if y - island[3] < 1.2 + PLATE:
        raise ValueError("ffs island too close to the capacitor")
    box(cell, MET3, *island)
    via2_row(cell, channel, (island[0], ffs_y - 0.16, island[2], ffs_y + 0.16), "ffs")
    landing = box(cell, MET4, island[0], island[1] + 0.3, island[2], units[0][1] + 1.0)
    cuts(cell, VIA3, (island[0], island[1] + 0.3, island[2], island[3]), 0.2, 0.2, 0.07)
    return plate, landing


def via2_row(cell, channel, rect, net, side="upper"):
    """Via2 cuts along a met2 track under a met3 shape, the track stretched to cover them."""
    cuts(cell, VIA2, rect, 0.2, 0.2, 0.06)
    channel.reach[(side, net)] += [rect[0] + 0.1, rect[2] - 0.1]


def gopal_ea():
    cell = gdstk.Cell("gopal_ea")
    left = 2.5 + COLUMN_PITCH

    # fixed tail, pbias and ffs sources, the ffs clamp and the ibias diode, tops at the same height
    # xffs stands beside xnb, its twin, since xpb4 returns the current of one and xpb0 carries the other
    top = 10.0
    fixed = [
        lambda c, x, y: device(c, x, top - 2.0, "n", "pbias", "ibias", "vss", 2.0, 4.0, 1),
        lambda c, x, y: device(c, x, top - 2.0, "n", "ffs", "ibias", "vss", 2.0, 4.0, 1),
        lambda c, x, y: device(c, x, top - 8.0, "n", "ibias", "ibias", "vss", 8.0, 4.0, 1),
        lambda c, x, y: device(c, x, top - 8.0, "n", "tail", "ibias", "vss", 8.0, 4.0, 4),
    ]
    tail_terminals, tail_ring = group(cell, left, 0.0, fixed, "n")
    adaptive_left = tail_ring[2] + 1.0

    first_nets = ["vss", "ibias", "isense", "pbias", "ffs", "tail", "sensed", "lbias", "lmid"]
    first = Channel(tail_ring[3], first_nets, ["tail", "vss", "ibias", "ffs"])

    # pair in common centroid, matching order: dummy xinp xinn xinn xinp dummy
    # the dummies are shorted to diode, so netgen drops them
    row = first.top + RING + RING_SPACE
    pair_gates = ["diode", "inp", "inn", "inn", "inp", "diode"]
    pair_nets = ["diode", "diode", "tail", "drain", "tail", "diode", "diode"]
    amplifier = [
        lambda c, x, y: strip(c, x, row, 10.0, 8.0, pair_nets, pair_gates, "nlvt"),
        lambda c, x, y: device(c, x, row, "nlvt", "gate", "cascode", "drain", 8.0, 2.0, 8),
        lambda c, x, y: device(c, x, row, "nlvt", "cascode", "cascode", "diode", 3.0, 2.0, 1),
        lambda c, x, y: device(c, x, row, "nlvt", "gate", "ibias", "ffs", 4.0, 2.0, 1),
    ]
    amplifier_terminals, amplifier_ring = group(cell, left, row, amplifier, "nlvt")

    down = ["diode", "gate", "drain", "cascode", "pbias", "lbias"]
    second = Channel(amplifier_ring[3], ["vss", "inp", "inn", "diode", "drain", "gate", "cascode"], down)

    # mirror, each side in its own well on its own source, matching order: xmd xmo xmd
    # xmd in two halves of 8 fingers around the 16 of xmo, 15 um fingers
    # the five pbias sources first, each in its own well: xpb0 to xpb4
    row = second.top + 0.18 + RING + RING_SPACE + BAR_GAP + BAR
    x = left
    load_terminals = []
    bias_drains = [("srcb0", "pbias"), ("srcb1", "cascode"), ("srcb2", "drain"), ("srcb3", "lbias"), ("srcb4", "drain")]
    wells = [
        (source, [lambda c, x, y, d=drain, s=source: device(c, x, row, "p", d, "pbias", s, 7.5, 3.0, 1, "bottom")])
        for source, drain in bias_drains
    ]
    wells += [
        ("srcd", [lambda c, x, y: device(c, x, row, "p", "diode", "diode", "srcd", 15.0, 1.0, 8, "bottom")]),
        ("srco", [lambda c, x, y: device(c, x, row, "p", "gate", "diode", "srco", 15.0, 1.0, 16, "bottom")]),
        ("srcd", [lambda c, x, y: device(c, x, row, "p", "diode", "diode", "srcd", 15.0, 1.0, 8, "bottom")]),
    ]
    load_top = 0.0
    for net, devices in wells:
        found, ring = group(cell, x, row, devices, "p", net)
        load_terminals += found
        load_top = max(load_top, ring[3])
        x = ring[2] + 2 * 0.18 + WELL_SPACE
    load_right = x

    sources = ["srcd", "srco"] + [source for source, _ in bias_drains]
    bias = ["xrb0", "xrb1", "xrb2", "xrb3", "xrb4"]
    third = Channel(load_top + 0.18, sources, sources + [name + "_2" for name in bias] + ["vss", "ffs", "vin"])

    # source resistors in pieces of equal length, joined head to head in series
    # matching order: dummy xrd xro xro xrd dummy, then dummy and xrb0 to xrb4 forward,
    # backward, forward and backward, dummy
    # the bias resistors come in four pieces to stand no taller than the mirror's two
    # each joint adds a contact head, 1.9% of xrd and 0.9% of xrb0, alike on every side
    row = third.top + RING + TAP_SPACE + HEAD
    mirror_order = [(name, 64.0 / 2) for name in ("xrd", "xro", "xro", "xrd")]
    bias_order = [(name, 125.0 / 4) for name in bias + bias[::-1] + bias + bias[::-1]]
    mirror_heads, mirror_ring = resistor_group(cell, left + RING + TAP_SPACE, row, 2.85, mirror_order)
    bias_heads, bias_ring = resistor_group(cell, mirror_ring[2] + 1.0 + RING + TAP_SPACE, row, 0.69, bias_order)

    joints = ["xrd_1", "xro_1"] + [name + "_" + str(index) for name in bias for index in (1, 3)]
    fourth = Channel(max(mirror_ring[3], bias_ring[3]), joints, [])

    # rows to channels
    route(cell, tail_terminals, None, first, [])
    route(cell, amplifier_terminals, first, second, ["tail", "ibias", "ffs"])
    route(cell, load_terminals, second, third, down)
    source = {"xrd": "srcd", "xro": "srco"}
    source.update({name: "srcb" + name[-1] for name in bias})
    pieces = {name: sum(1 for entry in mirror_order + bias_order if entry[0] == name) for name in source}
    for heads in (mirror_heads, bias_heads):
        seen = {}
        for name, low, high in heads:
            # piece k joins nodes k and k + 1, with node 0 the source and the last vin
            # even pieces rise from node k, odd ones fall to node k + 1, so joints alternate ends
            index = seen.get(name, 0)
            nodes = [source[name]] + [f"{name}_{k}" for k in range(1, pieces[name])] + ["vin"]
            low_node, high_node = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
            third.stub(cell, low, low_node, "upper")
            fourth.stub(cell, high, high_node, "lower")
            seen[name] = index + 1

    # rings to vss at their left corners
    for ring, channel, side in ((tail_ring, first, "lower"), (amplifier_ring, first, "upper"),
                                (mirror_ring, third, "upper"), (bias_ring, third, "upper")):
        x = ring[0] + RING / 2 + 0.1
        pad = ring_contact(cell, ring, x, "top" if side == "lower" else "bottom")
        channel.stub(cell, pad, "vss", side)

    # adaptive tail and replica limit at the right end of the first row
    adaptive_terminals, adaptive_ring = adaptive_tail(cell, adaptive_left, top)
    route(cell, adaptive_terminals, None, first, [])
    pad = ring_contact(cell, adaptive_ring, adaptive_ring[0] + RING / 2 + 0.1, "top")
    first.stub(cell, pad, "vss", "lower")

    # feed-forward capacitor right of the bias resistors, above the third channel
    feed_forward_capacitor(cell, bias_ring[2] + 2.0, third.top + 1.0, third)

    # vss, pbias and lbias on the left, joins between the two sides of a channel on the right
    column(cell, 0.3, [(first, "lower", "vss"), (first, "upper", "vss"), (second, "lower", "vss"), (third, "upper", "vss")])
    column(cell, 0.3 + COLUMN_PITCH, [(first, "lower", "pbias"), (second, "upper", "pbias")])
    column(cell, 0.3 + 2 * COLUMN_PITCH, [(first, "lower", "lbias"), (second, "upper", "lbias")])
    right = max(adaptive_ring[2], amplifier_ring[2], load_right, bias_ring[2]) + 1.0
    joins = ((first, ["tail", "ibias", "ffs"]), (second, ["diode", "gate", "drain", "cascode"]), (third, sources))
    for channel, nets in joins:
        for index, net in enumerate(nets):
            column(cell, right + index * COLUMN_PITCH, [(channel, "lower", net), (channel, "upper", net)])

    # ffs from the first channel up to the capacitor's track, beyond every join
    column(cell, right + len(sources) * COLUMN_PITCH, [(first, "lower", "ffs"), (third, "upper", "ffs")])

    tracks = {}
    for channel in (first, second, third, fourth):
        tracks[channel] = channel.draw(cell)

    # ports, in the schematic's order
    # inp and inn run on neighbouring tracks, so their labels sit apart along them
    ports = [("vin", third, "upper", 0.5), ("vss", first, "lower", 0.5), ("inp", second, "lower", 0.2),
             ("inn", second, "lower", 0.8), ("ibias", first, "lower", 0.5), ("isense", first, "lower", 0.5),
             ("gate", second, "lower", 0.5)]
    for name, channel, side, along in ports:
        pin(cell, name, tracks[channel][(side, name)], MET2_PIN, along)
    return cell


# output capacitor array
COUT_UNIT = 30.0
COUT_ROWS = 10
COUT_COLUMNS = 11
COUT_TAB = 6.0


# 110 units of 30 um on one met3 plate (vss), their tops joined on met4 (vout); one size,
# orientation and gap for every unit
# met4 runs as a bar through each row and a link across each gap, not as full sheets, for
# the reason given at the miller capacitor
def gopal_cout():
    cell = gdstk.Cell("gopal_cout")
    pitch = COUT_UNIT + CAP_GAP
    width = COUT_COLUMNS * pitch - CAP_GAP + 2 * PLATE
    height = COUT_ROWS * pitch - CAP_GAP + 2 * PLATE

    # vss plate, with a tab below the array for its port
    box(cell, MET3, 0, -COUT_TAB, width, height)
    rows = []
    for row in range(COUT_ROWS):
        y = PLATE + row * pitch
        rows.append([box(cell, CAPM, PLATE + column * pitch, y, PLATE + column * pitch + COUT_UNIT, y + COUT_UNIT)
                     for column in range(COUT_COLUMNS)])

    # vout bars and links
    half = MILLER_BAR / 2
    bars = []
    for units in rows:
        centre = (units[0][1] + units[0][3]) / 2
        bars.append(miller_bar(cell, (units[0][0], centre - half, units[-1][2], centre + half), units))
    for lower, upper in zip(bars, bars[1:]):
        for unit in rows[0]:
            centre = (unit[0] + unit[2]) / 2
            box(cell, MET4, centre - half, lower[3], centre + half, upper[1])

    # ports
    pin(cell, "vout", bars[0], MET4_PIN)
    pin(cell, "vss", (0, -COUT_TAB, width, -COUT_TAB + 2.0), MET3_PIN)
    return cell


# miller capacitor, four units in two rows of two on one met3 plate that carries vout
# the capm tops are joined by a 4 um met4 bar through the middle of each row and a link
# between the bars at the array's centre, not by full met4 sheets, because Magic counts
# met4 over the met3 plate as plate capacitance although the capm shields it
MILLER_BAR = 4.0
MILLER_VIA_PITCH = 1.0
MILLER_ISLAND = 1.5
# the island keeps 1.34 um of capm.11 from the nearest capm, past the plate's 0.14 um
MILLER_ISLAND_GAP = 1.5


def miller_bar(cell, rect, units):
    """A met4 bar over rect, with via3 cuts wherever it crosses a capm unit."""
    bar = box(cell, MET4, *rect)
    for unit in units:
        x0, y0 = max(bar[0], unit[0]), max(bar[1], unit[1])
        x1, y1 = min(bar[2], unit[2]), min(bar[3], unit[3])
        if x1 > x0 and y1 > y0:
            cuts(cell, VIA3, (x0, y0, x1, y1), 0.2, MILLER_VIA_PITCH - 0.2, 0.3)
    return bar


def gopal_comp():
    cell = gdstk.Cell("gopal_comp")

    # nulling resistor between dummies, in its own p+ ring, its mid head just below the upper bar
    resistor_length = 19.5
    plate_bottom = 0.0
    pitch = CAP_UNIT + CAP_GAP
    rows = [plate_bottom + PLATE + CAP_UNIT / 2 + row * pitch for row in range(2)]
    resistor_bottom = rows[1] - resistor_length - SLOT_LENGTH - 1.0
    heads, ring = resistor_group(cell, 0.0, resistor_bottom, 1.0, [("xrz", resistor_length)])
    _, gate_head, mid_head = heads[0]

    # capacitor: every unit has the same orientation and the same share of met4
    island_left = ring[2] + 0.3
    plate_left = island_left + MILLER_ISLAND + MILLER_ISLAND_GAP
    side = 2 * CAP_UNIT + CAP_GAP
    plate = box(cell, MET3, plate_left, plate_bottom, plate_left + side + 2 * PLATE, plate_bottom + side + 2 * PLATE)
    units = []
    for row in range(2):
        for column in range(2):
            x = plate_left + PLATE + column * pitch
            y = plate_bottom + PLATE + row * pitch
            units.append(box(cell, CAPM, x, y, x + CAP_UNIT, y + CAP_UNIT))

    half = MILLER_BAR / 2
    bars = [miller_bar(cell, (units[0][0], centre - half, units[1][2], centre + half), units) for centre in rows]
    centre = (units[0][2] + units[1][0]) / 2
    miller_bar(cell, (centre - half, bars[0][3], centre + half, bars[1][1]), units)

    # mid: resistor head in met2 to a met3 island left of the plate, then met4 into the upper bar
    via1_row(cell, mid_head)
    island = box(cell, MET3, island_left, mid_head[1], island_left + MILLER_ISLAND, rows[1] + half)
    box(cell, MET2, mid_head[0], mid_head[1], island[2], mid_head[3])
    cuts(cell, VIA2, (island[0], mid_head[1], island[2], mid_head[3]), 0.2, 0.2, 0.1)
    landing = (island[0], mid_head[3] + 0.2, island[2], island[3])
    cuts(cell, VIA3, landing, 0.2, 0.2, 0.1)
    box(cell, MET4, island[0], rows[1] - half, units[2][0], rows[1] + half)

    # vout: a tab from the plate's lower left corner, below the resistor's ring
    tab = box(cell, MET3, ring[0], plate[1], plate[0], plate[1] + 4.0)

    # ports, in the schematic's order
    pin(cell, "gate", gate_head)
    pin(cell, "vout", tab, MET3_PIN)
    pin(cell, "vss", ring_contact(cell, ring, ring[0] + RING / 2 + 0.1, "bottom"))
    return cell


# the K = 8 pair in three strips, the unit device in the middle and a dummy at each end, every dummy
# shorted to its neighbouring column; matching order: dummy xnb1 to xnb4, dummy xna dummy, xnb5 to xnb8 dummy
BIAS_PAIR = [
    (["rs", "rs", "pg", "rs", "pg", "rs"], ["rs", "ng", "ng", "ng", "ng"]),
    (["ng", "ng", "vss", "vss"], ["ng", "ng", "vss"]),
    (["rs", "pg", "rs", "pg", "rs", "rs"], ["ng", "ng", "ng", "ng", "rs"]),
]

# pmos mirror in common centroid, two fingers each, drains at the ends of each diffusion and sources
# shared in the middle; matching order: dummy, xpa xpb, xpo xpo, xpb xpa, dummy
BIAS_MIRROR = [
    (["vin", "vin"], ["vin"]),
    (["ng", "vin", "pg"], ["pg", "pg"]),
    (["ibias", "vin", "ibias"], ["pg", "pg"]),
    (["pg", "vin", "ng"], ["pg", "pg"]),
    (["vin", "vin"], ["vin"]),
]

# start-up, enable restore and disable switches: name, drain, gate, source, width, length
BIAS_SWITCHES_N = [
    ("xsn", "sense", "ng", "vss", 5.0, 2.0),
    ("xsk", "pg", "sense", "vss", 0.42, 4.0),
    ("xoffn", "ng", "enb", "vss", 0.42, 0.5),
    ("xoffs", "sense", "enb", "vss", 0.42, 0.5),
    ("xinvn", "enb", "en", "vss", 1.0, 0.15),
    ("xfulln", "en_full", "enb", "vss", 0.42, 0.15),
]
BIAS_SWITCHES_P = [
    ("xoffp", "pg", "en_full", "vin", 0.42, 0.5),
    ("xfullp", "en_full", "enb", "vin", 0.84, 0.15),
    ("xinvp", "enb", "en", "vin", 0.5, 20.0),
]

BIAS_RESISTOR = 37.5
BIAS_CAP = 7.0


def enable_capacitor(cell, x, y, channel, plate_net, top_net):
    """One MIM from (x, y), its met3 plate and its met4 top taken up to the lower tracks of channel."""
    side = BIAS_CAP + 2 * PLATE
    plate = box(cell, MET3, x, y, x + side, y + side)
    unit = capacitor_unit(cell, x + PLATE, y + PLATE, BIAS_CAP)

    plate_y = channel.y[("lower", plate_net)]
    strap = box(cell, MET3, x, plate[3], x + 2.0, plate_y + 0.25)
    via2_row(cell, channel, (strap[0], plate_y - 0.16, strap[2], plate_y + 0.16), plate_net, "lower")

    top_y = channel.y[("lower", top_net)]
    island = (x + 2.0 + CAP_ISLAND_GAP, top_y - 0.55, x + 2.0 + CAP_ISLAND_GAP + 2.0, top_y + 0.25)
    if island[1] - plate[3] < 1.2 + PLATE:
        raise ValueError(f"{top_net} island too close to the capacitor")
    box(cell, MET3, *island)
    via2_row(cell, channel, (island[0], top_y - 0.16, island[2], top_y + 0.16), top_net, "lower")
    box(cell, MET4, island[0], unit[3] - 1.0, island[2], island[3] - 0.3)
    cuts(cell, VIA3, (island[0], island[1], island[2], island[3] - 0.3), 0.2, 0.2, 0.07)
    return plate


def gopal_bias():
    cell = gdstk.Cell("gopal_bias")
    joins = [
        ("vss", [("first", "lower"), ("second", "lower")]),
        ("rs", [("first", "lower"), ("second", "lower")]),
        ("vin", [("first", "lower"), ("first", "upper"), ("second", "upper")]),
        ("sense", [("first", "lower"), ("second", "upper")]),
        ("enb", [("first", "lower"), ("first", "upper"), ("second", "upper")]),
        ("ng", [("first", "lower"), ("first", "upper")]),
        ("pg", [("first", "lower"), ("first", "upper")]),
        ("en_full", [("first", "lower"), ("first", "upper")]),
        ("en", [("first", "lower"), ("first", "upper")]),
    ]
    left = (len(joins) - 1) * COLUMN_PITCH + 1.7

    # nfets, tops aligned: the pair, then the start-up and enable devices
    top = 20.0
    nfets = [
        (lambda c, x, y, n=nets, g=gates: strip(c, x, top - 20.0, 20.0, 2.0, n, g, "n"))
        for nets, gates in BIAS_PAIR
    ]
    nfets += [
        (lambda c, x, y, d=entry: device(c, x, top - d[4], "n", d[1], d[2], d[3], d[4], d[5], 1))
        for entry in BIAS_SWITCHES_N
    ]
    n_terminals, n_ring = group(cell, left, 0.0, nfets, "n")

    first = Channel(n_ring[3], ["vss", "rs", "ng", "pg", "sense", "en", "vin", "enb", "en_full"],
                    ["pg", "ng", "ibias", "en_full", "enb", "en", "vin"])
    route(cell, n_terminals, None, first, [])
    pad = ring_contact(cell, n_ring, n_ring[0] + RING / 2 + 0.1, "top")
    first.stub(cell, pad, "vss", "lower")

    # power-on capacitors beside the nfets: xcenb from enb to vin, xcenf from en_full to vss
    cap_y = n_ring[3] - 2.0 - BIAS_CAP - 2 * PLATE
    cap_left = n_ring[2] + 1.5
    enb_plate = enable_capacitor(cell, cap_left, cap_y, first, "vin", "enb")
    enf_plate = enable_capacitor(cell, enb_plate[2] + 1.2, cap_y, first, "vss", "en_full")

    # pfets in one well on vin, gate bars facing the first channel
    row = first.top + 0.18 + RING + RING_SPACE + BAR_GAP + BAR
    pfets = [
        (lambda c, x, y, n=nets, g=gates: strip(c, x, row, 3.0, 3.0, n, g, "p", "bottom"))
        for nets, gates in BIAS_MIRROR
    ]
    pfets += [
        (lambda c, x, y, d=entry: device(c, x, row, "p", d[1], d[2], d[3], d[4], d[5], 1, "bottom"))
        for entry in BIAS_SWITCHES_P
    ]
    p_terminals, p_ring = group(cell, left, row, pfets, "p")
    route(cell, p_terminals, first, None, {net for net, _ in p_terminals})
    pad = ring_contact(cell, p_ring, p_ring[0] + RING / 2 + 0.1, "bottom")
    first.stub(cell, pad, "vin", "upper")

    # resistor beside both rows, matching order: dummy xr1 xr2 xr3 xr4 dummy
    # the units turn at joint heads, so rs and vss both leave at the top
    r_left = max(enf_plate[2] + 1.5, p_ring[2] + 0.18 + WELL_SPACE) + RING + TAP_SPACE
    r_bottom = n_ring[1] + RING + TAP_SPACE + HEAD
    units = [(name, BIAS_RESISTOR) for name in ("xr1", "xr2", "xr3", "xr4")]
    heads, r_ring = resistor_group(cell, r_left, r_bottom, 1.41, units)
    (_, low1, high1), (_, low2, high2), (_, low3, high3), (_, low4, high4) = heads
    join(cell, MET1, low1, low2)
    join(cell, MET1, high2, high3)
    join(cell, MET1, low3, low4)

    second = Channel(max(p_ring[3] + 0.18, r_ring[3]), ["vss", "rs"], ["vin", "sense", "enb"])
    second.stub(cell, high1, "rs", "lower")
    second.stub(cell, high4, "vss", "lower")
    pad = ring_contact(cell, r_ring, r_ring[0] + RING / 2 + 0.1, "top")
    second.stub(cell, pad, "vss", "lower")

    # start-up pull-up, xsp1 to xsp4 in series in one diffusion, in a well of its own
    # sp1 to sp3 are joined in the diffusion and need no wire
    row = second.top + 0.18 + RING + RING_SPACE + BAR_GAP + BAR
    stack_nets = ["vin", "sp1", "sp2", "sp3", "sense"]
    stack = [lambda c, x, y: strip(c, x, row, 0.5, 20.0, stack_nets, ["enb"] * 4, "p", "bottom")]
    s_terminals, s_ring = group(cell, left, row, stack, "p")
    wired = ["vin", "sense", "enb"]
    route(cell, [(net, rect) for net, rect in s_terminals if net in wired], second, None, wired)
    pad = ring_contact(cell, s_ring, s_ring[0] + RING / 2 + 0.1, "bottom")
    second.stub(cell, pad, "vin", "upper")

    # joins between the channels, left of the rows
    channels = {"first": first, "second": second}
    for index, (net, ends) in enumerate(joins):
        column(cell, 0.3 + index * COLUMN_PITCH, [(channels[name], side, net) for name, side in ends])

    tracks = {name: channel.draw(cell) for name, channel in channels.items()}

    # ports, in the schematic's order
    ports = [("vin", "upper"), ("vss", "lower"), ("en", "lower"), ("ibias", "upper")]
    for name, side in ports:
        pin(cell, name, tracks["first"][(side, name)], MET2_PIN)
    return cell


# fingers too short for a gate contact of their own, one gate net a strip
GATE_PAD = 0.33
SHORT = 0.55


def fine_strip(cell, x, y, width, length, nets, gate, kind, bar="top", every=False):
    """Short fingers whose poly bar is contacted past the diffusion's right end, or above every finger."""
    pitch = length + CONTACT
    fingers = len(nets) - 1
    right = x + fingers * pitch + CONTACT
    top = y + width
    diff = box(cell, DIFF, x, y, right, top)
    implants(cell, diff, kind)

    terminals = []
    for column, net in enumerate(nets):
        centre = x + column * pitch + CONTACT / 2
        cuts(cell, LICON, (centre - 0.085, y + 0.12, centre + 0.085, top - 0.12), 0.17, 0.17, 0.0)
        box(cell, LI, centre - 0.165, y, centre + 0.165, top)
        met1 = box(cell, MET1, centre - TRACK / 2, y + 0.04, centre + TRACK / 2, top - 0.04)
        cuts(cell, MCON, (centre - 0.085, y + 0.1, centre + 0.085, top - 0.1), 0.17, 0.19, 0.0)
        terminals.append((net, met1))

    side, edge = (1, top) if bar == "top" else (-1, y)
    bar_low, bar_high = sorted((edge + side * BAR_GAP, edge + side * (BAR_GAP + BAR)))
    poly_low, poly_high = min(y - ENDCAP, bar_low), max(top + ENDCAP, bar_high)
    for finger in range(fingers):
        left = x + CONTACT + finger * pitch
        box(cell, POLY, left, poly_low, left + length, poly_high)

    if every:
        centres = [x + CONTACT + finger * pitch + length / 2 for finger in range(fingers)]
        run = (x + CONTACT - 0.1, bar_low, right - CONTACT + 0.1, bar_high)
    else:
        centres = [right + 0.1 + GATE_PAD / 2]
        run = (x + CONTACT, bar_low, right + 0.1 + GATE_PAD, bar_high)
    box(cell, POLY, *run)
    box(cell, NPC, *grow(run, 0.1))
    middle = (bar_low + bar_high) / 2
    for centre in centres:
        box(cell, LICON, centre - 0.085, middle - 0.085, centre + 0.085, middle + 0.085)
        mcon_at(cell, centre, middle)
    strap = (centres[0] - GATE_PAD / 2, bar_low + 0.07, centres[-1] + GATE_PAD / 2, bar_high - 0.07)
    box(cell, LI, *strap)
    box(cell, MET1, *strap)
    terminals.append((gate, strap))
    return terminals, (x, poly_low, max(right, run[2]), poly_high)


def fet(cell, x, y, kind, drain, gate, source, width, length, fingers, bar="top"):
    if length >= SHORT:
        return device(cell, x, y, kind, drain, gate, source, width, length, fingers, bar)
    return fine_strip(cell, x, y, width, length, alternate(source, drain, fingers), gate, kind, bar)


# pass device: six rows of 42 fingers of 6 um in three pairs; the rows of a pair face
# each other across a gap that takes the replica drains out, and their bars lie outside
PASS_WIDTH = 6.0
PASS_LENGTH = 0.18
ROW_FINGERS = 42
ROW_GAP = 1.4
BAR_SPACE = 0.5
DIFF_BREAK = 0.5
STRAP_SPACE = 0.28
BUS = 5.0


def pass_row(cell, x, y, bar, replica=None):
    """One row on the gate strap; a replica row has its finger at the right end of its left half."""
    if replica is None:
        nets = alternate("vin", "vout", ROW_FINGERS)
        return fine_strip(cell, x, y, PASS_WIDTH, PASS_LENGTH, nets, "gate", "p", bar, True)

    # the break costs one contact width, so the row starts half of it further left
    half = ROW_FINGERS // 2
    start = x - (DIFF_BREAK + CONTACT) / 2
    left, bounds = fine_strip(cell, start, y, PASS_WIDTH, PASS_LENGTH,
                              alternate("vin", "vout", half - 1) + [replica], "gate", "p", bar, True)
    right, others = fine_strip(cell, bounds[2] + DIFF_BREAK, y, PASS_WIDTH, PASS_LENGTH,
                               alternate("vout", "vin", half), "gate", "p", bar, True)
    join(cell, MET1, left[-1][1], right[-1][1])
    box(cell, PSDM, bounds[2], y - 0.125, others[0], y + PASS_WIDTH + 0.125)
    return left[:-1] + right, (bounds[0], bounds[1], others[2], bounds[3])


def pass_array(cell, x, y):
    """The pass device with its replica fingers, vout collected on the left bus and vin on the right one."""
    # matching: xrep and xlimrep are fingers of the array's middle pair, drawn as the pass
    # fingers with vin on their left, on the same gate bars and vin straps, and each
    # ends its half row, since its drain must not be shared with a pass finger
    pitch = 2 * (BAR_GAP + BAR + PASS_WIDTH) + ROW_GAP + BAR_SPACE
    rows = []
    gaps = []
    for pair in range(3):
        low = y + pair * pitch + BAR_GAP + BAR
        high = low + PASS_WIDTH + ROW_GAP
        middle = pair == 1
        rows.append((low, pass_row(cell, x, low, "bottom", "replica" if middle else None)))
        rows.append((high, pass_row(cell, x, high, "top", "limd" if middle else None)))
        gaps.append(high - ROW_GAP / 2)

    gate_right = x - (DIFF_BREAK + CONTACT) / 2 - 0.6
    extent = (gate_right - 0.5, y, max(row[1][1][2] for row in rows), y + 3 * pitch - BAR_SPACE)
    ring = tap_ring(cell, grow(extent, RING_SPACE), "n")
    box(cell, NWELL, *grow(ring, 0.18))

    # a well tap along each pair's gap, in li to the ring, keeps every finger within 15 um of one
    for middle in gaps:
        stripe = box(cell, TAP, ring[0] + RING, middle - 0.17, ring[2] - RING, middle + 0.17)
        box(cell, LI, *stripe)
        box(cell, NSDM, *grow(stripe, 0.125))
        cuts(cell, LICON, (extent[0], stripe[1], extent[2], stripe[3]), 0.17, 0.34, 0.0)

    vout_bus = box(cell, MET2, ring[0] - BUS, ring[1], ring[0] + RING, ring[3])
    vin_bus = box(cell, MET2, ring[2] - RING, ring[1], ring[2] + BUS, ring[3])

    # vin on the lower half of each row, vout on the upper half
    exits = {}
    for row_y, (terminals, bounds) in rows:
        lower = (row_y + 0.04, row_y + (PASS_WIDTH - STRAP_SPACE) / 2)
        upper = (row_y + (PASS_WIDTH + STRAP_SPACE) / 2, row_y + PASS_WIDTH - 0.04)
        for net, rect in terminals:
            if net in ("vin", "vout"):
                span = lower if net == "vin" else upper
                cuts(cell, VIA1, (rect[0], span[0], rect[2], span[1]), 0.15, 0.17, 0.085)
            elif net == "gate":
                box(cell, MET1, gate_right - 0.5, rect[1], rect[0], rect[3])
                exits.setdefault("gate", rect)
            else:
                exits[net] = rect
        box(cell, MET2, bounds[0] + 0.04, lower[0], vin_bus[0] + 1.0, lower[1])
        box(cell, MET2, vout_bus[2] - 1.0, upper[0], bounds[2] - 0.04, upper[1])

        # well ties under the vin bus, clear of the exits
        pad = box(cell, MET1, ring[2] - RING + 0.045, lower[0] + 0.3, ring[2] - 0.045, lower[1] - 0.3)
        cuts(cell, MCON, pad, 0.17, 0.19, 0.06)
        cuts(cell, VIA1, pad, 0.15, 0.17, 0.085)

    # gate from every bar to a bus on the left; it leaves to the right on the lowest bar
    straps = [rect for row_y, (terminals, bounds) in rows for net, rect in terminals if net == "gate"]
    box(cell, MET1, gate_right - 0.5, min(s[1] for s in straps), gate_right, max(s[3] for s in straps))
    exits["gate"] = min(straps, key=lambda s: s[1])

    # replica drains into the gap between the middle rows, where they turn right
    replica, limd = exits["replica"], exits["limd"]
    gap = replica[3] + 0.04
    box(cell, MET1, replica[0], replica[1], replica[2], gap + 0.46)
    exits["replica"] = (replica[0], gap + 0.14, replica[2], gap + 0.46)
    box(cell, MET1, limd[0], gap + ROW_GAP - 0.46, limd[2], limd[3])
    exits["limd"] = (limd[0], gap + ROW_GAP - 0.46, limd[2], gap + ROW_GAP - 0.14)
    return exits, vin_bus, vout_bus


# protection and enable devices beside the array
# name, drain, gate, source, finger width, length, fingers
PASS_NFETS = [
    ("xenn", "enb", "en", "vss", 1.0, 0.15, 1),
    ("xfulln", "en_full", "enb", "vss", 0.42, 0.15, 1),
    ("xoff", "vout", "enb", "vss", 8.0, 0.15, 1),
    ("xbiasn", "nbias", "nbias", "vss", 2.0, 4.0, 1),
    ("xbiasm", "pbias", "nbias", "vss", 2.0, 4.0, 1),
    ("xlimdet", "pull", "limit", "vss", 1.0, 1.0, 4),
    ("xsloped", "slope", "slope", "vss", 1.0, 1.0, 1),
    ("xslopem", "pull", "slope", "vss", 1.0, 1.0, 8),
]

# each well on its own source; xlimbypass shares xlimc's
# name, kind, drain, gate, source, finger width, length, fingers
CASCODES = [
    [("xrc", "p", "isense", "cbias", "replica", 9.0, 0.5, 2)],
    [("xlimc", "p", "limit", "cbias", "limd", 9.0, 0.5, 2),
     ("xlimbypass", "plvt", "limit", "vout", "limd", 5.0, 0.35, 2)],
    [("xcb", "p", "cbias", "cbias", "vout", 2.0, 0.5, 1)],
]

# in one well on vin; xbiasd, xpullc and xslopeb are units of the bias line, side by side
PASS_PFETS = [
    ("xenp", "enb", "en", "vin", 0.5, 20.0, 1),
    ("xbiasp", "nbias", "enb", "vin", 0.5, 20.0, 1),
    ("xfullp", "en_full", "enb", "vin", 0.84, 0.15, 1),
    ("xhold", "gate", "en_full", "vin", 4.0, 0.15, 1),
    ("xpulld", "pull", "pull", "vin", 2.0, 0.25, 1),
    ("xpull", "gate", "pull", "vin", 2.0, 0.25, 16),
    ("xpullc", "pull", "pbias", "vin", 2.0, 2.0, 4),
    ("xbiasd", "pbias", "pbias", "vin", 2.0, 2.0, 1),
    ("xslopeb", "slope", "pbias", "vin", 2.0, 8.0, 1),
    ("xtd", "slope", "pbias", "vout", 2.0, 1.0, 1),
]

# series pieces of 30 um or so; each piece's length is cut so that the chain keeps the
# resistance of the single bar, since every piece adds a contact head
CASCODE_PIECE = 29.13
LIMIT_PIECE = 24.75
LAG_PIECE = 20.0


def mim(cell, x, y, size, channel, top, bottom):
    """One cap_mim_m3_1 of size um from (x, y): the met3 plate reaches bottom's track, the met4 sheet top's."""
    plate = box(cell, MET3, x, y, x + size + 2 * PLATE, y + size + 2 * PLATE)
    unit = capacitor_unit(cell, x + PLATE, y + PLATE, size)
    level = channel.y[("upper", bottom)]
    strap = box(cell, MET3, x, level - 0.25, x + 2.0, y)
    via2_row(cell, channel, (strap[0], level - 0.16, strap[2], level + 0.16), bottom)

    level = channel.y[("upper", top)]
    island = box(cell, MET3, strap[2] + CAP_ISLAND_GAP, level - 0.25, strap[2] + CAP_ISLAND_GAP + 2.0, level + 0.55)
    if y - island[3] < 1.2 + PLATE:
        raise ValueError(f"{top} island too close to the capacitor")
    via2_row(cell, channel, (island[0], level - 0.16, island[2], level + 0.16), top)
    box(cell, MET4, island[0], island[1] + 0.3, island[2], unit[1] + 1.0)
    cuts(cell, VIA3, (island[0], island[1] + 0.3, island[2], island[3]), 0.2, 0.2, 0.07)
    return plate


def chain(cell, heads, channel, first, last):
    """Pieces joined head to head in series, first on its track, and last too where it ends below."""
    for index in range(len(heads) - 1):
        end = 2 if index % 2 == 0 else 1
        join(cell, MET1, heads[index][end], heads[index + 1][end])
    channel.stub(cell, heads[0][1], first, "upper")
    if len(heads) % 2 == 0:
        channel.stub(cell, heads[-1][1], last, "upper")
    return heads[-1][2]


def gopal_pass():
    cell = gdstk.Cell("gopal_pass")

    # the array first, its exits meeting columns right of the vin bus
    exits, vin_bus, vout_bus = pass_array(cell, BUS + 1.5, 0.0)
    left = vin_bus[2] + 2.5

    # nfets and the cascodes, tops aligned
    top = 10.0
    nfets = [(lambda c, x, y, d=entry: fet(c, x, top - d[4], "n", *d[1:])) for entry in PASS_NFETS]
    n_terminals, n_ring = group(cell, left + 3 * COLUMN_PITCH, 0.0, nfets, "n")
    rings = [n_ring]
    x = n_ring[2] + 2 * 0.18 + WELL_SPACE
    for well in CASCODES:
        draw = [(lambda c, x, y, d=entry: fet(c, x, top - d[5], *d[1:])) for entry in well]
        found, ring = group(cell, x, 0.0, draw, "p", well[0][4])
        n_terminals += found
        rings.append(ring)
        x = ring[2] + 2 * 0.18 + WELL_SPACE

    lower = ["replica", "limd", "vss", "isense", "cbias", "limit", "en", "enb", "en_full", "vout",
             "nbias", "pbias", "pull", "slope"]
    upper = ["gate", "en", "enb", "en_full", "nbias", "pbias", "pull", "slope", "vout", "vin"]
    first = Channel(max(ring[3] for ring in rings) + 0.18, lower, upper)

    # vin-well pfets, bars below
    row = first.top + 0.18 + RING + RING_SPACE + BAR_GAP + BAR
    pfets = [(lambda c, x, y, d=entry: fet(c, x, row, "p", *d[1:], "bottom")) for entry in PASS_PFETS]
    p_terminals, p_ring = group(cell, left + 3 * COLUMN_PITCH, row, pfets, "p")
    box(cell, NWELL, *grow(p_ring, 0.18))

    second = Channel(p_ring[3] + 0.18, [], ["slope", "vout", "en_full", "vss", "enb", "vin", "cbias", "limit", "lag"])

    # rows to the first channel, rings tied at their left corners
    route(cell, n_terminals, None, first, [])
    route(cell, p_terminals, first, None, [net for net, rect in p_terminals])
    first.stub(cell, ring_contact(cell, n_ring, n_ring[0] + RING / 2 + 0.1, "top"), "vss", "lower")
    first.stub(cell, ring_contact(cell, p_ring, p_ring[0] + RING / 2 + 0.1, "bottom"), "vin", "upper")

    # capacitors and resistors above the second channel
    row = second.top + 1.5
    x = left + 3 * COLUMN_PITCH
    for size, top_net, bottom_net in ((30.0, "vout", "slope"), (20.0, "en_full", "vss"), (7.0, "enb", "vin"),
                                      (30.0, "limit", "lag"), (30.0, "limit", "lag")):
        plate = mim(cell, x, row, size, second, top_net, bottom_net)
        x = plate[2] + 2.0
    body = row + TAP_SPACE + RING + HEAD
    for width, name, length, count, net in ((0.35, "xrcb", CASCODE_PIECE, 10, "cbias"),
                                            (0.69, "xlimres", LIMIT_PIECE, 3, "limit"),
                                            (1.41, "xlimrz", LAG_PIECE, 1, "lag")):
        heads, ring = resistor_group(cell, x + RING + TAP_SPACE, body, width, [(name, length)] * count)
        end = chain(cell, heads, second, net, "vss")
        if count % 2:
            pad = ring_contact(cell, ring, (end[0] + end[2]) / 2, "top")
            box(cell, MET1, pad[0], end[1], pad[2], pad[3])
        second.stub(cell, ring_contact(cell, ring, ring[0] + RING / 2 + 0.1, "bottom"), "vss", "upper")
        x = ring[2] + 1.0
    right = max(x, p_ring[2], rings[-1][2]) + 1.0

    # array exits down or up the left columns, vin from its bus, vout over the array in met3
    for index, net in enumerate(["gate", "replica", "limd"]):
        rect = exits[net]
        side = "upper" if net == "gate" else "lower"
        column_x = left + index * COLUMN_PITCH
        level = first.y[(side, net)]
        box(cell, MET1, column_x - TRACK / 2, min(rect[1], level - TRACK / 2), column_x + TRACK / 2,
            max(rect[3], level + TRACK / 2))
        box(cell, MET1, rect[0], rect[1], column_x + TRACK / 2, rect[3])
        first.via(cell, column_x, (side, net))
    first.reach[("upper", "vin")].append((vin_bus[0] + vin_bus[2]) / 2)
    level = first.y[("lower", "vout")]
    bridge = box(cell, MET3, vout_bus[0], level - 0.25, left + 3 * COLUMN_PITCH, level + 0.25)
    for start in (vout_bus[0], bridge[2] - 1.0):
        cuts(cell, VIA2, (start, level - 0.16, start + 1.0, level + 0.16), 0.2, 0.2, 0.06)
    first.reach[("lower", "vout")] += [bridge[2] - 0.9, bridge[2] - 0.1]

    # joins between the channels' sides, right of everything
    joins = [
        ("en", [(first, "lower"), (first, "upper")]),
        ("enb", [(first, "lower"), (first, "upper"), (second, "upper")]),
        ("en_full", [(first, "lower"), (first, "upper"), (second, "upper")]),
        ("vout", [(first, "lower"), (first, "upper"), (second, "upper")]),
        ("nbias", [(first, "lower"), (first, "upper")]),
        ("pbias", [(first, "lower"), (first, "upper")]),
        ("pull", [(first, "lower"), (first, "upper")]),
        ("slope", [(first, "lower"), (first, "upper"), (second, "upper")]),
        ("vss", [(first, "lower"), (second, "upper")]),
        ("vin", [(first, "upper"), (second, "upper")]),
        ("cbias", [(first, "lower"), (second, "upper")]),
        ("limit", [(first, "lower"), (second, "upper")]),
    ]
    for index, (net, ends) in enumerate(joins):
        column(cell, right + index * COLUMN_PITCH, [(channel, side, net) for channel, side in ends])

    tracks = {}
    for channel in (first, second):
        tracks[channel] = channel.draw(cell)

    # ports, in the schematic's order
    pin(cell, "vin", vin_bus, MET2_PIN)
    pin(cell, "vss", tracks[first][("lower", "vss")], MET2_PIN)
    pin(cell, "en", tracks[first][("upper", "en")], MET2_PIN)
    pin(cell, "gate", tracks[first][("upper", "gate")], MET2_PIN)
    pin(cell, "vout", vout_bus, MET2_PIN)
    pin(cell, "isense", tracks[first][("lower", "isense")], MET2_PIN)
    return cell


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for build in (gopal_div, gopal_ea, gopal_bias, gopal_comp, gopal_pass, gopal_cout):
        library = gdstk.Library("gopal_core", unit=1e-6, precision=1e-9)
        cell = build()
        library.add(cell)
        library.write_gds(folder / f"{cell.name}.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
