#!/usr/bin/env python3
"""Draw farspan_trim (spice/farspan_trim.spice) on sky130A with gdstk.

Every current source is a half unit, one diffusion column that holds the long lower device and
its cascode. The reference and the cells 16, 8, 4, 2, 1 and h share one array of such columns.
The grid has an odd number of rows and columns, so its centre is a slot: a cell of odd count (the
half cell) takes it, and every other unit goes in a pair of slots mirrored through the centre.
Each cell's centroid is then the array's centre, and a linear gradient of threshold or oxide in
any direction leaves every ratio to the reference unchanged to first order. Pairs are dealt to
the cells in order of their distance from the centre, each going to the cell furthest behind its
share, so that every cell spreads over near and far slots alike. Every row has the same
orientation, so a slot and its mirror hold their two devices at the same offsets.

A ring of dummy columns and rows gives the outer units the same surroundings as the inner ones.
Every terminal of a dummy, its gate included, is on VDD, so it carries no current and drops out
of the comparison with the schematic. The dummy columns stand a little further off than the
column pitch, to leave room for the active rows' gate contacts. An n-well tap runs under the
source strip between every two rows, which keeps every source within the latch-up distance of a
tap, and a ring of taps encloses the array. A slot that the cells leave over holds a dummy with
every terminal on IREF, because its gate is the row's strip.

The lower and the cascode gates of a row are one poly strip each, contacted to IREF beside the
last unit. Every column carries the same two met1 stubs and the same met2 tracks (one for the
middle node and one for the drain of each cell), and only the via that picks its cell differs,
so the metal over every unit is alike. The tracks reach met3 trunks beside the array. The switch
pair of each cell is one finger row beside the array (NODE, switch to NODE, drain, switch to
VSS, VSS, repeated), fed by its drain trunk, with the cell's two inverters at its end.
"""

import argparse
import sys

from primitives import METAL_HOT, Layout, segment_ohm

# half units of each cell and fingers of each switch of its pair
CELLS = {"ref": (32, 0), "16": (32, 16), "8": (16, 8), "4": (8, 4), "2": (4, 2), "1": (2, 1),
         "h": (1, 1)}
INPUTS = {"16": "D16", "8": "D8", "4": "D4", "2": "D2", "1": "D1", "h": "DH"}
ROWS = 5
CENTROID_MAX = 0.001

# half unit at N8, the largest, and a bound on the sources' gm/Id, for the source strip's drop
HALF_UNIT_A = 48.8e-9
GM_ID = 25.0
DROP_MAX = 1e-4

# unit column: w = 2 of both devices, l = 16 below and l = 4 above
COLUMN_W = 2.0
COLUMN_PITCH = 2.6
END = 0.40
MIDDLE = 0.44
LOWER_L = 16.0
UPPER_L = 4.0
ROW_H = END + LOWER_L + MIDDLE + UPPER_L + END
ROW_GAP = 1.6
ROW_PITCH = ROW_H + ROW_GAP
EDGE_GAP = 1.4
LOWER = (END, END + LOWER_L)
UPPER = (END + LOWER_L + MIDDLE, END + LOWER_L + MIDDLE + UPPER_L)

# met2 tracks over the gates, met3 trunks beside the array
TRACK_W = 0.28
TRACK_PITCH = 0.56
TRUNK_W = 0.6
TRUNK_PITCH = 1.2
STUB_W = 0.32

# switch rows: w = 1 and l = 0.5 fingers
STRIP = 0.36
GATE_L = 0.5
FINGER_W = 1.0
SWITCH_PITCH = 6.5
BUS = {"VSS": (-1.6, -1.2), "tail": (2.1, 2.5), "NODE": (2.9, 3.3), "VDD": (3.7, 4.1)}
BAR = {"p": (1.45, 1.80), "m": (-0.80, -0.45)}

# inverters, gates horizontal: pfet w = 0.84 and nfet w = 0.42, l = 0.15
P_W = 0.84
N_W = 0.42
GATE_B = (0.10, 0.25)
GATE_A = (0.69, 0.84)

CELL_ORDER = ["h", "1", "2", "4", "8", "16"]
TAILS = {cell: f"tail{cell}" for cell in CELL_ORDER} | {"ref": "IREF"}
MIDS = {cell: f"mid{cell}" for cell in CELL_ORDER} | {"ref": "ref_mid"}


def assign(columns):
    """Cell of each active slot (row, column); leftover slots are dummies."""
    centre = (ROWS // 2, columns // 2)
    slots = {}
    counts = {cell: n for cell, (n, _) in CELLS.items()}
    odd = [cell for cell, n in counts.items() if n % 2]
    if len(odd) > 1:
        raise ValueError(f"more than one cell of odd count: {odd}")
    if odd:
        slots[centre] = odd[0]
        counts[odd[0]] -= 1
    pairs = []
    for row in range(ROWS):
        for column in range(columns):
            mirror = (ROWS - 1 - row, columns - 1 - column)
            if (row, column) < mirror:
                dy = (row - centre[0]) * ROW_PITCH
                dx = (column - centre[1]) * COLUMN_PITCH
                distance = dx * dx + dy * dy
                pairs.append((distance, (row, column), mirror))
    pairs.sort()
    total = sum(counts.values()) // 2
    given = {cell: 0 for cell in counts}
    for rank, (_, a, b) in enumerate(pairs[:total]):
        behind = max((cell for cell in counts if given[cell] < counts[cell] // 2),
                     key=lambda cell: (counts[cell] / 2 * (rank + 1) / total - given[cell],
                                       counts[cell]))
        given[behind] += 1
        slots[a] = behind
        slots[b] = behind
    return slots


def grid_size():
    total = sum(n for n, _ in CELLS.values())
    columns = -(-total // ROWS)
    return columns + (1 - columns % 2)


def cut_row(lay, layer, x0, x1, y0):
    """0.17 um licon or mcon cuts centred across a strip from x0 to x1, bottom edge at y0"""
    pitch = {"licon": 0.34, "mcon": 0.36}[layer]
    count = int((x1 - x0 - 0.17) / pitch + 1e-6) + 1
    start = (x0 + x1 - (count * 0.17 + (count - 1) * (pitch - 0.17))) / 2
    for i in range(count):
        x = start + i * pitch
        lay.rect(layer, x, y0, x + 0.17, y0 + 0.17)


def column_x(c, columns):
    """left edge of column c; the dummy columns stand a wider gap off, for the gate contacts"""
    if c == 0:
        return 0.0
    x = COLUMN_W + EDGE_GAP + (c - 1) * COLUMN_PITCH
    if c == columns + 1:
        x += EDGE_GAP - (COLUMN_PITCH - COLUMN_W)
    return x


def poly_pad(lay, x, y0, y1, count):
    """licons in a column at x on a poly strip from y0 to y1, with li over them"""
    step = (y1 - y0 - 0.4) / (count - 1) if count > 1 else 0
    for i in range(count):
        ya = y0 + 0.2 + i * step - 0.085 if count > 1 else (y0 + y1) / 2 - 0.085
        lay.rect("licon", x, ya, x + 0.17, ya + 0.17)
    lay.rect("npc", x - 0.1, y0 + 0.015, x + 0.27, y1 - 0.015)
    lay.rect("li", x - 0.08, y0 + 0.1, x + 0.25, y1 - 0.1)


def draw_array(lay, slots, columns):
    """Unit rows with their dummy ring; returns the tracks, the units and the array's edges."""
    rows_total = ROWS + 2
    cols_total = columns + 2
    last = column_x(columns, columns) + COLUMN_W
    dummy = column_x(columns + 1, columns)
    x_right = dummy + COLUMN_W
    ring = (-2.2, -1.6, x_right + 2.2, rows_total * ROW_PITCH - ROW_GAP + 1.6)
    tracks = {}
    units = {}
    for r in range(rows_total):
        base = r * ROW_PITCH
        Y = lambda y, b=base: b + y
        active = 0 < r < rows_total - 1
        gates = ((LOWER[0], LOWER[1], 12), (UPPER[0], UPPER[1], 3))

        # poly: active rows to IREF between the units and the right dummy, dummies to the ring
        for y0, y1, count in gates:
            if active:
                lay.rect("poly", column_x(1, columns) - 0.5, Y(y0), last + 0.7, Y(y1))
                poly_pad(lay, last + 0.35, Y(y0), Y(y1), count)
                lay.rect("mcon", last + 0.35, Y(y0 + 0.115), last + 0.52, Y(y0 + 0.285))
                lay.rect("mcon", last + 0.35, Y(y1 - 0.285), last + 0.52, Y(y1 - 0.115))
                pieces = ((-1.0, COLUMN_W + 0.5), (dummy - 0.4, x_right + 0.9))
            else:
                pieces = ((-1.0, x_right + 0.9),)
            for a, b in pieces:
                lay.rect("poly", a, Y(y0), b, Y(y1))
            ym = Y((y0 + y1) / 2)
            poly_pad(lay, -0.85, Y(y0), Y(y1), 1)
            lay.rect("li", ring[0] + 0.08, ym - 0.2, -0.6, ym + 0.2)
            poly_pad(lay, x_right + 0.6, Y(y0), Y(y1), 1)
            lay.rect("li", x_right + 0.52, ym - 0.2, ring[2] - 0.08, ym + 0.2)

        # source strip on met1 across the row, over the tap strip below it
        lay.rect("met1", -3.0, Y(-1.1), last, Y(0.30))
        lay.rect("psdm", -0.125, Y(-0.125), x_right + 0.125, Y(ROW_H + 0.125))
        if r > 0:
            lay.rect("tap", ring[0], Y(-1.05), ring[2], Y(-0.55))
            lay.rect("nsdm", ring[0], Y(-1.175), ring[2], Y(-0.425))
            lay.rect("li", ring[0], Y(-0.885), ring[2], Y(-0.715))
            cut_row(lay, "licon", ring[0] + 0.8, ring[2] - 0.8, Y(-0.885))
            cut_row(lay, "mcon", -1.4, last - 0.2, Y(-0.885))

        if active:
            for k, cell in enumerate(CELLS):
                # middle tracks go down from the middle strip, drain tracks up from it
                m0 = LOWER[1] - 0.2 - k * TRACK_PITCH
                t0 = UPPER[0] + 0.22 + (len(CELLS) - 1 - k) * TRACK_PITCH
                tracks[(r, MIDS[cell])] = (Y(m0 - TRACK_W), Y(m0))
                tracks[(r, TAILS[cell])] = (Y(t0), Y(t0 + TRACK_W))

        for c in range(cols_total):
            x0 = column_x(c, columns)
            xc = x0 + COLUMN_W / 2
            lay.rect("diff", x0, Y(0), x0 + COLUMN_W, Y(ROW_H))
            strips = {"source": 0.1, "middle": LOWER[1] + 0.135, "drain": UPPER[1] + 0.13}
            for name, y in strips.items():
                lay.rect("li", x0 + 0.12, Y(y), x0 + COLUMN_W - 0.12, Y(y + 0.17))
                cut_row(lay, "licon", x0 + 0.12, x0 + COLUMN_W - 0.12, Y(y))
            inner = active and 0 < c < cols_total - 1
            cell = slots.get((r - 1, c - 1)) if inner else None
            if inner and cell is None:
                # spare slot: every strip on IREF, its gate's own net
                lay.rect("li", xc - 0.2, Y(0.1), xc + 0.2, Y(strips["drain"] + 0.17))
                lay.rect("mcon", xc - 0.085, Y(strips["drain"]), xc + 0.085,
                         Y(strips["drain"] + 0.17))
                lay.rect("met1", xc - STUB_W / 2, Y(UPPER[0] + 0.16), xc + STUB_W / 2,
                         Y(strips["drain"] + 0.2))
                t0, t1 = tracks[(r, "IREF")]
                yc = (t0 + t1) / 2
                lay.rect("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
                continue
            if c == cols_total - 1:
                lay.rect("li", x0 + 0.12, Y(0.1), ring[2] - 0.08, Y(0.27))
            else:
                cut_row(lay, "mcon", x0 + 0.12, x0 + COLUMN_W - 0.12, Y(0.1))
            if cell is None:
                # dummy: every strip on the source strip
                for y in strips.values():
                    lay.rect("mcon", xc - 0.085, Y(y), xc + 0.085, Y(y + 0.17))
                lay.rect("met1", xc - STUB_W / 2, Y(0.07), xc + STUB_W / 2,
                         Y(strips["drain"] + 0.2))
                continue

            # middle stub down over the lower gate, drain stub down over the cascode
            ym = strips["middle"]
            yd = strips["drain"]
            lay.rect("mcon", xc - 0.085, Y(ym), xc + 0.085, Y(ym + 0.17))
            lay.rect("mcon", xc - 0.085, Y(yd), xc + 0.085, Y(yd + 0.17))
            low = LOWER[1] - 0.2 - (len(CELLS) - 1) * TRACK_PITCH - TRACK_W - 0.06
            lay.rect("met1", xc - STUB_W / 2, Y(low), xc + STUB_W / 2, Y(ym + 0.2))
            lay.rect("met1", xc - STUB_W / 2, Y(UPPER[0] + 0.16), xc + STUB_W / 2, Y(yd + 0.2))
            for net in (MIDS[cell], TAILS[cell]):
                t0, t1 = tracks[(r, net)]
                yc = (t0 + t1) / 2
                lay.rect("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
            units[(r - 1, c - 1)] = (cell, xc, Y(sum(LOWER) / 2), Y(sum(UPPER) / 2))

    # gate contact strip, down to the bottom row's jog
    lay.rect("met1", last + 0.2, 0.0, last + 0.67, ring[3] - 1.6)
    return tracks, units, last, x_right, ring


def draw_ring(lay, x0, y0, x1, y1):
    """n-well tap ring on li"""
    w = 0.5
    for a, b, c, d in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
                       (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)):
        lay.rect("tap", a, b, c, d)
        lay.rect("nsdm", a - 0.125, b - 0.125, c + 0.125, d + 0.125)
        lay.rect("li", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
        if (c - a) > (d - b):
            cut_row(lay, "licon", a + 0.3, c - 0.3, b + 0.165)
        else:
            count = int((d - b - 1.6) / 0.5)
            for i in range(count + 1):
                y = b + 0.8 + i * 0.5
                lay.rect("licon", a + 0.165, y, a + 0.335, y + 0.17)


def draw_switch(lay, x0, y0, fingers):
    """Finger row N p T m V m T p N ...; returns the strips of each net and the bar pads."""
    gates = 2 * fingers
    X = lambda x: x0 + x
    Y = lambda y: y0 + y
    length = (gates + 1) * STRIP + gates * GATE_L
    lay.rect("diff", X(0), Y(0), X(length), Y(FINGER_W))
    lay.rect("psdm", X(-0.125), Y(-0.125), X(length + 0.125), Y(FINGER_W + 0.125))
    pad = length + 0.5
    for g in range(gates):
        gx = g * (STRIP + GATE_L) + STRIP
        if g % 4 in (0, 3):
            lay.rect("poly", X(gx), Y(-0.13), X(gx + GATE_L), Y(BAR["p"][1]))
        else:
            lay.rect("poly", X(gx), Y(BAR["m"][0]), X(gx + GATE_L), Y(FINGER_W + 0.13))
    first = {"p": STRIP, "m": 2 * STRIP + GATE_L}
    for side, (b0, b1) in BAR.items():
        lay.rect("poly", X(first[side]), Y(b0), X(pad + 0.37), Y(b1))
        lay.rect("licon", X(pad + 0.1), Y(b0 + 0.09), X(pad + 0.27), Y(b0 + 0.26))
        lay.rect("npc", X(pad), Y(b0 - 0.01), X(pad + 0.47), Y(b1 + 0.01))
        lay.rect("li", X(pad + 0.02), Y(b0 + 0.09), X(pad + 0.35), Y(b0 + 0.26))
        lay.rect("mcon", X(pad + 0.1), Y(b0 + 0.09), X(pad + 0.27), Y(b0 + 0.26))
        lay.rect("met1", X(pad), Y(b0), X(pad + 0.37), Y(b1))

    strips = {"NODE": [], "tail": [], "VSS": []}
    for j in range(gates + 1):
        cx = j * (STRIP + GATE_L) + STRIP / 2
        net = "NODE" if j % 4 == 0 else "VSS" if j % 4 == 2 else "tail"
        strips[net].append(X(cx))
        for y in (0.2, 0.63):
            lay.rect("licon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
        lay.rect("li", X(cx - 0.085), Y(0.12), X(cx + 0.085), Y(0.88))
        lay.rect("mcon", X(cx - 0.085), Y(0.415), X(cx + 0.085), Y(0.585))
        b0, b1 = BUS[net]
        lay.rect("met1", X(cx - 0.13), Y(min(0.35, b0)), X(cx + 0.13), Y(max(0.65, b1)))
        yc = (b0 + b1) / 2
        lay.rect("via1", X(cx - 0.075), Y(yc - 0.075), X(cx + 0.075), Y(yc + 0.075))
    return strips, X(pad), X(length)


def draw_inverters(lay, px, y0, name):
    """Two inverters: D on gate a (pad on the left), its output on gate b (pad on the right)."""
    Y = lambda y: y0 + y
    nx = px + P_W + 0.8
    bottom, top = GATE_B[0] - 0.40, GATE_A[1] + 0.40
    lay.rect("diff", px, Y(bottom), px + P_W, Y(top))
    lay.rect("psdm", px - 0.125, Y(bottom - 0.125), px + P_W + 0.125, Y(top + 0.125))
    lay.rect("diff", nx, Y(bottom), nx + N_W, Y(top))
    lay.rect("nsdm", nx - 0.125, Y(bottom - 0.125), nx + N_W + 0.125, Y(top + 0.125))

    # gates and their pads
    lay.rect("poly", px - 0.78, Y(GATE_A[0]), nx + N_W + 0.13, Y(GATE_A[1]))
    lay.rect("poly", px - 0.78, Y(0.60), px - 0.45, Y(0.93))
    lay.rect("licon", px - 0.70, Y(0.68), px - 0.53, Y(0.85))
    lay.rect("npc", px - 0.80, Y(0.58), px - 0.43, Y(0.95))
    lay.rect("li", px - 0.78, Y(0.68), px - 0.45, Y(0.85))
    lay.rect("mcon", px - 0.70, Y(0.68), px - 0.53, Y(0.85))
    lay.rect("met1", px - 0.80, Y(0.60), px - 0.43, Y(0.93))
    lay.pin("met1", name, px - 0.80, Y(0.60), px - 0.43, Y(0.93))
    gb = nx + N_W + 0.45
    lay.rect("poly", px - 0.13, Y(GATE_B[0]), gb + 0.33, Y(GATE_B[1]))
    lay.rect("poly", gb, Y(0.01), gb + 0.33, Y(0.34))
    lay.rect("licon", gb + 0.08, Y(0.09), gb + 0.25, Y(0.26))
    lay.rect("npc", gb - 0.02, Y(-0.01), gb + 0.35, Y(0.36))

    # drains and sources
    ys = {"drain_b": -0.235, "source": 0.385, "drain_a": 0.97}
    for y in ys.values():
        for x in (px + 0.165, px + 0.505, nx + 0.125):
            lay.rect("licon", x, Y(y), x + 0.17, Y(y + 0.17))
    lay.rect("li", px + 0.085, Y(ys["drain_b"]), nx + N_W - 0.045, Y(ys["drain_b"] + 0.17))
    lay.rect("li", px + 0.085, Y(ys["drain_a"]), gb + 0.33, Y(ys["drain_a"] + 0.17))
    lay.rect("li", gb, Y(0.01), gb + 0.33, Y(ys["drain_a"] + 0.17))
    lay.rect("li", px + 0.085, Y(ys["source"]), px + P_W - 0.085, Y(ys["source"] + 0.17))
    lay.rect("li", nx + 0.045, Y(ys["source"] - 0.08), nx + N_W - 0.045,
             Y(ys["source"] + 0.25))

    # node gate up to the p bar, vss gate down to the m bar
    xm = px + 0.335
    lay.rect("mcon", xm, Y(ys["drain_a"]), xm + 0.17, Y(ys["drain_a"] + 0.17))
    lay.rect("met1", xm - 0.06, Y(ys["drain_a"] - 0.03), xm + 0.23, Y(BAR["p"][1]))
    lay.rect("mcon", xm, Y(ys["drain_b"]), xm + 0.17, Y(ys["drain_b"] + 0.17))
    lay.rect("met1", xm - 0.06, Y(BAR["m"][0]), xm + 0.23, Y(ys["drain_b"] + 0.2))

    # sources up to VDD and down to VSS on met2
    for x, bus in ((xm, "VDD"), (nx + 0.125, "VSS")):
        lay.rect("mcon", x, Y(ys["source"]), x + 0.17, Y(ys["source"] + 0.17))
        lay.rect("met1", x - 0.075, Y(0.31), x + 0.245, Y(0.63))
        lay.rect("via1", x + 0.01, Y(0.395), x + 0.16, Y(0.545))
        b0, b1 = BUS[bus]
        lay.rect("met2", x - 0.075, Y(min(0.31, b0)), x + 0.245, Y(max(0.63, b1)))
    return xm + 0.23, nx


def build(name):
    lay = Layout(name)
    columns = grid_size()
    slots = assign(columns)
    tracks, units, last, x_right, ring = draw_array(lay, slots, columns)

    # tap ring and VDD spine on the left, VDD across the top
    draw_ring(lay, *ring)
    lay.rect("met1", -3.0, ring[1], -1.5, ring[3])
    y = ring[1] + 0.8
    while y < ring[3] - 1.0:
        lay.rect("mcon", -1.985, y, -1.815, y + 0.17)
        y += 1.0
    lay.rect("met1", -3.0, ring[3] - 0.9, 0, ring[3])
    cut_row(lay, "mcon", ring[0] + 0.8, ring[2] - 0.8, ring[3] - 0.335)

    # mid trunks on the left, drain trunks on the right of the ring
    mids = [MIDS[cell] for cell in CELLS]
    tails = [TAILS[cell] for cell in CELLS]
    trunk_x = {}
    for i, net in enumerate(mids):
        trunk_x[net] = ring[0] - 1.5 - i * TRUNK_PITCH
    for i, net in enumerate(tails + ["NODE"]):
        trunk_x[net] = ring[2] + 1.5 + i * TRUNK_PITCH
    span = {net: [] for net in trunk_x}
    for (r, net), (y0, y1) in tracks.items():
        x = trunk_x[net]
        if net in mids:
            lay.rect("met2", x - TRUNK_W / 2, y0, x_right, y1)
        else:
            lay.rect("met2", 0, y0, x + TRUNK_W / 2, y1)
        lay.rect("via2", x - 0.1, (y0 + y1) / 2 - 0.1, x + 0.1, (y0 + y1) / 2 + 0.1)
        span[net] += [y0, y1]

    # gate contact strip to the IREF trunk, in the bottom dummy row
    jog = (ROW_H / 2 - 0.3, ROW_H / 2 + 0.3)
    lay.rect("via1", last + 0.36, jog[0] + 0.15, last + 0.51, jog[0] + 0.3)
    lay.rect("met2", last + 0.2, jog[0], trunk_x["IREF"] + TRUNK_W / 2, jog[1])
    lay.rect("via2", trunk_x["IREF"] - 0.1, jog[0] + 0.1, trunk_x["IREF"] + 0.1, jog[0] + 0.3)
    span["IREF"] += list(jog)

    # switch rows, centred on the array
    switch_x = trunk_x["NODE"] + 2.5
    spine = (switch_x, switch_x + 0.5)
    first = switch_x + 1.4
    widest = max((2 * f + 1) * STRIP + 2 * f * GATE_L for _, f in CELLS.values())
    px = first + widest + 2.4
    y_start = ring[3] / 2 - (len(CELL_ORDER) - 1) * SWITCH_PITCH / 2
    vss_x = None
    for k, cell in enumerate(CELL_ORDER):
        y0 = y_start + k * SWITCH_PITCH
        strips, pad, length = draw_switch(lay, first, y0, CELLS[cell][1])

        # buses
        for net, (b0, b1) in BUS.items():
            if net == "tail":
                # met4 over the other trunks and the array's drain tracks
                x = trunk_x[TAILS[cell]]
                xb = trunk_x["NODE"] + 1.2
                yc = y0 + (b0 + b1) / 2
                lay.rect("met2", xb - 0.3, y0 + b0, strips[net][-1] + 0.13, y0 + b1)
                lay.rect("via2", xb - 0.1, yc - 0.1, xb + 0.1, yc + 0.1)
                lay.rect("met3", xb - 0.3, yc - 0.3, xb + 0.3, yc + 0.3)
                lay.rect("met4", x - 0.3, yc - 0.3, xb + 0.3, yc + 0.3)
                for xv in (x, xb):
                    lay.rect("via3", xv - 0.1, yc - 0.1, xv + 0.1, yc + 0.1)
                span[TAILS[cell]] += [yc - 0.3, yc + 0.3]
            elif net == "NODE":
                x = trunk_x["NODE"]
                lay.rect("met2", x - TRUNK_W / 2, y0 + b0, strips[net][-1] + 0.13, y0 + b1)
                lay.rect("via2", x - 0.1, y0 + (b0 + b1) / 2 - 0.1, x + 0.1,
                         y0 + (b0 + b1) / 2 + 0.1)
                span["NODE"] += [y0 + b0, y0 + b1]
            elif net == "VDD":
                lay.rect("met2", spine[0], y0 + b0, px + 0.6, y0 + b1)
                yc = y0 + (b0 + b1) / 2
                lay.rect("via1", spine[0] + 0.175, yc - 0.075, spine[0] + 0.325, yc + 0.075)

                # n-well tap under the bus, along the switches and the inverters
                lay.rect("tap", first, yc - 0.25, px + P_W, yc + 0.25)
                lay.rect("nsdm", first - 0.125, yc - 0.375, px + P_W + 0.125, yc + 0.375)
                lay.rect("li", first, yc - 0.085, px + P_W, yc + 0.085)
                cut_row(lay, "licon", first + 0.1, px + P_W - 0.1, yc - 0.085)
                cut_row(lay, "mcon", first + 0.1, px + P_W - 0.1, yc - 0.085)
                lay.rect("met1", first, yc - 0.16, px + P_W, yc + 0.16)
                x = first + 0.3
                while x + 0.15 < px + P_W - 0.2:
                    lay.rect("via1", x, yc - 0.075, x + 0.15, yc + 0.075)
                    x += 2.0

        # n-well tap under the spine
        lay.rect("tap", spine[0], y0 - 0.3, spine[1], y0 + FINGER_W + 0.3)
        lay.rect("nsdm", spine[0] - 0.125, y0 - 0.425, spine[1] + 0.125, y0 + FINGER_W + 0.425)
        for y in (-0.1, 0.3, 0.7):
            lay.rect("licon", spine[0] + 0.165, y0 + y, spine[0] + 0.335, y0 + y + 0.17)
            lay.rect("mcon", spine[0] + 0.165, y0 + y, spine[0] + 0.335, y0 + y + 0.17)
        lay.rect("li", spine[0] + 0.165, y0 - 0.18, spine[0] + 0.335, y0 + FINGER_W + 0.18)

        # inverters and the gate bars
        xm, nx = draw_inverters(lay, px, y0, INPUTS[cell])
        for side, (b0, b1) in BAR.items():
            lay.rect("met1", pad, y0 + b0, xm, y0 + b1)
        vss_x = nx + N_W + 1.6
        lay.rect("met2", strips["VSS"][0] - 0.13, y0 + BUS["VSS"][0], vss_x + 0.5,
                 y0 + BUS["VSS"][1])
        yc = y0 + sum(BUS["VSS"]) / 2
        lay.rect("via1", vss_x + 0.175, yc - 0.075, vss_x + 0.325, yc + 0.075)

    # spines: VDD up to the top strip, VSS over a substrate tap column
    y_low = y_start + BUS["VSS"][0] - 0.5
    y_high = y_start + (len(CELL_ORDER) - 1) * SWITCH_PITCH + BUS["VDD"][1] + 0.5
    lay.rect("met1", spine[0], y_low, spine[1], ring[3])
    lay.rect("met1", -3.0, ring[3] - 0.9, spine[1], ring[3])
    lay.pin("met1", "VDD", -3.0, ring[1], -1.5, ring[1] + 3.0)
    lay.rect("tap", vss_x, y_low, vss_x + 0.5, y_high)
    lay.rect("psdm", vss_x - 0.125, y_low - 0.125, vss_x + 0.625, y_high + 0.125)
    lay.rect("li", vss_x + 0.165, y_low + 0.1, vss_x + 0.335, y_high - 0.1)
    y = y_low + 0.2
    while y + 0.17 < y_high - 0.2:
        lay.rect("licon", vss_x + 0.165, y, vss_x + 0.335, y + 0.17)
        lay.rect("mcon", vss_x + 0.165, y, vss_x + 0.335, y + 0.17)
        y += 0.5
    lay.rect("met1", vss_x, y_low, vss_x + 0.5, y_high)
    lay.pin("met1", "VSS", vss_x, y_low, vss_x + 0.5, y_low + 3.0)

    # trunks
    for net, ys in span.items():
        x = trunk_x[net]
        lay.rect("met3", x - TRUNK_W / 2, min(ys) - 0.2, x + TRUNK_W / 2, max(ys) + 0.2)
    for net in ("NODE", "IREF"):
        x = trunk_x[net]
        y0 = min(span[net])
        lay.pin("met3", net, x - TRUNK_W / 2, y0, x + TRUNK_W / 2, y0 + 2.0)

    # one n-well over the array, the switches and the inverters' pfets
    lay.rect("nwell", ring[0] - 0.3, ring[1] - 0.3, px + P_W + 0.3, ring[3] + 0.3)
    return lay, slots, units, columns, last


def check(units, columns):
    """Unit count and centroid of each cell against the array's centre."""
    xs = [x for _, x, _, _ in units.values()]
    lows = [y for _, _, y, _ in units.values()]
    centre = ((min(xs) + max(xs)) / 2, (min(lows) + max(lows)) / 2)
    print(f"array {ROWS} x {columns} slots, centre at ({centre[0]:.3f}, {centre[1]:.3f}) um")
    print("cell  units  drawn  lower dx  lower dy  cascode dy (um)")
    failed = False
    ups = [y for _, _, _, y in units.values()]
    centre_up = (min(ups) + max(ups)) / 2
    for cell, (count, _) in CELLS.items():
        mine = [u for u in units.values() if u[0] == cell]
        n = len(mine)
        dx = sum(u[1] for u in mine) / n - centre[0] if n else float("nan")
        dy = sum(u[2] for u in mine) / n - centre[1] if n else float("nan")
        du = sum(u[3] for u in mine) / n - centre_up if n else float("nan")
        dx, dy, du = (round(value, 6) + 0.0 for value in (dx, dy, du))
        print(f"{cell:>4} {count:6d} {n:6d} {dx:9.4f} {dy:9.4f} {du:11.4f}")
        if n != count:
            print(f"error: cell {cell} has {n} half units drawn, {count} meant")
            failed = True
        elif max(abs(dx), abs(dy), abs(du)) > CENTROID_MAX:
            print(f"error: cell {cell} is off the array's centre")
            failed = True
    return failed


def source_drop(columns, last):
    """Drop along a row's source strip from the spine, with every unit on at N8, at 125 C."""
    ohm = segment_ohm("met1", last + 1.5, 1.4) * METAL_HOT
    volts = columns * HALF_UNIT_A * ohm / 2
    share = volts * GM_ID
    print(f"source strip of a row: {ohm:.2f} ohm, {volts * 1e6:.2f} uV at its far end with every "
          f"unit on at N8, {share * 1e6:.0f} ppm of a unit's current at gm/Id {GM_ID:.0f}")
    if share > DROP_MAX:
        print(f"error: the source strip shifts a unit's current by more than {DROP_MAX * 1e6:.0f} ppm")
        return True
    return False


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    lay, slots, units, columns, last = build("farspan_trim")
    names = {"ref": "R", "16": "G", "8": "E", "4": "D", "2": "B", "1": "A", "h": "H"}
    print("slots, top row first: " + ", ".join(f"{n} {cell}" for cell, n in names.items())
          + ", . dummy")
    for row in range(ROWS - 1, -1, -1):
        print(" ".join(names.get(slots.get((row, c)), ".") for c in range(columns)))
    failed = check(units, columns)
    failed |= source_drop(columns, last)
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    if failed:
        return 1
    lay.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
