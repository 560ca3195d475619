#!/usr/bin/env python3
"""Draw farspan_bias (spice/farspan_bias.spice) on sky130A with gdstk.

The trim references (xnv, xn8 to xn11, 32:8:4:2:1 units of w = 0.5 and l = 8) share one comb:
every unit is its own diffusion stripe under one poly bar, which is the common gate OA, so that
any unit can sit in any slot without a shared drain forcing units into pairs. The row has an odd
number of slots; the single ITR11 unit takes the centre and every other unit goes in a slot
mirrored through it, so each group's centroid is the row's centre and a linear gradient along
the row leaves the 8:4:2:1 steps and the 32-unit reference unchanged to first order. Pairs are
dealt outwards from the centre, each to the group furthest behind its share, so every group
spreads over near and far slots alike. A dummy stripe ends the row on either side; its drain,
source and gate are all OA, so it draws no current. Every stripe carries the same drain stub,
and only the via that picks its bus differs, so the metal over every unit is alike.

The IBIAS mirrors and the load pair of the V-to-I amplifier are smaller combs of the same kind,
whose dummies are tied to their own gate. The input pair (xpia, xpib, ABBA) and the 1:4 mirror
into the replica (xpr, xprt) are finger rows whose finger pairs lie symmetrically about the
row's centre, with a dummy finger at each end. The input pair has its own n-well on the common
source TA.

The replica is two units of the ladder, drawn exactly as farspan_ladder draws its unit and in
the same orientation, with a dummy unit at each side; the script fails when the unit differs
from the ladder's. The 3 pF MIM capacitor sits above the pfet rows.

The script fails when a group's unit count differs from the schematic's m, when a centroid is
off the centre, or when the drop along the trim comb's source bar or the wire in series with the
replica would move a ratio by more than its bound below.
"""

import argparse
import os
import re
import sys

from primitives import (CUT, RES_UNIT_HEAD, RES_UNIT_W, SHEET, Layout, cut_count, finger_row, res_unit,
                        segment_ohm, snap, tap_rail)

HERE = os.path.dirname(os.path.abspath(__file__))
SCHEMATIC = os.path.join(HERE, "..", "spice", "farspan_bias.spice")

# ladder unit, at the length of the ladder's series units
UNIT_W = RES_UNIT_W
UNIT_L = 175.35
HEAD = RES_UNIT_HEAD
PITCH = 6.5

# combs
STRIPE_GAP = 0.6
BUS_W = 0.5
BUS_PITCH = 0.9
TAP_Y = -1.45

# finger rows
STRIP = 0.36
ROW_BUS_GAP = 0.3

# channels
TRACK_W = 1.0
TRACK_PITCH = 2.0
ROW_GAP = 2.5
DEVICE_X = 30.0

# compensation capacitor
MIM_SIDE = 40.0

CENTROID_MAX = 0.001

# source drop along the trim comb's VSS bar: largest unit current (ff_hot), and gm/id of the
# units in weak inversion at -40 C
UNIT_CURRENT = 0.22e-6
GM_ID = 38.0
SOURCE_MAX_PPM = 1000
UNIT_OHM = 10e3
REPLICA_MAX_PPM = 500


def pad(lay, xs, width, y0, y1):
    """Contacts across one end of a stripe: licon, li, mcon and a met1 pad of the li's size."""
    count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
    span = count * 0.17 + (count - 1) * 0.17
    left = snap(xs + (width - span) / 2)
    for k in range(count):
        x = left + k * 0.34
        lay.rect("licon", x, y0 + 0.165, x + 0.17, y0 + 0.335)
    x0, x1 = left - 0.08, left + span + 0.08
    lay.rect("li", x0, y0 + 0.085, x1, y0 + 0.415)
    lay.cuts("mcon", x0, y0 + 0.085, x1, y0 + 0.415, margin=0.03)
    lay.rect("met1", x0, y0 + 0.085, x1, y0 + 0.415)
    return snap(x0), snap(x1)


def comb(lay, x0, y0, pmos, length, stripes, gate, buses):
    """Stripes under one gate bar from (x0, y0): (width, drain net), the first and last dummies.

    Sources join one met1 bar over a tap row below; drains rise on met1 stubs to met2 buses above,
    the gate net's bus topmost. The gate bar is contacted at both ends, where a met1 strap also
    ties the dummy's drain and source to it. Returns the buses, the source bar and the stripes.
    """
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    bus_y = {net: (y0 + length + 1.0 + k * BUS_PITCH, y0 + length + 1.0 + k * BUS_PITCH + BUS_W)
             for k, net in enumerate(buses)}
    top_bus = bus_y[gate]

    placed = []
    x = x0
    for width, net in stripes:
        placed.append((snap(x), width, net))
        x += width + STRIPE_GAP
    first, last = placed[0], placed[-1]
    left, right = first[0], last[0] + last[1]

    for xs, width, net in placed:
        lay.rect("diff", xs, y0 - 0.5, xs + width, y0 + length + 0.5)
    lay.rect(implant, left - 0.125, y0 - 0.625, right + 0.125, y0 + length + 0.625)
    lay.rect("poly", left - 0.52, y0, right + 0.52, y0 + length)

    # gate contacts and dummy straps at both ends
    for edge, sign, (xs, width, net) in ((left, -1, first), (right, 1, last)):
        near, far = edge + sign * 0.25, edge + sign * 0.42
        count = int((length - 0.2 - 0.17) / 0.34 + 1e-6) + 1
        bottom = snap(y0 + (length - (count - 1) * 0.34 - 0.17) / 2)
        for k in range(count):
            y = bottom + k * 0.34
            lay.rect("licon", near, y, far, y + 0.17)
        top = bottom + (count - 1) * 0.34 + 0.17
        lay.cuts("mcon", near, bottom, far, top, margin=0.0)
        lay.rect("npc", edge + sign * 0.15, bottom - 0.1, edge + sign * 0.52, top + 0.1)
        lay.rect("li", edge + sign * 0.17, bottom - 0.05, edge + sign * 0.5, top + 0.05)
        strap = sorted((edge + sign * 0.19, edge + sign * 0.48))
        lay.rect("met1", strap[0], y0 - 0.415, strap[1], top_bus[1])
        lay.cuts("via1", strap[0], top_bus[0], strap[1], top_bus[1], margin=0.07)
        for y_end in (y0 - 0.5, y0 + length):
            p0, p1 = pad(lay, xs, width, y_end, y_end)
            lay.rect("met1", min(p0, strap[0]), y_end + 0.085, max(p1, strap[1]), y_end + 0.415)

    # drains up to their buses
    for xs, width, net in placed[1:-1]:
        p0, p1 = pad(lay, xs, width, y0 + length, y0 + length)
        if width > 1.0:
            mid = xs + width / 2
            p0, p1 = mid - 0.5, mid + 0.5
        b0, b1 = bus_y[net]
        lay.rect("met1", p0, y0 + length + 0.085, p1, top_bus[1])
        lay.cuts("via1", p0, b0, p1, b1, margin=0.07)

    # sources onto one bar, taps under it
    sources = []
    for xs, width, net in placed[1:-1]:
        sources.append(pad(lay, xs, width, y0 - 0.5, y0 - 0.5))
    bar = (sources[0][0], y0 + TAP_Y - 0.24, sources[-1][1], y0 - 0.085)
    tap_rail(lay, tap_implant, bar[0], bar[2], y0 + TAP_Y)
    lay.rect("met1", *bar)

    bus = {}
    for net, (b0, b1) in bus_y.items():
        lay.rect("met2", left - 0.52, b0, right + 0.52, b1)
        bus[net] = (snap(left - 0.52), b0, snap(right + 0.52), b1)
    box = (left - 0.8, y0 + TAP_Y - 0.4, right + 0.8, top_bus[1])
    if pmos:
        lay.rect("nwell", left - 0.8, y0 + TAP_Y - 0.6, right + 0.8, y0 + length + 0.85)
        box = (left - 0.8, y0 + TAP_Y - 0.6, right + 0.8, top_bus[1])
    return {"bus": bus, "bar": bar, "stripes": placed, "box": box}


def fingers(lay, x0, y0, width, length, pairs, source, top, dummy):
    """Finger pairs S-g-D-g-S in one diffusion with a dummy finger at each end.

    pairs: (gate, drain) of each pair, left to right. Gates on the net top join a bar above the
    diffusion, the others a bar below; the dummies' gates have their own pads below, tied with
    the outer strips to dummy. Sources, drains and dummy reach met2 buses across the diffusion,
    the top gate's own drain bus uppermost. Returns the buses, the bars and the box.
    """
    gates = [dummy] + [gate for gate, drain in pairs for _ in range(2)] + [dummy]
    nets = [dummy, source]
    for gate, drain in pairs:
        nets += [drain, source]
    nets.append(dummy)
    centres, spans, row = finger_row(lay, x0, y0, width, [length] * len(gates), nets, STRIP)

    # gate bars above and below, dummy pads below
    bars = {}
    for net, y_bar, y_far in ((top, y0 + width + 0.35, y0 + width + 0.7),
                              (None, y0 - 0.7, y0 - 0.35)):
        members = [i for i, g in enumerate(gates) if (g == top) == (net == top) and g != dummy]
        if not members:
            continue
        name = net or gates[members[0]]
        for i in members:
            a, b = spans[i]
            lay.rect("poly", a, min(y_bar, y0), b, max(y_far, y0 + width))
            cx = (a + b) / 2
            lay.rect("licon", cx - 0.085, y_bar + 0.09, cx + 0.085, y_bar + 0.26)
            lay.rect("mcon", cx - 0.085, y_bar + 0.09, cx + 0.085, y_bar + 0.26)
        a, b = spans[members[0]][0], spans[members[-1]][1]
        lay.rect("poly", a - 0.1, y_bar, b + 0.1, y_bar + 0.35)
        lay.rect("npc", a - 0.2, y_bar - 0.01, b + 0.2, y_bar + 0.36)
        lay.rect("li", a - 0.1, y_bar + 0.01, b + 0.1, y_bar + 0.34)
        lay.rect("met1", a - 0.1, y_bar + 0.01, b + 0.1, y_bar + 0.34)
        bars[name] = (snap(a - 0.1), snap(y_bar + 0.01), snap(b + 0.1), snap(y_bar + 0.34))
    for i, outer in ((0, 0), (len(gates) - 1, len(nets) - 1)):
        a, b = spans[i]
        cx = (a + b) / 2
        y_bar = y0 - 0.7
        lay.rect("poly", a, y_bar, b, y0)
        lay.rect("poly", a - 0.1, y_bar, b + 0.1, y_bar + 0.35)
        lay.rect("licon", cx - 0.085, y_bar + 0.09, cx + 0.085, y_bar + 0.26)
        lay.rect("mcon", cx - 0.085, y_bar + 0.09, cx + 0.085, y_bar + 0.26)
        lay.rect("npc", a - 0.2, y_bar - 0.01, b + 0.2, y_bar + 0.36)
        lay.rect("li", a - 0.1, y_bar + 0.01, b + 0.1, y_bar + 0.34)
        xo = centres[outer]
        lay.rect("met1", min(a - 0.1, xo - 0.13), y_bar + 0.01, max(b + 0.1, xo + 0.13), y_bar + 0.34)

    # well or substrate tie below, reached by the outer strips
    tap_y = y0 - 1.65
    tap_rail(lay, "nsdm", x0, x0 + row, tap_y)
    for outer in (0, len(nets) - 1):
        lay.rect("met1", centres[outer] - 0.13, tap_y, centres[outer] + 0.13, y0)

    # buses across the diffusion
    drains = {drain for gate, drain in pairs}
    own = top if top in drains else next(drain for gate, drain in pairs if gate == top)
    others = sorted(drains - {own})
    order = [source] + ([dummy] if dummy != source else []) + others + [own]
    height = (width - 0.4 - (len(order) - 1) * ROW_BUS_GAP) / len(order)
    bus = {}
    for k, net in enumerate(order):
        b0 = snap(y0 + 0.2 + k * (height + ROW_BUS_GAP))
        b1 = snap(b0 + height)
        lay.rect("met2", centres[0] - 0.2, b0, centres[-1] + 0.2, b1)
        bus[net] = (snap(centres[0] - 0.2), b0, snap(centres[-1] + 0.2), b1)
        for centre, strip_net in zip(centres, nets):
            if strip_net == net:
                lay.cuts("via1", centre - 0.13, b0, centre + 0.13, b1, margin=0.055)

    lay.rect("psdm", x0 - 0.125, y0 - 0.125, x0 + row + 0.125, y0 + width + 0.125)
    lay.rect("nwell", x0 - 0.6, tap_y - 0.6, x0 + row + 0.6, y0 + width + 1.05)
    box = (x0 - 0.6, tap_y - 0.6, x0 + row + 0.6, y0 + width + 1.05)
    roles = [(gate, drain) for gate, drain in pairs for _ in range(2)]
    units = [((a + b) / 2, gate, drain) for (a, b), (gate, drain) in zip(spans[1:-1], roles)]
    return {"bus": bus, "bars": bars, "spans": spans[1:-1], "units": units, "box": box}


def itr_order():
    """Drain net of every slot of the trim comb, the single ITR11 unit in the centre."""
    share = {"d": 16, "ITR8": 4, "ITR9": 2, "ITR10": 1}
    side, given = [], {net: 0 for net in share}
    for k in range(1, sum(share.values()) + 1):
        total = sum(share.values())
        net = max(share, key=lambda n: (share[n] * k / total - given[n], share[n]))
        given[net] += 1
        side.append(net)
    return side[::-1] + ["ITR11"] + side


def pair_order(a, b, pairs):
    """ABBA at the level of finger pairs."""
    cycle = [a, b, b, a]
    return [cycle[i % 4] for i in range(pairs)]


def via_stack(lay, x0, y0, x1, y1):
    """met1 up to met3 over one rectangle."""
    lay.rect("met1", x0, y0, x1, y1)
    lay.cuts("via1", x0, y0, x1, y1)
    lay.rect("met2", x0, y0, x1, y1)
    lay.cuts("via2", x0, y0, x1, y1)
    lay.rect("met3", x0, y0, x1, y1)


def build():
    lay = Layout("farspan_bias")

    # dummy, rr1, rr2, dummy, as the ladder's row
    xs = {slot: slot * PITCH for slot in range(4)}
    for x in xs.values():
        res_unit(lay, x, UNIT_L)
    x_first, x_last = xs[0] - UNIT_W / 2, xs[3] + UNIT_W / 2
    top_edge = UNIT_L + HEAD
    lay.rect("psdm", x_first - 0.11, -HEAD - 0.11, x_last + 0.11, top_edge + 0.11)
    lay.rect("npc", x_first - 0.095, -HEAD - 0.095, x_last + 0.095, top_edge + 0.095)
    lay.rect("rpm", x_first - 0.2, -HEAD - 0.2, x_last + 0.2, top_edge + 0.2)

    # left channel: VSS beside the units, RT beyond it
    vss_x = (x_last + 1.8, x_last + 1.8 + TRACK_W)
    rt_x = (vss_x[1] + 1.0, vss_x[1] + 1.0 + TRACK_W)

    # rr1 from RT at the bottom to rm at the top, rr2 back down to VSS
    lay.rect("met2", xs[1] - 2.8, UNIT_L + 0.05, xs[2] + 2.8, UNIT_L + 2.0)
    vss_top = (top_edge + 1.0, top_edge + 2.2)
    vss_bottom = (-HEAD - 2.2, -HEAD - 1.0)
    rt_bottom = (-HEAD - 4.2, -HEAD - 3.0)
    for slot in (0, 3):
        lay.rect("met2", xs[slot] - 1.0, UNIT_L + 1.0, xs[slot] + 1.0, vss_top[1])
        lay.cuts("via2", xs[slot] - 1.0, vss_top[0], xs[slot] + 1.0, vss_top[1])
    lay.rect("met3", xs[0] - 1.0, vss_top[0], vss_x[1], vss_top[1])
    for slot in (0, 2, 3):
        lay.rect("met2", xs[slot] - 1.0, vss_bottom[0], xs[slot] + 1.0, -1.0)
        lay.cuts("via2", xs[slot] - 1.0, vss_bottom[0], xs[slot] + 1.0, vss_bottom[1])
    lay.rect("met3", xs[0] - 1.0, vss_bottom[0], vss_x[1], vss_bottom[1])
    lay.rect("met2", xs[1] - 1.0, rt_bottom[0], xs[1] + 1.0, -1.0)
    lay.cuts("via2", xs[1] - 1.0, rt_bottom[0], xs[1] + 1.0, rt_bottom[1])
    lay.rect("met3", xs[1] - 1.0, rt_bottom[0], rt_x[1], rt_bottom[1])

    # wire in series with the replica from the RT pin to the VSS pin; the heads belong to the units
    height = rt_bottom[1] - rt_bottom[0]
    via2 = CUT["via2"] / cut_count("via2", 2.0, height)
    replica_ohm = (segment_ohm("met3", sum(rt_x) / 2 - xs[1], height) + via2
                   + segment_ohm("met2", -HEAD - sum(rt_bottom) / 2, 2.0)
                   + segment_ohm("met2", xs[2] - xs[1], 1.95)
                   + segment_ohm("met2", -HEAD - sum(vss_bottom) / 2, 2.0) + via2
                   + segment_ohm("met3", sum(vss_x) / 2 - xs[2], height))

    # device rows, bottom up
    rows = {}
    y = 2.0
    itr = itr_order()
    stripes = [(0.5, None)] + [(0.5, net) for net in itr] + [(0.5, None)]
    rows["itr"] = comb(lay, DEVICE_X, y, False, 8.0, stripes, "oa",
                       ["ITR11", "ITR10", "ITR9", "ITR8", "d", "oa"])
    y = rows["itr"]["box"][3] + ROW_GAP + 2.0
    stripes = [(4.0, None), (4.0, "IBUF"), (4.0, "IBIAS"), (4.0, "ICMP"), (1.0, "pv"), (1.0, None)]
    rows["ibias"] = comb(lay, DEVICE_X, y, False, 2.0, stripes, "IBIAS",
                         ["pv", "ICMP", "IBUF", "IBIAS"])
    y = rows["ibias"]["box"][3] + ROW_GAP + 2.0
    stripes = [(1.0, None), (1.0, "la"), (1.0, "oa"), (1.0, None)]
    rows["load"] = comb(lay, DEVICE_X, y, False, 4.0, stripes, "la", ["oa", "la"])
    y = rows["load"]["box"][3] + ROW_GAP + 2.3
    pair = pair_order("VREF", "FB", 8)
    drains = {"VREF": "la", "FB": "oa"}
    rows["pair"] = fingers(lay, DEVICE_X, y, 5.0, 0.2, [(g, drains[g]) for g in pair], "ta",
                           "VREF", "ta")
    y = rows["pair"]["box"][3] + ROW_GAP + 2.2
    stripes = [(5.0, None), (5.0, "pv"), (2.0, "ta"), (2.0, None)]
    rows["pv"] = comb(lay, DEVICE_X, y, True, 1.0, stripes, "pv", ["ta", "pv"])
    y = rows["pv"]["box"][3] + ROW_GAP + 2.3
    mirror = ["RT", "RT", "d", "RT", "RT", "RT", "RT", "d", "RT", "RT"]
    rows["mirror"] = fingers(lay, DEVICE_X, y, 5.0, 2.0, [("d", drain) for drain in mirror],
                             "VDD", "d", "VDD")
    top_row = rows["mirror"]["box"][3]

    # the mirror's gate bar joins its diode's bus
    by0, by1 = rows["mirror"]["bars"]["d"][1::2]
    d0 = rows["mirror"]["bus"]["d"][1]
    for a, b in (rows["mirror"]["spans"][4], rows["mirror"]["spans"][15]):
        gx = (a + b) / 2
        lay.rect("met2", gx - 0.3, d0, gx + 0.3, by1)
        lay.cuts("via1", gx - 0.3, by0, gx + 0.3, by1, margin=0.07)

    # right channel
    right = max(row["box"][2] for row in rows.values())
    track_nets = ["VDD", "oa", "d", "la", "pv", "ta"]
    track_x = {net: (right + 1.5 + k * TRACK_PITCH, right + 1.5 + k * TRACK_PITCH + TRACK_W)
               for k, net in enumerate(track_nets)}
    reach = {net: [] for net in track_nets}

    def to_track(net, rect):
        x0, y0, x1, y1 = rect
        t0, t1 = track_x[net]
        lay.rect("met2", x1 - 0.5, y0, t1, y1)
        lay.cuts("via2", t0, y0, t1, y1, margin=0.05)
        reach[net] += [y0, y1]

    for name, row in rows.items():
        for net, rect in row["bus"].items():
            if net in track_x:
                to_track(net, rect)

    # supplies: nfet bars to VSS on the left, pfet bars to VDD on the right
    for name in ("itr", "ibias", "load"):
        x0, y0, x1, y1 = rows[name]["bar"]
        lay.rect("met1", vss_x[0], y0, x0 + 0.5, y0 + 0.75)
        via_stack(lay, vss_x[0], y0, vss_x[1], y0 + 0.75)
    x0, y0, x1, y1 = rows["pv"]["bar"]
    t0, t1 = track_x["VDD"]
    lay.rect("met1", x1 - 0.5, y0, t1, y0 + 0.75)
    via_stack(lay, t0, y0, t1, y0 + 0.75)
    reach["VDD"] += [y0, y0 + 0.75]

    # RT from the mirror to the replica
    x0, y0, x1, y1 = rows["mirror"]["bus"]["RT"]
    lay.rect("met2", rt_x[0], y0, x0 + 0.5, y1)
    lay.cuts("via2", rt_x[0], y0, rt_x[1], y1, margin=0.05)
    lay.rect("met3", rt_x[0], rt_bottom[0], rt_x[1], y1)
    lay.pin("met3", "RT", rt_x[0], rt_bottom[0], rt_x[1], rt_bottom[0] + 2.0)

    # compensation capacitor, top plate OA on met4, bottom plate VSS on met3
    mx0, my0 = DEVICE_X + 0.5, top_row + 4.0
    mx1, my1 = mx0 + MIM_SIDE, my0 + MIM_SIDE
    lay.rect("capm", mx0, my0, mx1, my1)
    lay.rect("met3", mx0 - 0.5, my0 - 0.5, mx1 + 0.5, my1 + 0.5)
    lay.cuts("via3", mx0, my0, mx1, my1, margin=0.3)
    lay.rect("met4", mx0 + 0.1, my0 + 0.1, mx1 - 0.1, my1 - 0.1)
    lay.rect("met3", vss_x[0], my0 + 2.0, mx0 - 0.5, my0 + 6.0)
    t0, t1 = track_x["oa"]
    lay.rect("met4", mx1 - 2.0, my0 + 2.0, t1, my0 + 6.0)
    lay.cuts("via3", t0, my0 + 2.0, t1, my0 + 6.0)
    reach["oa"] += [my0 + 2.0, my0 + 6.0]

    # tracks
    lay.rect("met3", vss_x[0], vss_bottom[0], vss_x[1], vss_top[1])
    lay.pin("met3", "VSS", vss_x[0], vss_bottom[0], vss_x[1], vss_bottom[1])
    for net, (t0, t1) in track_x.items():
        lay.rect("met3", t0, min(reach[net]), t1, max(reach[net]))
    t0, t1 = track_x["VDD"]
    lay.pin("met3", "VDD", t0, max(reach["VDD"]) - 2.0, t1, max(reach["VDD"]))

    # ports on their buses and bars
    for name, nets in (("itr", ["ITR8", "ITR9", "ITR10", "ITR11"]),
                       ("ibias", ["IBIAS", "IBUF", "ICMP"])):
        for net in nets:
            x0, y0, x1, y1 = rows[name]["bus"][net]
            lay.pin("met2", net, x0, y0, x0 + 1.0, y1)
    for net in ("VREF", "FB"):
        x0, y0, x1, y1 = rows["pair"]["bars"][net]
        lay.pin("met1", net, x0, y0, x0 + 0.5, y1)
    return lay, rows, itr, pair, mirror, (mx0, my0, mx1, my1), replica_ohm


def schematic_units():
    """Units of every device in the schematic, from its m."""
    units = {}
    with open(SCHEMATIC) as handle:
        for line in handle:
            words = line.split(";")[0].split()
            if words and words[0].startswith("x") and "sky130_fd_pr__" in line:
                found = re.search(r"\bm=(\d+)", line)
                units[words[0]] = int(found.group(1)) if found else 1
    return units


def centroid(positions, members):
    """Offset of the members' mean position from the mean of all positions, and their count."""
    everyone = sum(positions) / len(positions)
    return sum(members) / len(members) - everyone, len(members)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    lay, rows, itr, pair, mirror, mim, replica_ohm = build()
    units = schematic_units()
    failed = []

    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    short = {"d": "v", "ITR8": "8", "ITR9": "9", "ITR10": "a", "ITR11": "b"}
    print("trim comb (v reference, 8 9 a b ITR8 to ITR11): "
          + "".join(short[n] for n in itr))
    print("input pair, finger pairs: " + " ".join("A" if n == "VREF" else "B" for n in pair))
    print("replica mirror, finger pairs: " + " ".join("P" if n == "d" else "T" for n in mirror))

    # matched groups, from the drawn positions
    print("group           device  units  schematic  centroid offset (um)")
    comb_units = [(xs + width / 2, net) for xs, width, net in rows["itr"]["stripes"][1:-1]]
    pair_units = [(x, gate) for x, gate, drain in rows["pair"]["units"]]
    mirror_units = [(x, drain) for x, gate, drain in rows["mirror"]["units"]]
    checks = [("trim comb", comb_units, {"d": "xnv", "ITR8": "xn8", "ITR9": "xn9",
                                          "ITR10": "xn10", "ITR11": "xn11"}),
              ("input pair", pair_units, {"VREF": "xpia", "FB": "xpib"}),
              ("replica mirror", mirror_units, {"d": "xpr", "RT": "xprt"})]
    for group, placed, devices in checks:
        positions = [x for x, net in placed]
        for net, device in devices.items():
            offset, drawn = centroid(positions, [x for x, n in placed if n == net])
            print(f"{group:15} {device:6} {drawn:6d} {units.get(device, 0):10d} {offset:+13.4f}")
            if drawn != units.get(device):
                failed.append(f"{device} has {drawn} units, the schematic {units.get(device)}")
            if abs(offset) > CENTROID_MAX:
                failed.append(f"{device} centroid is {offset:+.4f} um off the centre")

    # the bar is fed at its left end only
    x_left, y_low, x_right, y_high = rows["itr"]["bar"]
    per_um = SHEET["met1"] / (y_high - y_low)
    centres = [xs + width / 2 for xs, width, net in rows["itr"]["stripes"][1:-1]]
    drop = [sum(UNIT_CURRENT * per_um * (min(x, xj) - x_left) for xj in centres) for x in centres]
    mean = {net: sum(v for v, n in zip(drop, itr) if n == net) / itr.count(net) for net in set(itr)}
    print("source drop of each trim group against the reference, as a ratio error at gm/id "
          f"{GM_ID:.0f}: " + ", ".join(f"{net} {GM_ID * (mean[net] - mean['d']) * 1e6:+.0f} ppm"
                                       for net in ("ITR8", "ITR9", "ITR10", "ITR11")))
    worst = max(abs(GM_ID * (mean[net] - mean["d"])) * 1e6 for net in mean)
    if worst > SOURCE_MAX_PPM:
        failed.append(f"the source drop gives {worst:.0f} ppm of ratio error")
    replica_ppm = replica_ohm / (2 * UNIT_OHM) * 1e6
    print(f"replica series wire, RT pin to VSS pin: {replica_ohm:.2f} ohm, {replica_ppm:.0f} ppm "
          "of the two units")
    if replica_ppm > REPLICA_MAX_PPM:
        failed.append(f"the replica's wire is {replica_ppm:.0f} ppm of its resistance")

    side = (mim[2] - mim[0], mim[3] - mim[1])
    print(f"compensation capacitor {side[0]:.2f} x {side[1]:.2f} um")
    if side != (MIM_SIDE, MIM_SIDE):
        failed.append("the capacitor is not 40 x 40 um")
    print(f"replica unit: w = {UNIT_W} l = {UNIT_L}, the ladder's unit from the shared primitive")

    for line in failed:
        print(f"error: {line}")
    if failed:
        return 1
    lay.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
