#!/usr/bin/env python3
# ==============================================================================
# ctle.py    layout of the CTLE loads, degeneration and tails
# ==============================================================================
"""Draw ctle of ip/ctle.spice into a GDS, and write the resistance of its tail paths.

    python3 layout/ctle.py [--out build/layout/ctle.gds] [--straps build/layout/ctle_straps.spice]
    python3 layout/ctle.py --out GDS --png PICTURE

The cell is symmetric about the vertical axis x = 0, the P side (drp, sp, xp)
on the left.  From the bottom: the cascoded tails in one p+ ring, common-centroid
across the axis; RS lying across the axis; the two halves of CS stacked on the
axis, each with its top plate on one side's source and its bottom plate on the
other's; the switch Mx with the gate-drive nfets; and the pfet row in an n-well
(the shunt-leg switches either side of the gate capacitor, the SPEED inverter
and pull-up above it).  Beside the column on each side stand the extension
capacitor, its 220 um leg in five straight legs, and the load and shunt leg.
Rg stands in five legs at the right-hand edge.

Tail path resistance
--------------------
The extraction is capacitance only, so the metal and cuts from the vss port
down to each tail's sources, and from the vdd port down to each load's head,
are computed here from the drawn sizes and written as r_ctle_vss and
r_ctle_vdd.  The path from the tail drains up through the cascode to the sp
and sn buses is in series with the cascode's output, hundreds of kohm, and is
given in the file's comments only.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    BOUNDARY, CUT_OHM, DIFF, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, PSDM, RPM, SHEET,
    TAP, VIA1, VIA2, VIA3, Canvas, cut_array, fingers, mim, picture, res_leg, ring, via, write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/ctle.spice
# ------------------------------------------------------------------------------
SD = 0.30
TAIL_W, TAIL_L, TAIL_UNITS = 10.0, 0.5, "ABABBBAAABAB"     # 2 fingers a unit: 12 x 10 = 120 um a side
CASC_W, CASC_L, CASC_UNITS = 5.0, 0.25, "ABBABAAB"         # 8 x 5 = 40 um a side
SHUNT_NF, SHUNT_W, SHUNT_L = 8, 10.0, 0.15
GATE_CAP_NF, GATE_CAP_W, GATE_CAP_L = 2, 10.0, 12.0
SWITCH_NF, SWITCH_W = 2, 4.0
LEG_W = 5.73
LOAD_L, SHUNT_LEG_L, RS_L = 3.2, 4.3, 4.9
CS_SIDE, CX_SIDE = 16.26, 13.0                              # CS in two halves of 16.26 um
THIN_W, THIN_PITCH = 0.35, 1.5
RX_LEGS, RX_LEG_L = 5, 44.0                                 # 220 um
RG_LEGS, RG_LEG_L = 5, 40.0                                 # 200 um
HEAD = 2.08
UNIT_GAP = 0.6
RING_T = 0.8






def res_across(c, xc, yc, w, l):
    """A res_high_po leg lying along x, centred at (xc, yc).  Returns the left and right head
    met1 boxes."""
    scratch = Canvas()
    heads = res_leg(scratch, 0.0, 0.0, w, l)[:2]
    half = HEAD + l / 2
    for layer, boxes in scratch.boxes.items():
        for b in boxes:
            c.box(layer, xc + b.bottom / 1000 - half, yc + b.left / 1000,
                  xc + b.top / 1000 - half, yc + b.right / 1000)
    return [(xc + y1 - half, yc + x1, xc + y2 - half, yc + x2) for x1, y1, x2, y2 in heads]


def serpentine(c, x0, y0, legs, w, l, pitch):
    """Straight legs joined by met1 jumpers, bottom and top in turn.  Returns the first leg's
    top head and the last leg's free head (met1 boxes)."""
    heads = [res_leg(c, x0 + k * pitch, y0, w, l)[:2] for k in range(legs)]
    lo, hi = sorted((x0, x0 + (legs - 1) * pitch))
    top = y0 + 2 * HEAD + l
    c.box(RPM, lo - w / 2 - 0.2, y0 - 0.2, hi + w / 2 + 0.2, top + 0.2)
    c.box(PSDM, lo - w / 2 - 0.11, y0 - 0.11, hi + w / 2 + 0.11, top + 0.11)
    c.box(NPC, lo - w / 2 - 0.095, y0 - 0.095, hi + w / 2 + 0.095, top + 0.095)
    for k in range(legs - 1):
        side = k % 2
        a, b = heads[k][side], heads[k + 1][side]
        c.box(M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    last = heads[-1][0] if legs % 2 else heads[-1][1]
    return heads[0][1], last


def small_fet(c, x0, y0, w, kind, pad):
    """One 0.15 um finger, source at the left and drain at the right, both stripes on met1, and
    a contacted poly pad centred at height pad beside the source.  The gate runs from the
    diffusion to the pad.  Returns (source x, drain x, pad met1 box)."""
    l = 0.15
    c.box(DIFF, x0, y0, x0 + 2 * SD + l, y0 + w)
    implant = NSDM if kind == "n" else PSDM
    c.box(implant, x0 - 0.125, y0 - 0.125, x0 + 2 * SD + l + 0.125, y0 + w + 0.125)
    g = x0 + SD
    c.box(POLY, g, min(y0 - 0.13, pad), g + l, max(y0 + w + 0.13, pad))
    px = x0 + 0.05
    c.box(POLY, px - 0.15, pad - 0.175, g + l, pad + 0.175)
    c.box(NPC, px - 0.25, pad - 0.275, g + l + 0.1, pad + 0.275)
    c.box(LICON, px - 0.085, pad - 0.085, px + 0.085, pad + 0.085)
    c.box(LI, px - 0.085, pad - 0.17, px + 0.085, pad + 0.17)
    c.box(MCON, px - 0.085, pad - 0.085, px + 0.085, pad + 0.085)
    pad_m1 = (px - 0.145, pad - 0.175, px + 0.145, pad + 0.175)
    c.box(M1, *pad_m1)
    xs, xd = x0 + SD / 2, x0 + SD + l + SD / 2
    for xc in (xs, xd):
        c.box(LICON, xc - 0.085, y0 + (w - 0.17) / 2, xc + 0.085, y0 + (w + 0.17) / 2)
        c.box(LI, xc - 0.085, y0 + 0.04, xc + 0.085, y0 + w - 0.04)
        c.box(MCON, xc - 0.085, y0 + (w - 0.17) / 2, xc + 0.085, y0 + (w + 0.17) / 2)
        c.box(M1, xc - 0.13, y0 + (w - 0.35) / 2, xc + 0.13, y0 + (w + 0.35) / 2)
    return xs, xd, pad_m1


def units(c, x0, y0, pattern, w, l, bars):
    """Units of two fingers (S G D G S), one diffusion each, UNIT_GAP apart.  Returns
    [(unit, S x, D x, S x)], the gate bar li boxes and the licon and mcon counts a stripe."""
    out, gate_bars = [], []
    unit_w = 2 * l + 3 * SD
    x = x0
    for unit in pattern:
        xs, boxes, counts = fingers(c, x, y0, 2, w, l, SD, "n", bars=bars)
        out.append((unit, *xs))
        gate_bars += list(boxes.values())
        x += unit_w + UNIT_GAP
    c.box(NSDM, x0 - 0.125, y0 - 0.125, x - UNIT_GAP + 0.125, y0 + w + 0.125)
    return out, gate_bars, counts


def row_width(pattern, l):
    return len(pattern) * (2 * l + 3 * SD) + (len(pattern) - 1) * UNIT_GAP


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------
class Ctle:
    def draw(self, c):
        self.counts = {}
        self.tails(c)
        self.degeneration(c)
        self.extension(c)
        self.switches(c)
        self.pfets(c)
        self.loads(c)
        self.gate_drive(c)
        self.size = (self.x_max, self.y_max)
        c.box(BOUNDARY, -self.x_max, 0, self.x_max, self.y_max)
        return self

    # --------------------------------------------------------------------------
    # cascoded tails
    # --------------------------------------------------------------------------
    def tails(self, c):
        tail_row = row_width(TAIL_UNITS, TAIL_L)
        casc_row = row_width(CASC_UNITS, CASC_L)
        half = tail_row / 2 + RING_T + 0.8
        self.nring = (-half, 0.0, half, 20.0)
        ring(c, *self.nring, RING_T, RING_T, PSDM, metal=True)

        # tail row, gates on the bottom bar, then the cascode row, gates on the top bar
        ty, cy = 2.0, 13.0
        tail, tail_bars, tail_counts = units(c, -tail_row / 2, ty, TAIL_UNITS, TAIL_W, TAIL_L, (True, False))
        casc, casc_bars, casc_counts = units(c, -casc_row / 2, cy, CASC_UNITS, CASC_W, CASC_L, (False, True))
        for bars, y1, y2 in ((tail_bars, 1.15, ty - 0.3), (casc_bars, cy + CASC_W + 0.3, 18.85)):
            for bx1, by1, bx2, by2 in bars:
                cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
            c.box(M1, bars[0][0], y1, bars[-1][2], y2)
        self.vbn_at = (0.0, (1.15 + ty - 0.3) / 2)
        self.vbc_at = (0.0, (cy + CASC_W + 0.3 + 18.85) / 2)

        # met2 buses over the rows, via1 on the stripes of their net
        tail_bus = {"vss": (2.4, 4.4), "tp": (5.4, 7.4), "tn": (8.4, 10.4)}
        casc_bus = {"tp": (13.15, 14.15), "tn": (14.4, 15.4), "sp": (15.65, 16.65), "sn": (16.9, 17.9)}
        via1 = {"vss": 0, "tp": 0, "tn": 0, "sp": 0, "sn": 0}
        for net, (y1, y2) in tail_bus.items():
            x1, x2 = (-half + 0.1, half - 0.1) if net == "vss" else (-tail_row / 2, tail_row / 2)
            c.box(M2, x1, y1, x2, y2)
        for net, (y1, y2) in casc_bus.items():
            c.box(M2, -casc_row / 2 - (3.0 if net in ("tp", "sp") else 0), y1,
                  casc_row / 2 + (3.0 if net in ("tn", "sn") else 0), y2)
        for unit, s1, d, s2 in tail:
            y1, y2 = tail_bus["vss"]
            for xc in (s1, s2):
                via1["vss"] += cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
            net = "tp" if unit == "A" else "tn"
            y1, y2 = tail_bus[net]
            via1[net] += cut_array(c, VIA1, d - 0.075, y1 + 0.085, d + 0.075, y2 - 0.085)
        for unit, s1, d, s2 in casc:
            src, drn = ("tp", "sp") if unit == "A" else ("tn", "sn")
            y1, y2 = casc_bus[src]
            for xc in (s1, s2):
                cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
            y1, y2 = casc_bus[drn]
            cut_array(c, VIA1, d - 0.075, y1 + 0.085, d + 0.075, y2 - 0.085)
        # vss bus onto the ring's side bars
        y1, y2 = tail_bus["vss"]
        for x1 in (-half + 0.1, half - RING_T + 0.1):
            cut_array(c, VIA1, x1 + 0.05, y1 + 0.085, x1 + RING_T - 0.25, y2 - 0.085)

        # tail drains up to the cascode sources on met3, tp at the left and tn at the right
        for sign, net in ((-1, "tp"), (1, "tn")):
            for xc in (casc_row / 2 + 1.0, casc_row / 2 + 2.4):
                x1, x2 = sign * xc - 0.5, sign * xc + 0.5
                ty1, ty2 = tail_bus[net]
                cy1, cy2 = casc_bus[net]
                c.box(M3, x1, ty1, x2, cy2)
                via(c, 2, x1, ty1, x2, ty2)
                via(c, 2, x1, cy1, x2, cy2)
        self.casc_bus = casc_bus
        self.source_bus_end = casc_row / 2 + 3.0
        self.counts.update({"tail_licon_s": 2 * 6 * tail_counts[0], "tail_mcon_s": 2 * 6 * tail_counts[1],
                            "tail_via1_s": via1["vss"] // 2, "tail_stripes": 12})
        self.x_max, self.y_max = half, 20.0

    # --------------------------------------------------------------------------
    # RS and CS between the source spines
    # --------------------------------------------------------------------------
    def degeneration(self, c):
        spine = (10.5, 12.5)
        self.spine = spine
        top = 65.0
        for sign, net in ((-1, "sp"), (1, "sn")):
            x1, x2 = sorted((sign * spine[0], sign * spine[1]))
            y1, y2 = self.casc_bus[net]
            c.box(M2, min(x1, -self.source_bus_end) if sign < 0 else self.source_bus_end - 0.01, y1,
                  x2 if sign > 0 else -self.source_bus_end + 0.01, y2)
            c.box(M2, x1, y1, x2, y2)
            via(c, 2, x1, y1, x2, y2)
            c.box(M3, x1, y1, x2, top)
            c.box(M4, x1, y1 + 6.0, x2, top)
            cut_array(c, VIA3, x1 + 0.09, y1 + 6.09, x2 - 0.09, top - 0.09)
        self.spine_top = top

        # RS across the axis, heads onto the spines through met2
        left, right = res_across(c, 0.0, 25.0, LEG_W, RS_L)
        for head, sign in ((left, -1), (right, 1)):
            x1, x2 = sorted((sign * spine[0], sign * spine[1]))
            hx1, hy1, hx2, hy2 = head
            via(c, 1, hx1, hy1 + 0.5, hx2, hy2 - 0.5)
            c.box(M2, min(hx1, x1), hy1 + 0.5, max(hx2, x2), hy2 - 0.5)
            via(c, 2, x1, hy1 + 0.5, x2, hy2 - 0.5)

        # CS halves: the lower has its top plate on sp, the upper on sn
        for yc, top_sign in ((38.0, -1), (56.5, 1)):
            h = CS_SIDE / 2
            mim(c, 0.0, yc, CS_SIDE)
            c.box(M3, -h - 0.5, yc - h - 0.5, h + 0.5, yc + h + 0.5)
            # bottom plate out to the other side's spine on met3, top plate to its own on met4
            bs = -top_sign
            c.box(M3, bs * (h + 0.4), yc - 3.0, bs * (spine[1] - 0.2), yc + 3.0)
            c.box(M4, top_sign * (h - 0.5), yc - 3.0, top_sign * (spine[1] - 0.2), yc + 3.0)

    # --------------------------------------------------------------------------
    # 1 Gb/s extension: Cx, the long legs and the switch
    # --------------------------------------------------------------------------
    def extension(self, c):
        spine = self.spine
        self.x_bar = {"xp": (68.5, 69.5), "xn": (70.9, 71.9)}
        self.rx_x0 = 32.0
        for sign, net in ((-1, "xp"), (1, "xn")):
            side = c.at(0, 0, sign)
            h = CX_SIDE / 2
            xc, yc = spine[1] + 3.5 + h, 56.0
            mim(side, xc, yc, CX_SIDE)
            side.box(M3, xc - h - 0.5, yc - h - 0.5, xc + h + 0.5, yc + h + 0.5)
            side.box(M4, spine[0] + 0.2, yc - 3.0, xc - h + 0.5, yc + 3.0)
            # bottom plate up to the switch bar
            y1, y2 = self.x_bar[net]
            side.box(M3, xc - 1.0, yc + h, xc + 1.0, y2)
            via(side, 2, xc - 1.0, y1, xc + 1.0, y2)

            # long leg: first leg's top head on the bar, last leg's bottom head to vss
            y0 = y2 + 0.06 - 2 * HEAD - RX_LEG_L
            first, last = serpentine(side, self.rx_x0, y0, RX_LEGS, THIN_W, RX_LEG_L, THIN_PITCH)
            side.box(M2, 1.0, y1, first[2], y2)
            via(side, 1, first[0], y1, first[2], y2)
            lx1, ly1, lx2, ly2 = last
            side.box(M1, lx1, self.nring[3] - RING_T, lx2, ly2)
            side.box(M1, self.nring[2] - RING_T, self.nring[3] - RING_T, lx2, self.nring[3])
        self.rx_base = y0
        self.x_max = max(self.x_max, self.rx_x0 + (RX_LEGS - 1) * THIN_PITCH + 1.0)

    # --------------------------------------------------------------------------
    # switch Mx in a p+ ring, and the gate-drive inverters beside it
    # --------------------------------------------------------------------------
    def switches(self, c):
        y0 = 68.0
        ring(c, -2.5, 66.4, 2.5, 75.0, RING_T, RING_T, PSDM, metal=True)
        # the ring reaches vss on a met1 line down the axis, over RS, to the tails' ring
        c.box(M1, -0.3, self.nring[3] - RING_T, 0.3, 66.4 + RING_T)
        # Mx as two single fingers mirrored about the axis, so that xp and xn each have one
        # outer and one inner stripe: outer left and inner right are xp
        xs = []
        for sign in (-1, 1):
            stripes, _, _ = fingers(c.at(0, 0, sign), 0.45, y0, 1, SWITCH_W, 0.15, SD, "n",
                                    bars=(False, False))
            xs.append([sign * x for x in stripes])
            c.box(POLY, sign * 0.75, y0 + SWITCH_W, sign * 0.9, 72.63)
        stripes = {"xp": (xs[0][1], xs[1][0]), "xn": (xs[1][1], xs[0][0])}
        for net, sign in (("xp", 1), ("xn", -1)):
            y1, y2 = self.x_bar[net]
            c.box(M2, -sign * 1.2, y1, sign * 0.8, y2)
            for xc in stripes[net]:
                cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)

        # gate bar up to the speedb line on met2
        bx1, by1, bx2, by2 = -0.9, 72.3, 0.9, 72.63
        c.box(POLY, bx1, by1, bx2, by2)
        c.box(NPC, bx1 - 0.1, by1 - 0.1, bx2 + 0.1, by2 + 0.1)
        c.box(LI, bx1, by1, bx2, by2)
        cut_array(c, LICON, bx1 + 0.05, by1 + 0.08, bx2 - 0.05, by2 - 0.08)
        cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
        c.box(M1, bx1, by1 - 0.05, bx2, 73.5)
        c.box(M2, bx1, 73.0, 5.245, 73.5)
        cut_array(c, VIA1, bx1 + 0.055, 73.085, bx2 - 0.055, 73.415)

        # inverters: SPEEDB to spd (column a), spd to hg and gl (column b)
        # Each column is an nfet over a p+ tap strip and a pfet under an n+ tap strip,
        # the gate pads between them.
        xa, xb, ny, py, pad = 5.0, 8.0, 73.5, 75.7, 75.1
        c.box(TAP, 2.3, 72.5, 9.6, 73.1)
        c.box(PSDM, 2.175, 72.375, 9.725, 73.225)
        c.box(LI, 2.3, 72.5, 9.6, 73.1)
        cut_array(c, LICON, 2.6, 72.62, 9.4, 72.98)
        cut_array(c, MCON, 2.6, 72.62, 9.4, 72.98)
        c.box(M1, 2.3, 72.5, 9.6, 73.1)
        c.box(NWELL, 3.8, 74.9, 10.0, 78.3)
        c.box(TAP, 4.2, 77.2, 9.6, 77.8)
        c.box(NSDM, 4.075, 77.075, 9.725, 77.925)
        c.box(LI, 4.2, 77.2, 9.6, 77.8)
        cut_array(c, LICON, 4.4, 77.32, 9.4, 77.68)
        cut_array(c, MCON, 4.4, 77.32, 9.4, 77.68)
        c.box(M1, 4.2, 77.2, 9.6, 77.8)

        sa, da, pad_a = small_fet(c, xa, ny, 0.5, "n", pad)
        small_fet(c, xa, py, 1.0, "p", pad)
        sb, db_, pad_b = small_fet(c, xb, ny, 1.0, "n", pad)
        small_fet(c, xb, py, 1.0, "p", pad)
        for xc in (sa, sb):
            c.box(LI, xc - 0.085, 72.6, xc + 0.085, ny + 0.3)
            c.box(LI, xc - 0.085, py + 0.5, xc + 0.085, 77.7)

        # speedb down onto pad a, spd from column a's drains onto pad b
        c.box(M2, pad_a[0], 73.0, pad_a[2], pad_a[3])
        cut_array(c, VIA1, pad_a[0] + 0.055, pad_a[1] + 0.085, pad_a[2] - 0.055, pad_a[3] - 0.085)
        c.box(M1, da - 0.13, ny + 0.075, da + 0.13, py + 0.675)
        c.box(M1, da - 0.13, pad - 0.15, pad_b[2], pad + 0.15)

        # gl and hg leave column b's drains on met2
        self.gl_at = (db_, ny + 0.5)
        self.hg_at = (db_, py + 0.5)
        for x, y in (self.gl_at, self.hg_at):
            cut_array(c, VIA1, x - 0.075, y - 0.16, x + 0.075, y + 0.16)

        # n+ tap strip up to the pfet ring
        c.box(M1, 9.0, 77.2, 9.5, 80.4)
        self.speedb_label = (3.5, 73.25)

    # --------------------------------------------------------------------------
    # pfets in one n-well: shunt switches either side of the gate capacitor
    # --------------------------------------------------------------------------
    def pfets(self, c):
        y0 = 80.0
        cap_w = GATE_CAP_NF * (SD + GATE_CAP_L) + SD
        sw_w = SHUNT_NF * (SD + SHUNT_L) + SD
        gap = 0.8
        half = cap_w / 2 + gap + sw_w + 0.8 + RING_T
        yd = y0 + RING_T + 0.8
        top = yd + SHUNT_W + 0.93 + 1.0 + RING_T
        self.pring = (-half, y0, half, top)
        ring(c, *self.pring, RING_T, RING_T, NSDM, metal=True)
        c.box(NWELL, -half - 0.2, y0 - 0.2, half + 0.2, top + 0.2)

        cap_x, cap_bars, _ = fingers(c, -cap_w / 2, yd, GATE_CAP_NF, GATE_CAP_W, GATE_CAP_L, SD, "p",
                                     bars=(False, True))
        bars = [cap_bars["top"]]
        self.hp_bar = (yd + 4.0, yd + 6.0)
        for sign, net in ((-1, "hp"), (1, "hn")):
            side = c.at(0, 0, sign)
            x0 = cap_w / 2 + gap
            xs, sb, _ = fingers(side, x0, yd, SHUNT_NF, SHUNT_W, SHUNT_L, SD, "p", bars=(False, True))
            box = sb["top"]
            bars.append(tuple(sorted((sign * box[0], sign * box[2]))[:1]) + (box[1],)
                        + tuple(sorted((sign * box[0], sign * box[2]))[1:]) + (box[3],))
            for j, xc in enumerate(xs):
                if j % 2 == 0:
                    side.box(LI, xc - 0.085, y0 + RING_T - 0.1, xc + 0.085, yd + 0.04)
                else:
                    cut_array(side, VIA1, xc - 0.075, self.hp_bar[0] + 0.085, xc + 0.075, self.hp_bar[1] - 0.085)
            side.box(M2, xs[1] - 0.2, self.hp_bar[0], half + 12.0, self.hp_bar[1])
        for xc in cap_x:
            c.box(LI, xc - 0.085, y0 + RING_T - 0.1, xc + 0.085, yd + 0.04)

        # hg bus on met1 over the gate bars
        by1, by2 = yd + SHUNT_W + 0.3, yd + SHUNT_W + 0.63
        for bx1, _, bx2, _ in bars:
            cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
        self.hg_bus = (bars[1][0], by1, bars[2][2], by2 + 0.3)
        c.box(M1, *self.hg_bus)

        self.vdd_at = (0.0, top - RING_T / 2)
        self.y_max = top
        self.x_max = max(self.x_max, half)

    # --------------------------------------------------------------------------
    # loads and shunt legs beside the pfets
    # --------------------------------------------------------------------------
    def loads(self, c):
        x_load, x_shunt = self.pring[2] + 4.0, self.pring[2] + 12.0
        y0 = self.pring[1] + 3.0
        for sign, name in ((-1, "drp"), (1, "drn")):
            side = c.at(0, 0, sign)
            lb, lt, _ = res_leg(side, x_load, y0, LEG_W, LOAD_L)
            sb, st, _ = res_leg(side, x_shunt, y0, LEG_W, SHUNT_LEG_L)
            # drains: both bottom heads on one met1 bar
            side.box(M1, lb[0], lb[1], sb[2], lb[3])
            side.label(name, M1, (x_load + x_shunt) / 2, (lb[1] + lb[3]) / 2)
            # load head to the n+ ring on met1
            side.box(M1, self.pring[2] - RING_T, lt[1], lt[2], lt[3])
            # shunt leg head to the switch drains on met2
            y1, y2 = self.hp_bar
            cut_array(side, VIA1, st[0] + 0.1, st[1] + 0.4, st[2] - 0.1, st[3] - 0.4)
            side.box(M2, st[0], min(st[1] + 0.3, y1), st[2], max(st[3] - 0.3, y2))
        self.x_max = max(self.x_max, x_shunt + LEG_W / 2 + 1.0)

    # --------------------------------------------------------------------------
    # gate drive: Rg, spd and speedb lines
    # --------------------------------------------------------------------------
    def gate_drive(self, c):
        x0 = self.rx_x0 + (RX_LEGS - 1) * THIN_PITCH + 4.0
        y0 = 20.0 + 2.0
        first, last = serpentine(c, x0, y0, RG_LEGS, THIN_W, RG_LEG_L, THIN_PITCH)

        # gl from the pull-down's drain to the first leg's top head, on met3 halfway between the
        # xn bar and the drn heads, because a met2 run beside the bar loaded xn alone by 0.5 fF
        gx, gy = self.gl_at
        c.box(M2, gx - 0.13, gy - 0.2, 11.1, gy + 0.2)
        via(c, 2, 10.5, gy - 0.2, 11.1, gy + 0.2)
        c.box(M3, 10.5, gy - 0.2, 11.1, 77.4)
        c.box(M3, 10.5, 76.8, first[2], 77.4)
        c.box(M3, first[0], first[3] - 1.0, first[2], 77.4)
        c.stack(first[0], first[3] - 1.0, first[2], first[3], 1, 3)

        # hg: the last leg's bottom head and the gate bus meet on a met3 rail, and the
        # pull-up's drain climbs to the bus on met2
        rail = x0 + (RG_LEGS - 1) * THIN_PITCH + 2.0
        lx1, ly1, lx2, ly2 = last
        cut_array(c, VIA1, lx1 + 0.1, ly1 + 0.4, lx2 - 0.1, ly2 - 0.4)
        c.box(M2, lx1, ly1 + 0.3, rail + 1.0, ly2 - 0.3)
        via(c, 2, rail, ly1 + 0.3, rail + 1.0, ly2 - 0.3)
        hx, hy = self.hg_at
        c.box(M2, hx - 0.15, hy - 0.2, hx + 0.15, self.hg_bus[3])
        cut_array(c, VIA1, hx - 0.075, self.hg_bus[1] + 0.085, hx + 0.075, self.hg_bus[3] - 0.085)
        hx1, hy1, hx2, hy2 = self.hg_bus
        c.box(M3, rail, ly1 + 0.3, rail + 1.0, hy2)
        via(c, 2, rail, hy1, rail + 1.0, hy2)
        c.box(M2, hx2 - 1.0, hy1, rail + 1.0, hy2)
        cut_array(c, VIA1, hx2 - 0.9, hy1 + 0.085, hx2 - 0.1, hy2 - 0.085)
        self.x_max = max(self.x_max, rail + 2.0)

        # ports
        c.label("sp", M3, -(self.spine[0] + self.spine[1]) / 2, 30.0)
        c.label("sn", M3, (self.spine[0] + self.spine[1]) / 2, 30.0)
        c.label("vbn", M1, *self.vbn_at)
        c.label("vbc", M1, *self.vbc_at)
        c.label("vss", M1, 0.0, RING_T / 2)
        c.label("vdd", M1, *self.vdd_at)
        c.label("speedb", M2, *self.speedb_label)

    # --------------------------------------------------------------------------
    # tail path resistance
    # --------------------------------------------------------------------------
    def straps(self):
        n = self.counts
        half = self.nring[2]
        per_um = 1 / (1 / (SHEET[M1] / (SD - 0.04)) + 1 / (SHEET[LI] / 0.17))
        stripes = n["tail_stripes"]
        vss = {"licon": CUT_OHM["licon_n"] / (n["tail_licon_s"] / 2),
               "mcon": CUT_OHM[MCON] / (n["tail_mcon_s"] / 2),
               "via1": CUT_OHM[VIA1] / n["tail_via1_s"],
               "stripes": per_um * TAIL_W / 3 / stripes,
               "bus": SHEET[M2] * half / 2.0 / 3,
               "ring": SHEET[M1] * 20.0 / RING_T / 2}
        vdd = {"ring": SHEET[M1] * (self.pring[3] - self.pring[1]) / RING_T / 2,
               "bar": SHEET[M1] * 4.0 / 2.0}
        return {"vss": vss, "vdd": vdd}


def write_straps(ctle, path):
    figures = ctle.straps()
    total = {net: sum(parts.values()) for net, parts in figures.items()}
    lines = ["* ==============================================================================",
             "* ctle_straps.spice    tail path resistance of the drawn CTLE, generated",
             "* ==============================================================================",
             "* Generated by layout/ctle.py (make layout) from the drawn sizes: do not edit.",
             "* The extraction is capacitance only, so the metal and cuts from the vss port",
             "* to one side's tail sources, and from the vdd port to one side's load head,",
             "* are placed here, in ohm, at the kit's nominal figures.  Both sides share",
             "* the port, so each figure is halved for the two tails' current in parallel.",
             "*"]
    for net, parts in figures.items():
        lines.append(f"* {net:4s} " + "  ".join(f"{name} {value:.4f}" for name, value in parts.items())
                     + f"  total {total[net]:.4f}")
    lines += [f".param r_ctle_vss = {total['vss'] / 2:.4f}", f".param r_ctle_vdd = {total['vdd'] / 2:.4f}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/ctle.gds")
    parser.add_argument("--straps", default="build/layout/ctle_straps.spice")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    ctle = Ctle().draw(canvas)
    write(canvas, "ctle", Path(args.out))
    total = write_straps(ctle, Path(args.straps))
    print(f"ctle: {2 * ctle.size[0]:.2f} x {ctle.size[1]:.2f} um, "
          f"r_ctle_vss {total['vss'] * 1e3 / 2:.1f} mohm, r_ctle_vdd {total['vdd'] * 1e3 / 2:.1f} mohm")


if __name__ == "__main__":
    main()
