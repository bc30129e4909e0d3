import sys
from pathlib import Path

import gdstk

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
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)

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


def resistor_unit(cell, x, y):
    """One res_high_po bar, body from (x, y) upward; returns its bottom and top met1 heads."""
    right = x + UNIT_WIDTH
    top = y + UNIT_LENGTH
    poly = box(cell, POLY, x, y - HEAD, right, top + HEAD)
    box(cell, POLYRES, x, y, right, top)
    box(cell, NPC, *grow(poly, 0.095))

    heads = []
    for start, end in ((y - SLOT_LENGTH, y), (top, top + SLOT_LENGTH)):
        for slot in range(4):
            left = x + 0.265 + slot * SLOT_PITCH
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


def pin(cell, name, rect):
    x0, y0, x1, y1 = rect
    box(cell, MET1_PIN, *rect)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=MET1_PIN[0], texttype=MET1_PIN[1]))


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


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("gopal_core", unit=1e-6, precision=1e-9)
    library.add(gopal_div())
    library.write_gds(folder / "gopal_div.gds")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
