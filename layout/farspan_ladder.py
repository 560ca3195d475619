#!/usr/bin/env python3
"""Draw farspan_ladder (spice/farspan_ladder.spice) on sky130A with gdstk.

Units stand vertically in two mirrored half rows beside a central aisle, every group of units
on a mirrored pair of slots with the MSB legs innermost. Each leg's VREF and VREFN branches
start at the rail's own pad in the aisle, so no routing lies over a unit's body. Extraction is
capacitance only, so the wire of every leg and series unit is counted here and the ladder is
solved with it at 27 C and 125 C.
"""

import argparse
import sys

import gdstk
import numpy

from primitives import CUT, LAYERS, METAL_HOT, RES_UNIT_HEAD, RES_UNIT_W, SHEET, Layout, res_unit, snap

# unit resistor
UNIT_W = RES_UNIT_W
HEAD = RES_UNIT_HEAD
PITCH = 6.5
SIDE_UNITS = 37

# unit lengths, (upper, lower) half of each leg and each series unit
LEG_L = {
    "11": (175.310, 175.310), "10": (175.300, 175.295), "9": (175.300, 175.305),
    "8": (175.290, 175.290), "7": (175.285, 175.285), "6": (175.275, 175.275),
    "5": (175.285, 175.285), "4": (175.275, 175.275), "3": (175.260, 175.265),
    "2": (175.250, 175.250), "1": (175.260, 175.260), "0": (175.250, 175.245),
    "T": (175.240, 175.235),
}
SERIES_L = {
    0: 175.345, 1: 175.300, 2: 175.335, 3: 175.350, 4: 175.360, 5: 175.325, 6: 175.360,
    7: 175.355, 8: 175.375, 9: 175.365, 10: 175.380,
}
DUMMY_L = 175.35

# switch, wide fingers to keep the extracted netlist short
FINGER_W = 20.0
H_FINGERS = 15
L_FINGERS = 8
STRIP = 0.36
GATE = 0.15
SWITCH_PITCH = 20.0
BUS_H = FINGER_W / 2 - 0.6

# channels and stubs
TRACK_W = 1.2
LEG_TRACK_W = 2.4
TRACK_GAP = 0.5
STUB_W = 3.5
STUB_MIN = 0.5
S_STUB_W = 4.0
DOUBLED = 4.0

# aisle: a riser column per branch pair under each pad, VREF left and VREFN right
COLUMNS = 7
COLUMN_W = 3.5
COLUMN_GAP = 0.5
CENTRE_GAP = 2.0
AISLE = 2 * (CENTRE_GAP / 2 + COLUMNS * (COLUMN_W + COLUMN_GAP) + 1.0)
LAND = 3.2
LAND_GAP = 0.6
PAD_H = 120.0
SWITCH_OFFSET = AISLE / 2 + 10.0

# band of runs between each channel and its switches
RUN_W = 3.0
RUN_GAP = 0.4
DROP_W = 3.0
STACK_H = 5.0
RUN_MIN = 0.5

# licon on n+ diffusion, ohm per cut (the kit's Magic extraction rules)
LICON_DIFF = 185.0

# a 5.73 um unit extracts as sky130_fd_pr__res_high_po_5p73 (its .model.spice in the kit):
# ohm per um of body at tt and the end resistance, body temperature coefficients from 27 C
POLY_PER_UM = 56.46
POLY_END = 68.05
BODY_TC = (0.514e-3, 0.122e-5)

# switch on-resistance, worst leg, ladder bench (ron_ref_ohm, ron_gnd_ohm) at tt and at ff_hot
RON = {27: {"VREF": 4.084, "VREFN": 4.707}, 125: {"VREF": 4.081, "VREFN": 5.753}}

# budgets at 27 C and 125 C: weight error of a bit in LSB (bits 0 to 7 are not calibrated) and
# rail resistance shared inside the cell in ohm
LOWER_BITS_LSB = 0.02
MSB_LSB = 0.1
SHARED_MAX = 0.015
COVER_MATCH = 1e-3


def node(k):
    return {8: "N8", 9: "N9", 10: "N10", 11: "OUT"}.get(k, f"n{k}")


TOP_NODES = {node(k) for k in range(0, 12, 2)}
STAGES = [str(k) for k in range(12)] + ["T"]

legs = {str(k): node(k) for k in range(12)}
legs["T"] = "n0"

# switch positions in their cluster, counted from the centre line
switch_slot = {"8": -1, "10": 1, "6": -2, "4": 2, "2": -3, "0": 3, "T": -4,
               "9": -1, "11": 1, "7": -2, "5": 2, "3": -3, "1": 3}


def unit_x(side, rank):
    """Rank 0 is the dummy at the aisle, SIDE_UNITS + 1 the one at the row's end."""
    return side * (AISLE / 2 + (rank + 0.5) * PITCH)


def gap_x(x):
    """Centre of the gap between units nearest to x, clear of every head stub."""
    side = 1 if x > 0 else -1
    index = max(0, round((abs(x) - AISLE / 2) / PITCH))
    return side * (AISLE / 2 + index * PITCH)


def poly_ohm(length, temp):
    dt = temp - 27
    return POLY_END + POLY_PER_UM * length * (1 + BODY_TC[0] * dt + BODY_TC[1] * dt * dt)


def cut_ohm(lay, via, x0, y0, x1, y1, margin=None):
    """Resistance of a cut array; without a layout the cuts are only counted."""
    target = lay if lay is not None else Layout("scratch")
    return CUT[via] / target.cuts(via, x0, y0, x1, y1, margin)


def place_units():
    """Mirrored slot pairs from the aisle outwards: name -> (x, top net, bottom net, length)."""
    groups = []
    for k in range(11, -1, -1):
        groups.append(leg_halves(str(k)))
        if k > 0:
            series = k - 1
            a, b = node(series), node(series + 1)
            top, bottom = (a, b) if a in TOP_NODES else (b, a)
            groups.append([(f"rs{series}", top, bottom, SERIES_L[series])])
    groups.append(leg_halves("T"))
    order = [half for group in groups for half in group]
    units = {}
    for rank, (name, top, bottom, length) in enumerate(order, start=1):
        units[name + "a"] = (unit_x(-1, rank), top, bottom, length)
        units[name + "b"] = (unit_x(1, rank), top, bottom, length)
    for side, copy in ((-1, "left"), (1, "right")):
        units[f"dummy_{copy}_inner"] = (unit_x(side, 0), "VSS", "VSS", DUMMY_L)
        units[f"dummy_{copy}_outer"] = (unit_x(side, SIDE_UNITS + 1), "VSS", "VSS", DUMMY_L)
    return units, [item[0] for item in order]


def leg_halves(leg):
    ladder = legs[leg]
    middle, switched = f"m{leg}", f"s{leg}"
    upper, lower = LEG_L[leg]
    if ladder in TOP_NODES:
        return [(f"ru{leg}", ladder, middle, upper), (f"rl{leg}", switched, middle, lower)]
    return [(f"ru{leg}", middle, ladder, upper), (f"rl{leg}", middle, switched, lower)]


def draw_switch(lay, x0, y0, flip, leg):
    """nfet pair of one leg in one diffusion: L fingers to VREFN, then H fingers to VREF.

    Returns the bus of each terminal and the resistance of its contacts, strips and bus."""
    s = -1 if flip else 1
    X = lambda x: x0 + x
    Y = lambda y: y0 + s * y
    gates = H_FINGERS + L_FINGERS
    step = STRIP + GATE
    length = (gates + 1) * STRIP + gates * GATE
    lay.rect("diff", X(0), Y(0), X(length), Y(FINGER_W))
    lay.rect("nsdm", X(-0.125), Y(-0.125), X(length + 0.125), Y(FINGER_W + 0.125))

    # gates, H fingers joined on the far side and L fingers on the near side
    for g in range(gates):
        gx = g * step + STRIP
        if g >= L_FINGERS:
            lay.rect("poly", X(gx), Y(-0.13), X(gx + GATE), Y(FINGER_W + 0.70))
        else:
            lay.rect("poly", X(gx), Y(-0.70), X(gx + GATE), Y(FINGER_W + 0.13))
    bars = {}
    for name, first, last, yb in (("H", L_FINGERS, gates - 1, FINGER_W + 0.35),
                                  ("L", 0, L_FINGERS - 1, -0.70)):
        bx0 = first * step + STRIP
        bx1 = last * step + STRIP + GATE
        lay.rect("poly", X(bx0 - 0.1), Y(yb), X(bx1 + 0.1), Y(yb + 0.35))
        lay.rect("npc", X(bx0 - 0.2), Y(yb - 0.01), X(bx1 + 0.2), Y(yb + 0.36))
        for g in range(first, last + 1):
            cx = g * step + STRIP + GATE / 2
            lay.rect("licon", X(cx - 0.085), Y(yb + 0.09), X(cx + 0.085), Y(yb + 0.26))
            lay.rect("mcon", X(cx - 0.085), Y(yb + 0.09), X(cx + 0.085), Y(yb + 0.26))
        lay.rect("li", X(bx0 - 0.1), Y(yb + 0.01), X(bx1 + 0.1), Y(yb + 0.34))
        lay.rect("met1", X(bx0 - 0.1), Y(yb + 0.01), X(bx1 + 0.1), Y(yb + 0.34))
        bars[name] = (X(bx0), Y(yb + 0.01), X(bx1), Y(yb + 0.34))
    lay.pin("met1", "H" + leg, *bars["H"])
    lay.pin("met1", "L" + leg, *bars["L"])

    # source and drain strips
    r_strips, g_strips, s_strips = [], [], []
    for j in range(gates + 1):
        cx = j * step + STRIP / 2
        if j % 2 == 0:
            s_strips.append(cx)
        elif j < L_FINGERS:
            g_strips.append(cx)
        else:
            r_strips.append(cx)
        y = 0.1
        licons = 0
        while y + 0.17 <= FINGER_W - 0.1 + 1e-9:
            lay.rect("licon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            licons += 1
            y += 0.34
        lay.rect("li", X(cx - 0.085), Y(0.02), X(cx + 0.085), Y(FINGER_W - 0.02))
        y = 0.1
        mcons = 0
        while y + 0.17 <= FINGER_W - 0.1 + 1e-9:
            lay.rect("mcon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            mcons += 1
            y += 0.36
        lay.rect("met1", X(cx - 0.15), Y(0), X(cx + 0.15), Y(FINGER_W))

    # buses on met2: s on the near side, r and g on the far side
    buses = {"s": (0.3, FINGER_W / 2 - 0.3, s_strips),
             "r": (FINGER_W / 2 + 0.3, FINGER_W / 2 + 0.3 + BUS_H, r_strips),
             "g": (FINGER_W / 2 + 0.3, FINGER_W / 2 + 0.3 + BUS_H, g_strips)}
    spans = {}
    wiring = {}
    for name, (b0, b1, strips) in buses.items():
        bx0, bx1 = strips[0] - 0.2, strips[-1] + 0.2
        lay.rect("met2", X(bx0), Y(b0), X(bx1), Y(b1))
        via1 = 0
        for cx in strips:
            via1 = lay.cuts("via1", X(cx - 0.15), Y(b0), X(cx + 0.15), Y(b1), margin=0.075)
        spans[name] = (X(bx0), Y(b0), X(bx1), Y(b1))

        # current enters each strip evenly along the finger and leaves it evenly under the bus
        strip = (LICON_DIFF / licons + CUT["mcon"] / mcons + CUT["via1"] / via1
                 + SHEET["met1"] * FINGER_W / (12 * 0.3))
        wiring[name] = strip / len(strips) + SHEET["met2"] * (bx1 - bx0) / (12 * (b1 - b0))

    # substrate ties on both sides, joined to the VSS bar beyond the H gates
    for tx in (-1.0, length + 0.5):
        lay.rect("tap", X(tx), Y(-0.3), X(tx + 0.5), Y(FINGER_W + 0.3))
        lay.rect("psdm", X(tx - 0.125), Y(-0.425), X(tx + 0.625), Y(FINGER_W + 0.425))
        cx = tx + 0.25
        y = -0.15
        while y + 0.17 <= FINGER_W + 0.15 + 1e-9:
            lay.rect("licon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            lay.rect("mcon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            y += 0.36
        lay.rect("li", X(cx - 0.085), Y(-0.28), X(cx + 0.085), Y(FINGER_W + 0.28))
        lay.rect("met1", X(cx - 0.15), Y(-0.3), X(cx + 0.15), Y(FINGER_W + 2.0))
    return spans, wiring


def switch_length():
    gates = H_FINGERS + L_FINGERS
    return (gates + 1) * STRIP + gates * GATE


def plan_branches(switch_side, switch_x):
    """Aisle column and band level of each (rail, leg) branch.

    Each rail has its own columns under its pad; a column carries one branch up and one down.
    Runs going left and right share a level where their columns leave room."""
    column, level, levels = {}, {}, {}
    for side in ("top", "bottom"):
        members = [leg for leg in switch_side if switch_side[leg] == side]
        left = sorted((leg for leg in members if switch_x[leg] < 0), key=lambda leg: switch_x[leg])
        right = sorted((leg for leg in members if switch_x[leg] > 0), key=lambda leg: -switch_x[leg])
        if len(left) + len(right) > COLUMNS:
            raise ValueError(f"{side}: more switches than columns")

        # VREF columns lie left of the centre: runs to the left take the outer ones
        for i, leg in enumerate(left):
            column[("VREF", leg)] = COLUMNS - 1 - i
            column[("VREFN", leg)] = len(left) - 1 - i
        for i, leg in enumerate(right):
            column[("VREF", leg)] = len(right) - 1 - i
            column[("VREFN", leg)] = COLUMNS - 1 - i

        # one left run and one right run to a level, the left one's column further left
        lefts = [(rail, leg) for rail in ("VREF", "VREFN") for leg in left]
        rights = [(rail, leg) for rail in ("VREF", "VREFN") for leg in right]
        count = 0
        for branch in lefts:
            level[branch] = count
            x_left = column_x(*branch, column)
            for other in rights:
                if other not in level and column_x(*other, column) > x_left:
                    level[other] = count
                    break
            count += 1
        for other in rights:
            if other not in level:
                level[other] = count
                count += 1
        levels[side] = count
    return column, level, levels


def column_x(rail, leg, column):
    sign = -1 if rail == "VREF" else 1
    return sign * (CENTRE_GAP / 2 + (column[(rail, leg)] + 0.5) * (COLUMN_W + COLUMN_GAP))


def build(name):
    lay = Layout(name)
    units, order = place_units()

    # resistor row
    head_ohm = {}
    lengths = []
    for unit, (x, top, bottom, length) in units.items():
        head_ohm[unit] = res_unit(lay, x, length)
        lengths.append(length)
    x_first = unit_x(-1, SIDE_UNITS + 1) - UNIT_W / 2
    x_last = unit_x(1, SIDE_UNITS + 1) + UNIT_W / 2
    body = max(lengths)
    top_edge = body + HEAD
    lay.rect("psdm", x_first - 0.11, -HEAD - 0.11, x_last + 0.11, top_edge + 0.11)
    lay.rect("npc", x_first - 0.095, -HEAD - 0.095, x_last + 0.095, top_edge + 0.095)
    lay.rect("rpm", x_first - 0.2, -HEAD - 0.2, x_last + 0.2, top_edge + 0.2)

    # nets of each channel, innermost track first
    channel = {"top": {}, "bottom": {}}
    for unit, (x, top, bottom, length) in units.items():
        channel["top"].setdefault(top, []).append((unit, x, length + 1.0))
        channel["bottom"].setdefault(bottom, []).append((unit, x, -1.0))
    switch_side = {leg: ("top" if legs[leg] in TOP_NODES else "bottom") for leg in legs}

    # the leg currents' tracks are wide; m is nearest the units and s nearest the switches
    def rank(net):
        kind = 0 if net[0] == "m" else 1 if net[0] in "nNO" else 2 if net == "VSS" else 3
        return (kind, net)

    def width(net):
        return LEG_TRACK_W if net[0] in "ms" else TRACK_W

    tracks = {}
    depth = {}
    for side in ("top", "bottom"):
        nets = sorted(set(channel[side]) | {f"s{leg}" for leg in legs if switch_side[leg] == side}
                      | {"VSS"}, key=rank)
        edge = top_edge + 1.2 if side == "top" else -HEAD - 1.2
        for net in nets:
            if side == "top":
                tracks[(side, net)] = (edge, edge + width(net))
                edge += width(net) + TRACK_GAP
            else:
                tracks[(side, net)] = (edge - width(net), edge)
                edge -= width(net) + TRACK_GAP
        depth[side] = edge

    # switch places, then the band of runs between the channel and the switches
    length = switch_length()
    switch_x = {}
    for leg in legs:
        slot = switch_slot[leg]
        sign = 1 if slot > 0 else -1
        switch_x[leg] = sign * (SWITCH_OFFSET + (abs(slot) - 1) * SWITCH_PITCH)
    column, level, levels = plan_branches(switch_side, switch_x)
    band = {side: levels[side] * (RUN_W + RUN_GAP) + 1.0 for side in levels}
    switch_y = {"top": depth["top"] + band["top"] + 1.5,
                "bottom": depth["bottom"] - band["bottom"] - 1.5}

    def level_y(side, index):
        offset = 1.0 + (index + 0.5) * (RUN_W + RUN_GAP)
        return depth[side] + offset if side == "top" else depth[side] - offset

    # stubs from the heads and the switches to the tracks, drawn with their resistance
    reach = {key: [] for key in tracks}

    def stub(x, y, side, net, wide=STUB_W, doubled=True):
        y0, y1 = tracks[(side, net)]
        near = y0 if side == "top" else y1
        lay.rect("met2", x - wide / 2, y, x + wide / 2, y1 if side == "top" else y0)
        ohm = SHEET["met2"] * abs((y0 + y1) / 2 - y) / wide

        # long stubs are doubled on met1, which the channel leaves free
        if doubled and abs(near - y) > DOUBLED:
            inner = near - 1.6 if side == "top" else near + 1.6
            lay.rect("met1", x - wide / 2, y, x + wide / 2, near)
            lower = (SHEET["met1"] * abs(near - y) / wide
                     + cut_ohm(lay, "via1", x - wide / 2, inner, x + wide / 2, near))
            ohm = ohm * lower / (ohm + lower)
        reach[(side, net)].append(x)
        return ohm + cut_ohm(lay, "via2", x - wide / 2, y0, x + wide / 2, y1)

    def track(net, xa, xb):
        return SHEET["met3"] * abs(xa - xb) / (LEG_TRACK_W if net[0] in "ms" else TRACK_W)

    end_ohm = {}
    for side in channel:
        for net, points in channel[side].items():
            for unit, x, y_head in points:
                if not unit.startswith("rs"):
                    end_ohm[(unit, side)] = head_ohm[unit] + stub(x, y_head, side, net)

    # switches and their stubs to the s tracks
    ends = {}
    switch_wiring = {}
    common = {}
    taps = {}
    vss_bar = {}
    for leg, side in switch_side.items():
        x0 = snap(switch_x[leg] - length / 2)
        spans, wiring = draw_switch(lay, x0, switch_y[side], side == "bottom", leg)
        sx0, sy0, sx1, sy1 = spans["s"]
        xs = gap_x(x0 + length / 2)
        y0, y1 = tracks[(side, f"s{leg}")]
        far = max(sy0, sy1) if side == "top" else min(sy0, sy1)

        # narrow between the head stubs in the channel, wide across the band
        lay.rect("met2", xs - 1.0, y0 if side == "top" else y1, xs + 1.0, depth[side])
        lay.rect("met2", xs - S_STUB_W / 2, depth[side], xs + S_STUB_W / 2, far)
        ohm = (SHEET["met2"] * abs(depth[side] - (y0 + y1) / 2) / 2.0
               + SHEET["met2"] * abs((sy0 + sy1) / 2 - depth[side]) / S_STUB_W)
        ohm += cut_ohm(lay, "via2", xs - 1.0, y0, xs + 1.0, y1)
        reach[(side, f"s{leg}")].append(xs)
        taps[leg] = xs
        common[leg] = ohm + wiring["s"]
        switch_wiring[("VREF", leg)] = wiring["r"]
        switch_wiring[("VREFN", leg)] = wiring["g"]
        ends[("VREF", leg)] = spans["r"]
        ends[("VREFN", leg)] = spans["g"]
        vss_bar.setdefault(side, []).append((x0 - 1.0, x0 + length + 1.0))

    # VSS: bars over the switch ties, stubs to the VSS tracks, one spine down the left side
    x_vss = x_first - 4.0
    for side, spans in vss_bar.items():
        sign = 1 if side == "top" else -1
        bx0 = min(a for a, b in spans) - 1.0
        bx1 = max(b for a, b in spans) + 1.0
        ya = switch_y[side] + sign * (FINGER_W + 1.2)
        yb = switch_y[side] + sign * (FINGER_W + 2.0)
        lay.rect("met1", bx0, ya, bx1, yb)
        xs = gap_x(bx0 - PITCH)
        lay.rect("met1", xs - 0.5, ya, bx0 + 0.5, yb)
        lay.cuts("via1", xs - 0.5, ya, xs + 0.5, yb)
        y0, y1 = tracks[(side, "VSS")]
        lay.rect("met2", xs - 0.5, yb, xs + 0.5, y0 if side == "top" else y1)
        lay.cuts("via2", xs - 0.5, y0, xs + 0.5, y1)
        reach[(side, "VSS")].append(xs)
    reach[("top", "VSS")].append(x_vss)
    reach[("bottom", "VSS")].append(x_vss)
    vt = tracks[("top", "VSS")]
    vb = tracks[("bottom", "VSS")]
    lay.rect("met3", x_vss - 1.0, vb[0], x_vss + 1.0, vt[1])
    lay.pin("met3", "VSS", x_vss - 1.0, vb[0], x_vss + 1.0, vt[1])

    # rail branches, balanced so that both states of a leg carry the same wire
    branches, shared = route_rails(lay, ends, switch_side, switch_wiring, column, level, level_y,
                                   body)

    # leg wire: the two halves of each copy and its run on the s track, copies in parallel
    leg_wire = {}
    for leg, side in switch_side.items():
        other = "bottom" if side == "top" else "top"
        paths = []
        for copy in "ab":
            xu, xl = units[f"ru{leg}{copy}"][0], units[f"rl{leg}{copy}"][0]
            wire = (end_ohm[(f"ru{leg}{copy}", side)] + end_ohm[(f"ru{leg}{copy}", other)]
                    + track("m", xu, xl) + end_ohm[(f"rl{leg}{copy}", other)]
                    + end_ohm[(f"rl{leg}{copy}", side)] + track("s", xl, taps[leg]))
            if leg == "T":
                wire += track("n", xu, units[f"ru0{copy}"][0])
            paths.append(wire)
        leg_wire[leg] = paths

    # series wire targets: metal warms more than poly, so each series unit carries the wire that
    # keeps its stage's ratio at 125 C, including the switch's rise beyond the poly's
    leg_metal = {}
    for leg in STAGES:
        a, b = leg_wire[leg]
        mean = (a + b) / 4 + common[leg]
        leg_metal[leg] = mean + sum(branches[(rail, leg)] + switch_wiring[(rail, leg)]
                                    for rail in ("VREF", "VREFN")) / 2
    poly_rise = poly_ohm(DUMMY_L, 125) / poly_ohm(DUMMY_L, 27)
    switch_mean = {t: (RON[t]["VREF"] + RON[t]["VREFN"]) / 2 for t in RON}
    switch_excess = switch_mean[125] - poly_rise * switch_mean[27]
    series_target = {}
    for k in range(11):
        series_target[k] = (leg_metal[str(k + 1)] - leg_metal[str(k)] / 2
                            + switch_excess / (2 * (METAL_HOT - poly_rise)))

    series_wire = {}
    series_stub = {}
    for k in range(11):
        a, b = node(k), node(k + 1)
        nets = {"top": a if a in TOP_NODES else b, "bottom": b if a in TOP_NODES else a}

        def path(copy, wide, lay=None):
            x, top, bottom, length_k = units[f"rs{k}{copy}"]
            ohm = (track("n", x, units[f"ru{k}{copy}"][0])
                   + track("n", x, units[f"ru{k + 1}{copy}"][0]) + 2 * head_ohm[f"rs{k}{copy}"])
            for side, y in (("top", length_k + 1.0), ("bottom", -1.0)):
                if lay is None:
                    y0, y1 = tracks[(side, nets[side])]
                    ohm += (SHEET["met2"] * abs((y0 + y1) / 2 - y) / wide
                            + cut_ohm(None, "via2", x - wide / 2, y0, x + wide / 2, y1))
                else:
                    ohm += stub(x, y, side, nets[side], wide, doubled=False)
            return ohm

        # narrowest stubs that still stay under the target, the same on both copies
        wide = STUB_W
        if path("a", STUB_W) < 2 * series_target[k]:
            low, high = STUB_MIN, STUB_W
            for _ in range(40):
                middle = (low + high) / 2
                if path("a", middle) > 2 * series_target[k]:
                    low = middle
                else:
                    high = middle
            wide = max(STUB_MIN, snap(high / 2) * 2)
        series_stub[k] = wide
        series_wire[k] = [path(copy, wide, lay) for copy in "ab"]

    # channel tracks
    for (side, net), xs in reach.items():
        y0, y1 = tracks[(side, net)]
        lay.rect("met3", min(xs) - STUB_W / 2, y0, max(xs) + STUB_W / 2, y1)
        if net in ("N8", "N9", "N10", "OUT"):
            lay.pin("met3", net, min(xs) - 1.0, y0, min(xs) + 1.0, y1)
        elif net != "VSS":
            lay.text("met3", net, min(xs), (y0 + y1) / 2)

    model = {"units": units, "leg_wire": leg_wire, "common": common, "branches": branches,
             "switch_wiring": switch_wiring, "series_wire": series_wire,
             "series_stub": series_stub, "series_target": series_target,
             "leg_metal": leg_metal, "shared": shared}
    return lay, order, model


def route_rails(lay, ends, switch_side, switch_wiring, column, level, level_y, body):
    """Star branches: pad on met5 in the aisle, met4 riser up the aisle, met3 run along the
    band, met4 drop onto the switch bus."""
    middle = body / 2
    pitch = COLUMN_W + COLUMN_GAP

    def parts(rail, leg):
        side = switch_side[leg]
        sign = 1 if side == "top" else -1
        xc = column_x(rail, leg, column)
        ex0, ey0, ex1, ey1 = ends[(rail, leg)]
        xb = snap((ex0 + ex1) / 2)
        yb = snap((ey0 + ey1) / 2)
        drop = min(DROP_W, abs(ex1 - ex0))
        stack = (xb - drop / 2, yb - min(STACK_H, abs(ey1 - ey0)) / 2,
                 xb + drop / 2, yb + min(STACK_H, abs(ey1 - ey0)) / 2)
        start = middle + sign * LAND_GAP / 2
        land = (xc - COLUMN_W / 2, start, xc + COLUMN_W / 2, start + sign * LAND)
        return side, sign, xc, xb, yb, drop, stack, land, level_y(side, level[(rail, leg)])

    def ohm(rail, leg, run, draw=False):
        side, sign, xc, xb, yb, drop, stack, land, y = parts(rail, leg)
        lo, hi = y - run / 2, y + run / 2
        sy0, sy1 = stack[1], stack[3]
        land_y = (land[1] + land[3]) / 2
        riser_end = hi if side == "top" else lo
        drop_end = sy1 if side == "top" else sy0
        drop_start = lo if side == "top" else hi
        left, right = min(xc - COLUMN_W / 2, xb - drop / 2), max(xc + COLUMN_W / 2, xb + drop / 2)
        target = lay if draw else None
        total = cut_ohm(target, "via4", *land)
        total += SHEET["met4"] * abs(y - land_y) / COLUMN_W
        total += cut_ohm(target, "via3", xc - COLUMN_W / 2, lo, xc + COLUMN_W / 2, hi)
        total += SHEET["met3"] * abs(xb - xc) / run
        total += cut_ohm(target, "via3", xb - drop / 2, lo, xb + drop / 2, hi)
        total += SHEET["met4"] * abs(yb - y) / drop
        total += cut_ohm(target, "via3", *stack)
        total += cut_ohm(target, "via2", *stack)
        if draw:
            lay.rect("met4", xc - COLUMN_W / 2, land[1], xc + COLUMN_W / 2, riser_end)
            lay.rect("met3", left, lo, right, hi)
            lay.rect("met4", xb - drop / 2, drop_start, xb + drop / 2, drop_end)
            lay.rect("met3", *stack)
        return total

    # each leg's two branches with its switch wiring come out equal: the lower one's run narrows
    widths = {}
    for leg in switch_side:
        full = {rail: ohm(rail, leg, RUN_W) + switch_wiring[(rail, leg)]
                for rail in ("VREF", "VREFN")}
        high = max(full, key=full.get)
        low = min(full, key=full.get)
        widths[(high, leg)] = RUN_W
        a, b = RUN_MIN, RUN_W
        for _ in range(40):
            run = (a + b) / 2
            if ohm(low, leg, run) + switch_wiring[(low, leg)] > full[high]:
                a = run
            else:
                b = run
        widths[(low, leg)] = max(RUN_MIN, snap(b / 2) * 2)

    branches = {}
    for (rail, leg), run in widths.items():
        branches[(rail, leg)] = ohm(rail, leg, run, draw=True)

    # pads; the spread of a rail's landings over its pad is the only metal its legs share
    shared = {}
    for rail in ("VREF", "VREFN"):
        sign = -1 if rail == "VREF" else 1
        x_inner, x_outer = sign * CENTRE_GAP / 2, sign * (CENTRE_GAP / 2 + COLUMNS * pitch)
        y0, y1 = middle - PAD_H / 2, middle + PAD_H / 2
        lay.rect("met5", x_inner, y0, x_outer, y1)
        lay.pin("met5", rail, x_inner, y0, x_outer, y1)
        lands = [parts(rail, leg)[7] for leg in switch_side]
        xs = [(a + c) / 2 for a, b, c, d in lands]
        ys = [(b + d) / 2 for a, b, c, d in lands]
        span_x, span_y = max(xs) - min(xs), max(ys) - min(ys)
        shared[rail] = SHEET["met5"] * (span_y / abs(x_outer - x_inner) + span_x / PAD_H)
    return branches, shared


def ladder_values(model, temp):
    """Each leg's resistance in both states and each series resistance, ohm."""
    metal = 1.0 if temp == 27 else METAL_HOT
    leg = {}
    for name in STAGES:
        upper, lower = LEG_L[name]
        poly = poly_ohm(upper, temp) + poly_ohm(lower, temp)
        a, b = (poly + metal * wire for wire in model["leg_wire"][name])
        halves = a * b / (a + b)
        leg[name] = {}
        for rail in ("VREF", "VREFN"):
            leg[name][rail] = (halves + RON[temp][rail]
                               + metal * (model["common"][name] + model["branches"][(rail, name)]
                                          + model["switch_wiring"][(rail, name)]))
    series = []
    for k in range(11):
        a, b = (poly_ohm(SERIES_L[k], temp) + metal * wire for wire in model["series_wire"][k])
        series.append(a * b / (a + b))
    return leg, series


def solve(leg, series, code, term=False, states=True):
    """Output with each leg on VREF (1) or VREFN (0) by the code's bits, VREFN at 0 V; without
    states every leg takes the mean of its two resistances."""
    size = 12
    g = numpy.zeros((size, size))
    current = numpy.zeros(size)
    for k in range(12):
        rail = "VREF" if code >> k & 1 else "VREFN"
        ohm = leg[str(k)][rail] if states else sum(leg[str(k)].values()) / 2
        conductance = 1.0 / ohm
        g[k, k] += conductance
        if rail == "VREF":
            current[k] += conductance
    rail = "VREF" if term else "VREFN"
    conductance = 1.0 / (leg["T"][rail] if states else sum(leg["T"].values()) / 2)
    g[0, 0] += conductance
    if term:
        current[0] += conductance
    for k, ohm in enumerate(series):
        conductance = 1.0 / ohm
        g[k, k] += conductance
        g[k + 1, k + 1] += conductance
        g[k, k + 1] -= conductance
        g[k + 1, k] -= conductance
    return numpy.linalg.solve(g, current)[11]


def residuals(leg, series):
    """Each leg less the ladder below its node, both legs' states averaged."""
    mean = {name: (leg[name]["VREF"] + leg[name]["VREFN"]) / 2 for name in STAGES}
    result = {"0": mean["0"] - mean["T"]}
    below = mean["0"] * mean["T"] / (mean["0"] + mean["T"])
    for k in range(1, 12):
        down = series[k - 1] + below
        result[str(k)] = mean[str(k)] - down
        below = mean[str(k)] * down / (mean[str(k)] + down)
    return result, mean


def lengths_for(model):
    """Lengths that null the stage residuals at 27 C with equal series resistances; a leg's
    two halves may differ by a grid step to halve the rounding."""
    def bisect(value, target):
        low, high = 170.0, 180.0
        for _ in range(60):
            middle = (low + high) / 2
            if value(middle) > target:
                high = middle
            else:
                low = middle
        return low

    leg, series = ladder_values(model, 27)
    wires = [sum(model["series_wire"][k]) / 4 for k in range(11)]
    nominal = poly_ohm(DUMMY_L, 27) / 2 + sum(wires) / len(wires)
    series_l = {}
    for k in range(11):
        wires = model["series_wire"][k]

        def value(length, wires=wires):
            a, b = (poly_ohm(length, 27) + wire for wire in wires)
            return a * b / (a + b)
        series_l[k] = snap(bisect(value, nominal))
    leg_l = {}
    for name in STAGES:
        wires = model["leg_wire"][name]
        upper, lower = LEG_L[name]
        a, b = (poly_ohm(upper, 27) + poly_ohm(lower, 27) + wire for wire in wires)
        rest = (leg[name]["VREF"] + leg[name]["VREFN"]) / 2 - a * b / (a + b)

        def value(length, wires=wires, rest=rest):
            a, b = (2 * poly_ohm(length, 27) + wire for wire in wires)
            return a * b / (a + b) + rest
        exact = bisect(value, 2 * nominal)
        leg_l[name] = (snap(exact), snap(2 * exact - snap(exact)))
    return series_l, leg_l


def metal_cover(lay, units):
    """Fraction of each unit's body under each metal."""
    polygons = lay.cell.get_polygons()
    cover = {}
    for layer in ("li", "met1", "met2", "met3", "met4", "met5"):
        number, datatype = LAYERS[layer]
        shapes = [p for p in polygons if p.layer == number and p.datatype == datatype]
        merged = gdstk.boolean(shapes, [], "or")
        for unit, (x, top, bottom, length) in units.items():
            body = gdstk.rectangle((x - UNIT_W / 2, 0), (x + UNIT_W / 2, length))
            area = sum(p.area() for p in gdstk.boolean(merged, body, "and"))
            cover[(unit, layer)] = area / body.area()
    return cover


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    lay, order, model = build("farspan_ladder")
    failed = False

    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"slot order from the aisle: {' '.join(order)}")
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")

    # wire of every leg and series unit at 27 C
    print("wire at 27 C, ohm: each copy's halves with its s track, the switch's s side, "
          "each rail's branch with its switch terminal, and the leg's mean metal")
    print("leg   copy a  copy b  s side  VREF   VREFN  metal")
    for name in STAGES:
        a, b = model["leg_wire"][name]
        rails = [model["branches"][(rail, name)] + model["switch_wiring"][(rail, name)]
                 for rail in ("VREF", "VREFN")]
        print(f"{name:>3} {a:8.3f} {b:7.3f} {model['common'][name]:7.3f} {rails[0]:6.3f} "
              f"{rails[1]:6.3f} {model['leg_metal'][name]:6.3f}")
    print("series  copy a  copy b  pair   target  stub um")
    for k in range(11):
        a, b = model["series_wire"][k]
        print(f"{k:>6} {a:8.3f} {b:7.3f} {a * b / (a + b):6.3f} {model['series_target'][k]:7.3f} "
              f"{model['series_stub'][k]:7.2f}")

    # nodal solve at both temperatures; the budget holds the ratio, with each leg at the mean
    # of its two states, and the switch's own state difference is shown beside it
    for temp in (27, 125):
        leg, series = ladder_values(model, temp)
        residual, mean = residuals(leg, series)
        print(f"ladder at {temp} C: stage residual (leg less the ladder below its node), ohm, "
              f"and bit weight error in LSB of full scale, ratio alone and with switch states")
        for states in (False, True):
            full = solve(leg, series, 4095, states=states)
            errors = [solve(leg, series, 1 << k, states=states) / full * 4095 - (1 << k)
                      for k in range(12)]
            codes = range(4096)
            out = numpy.array([solve(leg, series, code, states=states) for code in codes])
            line = out[0] + (out[-1] - out[0]) * numpy.arange(4096) / 4095
            inl = numpy.max(numpy.abs(out - line)) / (full / 4095)
            term = (solve(leg, series, 0, term=True, states=states)
                    - solve(leg, series, 0, states=states)) / full * 4095
            if not states:
                ratio, ratio_inl, ratio_term = errors, inl, term
        for k in range(12):
            budget = LOWER_BITS_LSB if k < 8 else MSB_LSB
            flag = "" if abs(ratio[k]) <= budget else f"  error: over {budget} LSB"
            print(f"  bit {k:>2}: leg {mean[str(k)]:9.2f}  residual {residual[str(k)]:+7.3f}  "
                  f"weight {ratio[k]:+.4f}  with states {errors[k]:+.4f}{flag}")
            if flag:
                failed = True
        print(f"  terminating leg {ratio_term:.4f} LSB, with states {term:.4f} LSB")
        print(f"  INL before calibration, endpoint line: {ratio_inl:.3f} LSB, "
              f"with states {inl:.3f} LSB")

    # lengths for zero residual, for the tables above and the schematic
    series_l, leg_l = lengths_for(model)
    print("lengths for zero residual at 27 C, um: series "
          + " ".join(f"{k}:{series_l[k]:.3f}" for k in range(11)))
    print("  legs " + " ".join(f"{name}:{leg_l[name][0]:.3f}/{leg_l[name][1]:.3f}"
                               for name in STAGES))

    # shared rail inside the cell
    for rail, ohm in model["shared"].items():
        hot = ohm * METAL_HOT
        print(f"{rail} shared inside the cell: {ohm:.4f} ohm at 27 C, {hot:.4f} ohm at 125 C")
        if hot > SHARED_MAX:
            print(f"error: {rail} shares more than {SHARED_MAX} ohm inside the cell at 125 C")
            failed = True

    # metal over the units' bodies
    cover = metal_cover(lay, model["units"])
    for layer in ("li", "met1", "met2", "met3", "met4", "met5"):
        values = [cover[(unit, layer)] for unit in model["units"]]
        print(f"{layer} over unit bodies: {min(values) * 100:.2f} to {max(values) * 100:.2f} %")
        if max(values) - min(values) > COVER_MATCH:
            odd = [unit for unit in model["units"]
                   if abs(cover[(unit, layer)] - min(values)) > COVER_MATCH]
            print(f"error: {layer} covers units unalike: {' '.join(odd)}")
            failed = True

    if failed:
        return 1
    lay.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
