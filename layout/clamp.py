#!/usr/bin/env python3
# ==============================================================================
# clamp.py    layout of the rail clamp (clamp) with klayout.db
# ==============================================================================
"""Draw clamp of ip/clamp.spice into a GDS, and write the resistance of its discharge path.

    python3 layout/clamp.py [--out build/layout/clamp.gds] [--straps build/layout/clamp_straps.spice]
    python3 layout/clamp.py --out GDS --png PICTURE

The VSS strip (met4 and met5) runs down the left side of the cell over a
field of eight decoupling gates, and the VDD strip down the right side over
the other eight.  Between them the clamp nfet sits at the top in a p+ ring,
below it the trigger's MIM and res_high_po serpentine, and at the bottom the
three inverters, their pfets in an n-well with an n+ ring to VDD, 8 um from
every p+ ring.  The ports vdd and vss are labelled on met5 at the top ends of
their strips, where the run from the core above arrives.

The script draws in a frame whose x and y are swapped when the GDS is
written: there the strips are bars along the bottom (VSS) and the top (VDD),
and the clamp lies at the right-hand end.

Clamp nfet and its straps
-------------------------
100 fingers of 50/0.18 um in five diffusions of 20, with a p+ tap column
between neighbours, because no n+ may lie more than 15 um from a p+ tap (rule
LU.2); the gates are contacted at both ends.  Every source and drain stripe is 0.66 um wide with two licon columns, because
a licon on n+ is 185 ohm and the stripes carry the whole 2.6 A of a 4 kV zap.
Over the stripes, met2 and met3 straps run across the fingers, drain and source
in turn, and eight met4 and met5 buses run along them, drain and source in
turn.  The drain buses end in the VDD strip and the source buses in the VSS
strip on the other side, so every finger sees about the same length of bus.

Discharge path resistance
-------------------------
The extraction is capacitance only, so the metal and cuts of the path from
each port to the clamp's diffusion are computed here from the drawn
sizes, with the kit's nominal figures of layout/primitives.py, and written as
r_clamp_vdd and r_clamp_vss.  Current is taken to enter the fingers evenly:
a bus or a stripe that collects it along its length counts a third of its
resistance (a twelfth where it is fed from both ends), and a cut array counts
its cuts in parallel.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    BOUNDARY, CUT_OHM, LI, M1, M2, M3, M4, M5, MCON, NPC, NSDM, NWELL, PSDM, RPM, SHEET, TAP, VIA1,
    VIA2, VIA3, VIA4, Canvas, cut_array, fingers, mim, picture, res_leg, ring, sd_contacts, write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/clamp.spice
# ------------------------------------------------------------------------------
CLAMP_NF, CLAMP_W, CLAMP_L, CLAMP_SD = 100, 50.0, 0.18, 0.66
CLAMP_GROUPS = 5                                                # of 20 fingers, p+ taps between
DECAP_NF, DECAP_W, DECAP_L, DECAP_SD = 2, 50.0, 8.0, 0.5       # one 100/8 um gate
DECAPS = 8                                                      # a field
INV_L, INV_SD = 0.15, 0.30
STAGES = [((2, 4.0), (2, 4.0)), ((2, 8.0), (4, 10.0)), ((20, 20.0), (4, 10.0))]   # (pfet, nfet): nf, finger w
RES_LEGS, RES_W, RES_L, RES_PITCH = 11, 0.35, 50.0, 1.5          # 550 um in series
MIM_SIDE = 21.0

RING = 1.6            # tap ring bar
LATCH = 8.0           # n-well to any p+ ring
STRAPS = 20           # met2 and met3 straps across the clamp's fingers
BUSES = 8             # met4 and met5 buses along them
STRAP_GAP, BUS_GAP = 0.5, 1.6
TAP_W, TAP_GAP = 0.8, 0.4     # p+ tap column between finger groups, and its gap to the diffusion

STACK_SQ = 1 / (1 / SHEET[M2] + 1 / SHEET[M3])
BUS_SQ = 1 / (1 / SHEET[M4] + 1 / SHEET[M5])


def loaded_line(resistance, ends):
    """Resistance that a line of the given end-to-end resistance adds to the current that enters
    it evenly along its length and leaves at one end (ends=1) or at both (ends=2), counted by the
    power it dissipates."""
    return resistance / 3 if ends == 1 else resistance / 12




def finger_groups(c, x0, y0, groups, nf, w, l, sd, bar=0.33, cols=1):
    """groups rows of nf nfet fingers side by side, each its own diffusion, with a p+ tap column
    between neighbours so that no n+ lies more than 15 um from a p+ tap (rule LU.2).  Returns
    ([(x centre, "s" or "d")], [tap x centre], {"bottom"|"top": [bar li box]}, licon and mcon a
    stripe)."""
    stripes, taps, bars = [], [], {"bottom": [], "top": []}
    gw = nf * (sd + l) + sd
    x = x0
    for k in range(groups):
        xs, boxes, counts = fingers(c, x, y0, nf, w, l, sd, "n", cols=cols, bar=bar)
        stripes += [(xc, "d" if j % 2 else "s") for j, xc in enumerate(xs)]
        for side, box in boxes.items():
            bars[side].append(box)
        x += gw
        if k < groups - 1:
            xt = x + TAP_GAP + TAP_W / 2
            c.box(TAP, xt - TAP_W / 2, y0, xt + TAP_W / 2, y0 + w)
            c.box(PSDM, xt - TAP_W / 2 - 0.125, y0 - 0.125, xt + TAP_W / 2 + 0.125, y0 + w + 0.125)
            sd_contacts(c, xt, y0, y0 + w)
            c.box(M1, xt - 0.13, y0 + 0.03, xt + 0.13, y0 + w - 0.03)
            taps.append(xt)
            x += 2 * TAP_GAP + TAP_W
    return stripes, taps, bars, counts


# ------------------------------------------------------------------------------
# Clamp nfet
# ------------------------------------------------------------------------------
class ClampArray:
    """The clamp's fingers in a p+ ring.  Local frame: the ring's outer lower-left corner."""

    SIDE, END = 0.8, 3.5      # diffusion to the ring's outer edge: RING + SIDE at the sides, END top and bottom

    def __init__(self):
        per = CLAMP_NF // CLAMP_GROUPS
        self.dl = CLAMP_GROUPS * (per * (CLAMP_SD + CLAMP_L) + CLAMP_SD) + (CLAMP_GROUPS - 1) * (2 * TAP_GAP + TAP_W)
        self.dx = RING + self.SIDE
        self.width = self.dl + 2 * self.dx
        self.height = CLAMP_W + 2 * self.END
        self.counts = {}

    def draw(self, c, x0, y0, vss_top, vdd_bottom):
        """Draw at (x0, y0); the VSS bar ends at vss_top and the VDD bar starts at vdd_bottom."""
        w, h = self.width, self.height
        xd, yd = x0 + self.dx, y0 + self.END
        self.xd, self.yd = xd, yd
        ring(c, x0, y0, x0 + w, y0 + h, RING, RING, PSDM, metal=[True, True, False, False])
        stripes, taps, groups, (licon, mcon) = finger_groups(c, xd, yd, CLAMP_GROUPS, CLAMP_NF // CLAMP_GROUPS,
                                                             CLAMP_W, CLAMP_L, CLAMP_SD, cols=2)
        self.stripes = stripes
        bars = {side: (boxes[0][0], boxes[0][1], boxes[-1][2], boxes[0][3]) for side, boxes in groups.items()}

        # gate buses on both poly bars, out through the ring's side bar to the g spine
        self.gate_x = x0 - 2.1
        for side, (b1, b2) in (("bottom", (bars["bottom"][1] - 0.67, bars["bottom"][3])),
                               ("top", (bars["top"][1], bars["top"][3] + 0.67))):
            bx1, by1, bx2, by2 = bars[side]
            for gx1, gy1, gx2, gy2 in groups[side]:
                cut_array(c, MCON, gx1 + 0.06, gy1 + 0.08, gx2 - 0.06, gy2 - 0.08)
            c.box(M1, self.gate_x, b1, bx2, b2)
            cut_array(c, VIA1, self.gate_x + 0.05, b1 + 0.085, self.gate_x + 1.05, b2 - 0.085)
        self.gate_span = (bars["bottom"][1] - 0.67, bars["top"][3] + 0.67)
        c.box(M2, self.gate_x, self.gate_span[0], self.gate_x + 1.1, self.gate_span[1])

        # met2 and met3 straps across the stripes, drain (even) and source (odd) in turn
        hs = (CLAMP_W - (STRAPS - 1) * STRAP_GAP) / STRAPS
        self.strap_h = hs
        self.straps = []
        n_via1 = {"d": 0, "s": 0}
        n_via2 = {"d": 0, "s": 0}
        for k in range(STRAPS):
            net = "d" if k % 2 == 0 else "s"
            y1 = yd + k * (hs + STRAP_GAP)
            y2 = y1 + hs
            self.straps.append((net, y1, y2))
            c.box(M2, xd, y1, xd + self.dl, y2)
            c.box(M3, xd, y1, xd + self.dl, y2)
            n_via2[net] += cut_array(c, VIA2, xd + 0.1, y1 + 0.085, xd + self.dl - 0.1, y2 - 0.085)
            for xc, stripe_net in stripes:
                if stripe_net == net:
                    n_via1[net] += cut_array(c, VIA1, xc - 0.24, max(y1, yd + 0.03) + 0.085, xc + 0.24,
                                             min(y2, yd + CLAMP_W - 0.03) - 0.085)
            if net == "s":
                for xt in taps:
                    cut_array(c, VIA1, xt - 0.075, max(y1, yd + 0.03) + 0.085, xt + 0.075,
                              min(y2, yd + CLAMP_W - 0.03) - 0.085)

        # met4 and met5 buses along the fingers, drain (even) and source (odd) in turn
        wb = (self.dl - (BUSES - 1) * BUS_GAP) / BUSES
        self.bus_w = wb
        self.buses = []
        n_via3 = {"d": 0, "s": 0}
        for i in range(BUSES):
            net = "d" if i % 2 == 0 else "s"
            x1 = xd + i * (wb + BUS_GAP)
            x2 = x1 + wb
            self.buses.append((net, x1, x2))
            if net == "d":
                y1, y2, v1, v2 = yd - 0.2, vdd_bottom + 0.7, yd - 0.2 + 0.31, vdd_bottom - 0.5
            else:
                y1, y2, v1, v2 = vss_top - 0.3, yd + CLAMP_W + 0.2, vss_top + 0.5, yd + CLAMP_W + 0.2 - 0.31
            c.box(M4, x1, y1, x2, y2)
            c.box(M5, x1, y1, x2, y2)
            cut_array(c, VIA4, x1 + 0.31, v1, x2 - 0.31, v2)
            for strap_net, sy1, sy2 in self.straps:
                if strap_net == net:
                    n_via3[net] += cut_array(c, VIA3, x1 + 0.09, sy1 + 0.09, x2 - 0.09, sy2 - 0.09)

        # the ring's bottom bar onto the VSS bar, under the source buses
        for net, x1, x2 in self.buses:
            if net == "s":
                c.stack(x1 + 0.3, y0, x2 - 0.3, y0 + RING, 1, 4, top_box=False)

        drains = sum(1 for _, net in stripes if net == "d")
        self.counts = {"licon_d": drains * licon, "licon_s": (len(stripes) - drains) * licon,
                       "mcon_d": drains * mcon, "mcon_s": (len(stripes) - drains) * mcon,
                       "stripes_d": drains, "stripes_s": len(stripes) - drains,
                       "via1_d": n_via1["d"], "via1_s": n_via1["s"], "via2_d": n_via2["d"], "via2_s": n_via2["s"],
                       "via3_d": n_via3["d"], "via3_s": n_via3["s"]}
        return self

    def resistance(self, net, bar_run):
        """Drain (d) or source (s) path, bar to diffusion, in ohm, by part."""
        n = self.counts
        parts = {"licon": CUT_OHM["licon_n"] / n[f"licon_{net}"], "mcon": CUT_OHM[MCON] / n[f"mcon_{net}"],
                 "via1": CUT_OHM[VIA1] / n[f"via1_{net}"], "via2": CUT_OHM[VIA2] / n[f"via2_{net}"],
                 "via3": CUT_OHM[VIA3] / n[f"via3_{net}"]}

        # stripes: a stretch between two straps of its net is fed from both ends, the stretch
        # beyond the last one from one end
        pitch = self.strap_h + STRAP_GAP
        stripes = n[f"stripes_{net}"]
        per_um = 1 / (1 / (SHEET[M1] / (CLAMP_SD - 0.04)) + 1 / (SHEET[LI] / (CLAMP_SD - 0.12)))
        inner, end = pitch + STRAP_GAP, pitch
        share = 1 / stripes
        parts["stripes"] = stripes * ((STRAPS / 2 - 1) * (share * inner / CLAMP_W) ** 2 * loaded_line(per_um * inner, 2)
                                      + (share * end / CLAMP_W) ** 2 * loaded_line(per_um * end, 1))

        # straps: a stretch between two buses of its net is fed from both ends, the stretch
        # beyond the last one from one end
        inner, end = self.bus_w + 2 * BUS_GAP, self.bus_w + BUS_GAP
        share = 1 / (STRAPS / 2)
        per_um = STACK_SQ / self.strap_h
        parts["straps"] = STRAPS / 2 * ((BUSES / 2 - 1) * (share * inner / self.dl) ** 2 * loaded_line(per_um * inner, 2)
                                        + (share * end / self.dl) ** 2 * loaded_line(per_um * end, 1))

        # buses: the run from the bar to the diffusion, then the fingers' length loaded evenly
        width = BUSES / 2 * self.bus_w
        parts["buses"] = BUS_SQ * bar_run / width + loaded_line(BUS_SQ * CLAMP_W / width, 1)
        return parts


# ------------------------------------------------------------------------------
# Decoupling field
# ------------------------------------------------------------------------------
class DecapField:
    """Sixteen 50/8 um gates on one diffusion in a p+ ring, gates to VDD, channel and ring to VSS.
    kind "vdd" lies under the VDD bar: its gates climb to met4 at the top poly bar, and its
    sources and drains join a met3 plate that meets the clamp's source straps.  Kind "vss" lies
    under the VSS bar: its plate drops onto met4, and its gates join a met3 bar at the top that
    meets the clamp's drain straps."""

    SIDE, END = 0.8, 3.4

    def __init__(self, kind):
        self.kind = kind
        self.dl = DECAPS * (DECAP_NF * (DECAP_SD + DECAP_L) + DECAP_SD) + (DECAPS - 1) * (2 * TAP_GAP + TAP_W)
        self.width = self.dl + 2 * (RING + self.SIDE)
        self.height = DECAP_W + 2 * self.END

    def draw(self, c, x0, y0):
        w, h = self.width, self.height
        xd, yd = x0 + RING + self.SIDE, y0 + self.END
        ring(c, x0, y0, x0 + w, y0 + h, RING, RING, PSDM, metal=True)
        stripes, taps, groups, _ = finger_groups(c, xd, yd, DECAPS, DECAP_NF, DECAP_W, DECAP_L, DECAP_SD, bar=1.0)
        stripes = [xc for xc, _ in stripes] + taps
        bars = {side: (boxes[0][0], boxes[0][1], boxes[-1][2], boxes[0][3]) for side, boxes in groups.items()}
        for side, boxes in groups.items():
            for bx1, by1, bx2, by2 in boxes:
                cut_array(c, MCON, bx1 + 0.06, by1 + 0.1, bx2 - 0.06, by2 - 0.1)
            c.box(M1, *bars[side])
        top = bars["top"]
        if self.kind == "vdd":
            c.stack(top[0], top[1], top[2], top[3], 1, 4, top_box=False)
        else:
            c.stack(top[0], top[1], top[2], top[3], 1, 3)
        self.gate_bar = top

        # sources and drains: met2 straps with via1 on every stripe, via2 up to a met3 plate
        x1, x2 = (x0 + 0.3, x0 + w - 0.3) if self.kind == "vdd" else (xd, xd + self.dl)
        count, gap = 6, 1.0
        hs = (DECAP_W - 3.0 - (count - 1) * gap) / count
        for k in range(count):
            y1 = yd + 1.5 + k * (hs + gap)
            y2 = y1 + hs
            c.box(M2, x1, y1, x2, y2)
            cut_array(c, VIA2, x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
            for xc in stripes:
                cut_array(c, VIA1, xc - 0.075, y1 + 0.1, xc + 0.075, y2 - 0.1)
            if self.kind == "vdd":
                for sx in (x0 + 0.3, x0 + w - RING + 0.3):
                    cut_array(c, VIA1, sx, y1 + 0.1, sx + RING - 0.6, y2 - 0.1)
        self.plate = (x1, yd + 1.0, x2, yd + DECAP_W - 1.0)
        c.box(M3, *self.plate)
        if self.kind == "vss":
            cut_array(c, VIA3, x1 + 0.1, yd + 1.1, x2 - 0.1, yd + DECAP_W - 1.1)
            for bar in ((x0, y0, x0 + w, y0 + RING), (x0, y0 + RING + 0.3, x0 + RING, y0 + h - RING - 0.3),
                        (x0 + w - RING, y0 + RING + 0.3, x0 + w, y0 + h - RING - 0.3)):
                c.stack(*bar, 1, 4, top_box=False)
        return self


# ------------------------------------------------------------------------------
# Inverter chain
# ------------------------------------------------------------------------------
class Inverters:
    """Three inverters in one column: pfets at the top in an n-well with an n+ ring, nfets at the
    bottom in a p+ ring, LATCH apart.  Each stage's gates meet on a vertical met1 line and its
    drains on a vertical met2 line; the nets cross between the wells.  The n+ ring's top bar
    climbs to the VDD bar and the p+ ring's bottom bar to the VSS bar."""

    def draw(self, c, x0, n_y0, p_y1, cross):
        """Draw with the p+ ring's outer bottom at n_y0 and the n+ ring's outer top at p_y1; the
        crossings between the wells sit at cross = {"trig": y, "stub": y, "g": y}."""
        xs = x0 + RING + 0.8
        stages = []
        for (pnf, pw), (nnf, nw) in STAGES:
            pdl = pnf * (INV_SD + INV_L) + INV_SD
            ndl = nnf * (INV_SD + INV_L) + INV_SD
            gate_x = xs + INV_SD + INV_L / 2 + 0.15
            drain_x = xs + max(pdl, ndl) + 0.8
            stages.append((xs, pnf, pw, nnf, nw, gate_x, drain_x))
            xs = drain_x + 1.0
        x1 = stages[-1][6] + 0.2 + 0.8 + RING
        self.x1 = x1

        # rings and wells
        n_inner = n_y0 + RING + 0.8
        n_top = n_inner + max(nw for _, _, _, _, nw, _, _ in stages) + 0.3 + 0.33 + 0.8 + RING
        p_y0 = n_top + LATCH + 0.18
        ring(c, x0, n_y0, x1, n_top, RING, RING, PSDM, metal=[True, False, False, False])
        ring(c, x0, p_y0, x1, p_y1, RING, RING, NSDM, metal=[False, True, False, False])
        c.box(NWELL, x0 - 0.18, p_y0 - 0.18, x1 + 0.18, p_y1 + 0.18)
        c.stack(x0, n_y0, x1, n_y0 + RING, 1, 4, top_box=False)
        c.stack(x0, p_y1 - RING, x1, p_y1, 1, 4, top_box=False)
        self.n_top, self.p_y0 = n_top, p_y0

        p_diff_top = p_y1 - RING - 0.8
        self.pins = {}
        for k, (xs, pnf, pw, nnf, nw, gate_x, drain_x) in enumerate(stages):
            p_y = p_diff_top - pw
            pstripes, pbars, _ = fingers(c, xs, p_y, pnf, pw, INV_L, INV_SD, "p", bars=(True, False))
            nstripes, nbars, _ = fingers(c, xs, n_inner, nnf, nw, INV_L, INV_SD, "n", bars=(False, True))
            # sources to the rings on li
            for j, xc in enumerate(pstripes):
                if j % 2 == 0:
                    c.box(LI, xc - 0.085, p_y + pw - 0.04, xc + 0.085, p_y1 - RING + 0.1)
            for j, xc in enumerate(nstripes):
                if j % 2 == 0:
                    c.box(LI, xc - 0.085, n_y0 + RING - 0.1, xc + 0.085, n_inner + 0.04)
            # gates: met1 on both poly bars and a line between them
            pb, nb = pbars["bottom"], nbars["top"]
            for bx1, by1, bx2, by2 in (pb, nb):
                cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
                c.box(M1, bx1, by1, bx2, by2)
            c.box(M1, gate_x - 0.2, nb[1], gate_x + 0.2, pb[3])
            # drains: a met2 bar over each diffusion and a line between them
            ends = []
            for stripes, y, w in ((pstripes, p_y, pw), (nstripes, n_inner, nw)):
                ym = y + w / 2
                c.box(M2, stripes[1] - 0.2, ym - 0.3, drain_x + 0.2, ym + 0.3)
                for j, xc in enumerate(stripes):
                    if j % 2 == 1:
                        cut_array(c, VIA1, xc - 0.075, ym - 0.2, xc + 0.075, ym + 0.2)
                ends.append(ym)
            c.box(M2, drain_x - 0.2, ends[1] - 0.3, drain_x + 0.2, ends[0] + 0.3)
            # the previous stage's drains onto this stage's gates
            if k == 0:
                c.stack(gate_x - 0.3, cross["trig"] - 0.3, gate_x + 0.3, cross["trig"] + 0.3, 1, 3)
                self.pins["trig"] = (gate_x, cross["trig"])
            else:
                prev = stages[k - 1][6]
                y = cross["stub"]
                c.box(M2, prev - 0.2, y - 0.3, gate_x + 0.3, y + 0.3)
                cut_array(c, VIA1, gate_x - 0.15, y - 0.2, gate_x + 0.15, y + 0.2)
        # the last drain line leaves on met1
        drain_x = stages[-1][6]
        y = cross["g"]
        c.box(M2, drain_x - 0.2, y - 0.3, drain_x + 0.2, y + 0.3)
        cut_array(c, VIA1, drain_x - 0.1, y - 0.2, drain_x + 0.1, y + 0.2)
        c.box(M1, drain_x - 0.3, y - 0.3, drain_x + 0.3, y + 0.3)
        self.pins["g"] = (drain_x, y)
        self.pins["a"] = (stages[0][6], cross["stub"])
        self.pins["b"] = (stages[1][6], cross["stub"])
        return self


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------
class Clamp:
    GAP = 2.0        # between the fields and the clamp's ring

    def __init__(self):
        self.array = ClampArray()
        self.fields = (DecapField("vss"), DecapField("vdd"))

    def draw(self, c):
        array, (low, high) = self.array, self.fields
        hf = low.height

        # rows, bottom up: VSS field, clamp, VDD field
        ya = hf + self.GAP
        yh = ya + array.height + self.GAP
        top = yh + high.height
        vss_top, vdd_bottom = hf + 0.5, yh - 0.5

        # columns: inverters, 8 um, then the fields right-aligned with the clamp's ring
        inverters = Inverters()
        cross = {"trig": 0.0, "stub": 0.0, "g": 0.0}
        n_y0 = hf - 8.8
        # a first pass finds the wells' edges, which set the crossings and the columns
        scratch = Canvas()
        inverters.draw(scratch, 1.0, n_y0, yh + 3.7, cross)
        mid = (inverters.n_top + inverters.p_y0) / 2
        cross = {"trig": mid - 2.0, "stub": mid, "g": mid + 2.0}
        xf = inverters.x1 + 0.18 + LATCH + 0.5
        xa = xf + low.width - array.width
        width = xa + array.width

        # rails (met4 and met5) with via4 over the whole bar
        for y1, y2 in ((0.0, vss_top), (vdd_bottom, top)):
            c.box(M4, 0, y1, width, y2)
            c.box(M5, 0, y1, width, y2)
            cut_array(c, VIA4, 0.31, y1 + 0.31, width - 0.31, y2 - 0.31)

        low.draw(c, xf, 0.0)
        array.draw(c, xa, ya, vss_top, vdd_bottom)
        high.draw(c, xf, yh)
        inverters.draw(c, 1.0, n_y0, yh + 3.7, cross)

        # met3 ties: the VSS field's gate bar to the clamp's lowest (drain) strap, the VDD field's
        # plate to the clamp's highest (source) strap
        low_strap, high_strap = array.straps[0], array.straps[-1]
        for net, x1, x2 in array.buses:
            if net == "d":
                c.box(M3, x1 + 1.0, low.gate_bar[1], x2 - 1.0, low_strap[2])
            else:
                c.box(M3, x1 + 1.0, high_strap[1], x2 - 1.0, high.plate[3])

        # trigger: res_high_po serpentine and MIM, between the fields
        x_res = xf + 1.0
        y_res = hf + 3.7
        heads = []
        for k in range(RES_LEGS):
            heads.append(res_leg(c, x_res + k * RES_PITCH, y_res, RES_W, RES_L)[:2])
        span = (x_res - RES_W / 2, x_res + (RES_LEGS - 1) * RES_PITCH + RES_W / 2)
        leg_top = y_res + 2 * 2.08 + RES_L
        c.box(RPM, span[0] - 0.2, y_res - 0.2, span[1] + 0.2, leg_top + 0.2)
        c.box(PSDM, span[0] - 0.11, y_res - 0.11, span[1] + 0.11, leg_top + 0.11)
        c.box(NPC, span[0] - 0.095, y_res - 0.095, span[1] + 0.095, leg_top + 0.095)
        for k in range(RES_LEGS - 1):
            a, b = heads[k][k % 2], heads[k + 1][k % 2]
            c.box(M1, a[0], a[1], b[2], a[3])
        # leg 0's top head to the VDD bar
        vh = heads[0][1]
        c.stack(vh[0], vh[1], vh[2], vh[3], 1, 3)
        c.box(M2, vh[0], vh[1], vh[2], vdd_bottom + 1.2)
        c.box(M3, vh[0], vh[1], vh[2], vdd_bottom + 1.2)
        cut_array(c, VIA2, vh[0], vdd_bottom + 0.1, vh[2], vdd_bottom + 1.1)
        cut_array(c, VIA3, vh[0], vdd_bottom + 0.1, vh[2], vdd_bottom + 1.1)
        # trig spine (met2) from the last leg's bottom head up to the MIM's top plate
        th = heads[-1][0]
        spine = (span[1] + 1.0, span[1] + 1.6)
        c.box(M1, th[0], th[1], spine[1], th[3])
        cut_array(c, VIA1, spine[0], th[1] + 0.1, spine[1], th[3] - 0.1)
        plate = (spine[1] + 1.4, ya + array.height - 2.3 - MIM_SIDE - 5.0, xa - 4.0, ya + array.height - 2.3)
        cap = mim(c, (plate[0] + plate[2]) / 2, (plate[1] + plate[3]) / 2, MIM_SIDE)
        c.box(M3, *plate)
        island_y = ((cap[1] + cap[3]) / 2 - 1.0, (cap[1] + cap[3]) / 2 + 1.0)
        c.box(M4, spine[0] - 0.3, island_y[0], cap[0] + 0.2, island_y[1])
        c.box(M3, spine[0] - 0.3, island_y[0], spine[1] + 0.3, island_y[1])
        cut_array(c, VIA3, spine[0] - 0.2, island_y[0] + 0.1, spine[1] + 0.2, island_y[1] - 0.1)
        cut_array(c, VIA2, spine[0] + 0.1, island_y[0] + 0.1, spine[1] - 0.1, island_y[1] - 0.1)
        c.box(M2, spine[0], th[1], spine[1], island_y[1])
        # the MIM's bottom plate onto a source strap
        for net, y1, y2 in array.straps:
            if net == "s" and y1 > plate[1] + 0.5 and y2 < plate[3] - 0.5:
                c.box(M3, plate[2] - 1.0, y1, array.xd + 1.0, y2)
                break

        # nets between the inverters and the trigger and clamp
        tx, ty = inverters.pins["trig"]
        c.box(M3, tx - 0.3, ty - 0.3, spine[1], ty + 0.3)
        cut_array(c, VIA2, spine[0] + 0.1, ty - 0.2, spine[1] - 0.1, ty + 0.2)
        gx, gy = inverters.pins["g"]
        c.box(M1, gx, gy - 0.3, array.gate_x + 1.1, gy + 0.3)
        cut_array(c, VIA1, array.gate_x + 0.1, gy - 0.2, array.gate_x + 1.0, gy + 0.2)

        # ports at the bars' ends beside the clamp
        port_x = width - 1.5
        c.label("vdd", M5, port_x, (vdd_bottom + top) / 2, 2.0, 2.0)
        c.label("vss", M5, port_x, vss_top / 2, 2.0, 2.0)
        # Inner nets get a text label alone, with no pin shape, so that the benches can probe
        # them under a layout fault and they stay out of the port list.
        probes = {"g": (M2, array.gate_x + 0.55, (array.gate_span[0] + array.gate_span[1]) / 2),
                  "trig": (M2, (spine[0] + spine[1]) / 2, (th[3] + island_y[0]) / 2)}
        for name, (metal, x, y) in probes.items():
            c.labels.append((name, metal, x, y))
        c.box(BOUNDARY, 0, 0, width, top)
        self.size = (width, top)
        self.rail_runs = {"d": vdd_bottom - (array.yd + CLAMP_W), "s": array.yd - vss_top}
        self.bar = {"d": top - vdd_bottom, "s": vss_top}
        self.port_run = port_x - (array.xd + array.dl)
        return self

    def straps(self):
        """Port to diffusion, each side, in ohm, by part.  The port sits at its bar's end, and
        the buses leave the bar evenly along the clamp's length."""
        figures = {}
        for net in ("d", "s"):
            parts = self.array.resistance(net, self.rail_runs[net])
            width = self.bar[net]
            parts["bar"] = BUS_SQ * self.port_run / width + loaded_line(BUS_SQ * self.array.dl / width, 1)
            figures[net] = parts
        return figures


def write_straps(clamp, path):
    figures = clamp.straps()
    total = {net: sum(parts.values()) for net, parts in figures.items()}
    names = ["bar", "buses", "via3", "straps", "via2", "via1", "stripes", "mcon", "licon"]
    lines = ["* ==============================================================================",
             "* clamp_straps.spice    discharge path resistance of the drawn clamp, generated",
             "* ==============================================================================",
             "* Generated by layout/clamp.py (make layout) from the drawn sizes: do not edit.",
             "* The extraction is capacitance only, so the metal and cuts from each port",
             "* down to the clamp's diffusion are placed here, in ohm, at the kit's nominal",
             "* sheet and cut figures (sky130A.tech).",
             "*",
             "* side    " + "  ".join(f"{n:>7s}" for n in names) + "    total"]
    for net, label in (("d", "vdd"), ("s", "vss")):
        lines.append(f"* {label:6s}  " + "  ".join(f"{figures[net][n]:7.4f}" for n in names)
                     + f"  {total[net]:7.4f}")
    lines += [f".param r_clamp_vdd = {total['d']:.4f}", f".param r_clamp_vss = {total['s']:.4f}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return total


def transposed(canvas):
    """The drawing with x and y swapped."""
    swapped = Canvas()
    for layer, boxes in canvas.boxes.items():
        swapped.boxes[layer] = [db.Box(b.bottom, b.left, b.top, b.right) for b in boxes]
    swapped.labels = [(text, metal, y, x) for text, metal, x, y in canvas.labels]
    return swapped


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/clamp.gds")
    parser.add_argument("--straps", default="build/layout/clamp_straps.spice")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    clamp = Clamp().draw(canvas)
    write(transposed(canvas), "clamp", Path(args.out))
    total = write_straps(clamp, Path(args.straps))
    print(f"clamp: {clamp.size[1]:.2f} x {clamp.size[0]:.2f} um, "
          f"r_clamp_vdd {total['d'] * 1e3:.1f} mohm, r_clamp_vss {total['s'] * 1e3:.1f} mohm")


if __name__ == "__main__":
    main()
