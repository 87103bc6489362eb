#!/usr/bin/env python3
# ==============================================================================
# rx_core.py    layout of the raimatch core (rx_core) with klayout.db
# ==============================================================================
"""Draw rx_core of ip/rx_core.spice into a GDS, and write its strap resistances.

    python3 layout/rx_core.py [--out build/layout/rx_core.gds] [--straps FILE] [--cell rx_core|segment]
    python3 layout/rx_core.py --out GDS --png PICTURE

The core is symmetric about the vertical axis x = 0.  Each side has a column of
four ESD segments: the pfet block, in an n-well with an n+ ring to VDD, sits at
the outer edge next to the line lands, and the nfet block, in a p+ ring to VSS,
sits 8 um further in.  Segment 1 is at the top, segment 4 next to the line end.
On the axis, from the bottom: the CTLE pair's source and drain buses, the pair,
the inp and inn buses, the six termination legs, the two MIM capacitors and the
centre-tap resistor, and the VDD bar across the top.

--cell segment draws one ESD segment alone (ports line, vdd, vss), the scratch
drawing that tool-notes 2.14 asks for, to settle Magic's device recognition and
the LVS match against ip/esd_segment.spice in a scratch configuration under
build/ before the whole core.  Magic extracts each 5 um finger as a device of
its own, so a segment comes out as 24 nfets and 36 pfets of 5/0.18 um, each
with its own body network, as many as the schematic's 5 um instances.

Metal for the pulsed HBM current
--------------------------------
Every strap is sized at the per-um figures of layout/primitives.py (2e7 A/cm2).
The 4 kV peak is 2.6 A (the hbm bench's own short), 1.30 A at 2 kV.  Every
strap that carries a zap is sized for 2.6 A even where the current shares
between segments:
- line strap, land to a segment's drains: met2 and met3 stacked (241 mA/um)
  and 11.2 um wide, 2.7 A; over the blocks the current leaves it through
  via2 and via1 arrays all along the drains.  It has no met4, which would
  couple to the met5 rails above it and load the line;
- ring bars and the nfet's tap pad: met1 to met4 stacked with via arrays
  over all but their inner 1 um, so the body current climbs where it enters
  the ring and drops onto the rail through via4;
- rails: met5, 21.3 um (VSS) and 22.36 um (VDD) wide, 5.4 A and 5.6 A;
  the VDD bar across the top and the VSS bar across the bottom are wider.

Contacts for the pulse
----------------------
licon is 585 ohm a cut on p+ and 185 ohm on n+, and its density is about 8.7
cuts per um2 whatever the stripe, so each segment's contacts are sized by
area.  The pfet's p+ drains, which load the line, take three licon columns
(0.98 um stripes) and the nfet's n+ drains two (0.64 um).  The body ties sit
at a rail and load nothing, so they take the area instead: 4 um ring bars on
both blocks and an 8 um p+ pad on the nfet's inner side, outside the strap.

Strap resistance (design-review case S4)
----------------------------------------
A capacitance-only extraction leaves out the metal of the discharge path, so
this script computes it from what it draws, with the kit's nominal sheet and
cut figures of layout/primitives.py.
Cut arrays are taken as parallel cuts; sheets stacked with dense via arrays as
parallel sheets.  The figures go to build/layout/rx_core_straps.spice as .param
lines that ip/raimatch.spice includes.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    BOUNDARY, CUT_OHM, Canvas, DIFF, LI, LICON, LVTN, M1, M2, M3, M4, M5, MCON, METALS, NPC, NSDM,
    NWELL, POLY, PSDM, SHEET, TAP, VIA1, VIA2, VIA3, VIA4, mim, nm, picture, res_leg, ring, sd_contacts,
    write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/esd_segment.spice and ip/rx_core.spice
# ------------------------------------------------------------------------------
ESD_L, ESD_W = 0.18, 5.0        # every ESD finger is 5 um, as each schematic instance is
N_FINGERS, P_FINGERS = 12, 18   # per row; two rows make 24 x 5 = 120 um and 36 x 5 = 180 um
N_COLUMNS, P_COLUMNS = 2, 3     # licon columns on each drain stripe
BAR, N_PAD = 4.0, 8.0           # ring bar height, the nfet's inner tap pad
SD = 0.30                       # source stripe width: one licon column
PAIR_L, PAIR_W, PAIR_UNITS = 0.15, 5.0, "ABBABAAB"   # 2 fingers a unit: 8 x 5 = 40 um a side
LEG_W, LEG_L, RCT_W, RCT_L, MIM = 5.73, 1.25, 1.41, 4.0, 30.0


class EsdBlock:
    """Two rows of 5 um fingers with shared drains, in a tap ring.

    Local frame: the ring's outer corner at (0, 0).  Each drain stripe carries several
    licon columns, li, mcon and met1 with via1 up to the line strap (met2 and met3) that
    the caller draws over the rows.  The sources run on li to the gate's li bar and the
    ring.  The ring's top and bottom bars are contacted over their whole area, and their
    outer part climbs to met4 and drops onto the rail through via4.  Where pad is set,
    the inner side bar widens into a contacted tap pad that climbs the same way, outside
    the line strap.  The gates are tied to the ring by a poly bar and li.
    """

    TAPW, GAP, CLEAR, WELL_Y = 0.6, 0.8, 1.0, 0.5

    def __init__(self, kind, fingers, columns, bar, pad=0.0):
        self.kind, self.fingers, self.columns, self.bar, self.pad = kind, fingers, columns, bar, pad
        # licon columns at 0.34 um pitch, 0.065 um from the gates on each side
        self.drain = 0.34 * columns - 0.04
        self.inner = pad or self.TAPW
        self.dx = self.inner + self.GAP                      # diffusion's left edge
        self.stripes = []                                    # (x centre, width, is a drain)
        x = self.dx
        for j in range(fingers + 1):
            width = self.drain if j % 2 else SD
            self.stripes.append((x + width / 2, width, j % 2 == 1))
            x += width + ESD_L
        self.dl = x - ESD_L - self.dx                        # diffusion length
        self.width = self.dx + self.dl + self.GAP + self.TAPW
        # rows and bars, bottom up
        self.poly_bot = (bar + 0.3, bar + 0.63)
        self.row_bot = (self.poly_bot[1] + 0.3, self.poly_bot[1] + 0.3 + ESD_W)
        self.row_top = (self.row_bot[1] + 0.8, self.row_bot[1] + 0.8 + ESD_W)
        self.poly_top = (self.row_top[1] + 0.3, self.row_top[1] + 0.63)
        self.height = self.poly_top[1] + 0.3 + bar
        self.plate = (self.row_bot[0] - 0.2, self.row_top[1] + 0.2)
        self.counts = {}

    def count(self, got):
        for layer, n in got.items():
            self.counts[layer] = self.counts.get(layer, 0) + n

    def tap(self, c, x1, y1, x2, y2):
        """Tap, li, licon, mcon and met1 over a box; returns {layer: cuts}."""
        c.box(TAP, x1, y1, x2, y2)
        c.box(LI, x1, y1, x2, y2)
        c.box(M1, x1, y1, x2, y2)
        return {"tie_licon": c.cuts(LICON, x1 + 0.2, y1 + 0.12, x2 - 0.2, y2 - 0.12, 0.17, 0.17),
                MCON: c.cuts(MCON, x1 + 0.2, y1 + 0.12, x2 - 0.2, y2 - 0.12, 0.17, 0.19)}

    def draw(self, c):
        p = self.kind == "p"
        self.counts = {}
        w, h, bar, t, clear = self.width, self.height, self.bar, self.TAPW, self.CLEAR
        implant = NSDM if p else PSDM

        # tap ring
        # The bars and the pad are contacted all over; the outer side bar lies under the
        # line strap, so it carries li alone and its licon is not counted.
        for box in ((0, 0, w, bar), (0, h - bar, w, h)) + (((0, bar, self.pad, h - bar),) if self.pad else ()):
            self.count(self.tap(c, *box))
        sides = [(w - t, bar, w, h - bar)] + ([] if self.pad else [(0, bar, t, h - bar)])
        for x1, y1, x2, y2 in sides:
            c.box(TAP, x1, y1, x2, y2)
            c.box(LI, x1, y1, x2, y2)
            c.cuts(LICON, x1 + 0.215, y1 + 0.3, x2 - 0.215, y2 - 0.3, 0.17, 0.17)
        e = 0.125
        for x1, y1, x2, y2 in ((0, 0, w, bar), (0, h - bar, w, h), (0, 0, self.inner, h), (w - t, 0, w, h)):
            c.box(implant, x1 - e, y1 - e, x2 + e, y2 + e)

        # via stacks onto the rail
        # The stacks keep 1 um inside the bars' inner edges and the pad's, away from the strap.
        for y1, y2 in ((0.0, bar - clear), (h - bar + clear, h)):
            self.count(c.stack(0.0, y1, w, y2, 1, 5, top_box=False))
        if self.pad:
            for level in (2, 3, 4):
                c.box(METALS[level], 0, 0, self.pad - clear, h)
            self.count(c.stack(0.0, bar - clear + 0.8, self.pad - clear, h - bar + clear - 0.8, 1, 5, top_box=False))
        if p:
            # the wells of neighbouring segments meet in the gap between them
            c.box(NWELL, -0.18, -self.WELL_Y, w + 0.18, h + self.WELL_Y)

        # diffusion rows, implant
        x1, x2 = self.dx, self.dx + self.dl
        for y1, y2 in (self.row_bot, self.row_top):
            c.box(DIFF, x1, y1, x2, y2)
        c.box(PSDM if p else NSDM, x1 - 0.125, self.row_bot[0] - 0.125, x2 + 0.125, self.row_top[1] + 0.125)

        # gates: fingers and a poly bar at the outer end of each row, tied to the ring by li
        gx = [xc + width / 2 for xc, width, _ in self.stripes[:-1]]
        for (y1, y2), (b1, b2), lo in ((self.row_bot, self.poly_bot, True), (self.row_top, self.poly_top, False)):
            for g in gx:
                if lo:
                    c.box(POLY, g, b1, g + ESD_L, y2 + 0.13)
                else:
                    c.box(POLY, g, y1 - 0.13, g + ESD_L, b2)
            c.box(POLY, gx[0], b1, gx[-1] + ESD_L, b2)
            c.cuts(LICON, gx[0] + 0.1, b1 + 0.08, gx[-1] + ESD_L - 0.1, b2 - 0.08, 0.17, 0.17)
            c.box(NPC, gx[0] - 0.1, b1 - 0.1, gx[-1] + ESD_L + 0.1, b2 + 0.1)
            if lo:
                c.box(LI, 0, bar - 0.1, w, b2)
            else:
                c.box(LI, 0, b1, w, h - bar + 0.1)

        # source and drain stripes
        for layer in ("drain_licon", "drain_mcon", "drain_via1"):
            self.counts[layer] = 0
        for xc, width, drain in self.stripes:
            for (y1, y2), lo in ((self.row_bot, True), (self.row_top, False)):
                if drain:
                    n, m = self.drain_contacts(c, xc, y1, y2)
                    self.counts["drain_licon"] += n
                    self.counts["drain_mcon"] += m
                else:
                    sd_contacts(c, xc, y1, y2, mcon=False)
                    # sources on li to the gate's li bar and the ring
                    c.box(LI, xc - 0.085, self.poly_bot[0] if lo else y1 + 0.04, xc + 0.085,
                          y2 - 0.04 if lo else self.poly_top[1])
            if drain:
                half = 0.18 * self.columns - 0.095 + 0.045
                c.box(M1, xc - half, self.row_bot[0] + 0.05, xc + half, self.row_top[1] - 0.05)
                self.counts["drain_via1"] += c.cuts(VIA1, xc - half + 0.055, self.row_bot[0] + 0.15, xc + half - 0.055,
                                                    self.row_top[1] - 0.15, 0.15, 0.17)
        return self

    def drain_contacts(self, c, xc, y1, y2):
        """licon columns, li and as many mcon columns down a drain stripe; returns the cut counts.
        The li widens past the licon to hold the mcon columns at their wider pitch."""
        half = self.drain / 2
        n = c.cuts(LICON, xc - half + 0.065, y1 + 0.12, xc + half - 0.065, y2 - 0.12, 0.17, 0.17)
        li = max(half - 0.065, 0.18 * self.columns - 0.095 + 0.01)
        c.box(LI, xc - li, y1 + 0.04, xc + li, y2 - 0.04)
        m = c.cuts(MCON, xc - li + 0.005, y1 + 0.1, xc + li - 0.005, y2 - 0.1, 0.17, 0.19)
        return n, m


def clear_windows(x1, x2, obstacles, clearance, most):
    """Stretches of x1..x2 at least clearance from every obstacle x, each at most most wide
    (kept at the end away from the axis) and at least 0.6 um wide."""
    cuts = sorted(x for x in obstacles if x1 - clearance < x < x2 + clearance)
    edges = [x1] + [v for x in cuts for v in (x - clearance, x + clearance)] + [x2]
    found = []
    for a, b in zip(edges[::2], edges[1::2]):
        if b - a >= 0.6:
            found.append((a, min(b, a + most)) if a < 0 else (max(a, b - most), b))
    return found


class Pair:
    """The CTLE input pair: units of two 5/0.15 um lvt fingers (S G D G S), one diffusion each,
    in the pattern D ABBABAAB D, where the dummies D are tied to VSS.  Local frame: the pair's
    ring outer corner at (0, 0)."""

    UNIT = 2 * PAIR_L + 3 * SD
    GAP = 0.6
    T, INNER = 0.6, 0.8

    def __init__(self):
        self.units = "D" + PAIR_UNITS + "D"
        self.row_w = len(self.units) * self.UNIT + (len(self.units) - 1) * self.GAP
        self.width = 2 * (self.T + self.INNER) + self.row_w
        self.diff = (self.T + self.INNER, self.T + self.INNER + PAIR_W)
        self.bar = (self.diff[1] + 0.3, self.diff[1] + 0.63)
        self.height = self.bar[1] + 0.3 + self.T
        self.strips = []     # (unit, terminal, x centre)
        self.gates = []      # (unit, x centre, y top of li)

    def draw(self, c):
        w, h, t = self.width, self.height, self.T
        ring(c, 0, 0, w, h, t, t, PSDM, metal=[False, False, True, True])
        x = t + self.INNER
        d1, d2 = self.diff
        c.box(NSDM, x - 0.125, d1 - 0.125, x + self.row_w + 0.125, d2 + 0.125)
        c.box(LVTN, x - 0.3, d1 - 0.3, x + self.row_w + 0.3, self.bar[1] + 0.2)
        for unit in self.units:
            c.box(DIFF, x, d1, x + self.UNIT, d2)
            g1, g2 = x + SD, x + 2 * SD + PAIR_L
            for g in (g1, g2):
                c.box(POLY, g, d1 - 0.13, g + PAIR_L, self.bar[1])
            c.box(POLY, g1, self.bar[0], g2 + PAIR_L, self.bar[1])
            c.cuts(LICON, g1 + 0.05, self.bar[0] + 0.08, g2 + PAIR_L - 0.05, self.bar[1] - 0.08, 0.17, 0.17)
            c.box(NPC, g1 - 0.1, self.bar[0] - 0.1, g2 + PAIR_L + 0.1, self.bar[1] + 0.1)
            gc = (g1 + g2 + PAIR_L) / 2
            if unit == "D":
                c.box(LI, g1, self.bar[0], g2 + PAIR_L, h)       # gate to the ring's top bar
            else:
                c.box(LI, g1, self.bar[0], g2 + PAIR_L, self.bar[1])
                c.cuts(MCON, gc - 0.085, self.bar[0] + 0.08, gc + 0.085, self.bar[1] - 0.08, 0.17, 0.19)
                self.gates.append((unit, gc))
            for k, term in enumerate("SDS"):
                xc = x + k * (SD + PAIR_L) + SD / 2
                sd_contacts(c, xc, d1, d2, mcon=unit != "D")
                if unit == "D":
                    c.box(LI, xc - 0.085, 0, xc + 0.085, d1 + 0.1)   # to the ring's bottom bar
                else:
                    self.strips.append((unit, term, xc))
            x += self.UNIT + self.GAP
        # the ring's side bars climb to met4 and onto the VSS bar (met5)
        for x1, x2 in ((-1.0, t), (w - t, w + 1.0)):
            c.stack(x1, 0, x2, h, 1, 5, top_box=False)
        return self


# ------------------------------------------------------------------------------
# The core
# ------------------------------------------------------------------------------
class Core:
    SEG_Y0, SEG_GAP = 24.0, 1.0
    NB_X = 24.0            # nfet block's inner edge (its tap pad), from the axis
    LATCH = 8.0            # n-well to p+ ring
    VSS_OVER = 1.5         # the VSS rail's overhang each side of the nfet block
    VDD_OVER = 0.5         # the VDD rail's overhang on the inner side of the pfet block
    LAND = 3.0             # the line land, beyond the pfet block's n-well

    def __init__(self):
        self.nb = EsdBlock("n", N_FINGERS, N_COLUMNS, BAR, pad=N_PAD)
        self.pb = EsdBlock("p", P_FINGERS, P_COLUMNS, BAR)
        self.pitch = self.nb.height + self.SEG_GAP
        self.nb_x1 = self.NB_X + self.nb.width                 # outer edge of the nfet block
        self.pb_x2 = self.nb_x1 + self.LATCH + 0.18            # pfet ring's inner edge (n-well 0.18 beyond)
        self.pb_x1 = self.pb_x2 + self.pb.width
        self.edge = self.pb_x1 + 1.0 + self.LAND              # the core's outer edge, from the axis
        self.land = (self.edge - self.LAND, self.edge)
        self.vss_rail = (self.NB_X - self.VSS_OVER, self.nb_x1 + self.VSS_OVER)
        self.vdd_rail = (self.pb_x2 - self.VDD_OVER, self.edge)
        self.straps = {}

    # one ESD segment, for side s (+1 for n on the right, -1 for p on the left)
    def segment(self, c, s, y0, name, rails=True):
        nb, pb = self.nb, self.pb
        # blocks are drawn in a frame whose x grows away from the axis
        side = c.at(0, y0, s)
        nb.draw(side.at(self.NB_X, 0))
        pb.draw(side.at(self.pb_x2, 0))
        # line strap: from the land over the pfet plate and the gap to the nfet plate
        py1, py2 = nb.plate
        got = side.stack(self.NB_X + nb.dx, py1, self.land[1], py2, 2, 3)
        self.strap_via2 = got[VIA2] / (self.land[1] - self.NB_X - nb.dx)     # a um of strap
        side.label(name, M3, self.land[1] - 1.5, (py1 + py2) / 2, 2.0, 2.0)
        return self.strap_figures(name)

    def strap_figures(self, name):
        """Resistance of one segment's straps, in ohm, from the drawn sizes (see the module's notes).

        line_p, line_n: the land to the pfet's or the nfet's drains.  The strap (met2 and met3 in
        parallel) runs from the land's middle to the block's near end, then a third of the block's
        drain length, as current that leaves evenly along a sheet sees; then via2, via1, mcon and
        licon down to the diffusion.  tie_vdd, tie_vss: the body ties (the licon and mcon of the
        ring bars and the pad, which the diode current crosses; the outer side bar's li-only
        licon is left out) and their via1 to via4 onto the rail, plus a quarter of a ring bar's
        length in its stacked part, as current from the block's middle to either end sees.
        """
        nb, pb = self.nb, self.pb
        stack_sq = 1 / (1 / SHEET[M2] + 1 / SHEET[M3])
        height = nb.plate[1] - nb.plate[0]

        def line(b, near, licon):
            run = (self.land[1] - 1.5 - near) + b.dl / 3
            cuts = (CUT_OHM[VIA2] / (self.strap_via2 * b.dl) + CUT_OHM[VIA1] / b.counts["drain_via1"]
                    + CUT_OHM[MCON] / b.counts["drain_mcon"] + CUT_OHM[licon] / b.counts["drain_licon"])
            return run / height * stack_sq, cuts

        def ties(b, licon):
            r = CUT_OHM[licon] / b.counts["tie_licon"]
            for layer in (MCON, VIA1, VIA2, VIA3, VIA4):
                r += CUT_OHM[layer] / b.counts[layer]
            bar_sq = 1 / (1 / SHEET[M1] + 1 / SHEET[M2] + 1 / SHEET[M3] + 1 / SHEET[M4])
            return r, (b.width / 4) / (b.bar - b.CLEAR) * bar_sq / 2

        metal_p, cuts_p = line(pb, self.pb_x2 + pb.dx + pb.dl, "licon_p")
        metal_n, cuts_n = line(nb, self.NB_X + nb.dx + nb.dl, "licon_n")
        tie_cuts_p, tie_metal_p = ties(pb, "licon_n")
        tie_cuts_n, tie_metal_n = ties(nb, "licon_p")
        return {"line_p": metal_p + cuts_p, "line_n": metal_n + cuts_n, "line_p_metal": metal_p, "line_n_metal": metal_n,
                "tie_vdd": tie_cuts_p + tie_metal_p, "tie_vss": tie_cuts_n + tie_metal_n,
                "contact_p": cuts_p + tie_cuts_p, "contact_n": cuts_n + tie_cuts_n}

    def draw(self, c):
        nb, pb = self.nb, self.pb
        pitch, y0 = self.pitch, self.SEG_Y0
        seg_y = {k: y0 + (4 - k) * pitch for k in (1, 2, 3, 4)}
        top_seg = seg_y[1] + nb.height
        for s, prefix in ((-1, "p"), (1, "n")):
            for k in (1, 2, 3, 4):
                figures = self.segment(c, s, seg_y[k], f"{prefix}{k}")
                # met5 rail from the segment's middle down to the core's bottom edge
                mid = seg_y[k] + nb.height / 2
                figures["rail_vdd"] = mid / (self.vdd_rail[1] - self.vdd_rail[0]) * SHEET[M5]
                figures["rail_vss"] = mid / (self.vss_rail[1] - self.vss_rail[0]) * SHEET[M5]
                self.straps[f"{prefix}{k}"] = figures
        # ---------------- rails (met5) ----------------
        vdd_top = (top_seg + 3.0, top_seg + 11.0)
        for s in (-1, 1):
            side = c.at(0, 0, s)
            side.box(M5, self.vss_rail[0], 0, self.vss_rail[1], top_seg + 1.0)
            side.box(M5, self.vdd_rail[0], 0, self.vdd_rail[1], vdd_top[1])
        c.box(M5, -(self.pb_x1 + 0.5), vdd_top[0], self.pb_x1 + 0.5, vdd_top[1])      # VDD bar
        # ---------------- centre: bottom up ----------------
        pair = Pair()
        px0, py0 = -pair.width / 2, 7.0
        pair.draw(c.at(px0, py0))
        c.box(M5, -(self.NB_X + 0.5), 0, self.NB_X + 0.5, py0 + pair.height + 1.0)   # VSS bar
        # pair buses: sp and sn on two met2 tracks, drp and drn on two met3 tracks below them
        # The units ABBA BAAB mirror A onto B, and both pairs of buses twist at the axis as the
        # input buses do, so that each P net is the mirror image of its N net: sp and drp take
        # the upper tracks on the left and the lower ones on the right.  At the axis sp and drp
        # cross on their own metal, sn on a met3 bridge and drn on a met2 bridge.
        upper_s, lower_s, upper_d, lower_d = (5.0, 6.0), (3.5, 4.5), (2.0, 3.0), (0.5, 1.5)
        bx1, bx2 = px0 + 1.0, -px0 - 1.0

        def track(net, x):
            upper, lower = (upper_s, lower_s) if net[0] == "s" else (upper_d, lower_d)
            return upper if net.endswith("p") == (x < 0) else lower

        for upper, lower, metal, half, near in ((upper_s, lower_s, M2, 0.14, 0.29), (upper_d, lower_d, M3, 0.15, 0.45)):
            c.box(metal, bx1, upper[0], half, upper[1])
            c.box(metal, -half, lower[0], half, upper[1])
            c.box(metal, -half, lower[0], bx2, lower[1])
            c.box(metal, near, upper[0], bx2, upper[1])
        # sn and drn leave their lower tracks just past their own strips nearest the axis
        c.box(M2, bx1, lower_s[0], -1.75, lower_s[1])
        c.box(M3, bx1, lower_d[0], -2.4, lower_d[1])
        for metal, x1, x2 in ((M3, -2.15, 0.9), (M2, -2.9, 1.1)):
            lower, upper = (lower_s, upper_s) if metal == M3 else (lower_d, upper_d)
            c.box(metal, x1, lower[0], 0.15, lower[1])
            c.box(metal, -0.15, lower[0], 0.15, upper[1])
            c.box(metal, -0.15, upper[0], x2, upper[1])
        for xa, (y1, y2) in ((-2.05, lower_s), (0.6, upper_s)):
            c.cuts(VIA2, xa, y1 + 0.15, xa + 0.2, y2 - 0.15, 0.2, 0.2)
        for net in ("sp", "sn", "drp", "drn"):
            x = bx1 + 0.6 if net.endswith("p") else bx2 - 0.6
            c.label(net, METALS[2 if net[0] == "s" else 3], x, sum(track(net, x)) / 2, 0.8, 0.8)
        for unit, term, xc in pair.strips:
            x = px0 + xc
            net = ("sp" if unit == "A" else "sn") if term == "S" else ("drp" if unit == "A" else "drn")
            y1, y2 = track(net, x)
            c.box(M1, x - 0.13, y1, x + 0.13, py0 + pair.diff[1] - 0.05)
            c.cuts(VIA1, x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1, 0.15, 0.17)
            if term == "D":
                c.box(M2, x - 0.2, y1, x + 0.2, y2)
                c.cuts(VIA2, x - 0.1, y1 + 0.15, x + 0.1, y2 - 0.15, 0.2, 0.2)
        # inp and inn buses above the pair, on two tracks (met2 + met3), twisted at the axis so
        # that the two nets are mirror images: inp takes the upper track on the left and the
        # lower on the right, inn the other two.  Each runs out to its edge land on the upper
        # track.  At the axis inp crosses on met3 alone and inn on met2 alone.
        lower = (py0 + pair.height + 1.2, py0 + pair.height + 3.2)
        upper = (py0 + pair.height + 4.0, py0 + pair.height + 6.0)
        legs_y = upper[1] + 1.0
        leg_pitch = LEG_W + 1.5
        leg_x = [(-2.5 + k) * leg_pitch for k in range(6)]
        leg_net = ["inp", "inn", "inp", "inn", "inp", "inn"]     # P N P | N P N about the axis

        def track(net, x):
            return upper if (net == "inp") == (x < 0) else lower

        gap = 0.6
        far = leg_x[-1] + LEG_W / 2
        for s_ in (-1, 1):
            side = c.at(0, 0, s_)
            side.stack(gap, upper[0], self.edge, upper[1], 2, 3)     # inp on the left, inn on the right
            side.stack(gap, lower[0], far, lower[1], 2, 3)           # inn on the left, inp on the right
        c.label("inp", M3, -self.edge + 1.0, sum(upper) / 2, 1.0, 1.0)
        c.label("inn", M3, self.edge - 1.0, sum(upper) / 2, 1.0, 1.0)
        for layer, (ya, yb) in ((M3, (upper, lower)), (M2, (lower, upper))):
            c.box(layer, -gap - 0.2, ya[0], 0.3, ya[1])
            c.box(layer, -0.3, min(ya[0], yb[0]), 0.3, max(ya[1], yb[1]))
            c.box(layer, -0.3, yb[0], gap + 0.2, yb[1])
        for unit, gc in pair.gates:
            x = px0 + gc
            y1, y2 = track("inp" if unit == "A" else "inn", x)
            c.box(M1, x - 0.2, py0 + pair.bar[0] + 0.02, x + 0.2, y2)
            c.cuts(VIA1, x - 0.075, y1 + 0.1, x + 0.075, y2 - 0.1, 0.15, 0.17)
        # termination legs
        gate_x = [px0 + gc for _, gc in pair.gates]
        tops = []
        for x, net in zip(leg_x, leg_net):
            bot, top, _ = res_leg(c, x, legs_y, LEG_W, LEG_L)
            y1, y2 = track(net, x)
            # down to its track in the gaps between the pair's gate strips, at most 2.4 um wide
            for xa, xb in clear_windows(bot[0], bot[2], gate_x, 0.5, 2.4):
                c.box(M1, xa, y1, xb, bot[3])
                c.cuts(VIA1, xa + 0.1, y1 + 0.1, xb - 0.1, y2 - 0.1, 0.15, 0.17)
            tops.append(top)
        ct_bar = (tops[0][3] + 0.5, tops[0][3] + 2.1)
        c.box(M1, leg_x[0] - LEG_W / 2, tops[0][1], leg_x[-1] + LEG_W / 2, ct_bar[1])
        c.stack(-1.0, ct_bar[0], 1.0, ct_bar[1], 1, 4)
        # MIM capacitors on the axis, one bottom plate (VSS) under both
        cap_y1 = ct_bar[1] + 2.5
        caps = [mim(c, 0, cap_y1 + 0.2 + MIM / 2, MIM), mim(c, 0, cap_y1 + 0.2 + MIM * 1.5 + 2.0, MIM)]
        plate = (-MIM / 2 - 3.0, cap_y1, MIM / 2 + 3.0, caps[1][3] + 0.2)
        c.box(M3, *plate)
        for s in (-1, 1):
            side = c.at(0, 0, s)
            side.stack(MIM / 2 + 1.3, plate[1] + 0.5, MIM / 2 + 3.0, plate[3] - 0.5, 3, 5, top_box=False)
            side.box(M5, MIM / 2 + 0.9, plate[1], self.NB_X + 0.5, plate[3])
        # ct spine (met4) from the legs' bar over both top plates to the tap resistor
        rct_y = plate[3] + 1.6
        c.box(M4, -1.0, ct_bar[0], 1.0, rct_y + 2.2)
        bot, top, _ = res_leg(c, 0, rct_y, RCT_W, RCT_L)
        c.stack(bot[0], bot[1], bot[2], bot[3], 1, 4)
        c.stack(top[0] - 0.2, top[1], top[2] + 0.2, top[3], 1, 5, top_box=False)
        c.box(M5, -2.5, top[1] - 0.5, 2.5, vdd_top[0] + 1.0)
        # ports on the rails
        c.label("vdd", M5, -(self.pb_x2 + self.pb_x1) / 2, 2.0, 2.0, 2.0)
        c.label("vss", M5, 0.0, 2.0, 2.0, 2.0)
        self.size = (2 * self.edge, vdd_top[1])
        c.box(BOUNDARY, -self.edge, 0, self.edge, vdd_top[1])
        return self


# ------------------------------------------------------------------------------
# Strap resistances for the benches
# ------------------------------------------------------------------------------
# The rail strap from the core to the clamp is routing outside the drawn core.
# The drawn clamp (layout/clamp.py, 174.6 x 187.7 um, both ports on the edge
# that faces the core) is taken to sit below the core, 100 um of rail from the
# core's bottom edge, where the core's vdd and vss leave on the VDD rails and
# the VSS bar.  The clamp's own resistance is in its strap file.  Each rail
# runs on met4 and met5 in parallel, 20 um wide, and 20 um
# carries 2.6 A on either metal alone (3.4 A on met4, 5.0 A on met5, at the
# figures above).
CLAMP_RUN, CLAMP_WIDTH = 100.0, 20.0


def write_straps(core, path):
    clamp = CLAMP_RUN / CLAMP_WIDTH / (1 / SHEET[M4] + 1 / SHEET[M5])
    lines = ["* ==============================================================================",
             "* rx_core_straps.spice    strap resistances of the drawn core, generated",
             "* ==============================================================================",
             "* Generated by layout/rx_core.py (make layout) from the drawn sizes: do not edit.",
             "* Design-review case S4: the extraction is capacitance only, so the metal and",
             "* contacts of the ESD discharge path are placed here, in ohm, at the kit's",
             "* nominal sheet and cut figures (sky130A.tech).",
             "*",
             "* r_strap_<line>: a segment's line strap (land to drains, down through via2, via1,",
             "* mcon and licon), its body ties and ring bars onto the rail, and the met5 rail down",
             "* to the core's pins; the larger of the pfet (to VDD) and nfet (to VSS) paths,",
             "* because the core has one vdd and one vss port, so both paths are placed on the",
             "* line side and each zap sees at least its own.",
             "* r_contact_<line>: the part of r_strap_<line> that is the segment's own cuts",
             "* (licon, mcon and vias of its drains and body ties), which a measured device",
             "* resistance would hold; the rest is line and rail metal.",
             "* r_strap_vdd, r_strap_vss: the core's pins to the clamp, "
             f"{CLAMP_RUN:g} um of met4 and met5 in parallel, {CLAMP_WIDTH:g} um wide.",
             "*",
             "* segment  line_p  (metal)  line_n  (metal)  tie_vdd  tie_vss  rail_vdd  rail_vss"]
    for name, f in core.straps.items():
        lines.append(f"* {name:8s} {f['line_p']:.3f}  ({f['line_p_metal']:.3f})   {f['line_n']:.3f}  ({f['line_n_metal']:.3f})"
                     f"   {f['tie_vdd']:.3f}    {f['tie_vss']:.3f}    {f['rail_vdd']:.3f}     {f['rail_vss']:.3f}")
    for name, f in core.straps.items():
        paths = [(f["line_p"] + f["tie_vdd"] + f["rail_vdd"], f["contact_p"]),
                 (f["line_n"] + f["tie_vss"] + f["rail_vss"], f["contact_n"])]
        total, contact = max(paths)
        lines.append(f".param r_strap_{name} = {total:.4f}")
        lines.append(f".param r_contact_{name} = {contact:.4f}")
    lines += [f".param r_strap_vdd = {clamp:.4f}", f".param r_strap_vss = {clamp:.4f}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/rx_core.gds")
    parser.add_argument("--cell", default="rx_core", choices=["rx_core", "segment"])
    parser.add_argument("--straps", default="build/layout/rx_core_straps.spice")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    core = Core()
    if args.cell == "segment":
        figures = core.segment(canvas, -1, 0.0, "line")
        canvas.box(M5, -(core.NB_X + core.nb.width + 0.5), 0, -(core.NB_X - 0.5), core.nb.height)
        canvas.box(M5, -(core.pb_x1 + 0.5), 0, -(core.pb_x2 - 0.5), core.nb.height)
        canvas.label("vss", M5, -(core.NB_X + core.nb.width / 2), core.nb.height / 2, 2.0, 2.0)
        canvas.label("vdd", M5, -(core.pb_x2 + core.pb.width / 2), core.nb.height / 2, 2.0, 2.0)
        write(canvas, "esd_segment", Path(args.out))
        print(figures)
        return
    core.draw(canvas)
    write(canvas, "rx_core", Path(args.out))
    write_straps(core, Path(args.straps))
    print(f"rx_core: {core.size[0]:.2f} x {core.size[1]:.2f} um")


if __name__ == "__main__":
    main()
