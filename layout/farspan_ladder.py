#!/usr/bin/env python3
"""Draw farspan_ladder (spice/farspan_ladder.spice) on sky130A with gdstk.

Units stand vertically in one row. Every group of units (the two parallel units of a leg half
or of a series resistor) sits on a mirrored pair of slots, so its centroid is the row's centre
and a linear gradient along the row scales every group alike, leaving the R-2R ratios and the
MSB weights unchanged to first order. The MSB legs and their series units take the innermost
slots, where a curved gradient spreads least and their tracks are shortest. The VREF and VREFN
branches of every leg start at the rail's own pin. The extraction is capacitance only, so the
wire from each pin to the units of a leg is computed here from the drawn squares and cuts, the
branch widths make it equal on the MSB legs, and the script fails when it is not.
"""

import argparse
import sys

from primitives import CUT, SHEET, Layout, cut_count, segment_ohm, snap

# unit resistor
UNIT_W = 5.73
LEG_L = 175.205
SERIES_L = 175.3
HEAD = 2.08
PITCH = 6.5
SLOTS = 76

# switch, wide fingers to keep the extracted netlist short
FINGER_W = 20.0
H_FINGERS = 15
L_FINGERS = 8
STRIP = 0.36
GATE = 0.15
SWITCH_PITCH = 20.0
SWITCH_OFFSET = 16.0
BUS_H = FINGER_W / 2 - 0.6

# channels and branches
TRACK_W = 1.2
LEG_TRACK_W = 2.4
TRACK_GAP = 0.5
STUB_W = 3.5
DOUBLED = 4.0
BRANCH_W = 5.0
BRANCH_GAP = 0.6
BRANCH_MIN = 0.5
PAD = 50.0
MSB = ("8", "9", "10", "11")
MSB_MATCH = 0.1
SHARED_MAX = 0.03



def node(k):
    return {8: "N8", 9: "N9", 10: "N10", 11: "OUT"}.get(k, f"n{k}")


TOP_NODES = {node(k) for k in range(0, 12, 2)}

legs = {str(k): node(k) for k in range(12)}
legs["T"] = "n0"

# switch positions in their cluster, counted from the centre line
switch_slot = {"8": -1, "10": 1, "6": -2, "4": 2, "2": -3, "0": 3, "T": -4,
               "9": -1, "11": 1, "7": -2, "5": 2, "3": -3, "1": 3}


def slot_x(slot):
    return (slot - (SLOTS - 1) / 2) * PITCH


def gap_x(x):
    """Centre of the gap between units nearest to x, clear of every head stub."""
    index = round(x / PITCH)
    return index * PITCH


def place_units():
    """Mirrored slot pairs from the centre outwards: (group, top net, bottom net, length)."""
    groups = []
    for k in range(11, -1, -1):
        groups.append(leg_halves(str(k)))
        if k > 0:
            series = k - 1
            a, b = node(series), node(series + 1)
            top, bottom = (a, b) if a in TOP_NODES else (b, a)
            groups.append([(f"rs{series}", top, bottom, SERIES_L)])
    groups.append(leg_halves("T"))
    order = [half for group in groups for half in group]
    units = {}
    for rank, (name, top, bottom, length) in enumerate(order, start=1):
        left = SLOTS // 2 - rank
        right = SLOTS // 2 - 1 + rank
        units[left] = (name + "a", top, bottom, length)
        units[right] = (name + "b", top, bottom, length)
    units[0] = ("dummy_left", "VSS", "VSS", SERIES_L)
    units[SLOTS - 1] = ("dummy_right", "VSS", "VSS", SERIES_L)
    return units, [item[0] for item in order]


def leg_halves(leg):
    ladder = legs[leg]
    middle, switched = f"m{leg}", f"s{leg}"
    if ladder in TOP_NODES:
        return [(f"ru{leg}", ladder, middle, LEG_L), (f"rl{leg}", switched, middle, LEG_L)]
    return [(f"ru{leg}", middle, ladder, LEG_L), (f"rl{leg}", middle, switched, LEG_L)]


def draw_unit(lay, xc, length):
    half = UNIT_W / 2
    lay.rect("poly", xc - half, -HEAD, xc + half, length + HEAD)
    lay.rect("polyres", xc - half, 0, xc + half, length)
    for y0, y1 in ((length, length + HEAD), (-HEAD, 0)):
        body_edge = length if y0 == length else 0
        sign = 1 if y0 == length else -1
        for i in range(8):
            x = xc - 2.58 + 0.71 * i
            lay.rect("licon", x, body_edge, x + 0.19, body_edge + sign * 2.0)
        lay.rect("li", xc - half, body_edge - sign * 0.08, xc + half, body_edge + sign * HEAD)
        for i in range(16):
            for j in range(6):
                x = xc - 2.785 + 0.36 * i
                y = body_edge + sign * (0.01 + 0.36 * j)
                lay.rect("mcon", x, y, x + 0.17, y + sign * 0.17)
        lay.rect("met1", xc - 2.845, body_edge - sign * 0.025, xc + 2.845, body_edge + sign * 2.02)
        lay.cuts("via1", xc - 2.7, body_edge + sign * 0.1, xc + 2.7, body_edge + sign * 1.95)
        lay.rect("met2", xc - 2.8, body_edge + sign * 0.05, xc + 2.8, body_edge + sign * 2.0)


def draw_switch(lay, x0, y0, flip, leg):
    """nfet pair of one leg in one diffusion: L fingers to VREFN, then H fingers to VREF."""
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
        while y + 0.17 <= FINGER_W - 0.1 + 1e-9:
            lay.rect("licon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            y += 0.34
        lay.rect("li", X(cx - 0.085), Y(0.02), X(cx + 0.085), Y(FINGER_W - 0.02))
        y = 0.1
        while y + 0.17 <= FINGER_W - 0.1 + 1e-9:
            lay.rect("mcon", X(cx - 0.085), Y(y), X(cx + 0.085), Y(y + 0.17))
            y += 0.36
        lay.rect("met1", X(cx - 0.15), Y(0), X(cx + 0.15), Y(FINGER_W))

    # buses on met2: s on the near side, r and g on the far side
    buses = {"s": (0.3, FINGER_W / 2 - 0.3, s_strips),
             "r": (FINGER_W / 2 + 0.3, FINGER_W / 2 + 0.3 + BUS_H, r_strips),
             "g": (FINGER_W / 2 + 0.3, FINGER_W / 2 + 0.3 + BUS_H, g_strips)}
    spans = {}
    for name, (b0, b1, strips) in buses.items():
        bx0, bx1 = strips[0] - 0.2, strips[-1] + 0.2
        lay.rect("met2", X(bx0), Y(b0), X(bx1), Y(b1))
        for cx in strips:
            lay.cuts("via1", X(cx - 0.15), Y(b0), X(cx + 0.15), Y(b1), margin=0.075)
        spans[name] = (X(bx0), Y(b0), X(bx1), Y(b1))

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
    return spans, length


def build(name):
    lay = Layout(name)
    units, order = place_units()

    # resistor row
    lengths = []
    for slot, (unit, top, bottom, length) in units.items():
        draw_unit(lay, slot_x(slot), length)
        lengths.append(length)
    x_first, x_last = slot_x(0) - UNIT_W / 2, slot_x(SLOTS - 1) + UNIT_W / 2
    top_edge = max(lengths) + HEAD
    lay.rect("psdm", x_first - 0.11, -HEAD - 0.11, x_last + 0.11, top_edge + 0.11)
    lay.rect("npc", x_first - 0.095, -HEAD - 0.095, x_last + 0.095, top_edge + 0.095)
    lay.rect("rpm", x_first - 0.2, -HEAD - 0.2, x_last + 0.2, top_edge + 0.2)

    # nets of each channel, innermost track first
    channel = {"top": {}, "bottom": {}}
    for slot, (unit, top, bottom, length) in units.items():
        channel["top"].setdefault(top, []).append((slot_x(slot), length + 1.0))
        channel["bottom"].setdefault(bottom, []).append((slot_x(slot), -1.0))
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
    switch_y = {"top": depth["top"] + 1.5, "bottom": depth["bottom"] - 1.5}

    # head stubs
    reach = {key: [] for key in tracks}
    for side in channel:
        for net, points in channel[side].items():
            y0, y1 = tracks[(side, net)]
            for x, y_head in points:
                near = y0 if side == "top" else y1
                lay.rect("met2", x - STUB_W / 2, y_head, x + STUB_W / 2, y1 if side == "top" else y0)
                lay.cuts("via2", x - STUB_W / 2, y0, x + STUB_W / 2, y1)

                # long stubs are doubled on met1, which the channel leaves free
                if abs(near - y_head) > DOUBLED:
                    inner = near - 1.6 if side == "top" else near + 1.6
                    lay.rect("met1", x - STUB_W / 2, y_head, x + STUB_W / 2, near)
                    lay.cuts("via1", x - STUB_W / 2, inner, x + STUB_W / 2, near)
                reach[(side, net)].append(x)
    # switches
    ends = {}
    taps = {}
    vss_bar = {}
    for leg, side in switch_side.items():
        slot = switch_slot[leg]
        sign = 1 if slot > 0 else -1
        centre = sign * (SWITCH_OFFSET + (abs(slot) - 1) * SWITCH_PITCH)
        gates = H_FINGERS + L_FINGERS
        length = (gates + 1) * STRIP + gates * GATE
        x0 = snap(centre - length / 2)
        spans, _ = draw_switch(lay, x0, switch_y[side], side == "bottom", leg)
        sx0, sy0, sx1, sy1 = spans["s"]
        xs = gap_x(x0 + length / 2)
        y0, y1 = tracks[(side, f"s{leg}")]
        if side == "top":
            lay.rect("met2", xs - 1.0, y0, xs + 1.0, max(sy0, sy1))
        else:
            lay.rect("met2", xs - 1.0, y1, xs + 1.0, min(sy0, sy1))
        lay.cuts("via2", xs - 1.0, y0, xs + 1.0, y1)
        reach[(side, f"s{leg}")].append(xs)
        taps[leg] = (xs, (sy0 + sy1) / 2)
        ends[("VREF", leg)] = spans["r"]
        ends[("VREFN", leg)] = spans["g"]
        vss_bar.setdefault(side, []).append((x0 - 1.0, x0 + length + 1.0))

    # channel tracks
    x_vss = x_first - 4.0
    for (side, net), xs in reach.items():
        y0, y1 = tracks[(side, net)]
        if net == "VSS":
            xs = xs + [x_vss]
        lay.rect("met3", min(xs) - STUB_W / 2, y0, max(xs) + STUB_W / 2, y1)
        if net in ("N8", "N9", "N10", "OUT"):
            lay.pin("met3", net, min(xs) - 1.0, y0, min(xs) + 1.0, y1)
        elif net != "VSS":
            lay.text("met3", net, min(xs), (y0 + y1) / 2)

    # VSS: bars over the switch ties, stubs to the innermost tracks, one spine down the left side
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
        lay.rect("met3", xs - 1.0, y0, xs + 1.0, y1)
    vt = tracks[("top", "VSS")]
    vb = tracks[("bottom", "VSS")]
    lay.rect("met3", x_vss - 1.0, vb[0], x_vss + 1.0, vt[1])
    lay.pin("met3", "VSS", x_vss - 1.0, vb[0], x_vss + 1.0, vt[1])

    # leg wiring between the switch and the units, and between the two halves of the leg
    def stub(x, y, side, net, wide=STUB_W, doubled=True):
        y0, y1 = tracks[(side, net)]
        near = y0 if side == "top" else y1
        ohm = segment_ohm("met2", abs((y0 + y1) / 2 - y), wide)
        if doubled and abs(near - y) > DOUBLED:
            lower = (segment_ohm("met1", abs(near - y), wide)
                     + CUT["via1"] / cut_count("via1", wide, 1.6))
            ohm = ohm * lower / (ohm + lower)
        return ohm + CUT["via2"] / cut_count("via2", wide, y1 - y0)

    def track(xa, xb):
        return segment_ohm("met3", abs(xa - xb), LEG_TRACK_W)

    head = {}
    for slot, (unit, top, bottom, length) in units.items():
        head[unit] = (slot_x(slot), {"top": length + 1.0, "bottom": -1.0})
    wiring = {}
    for leg, side in switch_side.items():
        net = f"s{leg}"
        xs, ys = taps[leg]
        paths = []
        for copy in "ab":
            x, y = head[f"rl{leg}{copy}"]
            paths.append(stub(x, y[side], side, net) + track(x, xs))
        switched = stub(xs, ys, side, net, 2.0, False) + paths[0] * paths[1] / (paths[0] + paths[1])
        other = "bottom" if side == "top" else "top"
        halves = []
        for copy in "ab":
            xu, yu = head[f"ru{leg}{copy}"]
            xl, yl = head[f"rl{leg}{copy}"]
            halves.append(stub(xu, yu[other], other, f"m{leg}") + track(xu, xl)
                          + stub(xl, yl[other], other, f"m{leg}"))
        middle = halves[0] * halves[1] / (halves[0] + halves[1])
        wiring[leg] = (switched, middle)

    branches, shared = route_rails(lay, ends, max(lengths), wiring)
    return lay, order, units, branches, shared, wiring


def route_rails(lay, ends, body, wiring):
    """Star branches: pin pad on met5, landing on met4, met3 jog in the body region, met4 riser."""
    middle = body / 2
    centres = {"VREF": middle + 28.0, "VREFN": middle - 28.0}
    land = BRANCH_W / 2 + 0.5
    plan = []
    for rail, centre in centres.items():
        members = sorted((leg for r, leg in ends if r == rail),
                         key=lambda leg: (ends[(rail, leg)][0] + ends[(rail, leg)][2]) / 2)
        left = [leg for leg in members if ends[(rail, leg)][0] < 0]
        right = [leg for leg in members if ends[(rail, leg)][0] > 0]
        levels = max(len(left), len(right))
        pitch = BRANCH_W + BRANCH_GAP
        for group, xland in ((left, -land - BRANCH_W / 2), (right, land + BRANCH_W / 2)):
            for i, leg in enumerate(group):
                y = centre + (i - (levels - 1) / 2) * pitch
                plan.append((rail, leg, snap(xland), snap(y)))

    # resistance of each branch at full width, then narrow the risers to the largest
    def geometry(rail, leg, xland, y):
        ex0, ey0, ex1, ey1 = ends[(rail, leg)]
        xe = snap((ex0 + ex1) / 2)
        ye = snap((ey0 + ey1) / 2)
        return xe, ye, abs(xe - xland), abs(ye - y)

    def stack(rail, leg):
        """Part of the switch bus under the end pad, where the via2 cuts go."""
        ex0, ey0, ex1, ey1 = ends[(rail, leg)]
        xe, ye = snap((ex0 + ex1) / 2), snap((ey0 + ey1) / 2)
        half_x = min(BRANCH_W, abs(ex1 - ex0)) / 2
        half_y = min(BRANCH_W, abs(ey1 - ey0)) / 2
        return xe - half_x, ye - half_y, xe + half_x, ye + half_y

    def fixed_ohm(rail, leg, horizontal):
        half = BRANCH_W / 2
        x0, y0, x1, y1 = stack(rail, leg)
        via4 = CUT["via4"] / cut_count("via4", BRANCH_W, BRANCH_W)
        via3 = CUT["via3"] / cut_count("via3", BRANCH_W, BRANCH_W)
        via2 = CUT["via2"] / cut_count("via2", x1 - x0, y1 - y0)
        return (via4 + 3 * via3 + via2 + segment_ohm("met3", horizontal, BRANCH_W)
                + 2 * segment_ohm("met4", half, BRANCH_W))

    def riser_ohm(vertical, width):
        return segment_ohm("met4", vertical - BRANCH_W, width)

    # the MSB legs get the same wire from the pin to their units, and the others as close to
    # it as their longer tracks allow
    def leg_ohm(leg):
        return sum(wiring[leg])

    target = max(fixed_ohm(p[0], p[1], g[2]) + riser_ohm(g[3], BRANCH_W) + leg_ohm(p[1])
                 for p, g in ((p, geometry(*p)) for p in plan) if p[1] in MSB)
    branches = {}
    for rail, leg, xland, y in plan:
        xe, ye, h, v = geometry(rail, leg, xland, y)
        spare = target - fixed_ohm(rail, leg, h) - leg_ohm(leg)
        width = BRANCH_W
        if spare > 0:
            width = snap(max(BRANCH_MIN, min(BRANCH_W, SHEET["met4"] * (v - BRANCH_W) / spare)))
        half = BRANCH_W / 2

        # landing under the pin, jog, riser, end stack on the switch bus
        lay.rect("met4", xland - half, y - half, xland + half, y + half)
        lay.cuts("via4", xland - half, y - half, xland + half, y + half)
        lay.cuts("via3", xland - half, y - half, xland + half, y + half)
        lay.rect("met3", min(xland, xe) - half, y - half, max(xland, xe) + half, y + half)
        lay.rect("met4", xe - half, y - half, xe + half, y + half)
        lay.cuts("via3", xe - half, y - half, xe + half, y + half)
        lay.rect("met4", xe - width / 2, y, xe + width / 2, ye)
        lay.rect("met4", xe - half, ye - half, xe + half, ye + half)
        lay.rect("met3", xe - half, ye - half, xe + half, ye + half)
        lay.cuts("via3", xe - half, ye - half, xe + half, ye + half)
        lay.cuts("via2", *stack(rail, leg))
        branches[(rail, leg)] = fixed_ohm(rail, leg, h) + riser_ohm(v, width)

    # pin pads; the landings of a rail span part of its pad, which is the only shared metal
    shared = {}
    for rail, centre in centres.items():
        ys = [y for r, leg, x, y in plan if r == rail]
        y0, y1 = min(ys) - BRANCH_W / 2, max(ys) + BRANCH_W / 2
        height = max(PAD, y1 - y0 + 2.0)
        lay.rect("met5", -PAD / 2, centre - height / 2, PAD / 2, centre + height / 2)
        lay.pin("met5", rail, -PAD / 2, centre - height / 2, PAD / 2, centre + height / 2)
        span_y = max(ys) - min(ys)
        span_x = 2 * (land + BRANCH_W / 2)
        shared[rail] = SHEET["met5"] * (span_y / PAD + span_x / height)
    return branches, shared


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    lay, order, units, branches, shared, wiring = build("farspan_ladder")

    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"slot order from the centre: {' '.join(order)}")
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    print("wire resistance of each leg, ohm: rail branches from the pin to the switch, "
          "switch to units, between the leg's halves, and the branch from each pin to the units")
    print("leg   VREF  VREFN  switch  middle  VREF-units  VREFN-units")
    total = {}
    for leg in [str(k) for k in range(12)] + ["T"]:
        switched, middle = wiring[leg]
        for rail in ("VREF", "VREFN"):
            total[(rail, leg)] = branches[(rail, leg)] + switched + middle
        print(f"{leg:>3} {branches[('VREF', leg)]:6.3f} {branches[('VREFN', leg)]:6.3f} "
              f"{switched:7.3f} {middle:7.3f} {total[('VREF', leg)]:11.3f} "
              f"{total[('VREFN', leg)]:12.3f}")
    for rail, ohm in shared.items():
        print(f"{rail} shared inside the cell (pin pad across its landings): {ohm:.4f} ohm")

    failed = False
    for rail in ("VREF", "VREFN"):
        msb = [total[(rail, leg)] for leg in MSB]
        spread = max(msb) - min(msb)
        print(f"{rail} MSB branch spread: {spread:.4f} ohm")
        if spread > MSB_MATCH:
            print(f"error: {rail} MSB branches differ by more than {MSB_MATCH} ohm")
            failed = True
        if shared[rail] > SHARED_MAX:
            print(f"error: {rail} shares more than {SHARED_MAX} ohm inside the cell")
            failed = True
    if failed:
        return 1
    lay.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
