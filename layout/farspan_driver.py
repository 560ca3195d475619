#!/usr/bin/env python3
"""Draw farspan_driver (spice/farspan_driver.spice) on sky130A with gdstk.

The devices stand in two rows under shared vertical gates, nfets over the VSS tie and pfets
under the VDD tie, with the nets routed on met1 tracks in the channel between the rows and
met2 straps from the strips. The H half and the L half are mirror images about the input
inverter (delay chain, output buffer, first buffer and NOR gate on each side, in that order from
the cell's edge), and every mirrored net has its track on the same level, so both edges of the
dead time see the same drawn wiring. The long-channel delay inverters sit at the edges next to
the output buffer that feeds them, which keeps the H and L strap and track metal short. The
wide output devices are folded into two fingers so that the rows stay low. The script fails
when two nets share a track or a strap column, or when a mirrored pair of nets differs in metal.
"""

import argparse
import sys

from primitives import Layout, finger_row, poly_contact, snap, tap_rail

STRIP = 0.36
GAP = 0.4
EDGE = 0.6
LONG = 1.5
SHORT = 0.15

# row stack from the VSS rail at y = 0 upwards
RAIL = 0.48
N_BOTTOM = 0.5
TRACK_PITCH = 0.46
TRACK_MARGIN = 0.45
TRACK_W = 0.26
STRAP_W = 0.26
TRACKS = 5
TRACK_CLEAR = 0.5

# groups from the left edge with gate lengths, strip nets (p, n), gate nets and widths (p, n)
GROUPS = [
    ("delay_h", [LONG, LONG], ["hdly", "VDD", "hd1"], ["hdly", "VSS", "hd1"], ["hd1", "H"], 0.84, 0.42),
    ("buffer_h2", [SHORT, SHORT], ["VDD", "H", "VDD"], ["VSS", "H", "VSS"], ["hb", "hb"], 2.0, 1.0),
    ("buffer_h1", [SHORT], ["hb", "VDD"], ["hb", "VSS"], ["hpre"], 0.84, 0.42),
    ("nor_h", [SHORT, SHORT], ["hpre", None, "VDD"], ["VSS", "hpre", "VSS"], ["ldly", "inb"], 1.68, 0.42),
    ("input", [SHORT], ["inb", "VDD"], ["inb", "VSS"], ["IN"], 0.84, 0.42),
    ("nor_l", [SHORT, SHORT], ["VDD", None, "lpre"], ["VSS", "lpre", "VSS"], ["IN", "hdly"], 1.68, 0.42),
    ("buffer_l1", [SHORT], ["VDD", "lb"], ["VSS", "lb"], ["lpre"], 0.84, 0.42),
    ("buffer_l2", [SHORT, SHORT], ["VDD", "L", "VDD"], ["VSS", "L", "VSS"], ["lb", "lb"], 2.0, 1.0),
    ("delay_l", [LONG, LONG], ["ld1", "VDD", "ldly"], ["ld1", "VSS", "ldly"], ["L", "ld1"], 0.84, 0.42),
]

# channel track of each net counted from the bottom, the same level for mirrored nets
TRACK = {"hdly": 0, "hd1": 1, "hb": 1, "inb": 1, "lb": 1, "ld1": 1, "IN": 2,
         "H": 3, "hpre": 3, "lpre": 3, "L": 3, "ldly": 4}
MIRRORED = [("H", "L"), ("hb", "lb"), ("hpre", "lpre"), ("hd1", "ld1"), ("hdly", "ldly")]
RAILS = ("VDD", "VSS")


def build(name):
    lay = Layout(name)
    n_top = N_BOTTOM + max(group[6] for group in GROUPS)
    track_y = [snap(n_top + TRACK_MARGIN + k * TRACK_PITCH) for k in range(TRACKS)]
    p_bottom = track_y[-1] + TRACK_MARGIN
    p_top = p_bottom + max(group[5] for group in GROUPS)
    vdd_y = snap(p_top + 0.3 + (RAIL - 0.08) / 2)

    # device rows
    x = EDGE
    gates, strips = [], []
    for label, lengths, p_nets, n_nets, gate_nets, p_width, n_width in GROUPS:
        centres, spans, length = finger_row(lay, x, p_top - p_width, p_width, lengths, p_nets, STRIP)
        finger_row(lay, x, N_BOTTOM, n_width, lengths, n_nets, STRIP)
        for (g0, g1), net in zip(spans, gate_nets):
            lay.rect("poly", g0, N_BOTTOM - 0.13, g1, p_top + 0.13)
            gates.append((net, (g0 + g1) / 2, g1 - g0))
        for centre, p_net, n_net in zip(centres, p_nets, n_nets):
            strips.append((centre, p_net, p_top - p_width, n_net, N_BOTTOM + n_width))
        x += length + GAP
    right = x - GAP
    width = right + EDGE

    # ties, rails and implants
    tap_rail(lay, "psdm", 0.3, width - 0.3, 0.0, RAIL)
    tap_rail(lay, "nsdm", 0.3, width - 0.3, vdd_y, RAIL)
    lay.rect("nsdm", EDGE - 0.125, N_BOTTOM - 0.125, right + 0.125, n_top + 0.125)
    lay.rect("psdm", EDGE - 0.125, p_bottom - 0.125, right + 0.125, p_top + 0.15)
    lay.rect("nwell", 0.1, p_bottom - 0.3, width - 0.1, vdd_y + RAIL / 2 + 0.18)
    lay.rect("npc", EDGE, n_top + 0.1, right, p_bottom - 0.1)
    lay.pin("met1", "VSS", 0.3, -RAIL / 2, width - 0.3, RAIL / 2)
    lay.pin("met1", "VDD", 0.3, vdd_y - RAIL / 2, width - 0.3, vdd_y + RAIL / 2)

    # rail strips reach their rail on li and met1
    for centre, p_net, p_low, n_net, n_high in strips:
        if p_net == "VDD":
            lay.rect("li", centre - 0.085, p_top, centre + 0.085, vdd_y)
            lay.rect("met1", centre - 0.13, p_top, centre + 0.13, vdd_y)
        if n_net == "VSS":
            lay.rect("li", centre - 0.085, 0.0, centre + 0.085, N_BOTTOM)
            lay.rect("met1", centre - 0.13, 0.0, centre + 0.13, N_BOTTOM)

    # gate contacts on the track of their net
    reach = {}
    for net, xc, length in gates:
        poly_contact(lay, xc, track_y[TRACK[net]], length)
        reach.setdefault(net, []).append(xc)

    # straps from the strips to the tracks, one per column
    columns = []
    metal = {}
    for centre, p_net, p_low, n_net, n_high in strips:
        spans = []
        if p_net == n_net and p_net not in RAILS:
            spans.append((p_net, n_high - 0.32, p_low + 0.32))
        else:
            if p_net is not None and p_net not in RAILS:
                spans.append((p_net, track_y[TRACK[p_net]] - 0.16, p_low + 0.32))
            if n_net is not None and n_net not in RAILS:
                spans.append((n_net, n_high - 0.32, track_y[TRACK[n_net]] + 0.16))
        for net, y0, y1 in spans:
            lay.rect("met2", centre - STRAP_W / 2, y0, centre + STRAP_W / 2, y1)
            for y in {y0 + 0.16, y1 - 0.16, track_y[TRACK[net]]}:
                lay.rect("via1", centre - 0.075, y - 0.075, centre + 0.075, y + 0.075)
            reach.setdefault(net, []).append(centre)
            metal[net] = metal.get(net, 0.0) + (y1 - y0)
            if net in ("H", "L"):
                lay.pin("met2", net, centre - STRAP_W / 2, y0, centre + STRAP_W / 2, y1)
        columns.append((centre, spans))

    # channel tracks
    tracks = []
    for net, xs in reach.items():
        y = track_y[TRACK[net]]
        x0, x1 = min(xs) - 0.16, max(xs) + 0.16
        lay.rect("met1", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        if net == "IN":
            lay.pin("met1", net, x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)
        tracks.append((TRACK[net], x0, x1, net))
        metal[net] = metal.get(net, 0.0) + (x1 - x0)
    return lay, tracks, columns, metal, width


def check(tracks, columns, metal):
    errors = []
    for level in range(TRACKS):
        row = sorted(t for t in tracks if t[0] == level)
        for (_, a0, a1, a), (_, b0, b1, b) in zip(row, row[1:]):
            if b0 - a1 < TRACK_CLEAR:
                errors.append(f"nets {a} and {b} meet on track {level}")
    for centre, spans in columns:
        ordered = sorted(spans, key=lambda span: span[1])
        for (a, a0, a1), (b, b0, b1) in zip(ordered, ordered[1:]):
            if b0 - a1 < 0.14:
                errors.append(f"straps of {a} and {b} meet at x = {centre:.3f}")
    for a, b in MIRRORED:
        if abs(metal[a] - metal[b]) > 0.01:
            errors.append(f"{a} has {metal[a]:.2f} um of wire and {b} {metal[b]:.2f} um")
    return errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args()

    lay, tracks, columns, metal, width = build("farspan_driver")
    (x0, y0), (x1, y1) = lay.cell.bounding_box()
    print(f"cell {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    print("wire of each mirrored pair, track and straps, um: "
          + ", ".join(f"{a} {metal[a]:.2f} / {b} {metal[b]:.2f}" for a, b in MIRRORED))

    errors = check(tracks, columns, metal)
    for error in errors:
        print(f"error: {error}")
    if errors:
        return 1
    lay.write(args.gds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
