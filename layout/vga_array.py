import os
import sys

import gdstk

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                       "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

ACTIV = (1, 0)
PSD = (14, 0)
SUBSTRATE = (40, 0)
CONT = (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TEXT = 25

# the kit cell's rings coincide at this pitch, so neighbours share them
PITCH_X = 5.8
PITCH_Y = 6.21
GAP_X = 2.5 * PITCH_X

# top to bottom: i q q i i q q i, with the dummies side by side next to the centre so
# that the active i rows (0 4 7) and q rows (1 5 6) have centroids a third of a row apart
ROWS = [
    ("i", ["bi0", "bi1", "bi2"]),
    ("q", ["bq0", "bq1", "bq2"]),
    ("q", ["vb_off", "vb_off", "vb_on"]),
    ("i", ["vb_off", "vb_off", "vb_on"]),
    ("i", ["bi3", "bi4", "bi5"]),
    ("q", ["bq3", "bq4", "bq5"]),
    ("q", ["bq6", "bq7", "bq8"]),
    ("i", ["bi6", "bi7", "bi8"]),
]
DUMMY_ROWS = (2, 3)

# columns: straight, crossed and dump on e_p, mirrored on e_n
COLLECTOR = ["sum_p", "sum_n", "vcc", "vcc", "sum_p", "sum_n"]
BASE = ["straight", "cross", "dump", "dump", "cross", "straight"]

# device pins in the kit cell
COLLECTOR_Y = 1.13
BASE_Y = -1.14
EMITTER_HALF_Y = 0.3

# collector and base vias sit off the emitter pin, on opposite sides, to keep their
# pads away from the emitter's metal2. the collector sides put each i bus midway
# between a sum_p and a sum_n strap, and each q bus 4 um clear of the nearest strap.
PIN_OFFSET = 1.7
COLLECTOR_SIDE = [-1, 1, 1, -1, -1, 1]

CROSS_Y = -1.9
STRAIGHT_Y = -2.5
TRACK_HALF = 0.15

# emitter buses on metal5 over the array, between device columns, so that every
# row's emitter strap stays three devices long
BUS_HALF = 0.3
BUS_X = {"i_p": 0.5 * PITCH_X, "q_p": 2 * PITCH_X + 0.8}
BUS_X["i_n"] = 5 * PITCH_X - BUS_X["i_p"]
BUS_X["q_n"] = 5 * PITCH_X - BUS_X["q_p"]

SUM_HALF = 0.3


def collector_x(column):
    return column * PITCH_X + COLLECTOR_SIDE[column] * PIN_OFFSET


def base_x(column):
    return column * PITCH_X - COLLECTOR_SIDE[column] * PIN_OFFSET


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=0.19):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via_pair(cell, level, x, y):
    for dx in (-0.25, 0.25):
        cut(cell, VIA[level], x + dx, y)


def label(cell, level, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[level][0], texttype=TEXT))


def stack(cell, x, y, low, high):
    # pads are short in y to clear the emitter's metal2 by 0.21 um
    for level in range(low, high):
        via_pair(cell, level, x, y)
        rect(cell, METAL[level + 1], x - 0.45, y - 0.15, x + 0.45, y + 0.15)


def load_npn():
    kit = gdstk.read_gds(KIT_GDS)
    cells = {cell.name: cell for cell in kit.cells}
    npn = cells["npn13G2"]
    return npn, [npn] + list(npn.dependencies(True))


def draw_row(top, npn, kind, bases, y):
    names = dict(zip(["straight", "cross", "dump"], bases))
    for column in range(6):
        x = column * PITCH_X
        side = 1 if column < 3 else -1
        top.add(gdstk.Reference(npn, (x, y)))

        # collector
        if COLLECTOR[column] == "vcc":
            inner = GAP_X - 0.45 if column == 2 else GAP_X + 0.45
            rect(top, METAL[1], x, y + COLLECTOR_Y - 0.12, inner, y + COLLECTOR_Y + 0.12)
            for offset in (0.65, 1.1):
                cut(top, VIA[1], GAP_X - side * offset, y + COLLECTOR_Y)
        else:
            via = collector_x(column)
            rect(top, METAL[1], x, y + COLLECTOR_Y - 0.12, via + COLLECTOR_SIDE[column] * 0.4,
                 y + COLLECTOR_Y + 0.12)
            stack(top, via, y + COLLECTOR_Y, 1, 4)

        # base
        if BASE[column] != "dump":
            via = base_x(column)
            track = STRAIGHT_Y if BASE[column] == "straight" else CROSS_Y
            rect(top, METAL[1], x, y + BASE_Y - 0.12, via - COLLECTOR_SIDE[column] * 0.4,
                 y + BASE_Y + 0.12)
            via_pair(top, 1, via, y + BASE_Y)
            rect(top, METAL[2], via - 0.45, y + track - 0.2, via + 0.45, y + BASE_Y + 0.15)
            via_pair(top, 2, via, y + track)

    # dump bases on metal1 across the centre gap
    rect(top, METAL[1], 2 * PITCH_X - 0.9, y - 1.26, 3 * PITCH_X + 0.9, y - 1.02)
    label(top, 1, names["dump"], GAP_X, y + BASE_Y)

    # straight and crossed base tracks
    for track, (left, right) in ((STRAIGHT_Y, (0, 5)), (CROSS_Y, (1, 4))):
        rect(top, METAL[3], base_x(left) - 0.45, y + track - TRACK_HALF,
             base_x(right) + 0.45, y + track + TRACK_HALF)
    label(top, 3, names["straight"], base_x(0), y + STRAIGHT_Y)
    label(top, 3, names["cross"], base_x(1), y + CROSS_Y)

    # emitter straps, one a side, out to the q bus and past the outer sum strap, so
    # that each crosses a sum_p and a sum_n strap alike
    inner = BUS_X["q_p"] + 0.45
    outer = -PIN_OFFSET - SUM_HALF - 0.45
    rect(top, METAL[2], outer, y - EMITTER_HALF_Y, inner, y + EMITTER_HALF_Y)
    rect(top, METAL[2], 5 * PITCH_X - inner, y - EMITTER_HALF_Y, 5 * PITCH_X - outer,
         y + EMITTER_HALF_Y)
    for net in (kind + "_p", kind + "_n"):
        stack(top, BUS_X[net], y, 2, 5)


def tie_ring(top, x0, y0, x1, y1, width=0.6):
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    for layer in (ACTIV, SUBSTRATE, METAL[1]):
        for side in sides:
            rect(top, layer, *side)
    for side in sides:
        rect(top, PSD, side[0] - 0.2, side[1] - 0.2, side[2] + 0.2, side[3] + 0.2)

    middle = width / 2
    x = x0 + width + 0.3
    while x < x1 - width - 0.3:
        cut(top, CONT, x, y0 + middle, 0.16)
        cut(top, CONT, x, y1 - middle, 0.16)
        x += 0.4
    y = y0 + width + 0.3
    while y < y1 - width - 0.3:
        cut(top, CONT, x0 + middle, y, 0.16)
        cut(top, CONT, x1 - middle, y, 0.16)
        y += 0.4
    for x in (x0 + middle, x1 - middle):
        for y in (y0 + middle, y1 - middle):
            cut(top, CONT, x, y, 0.16)
    label(top, 1, "gnd", x0 + middle, (y0 + y1) / 2)


def build():
    npn, kit_cells = load_npn()
    library = gdstk.Library("vga_array", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("vga_array")
    library.add(top, *kit_cells)

    for index, (kind, bases) in enumerate(ROWS):
        draw_row(top, npn, kind, bases, -index * PITCH_Y)

    first = 0.0
    last = -(len(ROWS) - 1) * PITCH_Y
    top_bar = first + 3.78 + 1.0
    bottom_bar = last - 3.33 - 1.0

    # dummy bases: vb_on on metal1, vb_off on metal3, both in the centre gap
    upper, lower = (-row * PITCH_Y for row in DUMMY_ROWS)
    rect(top, METAL[1], GAP_X - 0.12, lower - 1.26, GAP_X + 0.12, upper - 1.02)
    rect(top, METAL[3], GAP_X - 0.15, lower + STRAIGHT_Y - TRACK_HALF,
         GAP_X + 0.15, upper + CROSS_Y + TRACK_HALF)

    # dump collectors on one vcc strap
    rect(top, METAL[2], GAP_X - 1.2, bottom_bar - 0.5, GAP_X + 1.2, top_bar + 0.5)
    label(top, 2, "vcc", GAP_X, top_bar)

    # collector straps, each sum line on a straight and a crossed column, joined by a
    # bar at its own end of the array
    length = first + 1.5 - (bottom_bar - 0.5)
    bars = {"sum_p": (top_bar, (0, 4), -1), "sum_n": (bottom_bar, (1, 5), 1)}
    for net, (y, columns, way) in bars.items():
        x0, x1 = (collector_x(column) for column in columns)
        start = y - way * 0.5
        for x in (x0, x1):
            rect(top, METAL[4], x - SUM_HALF, start, x + SUM_HALF, start + way * length)
        rect(top, METAL[5], x0 - 0.5, y - 0.5, x1 + 0.5, y + 0.5)
        for x in (x0, x1):
            for dy in (-0.25, 0.25):
                cut(top, VIA[4], x, y + dy)
        label(top, 5, net, (x0 + x1) / 2, y)

    # emitter buses
    for net, x in BUS_X.items():
        rect(top, METAL[5], x - BUS_HALF, last - 0.5, x + BUS_HALF, first + 0.5)
        label(top, 5, net, x, first)

    left = -3.35 - 1.0
    right = 5 * PITCH_X + 3.35 + 1.0
    tie_ring(top, left - 0.6, bottom_bar - 1.5 - 0.6, right + 0.6, top_bar + 1.5 + 0.6)
    return library


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vga_array.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    build().write_gds(out)
