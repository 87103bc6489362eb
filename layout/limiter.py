#!/usr/bin/env python3
# ==============================================================================
# limiter.py    layout of the three-stage CML limiter
# ==============================================================================
"""Draw limiter of ip/limiter.spice into a GDS.

    python3 layout/limiter.py [--out build/layout/limiter.gds]
    python3 layout/limiter.py --out GDS --png PICTURE

The three stages sit in a row, each in its own p+ ring and each mirrored about
its own axis, P half on the left.  From the bottom: tail, VBN, the tail node,
VBC, cascode, the source bus, the two gate tracks, the input pair, the two
drain tracks and, above the ring, the two load legs.  Every horizontal bus is
met2; stubs are met1.

The pair is one diffusion of 4 um fingers in units of two (S G D G S) that
share their sources, in the order ABBA ABBA ... with a one-finger dummy at each
end.  Both track pairs twist at the axis, so that each half's P net is the
mirror image of its N net.  A stage's drain tracks leave through the ring's
right side and drop onto the next stage's gate tracks along two L-shaped met3
runs, offset by one track pitch, so that both crossings have the same length.

Tail current path
-----------------
Magic extracts capacitance only.  The VDD and VSS rails are 4 um of met2 and
met3 (met1 too under VSS) with their ports midway, so the far stage sees
0.19 ohm of VDD rail and 0.15 ohm of VSS rail, which the script prints.  At
the kit's figures the largest series terms of a tail's path are the licon cuts
on n+, 185 ohm each: 2.4 ohm on each side's drains of a 1.5 mA pair (7 stripes
of 11 cuts), in series with a load leg of several hundred ohm, 1.1 ohm on the
pair's shared source and 0.9 ohm on the tail's sources.  None is above 0.5 ohm
on a rail, and the others sit inside the cell, so no straps file is written.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    BOUNDARY, DIFF, LI, LICON, LVTN, M1, M2, M3, MCON, NPC, NSDM, POLY, PSDM, SHEET, VIA1, VIA2, Canvas,
    fingers, picture, res_leg, ring, sd_contacts, write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/limiter.spice
# ------------------------------------------------------------------------------
SD      = 0.29             # stripe width, one licon column
PAIR_L, PAIR_W = 0.15, 4.0
CASC_L, TAIL_L, TAIL_W = 0.15, 0.5, 10.0
STAGES = {                 # units a side, cascode nf and finger w, tail nf, load w and l
    "stage15": dict(units=7, casc=(4, 8.0), tail=12, load=(2.85, 1.3), leg_x=3.0),
    "stage20": dict(units=9, casc=(4, 11.0), tail=16, load=(5.73, 3.2), leg_x=4.6),
}
ORDER   = ["stage15", "stage15", "stage20"]

RING, INNER = 0.6, 0.8     # tap ring bar, ring to devices
TRACK, PITCH = 0.6, 1.0    # met2 bus width and pitch
GAP     = 4.0              # between neighbouring rings
RAIL    = 4.0              # VDD and VSS rails, met2 and met3 (met1 too under VSS)
CASC_MAX = max(spec["casc"][1] for spec in STAGES.values())


def pattern(units):
    """ABBA ABBA ... for 2 x units places; A is the P device."""
    return "".join("ABBA"[k % 4] for k in range(2 * units))


def via(c, layer, x, y, w=0.15, h=0.15):
    # snap the corner, not the centre, so that the cut keeps its exact size
    x1, y1 = round((x - w / 2) * 200) / 200, round((y - h / 2) * 200) / 200
    c.box(layer, x1, y1, x1 + w, y1 + h)


def track(c, x1, x2, y):
    c.box(M2, x1, y - TRACK / 2, x2, y + TRACK / 2)


def twist(c, x_left, x_right, through, other):
    """Two tracks from x_left to x_right that swap at x = 0.  The net on `through` at the left
    ends on `other` at the right (met2 step at the axis); the net on `other` at the left crosses
    over it on met3 to `through` at the right."""
    h = TRACK / 2
    track(c, x_left, 0.15, through)
    c.box(M2, -0.15, min(through, other) - h, 0.15, max(through, other) + h)
    track(c, -0.15, x_right, other)
    track(c, x_left, -0.6, other)
    track(c, 0.3, x_right, through)
    c.box(M3, -1.2, other - h, 0.9, other + h)
    c.box(M3, 0.3, min(through, other) - h, 0.9, max(through, other) + h)
    for x, y in ((-0.9, other), (0.6, through)):
        via(c, VIA2, x, y, 0.2, 0.2)


# ------------------------------------------------------------------------------
# Rows, common to every stage so that the tracks line up
# ------------------------------------------------------------------------------
Y = {}
Y["tail"] = RING + INNER
Y["tail_bar"] = Y["tail"] + TAIL_W + 0.3
Y["vbn"] = Y["tail_bar"] + 0.33 + 0.6
Y["t"] = Y["vbn"] + PITCH
Y["vbc"] = Y["t"] + PITCH
Y["casc_bar"] = Y["vbc"] + 0.6
Y["casc"] = Y["casc_bar"] + 0.33 + 0.3
Y["s"] = Y["casc"] + CASC_MAX + 0.7
Y["g_far"] = Y["s"] + PITCH
Y["g_near"] = Y["g_far"] + PITCH
Y["pair_bar"] = Y["g_near"] + 0.6
Y["pair"] = Y["pair_bar"] + 0.33 + 0.3
Y["d_near"] = Y["pair"] + PAIR_W + 0.7
Y["d_far"] = Y["d_near"] + PITCH
Y["ring_top"] = Y["d_far"] + 0.7 + RING
Y["leg"] = Y["ring_top"] + 1.0


# ------------------------------------------------------------------------------
# One stage
# ------------------------------------------------------------------------------
class Stage:
    """One CML stage about its axis x = 0; the ring's outer bottom edge is y = 0."""

    def __init__(self, kind):
        self.kind = kind
        spec = STAGES[kind]
        self.units = pattern(spec["units"])
        self.nf = 2 * len(self.units)
        self.pair_len = self.nf * (SD + PAIR_L) + SD
        dummy = 2 * SD + PAIR_L
        row = self.pair_len + 2 * (0.6 + dummy)
        tail = spec["tail"] * (SD + TAIL_L) + SD
        self.half = max(row, tail) / 2 + INNER + RING
        self.spec = spec

    def stripe_x(self, j):
        return -self.pair_len / 2 + SD / 2 + j * (SD + PAIR_L)

    def draw(self, c):
        spec, half = self.spec, self.half
        ring(c, -half, 0, half, Y["ring_top"], RING, RING, PSDM, metal=True)
        inner = half - RING - 0.2

        # tail, sources down to the ring, gates up to VBN, drains up to t
        nf = spec["tail"]
        x0 = -(nf * (SD + TAIL_L) + SD) / 2
        xs, bars, _ = fingers(c, x0, Y["tail"], nf, TAIL_W, TAIL_L, SD, "n", bars=(False, True))
        bar = bars["top"]
        for j, x in enumerate(xs):
            if j % 2 == 0:
                c.box(M1, x - 0.13, RING / 2, x + 0.13, Y["tail"] + 0.1)
                if 0 < j < nf:
                    c.box(MCON, x - 0.085, bar[1] + 0.08, x + 0.085, bar[1] + 0.25)
                    c.box(M1, x - 0.13, bar[1], x + 0.13, Y["vbn"] + 0.25)
                    via(c, VIA1, x, Y["vbn"])
            else:
                c.box(M1, x - 0.13, Y["tail"] + TAIL_W - 0.1, x + 0.13, Y["t"])
                via(c, VIA1, x, Y["t"] - 0.2)
        # tail drains and cascode sources land on the two edges of a wider track, so that
        # their cuts never meet
        c.box(M2, xs[0] - 0.2, Y["t"] - 0.4, xs[-1] + 0.2, Y["t"] + 0.4)

        # cascode, gates down to VBC, sources down to t, drains up to s
        cnf, cw = spec["casc"]
        x0 = -(cnf * (SD + CASC_L) + SD) / 2
        xs, bars, _ = fingers(c, x0, Y["casc"], cnf, cw, CASC_L, SD, "n", bars=(True, False))
        bar = bars["bottom"]
        for j, x in enumerate(xs):
            if j % 2 == 0:
                c.box(M1, x - 0.13, Y["t"], x + 0.13, Y["casc"] + 0.1)
                via(c, VIA1, x, Y["t"] + 0.2)
            else:
                c.box(MCON, x - 0.085, bar[1] + 0.08, x + 0.085, bar[1] + 0.25)
                c.box(M1, x - 0.13, Y["vbc"] - 0.25, x + 0.13, bar[3])
                via(c, VIA1, x, Y["vbc"])
                c.box(M1, x - 0.13, Y["casc"] + cw - 0.1, x + 0.13, Y["s"] + 0.25)
                via(c, VIA1, x, Y["s"])

        # input pair on one diffusion, lvt
        y0, y1 = Y["pair"], Y["pair"] + PAIR_W
        xl, xr = -self.pair_len / 2, self.pair_len / 2
        c.box(DIFF, xl, y0, xr, y1)
        c.box(NSDM, xl - 0.125, y0 - 0.125, xr + 0.125, y1 + 0.125)
        c.box(LVTN, xl - 0.3, Y["pair_bar"] - 0.3, xr + 0.3, y1 + 0.3)
        gates = [xl + SD + i * (SD + PAIR_L) for i in range(self.nf)]
        for g in gates:
            c.box(POLY, g, Y["pair_bar"], g + PAIR_L, y1 + 0.13)
        s_x = []
        for j in range(self.nf + 1):
            x = self.stripe_x(j)
            sd_contacts(c, x, y0, y1)
            c.box(M1, x - 0.13, y0 + 0.03, x + 0.13, y1 - 0.03)
            if j % 2 == 0:
                s_x.append(x)
                c.box(M1, x - 0.13, Y["s"] - 0.25, x + 0.13, y0 + 0.1)
                via(c, VIA1, x, Y["s"])
        track(c, min(s_x + [-1.0]) - 0.2, max(s_x + [1.0]) + 0.2, Y["s"])

        # each unit: gate bar below, drain stripe up.  Left of the axis A takes the near gate
        # track and the far drain track; the right half is the mirror image with A and B swapped.
        b1, b2 = Y["pair_bar"], Y["pair_bar"] + 0.33
        for u, name in enumerate(self.units):
            g1, g2 = gates[2 * u], gates[2 * u + 1] + PAIR_L
            c.box(POLY, g1, b1, g2, b2)
            c.box(LI, g1, b1, g2, b2)
            x = self.stripe_x(2 * u + 1)
            c.box(LICON, x - 0.085, b1 + 0.08, x + 0.085, b1 + 0.25)
            c.box(MCON, x - 0.085, b1 + 0.08, x + 0.085, b1 + 0.25)
            left = x < 0
            is_a = name == "A"
            gate_y = Y["g_near"] if is_a == left else Y["g_far"]
            drain_y = Y["d_far"] if is_a == left else Y["d_near"]
            c.box(M1, x - 0.13, gate_y - 0.25, x + 0.13, b2)
            via(c, VIA1, x, gate_y)
            c.box(M1, x - 0.13, y1 - 0.1, x + 0.13, drain_y + 0.25)
            via(c, VIA1, x, drain_y)
        c.box(NPC, gates[0] - 0.1, b1 - 0.1, gates[-1] + PAIR_L + 0.1, b2 + 0.1)
        reach = xr + 0.6 + 2 * SD + PAIR_L + 0.125
        c.box(NSDM, -reach, y0 - 0.125, reach, y1 + 0.125)
        centre_left = self.units[len(self.units) // 2 - 1] == "A"
        self.gate_through = Y["g_near"] if centre_left else Y["g_far"]
        self.drain_through = Y["d_far"] if centre_left else Y["d_near"]

        # dummies, one finger each, every terminal on the ring
        for side in (-1, 1):
            xa = side * (xr + 0.6)
            xb = xa + side * (2 * SD + PAIR_L)
            lo, hi = min(xa, xb), max(xa, xb)
            c.box(DIFF, lo, y0, hi, y1)
            c.box(NSDM, lo - 0.125, y0 - 0.125, hi + 0.125, y1 + 0.125)
            g = lo + SD
            c.box(POLY, g, y0 - 0.13, g + PAIR_L, y1 + 0.13)
            c.box(POLY, g - 0.06, y1 + 0.13, g + PAIR_L + 0.06, y1 + 0.46)
            c.box(LICON, g - 0.01, y1 + 0.21, g + 0.16, y1 + 0.38)
            c.box(NPC, g - 0.16, y1 + 0.03, g + PAIR_L + 0.16, y1 + 0.56)
            c.box(LI, g - 0.06, y1 + 0.13, g + PAIR_L + 0.06, y1 + 0.46)
            for x in (lo + SD / 2, hi - SD / 2):
                sd_contacts(c, x, y0, y1, mcon=False)
            ring_edge = side * (half - RING + 0.1)
            a, b = sorted((lo + SD / 2 - 0.085 if side < 0 else hi - SD / 2 + 0.085, ring_edge))
            c.box(LI, min(a, lo), y0 + 1.0, max(b, hi), y0 + 1.4)
            gl = g - 0.06
            c.box(LI, min(gl, ring_edge), y1 + 0.13, max(g + PAIR_L + 0.06, ring_edge), y1 + 0.46)

        # loads above the ring, mirrored, onto the far drain track
        w, l = spec["load"]
        self.heads = []
        for side in (-1, 1):
            x = side * spec["leg_x"]
            bottom, top, _ = res_leg(c, x, Y["leg"], w, l)
            c.box(M2, x - 0.3, Y["d_far"] - TRACK / 2, x + 0.3, bottom[3])
            via(c, VIA1, x, (bottom[1] + bottom[3]) / 2)
            self.heads.append(top)
        return self


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------
def draw(c):
    stages = [Stage(kind) for kind in ORDER]
    x = 3.0
    axes = []
    for stage in stages:
        x += stage.half
        axes.append(x)
        x += stage.half + GAP
    width = x - GAP + 3.0

    tops = []
    for stage, ax in zip(stages, axes):
        part = c.at(ax, 0)
        stage.draw(part)
        h = stage.half
        twist(part, -h - 0.5, h + 0.5, stage.gate_through,
              Y["g_far"] if stage.gate_through == Y["g_near"] else Y["g_near"])
        twist(part, -h - 0.5, h + 0.5, stage.drain_through,
              Y["d_far"] if stage.drain_through == Y["d_near"] else Y["d_near"])
        tops += [(ax + head[0], ax + head[2], head[1], head[3]) for head in stage.heads]

    # crossings: stage k's drain tracks to stage k+1's gate tracks, as two L shapes offset by a
    # pitch, so that both nets run the same length
    for k in range(len(stages) - 1):
        right = axes[k] + stages[k].half
        left = axes[k + 1] - stages[k + 1].half
        xa = right + 1.2
        for offset, (yd, yg) in enumerate(((Y["d_near"], Y["g_far"]), (Y["d_far"], Y["g_near"]))):
            xv = xa + offset * PITCH
            track(c, right + 0.4, xv + TRACK / 2, yd)
            c.box(M3, xv - TRACK / 2, yg - TRACK / 2, xv + TRACK / 2, yd + TRACK / 2)
            via(c, VIA2, xv, yd, 0.2, 0.2)
            via(c, VIA2, xv, yg, 0.2, 0.2)
            track(c, xv - TRACK / 2, left - 0.4, yg)

    # inputs and outputs, at the cell's edges
    first = axes[0] - stages[0].half - 0.5
    last = axes[-1] + stages[-1].half + 0.5
    for y in (Y["g_near"], Y["g_far"]):
        track(c, 0.0, first, y)
    for y in (Y["d_near"], Y["d_far"]):
        track(c, last, width, y)
    c.label("inp", M2, 0.6, Y["g_near"], 0.6, 0.5)
    c.label("inn", M2, 0.6, Y["g_far"], 0.6, 0.5)
    c.label("outp", M2, width - 0.6, Y["d_far"], 0.6, 0.5)
    c.label("outn", M2, width - 0.6, Y["d_near"], 0.6, 0.5)

    # bias lines across every stage
    for net in ("vbn", "vbc"):
        track(c, 0.0, width, Y[net])
        c.label(net, M2, 0.6, Y[net], 0.6, 0.5)

    # VDD over the load heads, VSS under the rings, each met2 and met3 with the port midway
    top_y = max(t[3] for t in tops) + 0.5
    c.stack(0.0, top_y, width, top_y + RAIL, 2, 3)
    for x1, x2, y1, y2 in tops:
        xc = (x1 + x2) / 2
        c.box(M1, xc - 0.3, y1, xc + 0.3, top_y + 1.2)
        via(c, VIA1, xc, top_y + 0.6)
    c.label("vdd", M3, width / 2, top_y + RAIL / 2, 1.0, 1.0)
    c.box(M1, 0.0, 0.0, width, RING)
    c.stack(0.0, -RAIL, width, 0.0, 1, 3)
    c.label("vss", M3, width / 2, -RAIL / 2, 1.0, 1.0)
    c.box(BOUNDARY, 0.0, -RAIL, width, top_y + RAIL)
    return stages, axes, (width, top_y + RAIL)


def rail_ohm(width, axis, metals):
    """Rail resistance from the port midway to the far stage's axis."""
    sheet = 1 / sum(1 / SHEET[m] for m in metals)
    return sheet * abs(axis - width / 2) / RAIL


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/limiter.gds")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    stages, axes, size = draw(canvas)
    write(canvas, "limiter", Path(args.out))
    print(f"limiter: {size[0]:.2f} x {size[1]:.2f} um, rails to the far stage "
          f"vdd {rail_ohm(size[0], axes[-1], (M2, M3)):.3f} ohm, vss {rail_ohm(size[0], axes[-1], (M1, M2, M3)):.3f} ohm")


if __name__ == "__main__":
    main()
