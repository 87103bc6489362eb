#!/usr/bin/env python3
# ==============================================================================
# offset_loop.py    layout of the offset-cancellation loop
# ==============================================================================
"""Draw offset_loop of ip/offset_loop.spice into a GDS, and write the resistance of its tail path.

    python3 layout/offset_loop.py [--out build/layout/offset_loop.gds] [--straps build/layout/offset_loop_straps.spice]
    python3 layout/offset_loop.py --out GDS --png PICTURE

The cell is symmetric about x = 0 above the tail row, with outp, fp, gn and sp on
the left and their N nets on the right.  From the bottom: Rt in two legs under
the tail ring, which holds Mct, Mt1, Mt2, Ms and the stage tail in one row; the
auxiliary pair; the integrator pair; the Miller capacitors, each in its own
n-well; and the shunt capacitors on gn and gp.  Rf stands at the outer edge as
a serpentine of five legs, and each load leg above it.  Two met3 spines a side
carry fp (outer) and gn (inner) up the cell, and Rz lies under the outer one
between fp and the Miller gates.  The hold switch and its inverter sit left of the
tail ring, below the mirrored halves, and reach fn over met4.

Tail path resistance
--------------------
The extraction is capacitance only, so the contacts, the met2 vss track over
the tail row and the ring metal from the tails' sources to the vss port are
computed here from the drawn sizes and written as r_loop_vss, which the parent
places in series with the loop's vss.  The drains' path to the as node is in
series with the tails' output resistance and is left out.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    BOUNDARY, CUT_OHM, LI, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, PSDM, RPM, SHEET, TAP, VIA1,
    Canvas, cut_array, fingers, picture, res_leg, ring, sd_contacts, via, write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/offset_loop.spice
# ------------------------------------------------------------------------------
SD = 0.30
THIN_W, PITCH, HEAD = 0.35, 1.5, 2.08
LEG_L, RF_LEGS = 100.0, 5                                 # Rf, 500 um
RL_L = 20.0                                               # load leg
RZ_L = 5.0                                                # Miller zero leg
RT_LEGS, RT_L = 2, 50.0                                   # 100 um
CAP_ROWS, CAP_NF, CAP_W, CAP_L = 4, 4, 10.0, 8.0          # Miller, 16 fingers of 10/8 um a side
SHUNT_ROWS = 2                                            # shunt, 8 fingers of 10/8 um a side
PAIR_UNITS, PAIR_W, PAIR_L = "DABBAABBAABBAD", 10.0, 1.5  # 12 fingers of 10/1.5 um a side
STAGE_UNITS, STAGE_W, STAGE_L = "DABBAD", 4.0, 2.5        # 4 fingers of 4/2.5 um a side
MCT = (2, 10.0, 8.0)                                      # nf, finger w, l
MT1 = (4, 6.0, 0.5)
MT2 = (12, 6.0, 0.5)
MS = (8, 6.0, 0.15)
MST = (1, 4.0, 0.5)
MSS = (2, 4.0, 0.15)
HOLD_NF, HOLD_W, HOLD_L = 2, 2.0, 0.15                   # hold switch and its inverter, 2 fingers of 2/0.15 um
HOLD_X0, HOLD_Y0, HOLD_GAP = -39.0, -0.5, 2.0             # switch block's lower-left corner, gap between columns
T, INNER = 0.6, 0.8                                       # ring bar, and its gap to the devices

SERP_X0 = 44.0
G_SPINE = (40.0, 40.6)                                    # gn and gp
F_SPINE = (41.2, 41.8)                                    # fp and fn
TAP_W, TAP_GAP = 0.8, 0.4                                 # tap column between capacitor halves
WELL = 0.18                                               # n-well beyond its tap ring


def serpentine(c, x0, y0, legs, step):
    """Equal straight legs step apart in x, joined by met1 jumpers at the bottom and top in turn.
    Returns every leg's (bottom head, top head) met1 boxes."""
    heads = [res_leg(c, x0 + k * step, y0, THIN_W, LEG_L)[:2] for k in range(legs)]
    lo, hi = sorted((x0, x0 + (legs - 1) * step))
    top = y0 + 2 * HEAD + LEG_L
    c.box(RPM, lo - THIN_W / 2 - 0.2, y0 - 0.2, hi + THIN_W / 2 + 0.2, top + 0.2)
    c.box(PSDM, lo - THIN_W / 2 - 0.11, y0 - 0.11, hi + THIN_W / 2 + 0.11, top + 0.11)
    c.box(NPC, lo - THIN_W / 2 - 0.095, y0 - 0.095, hi + THIN_W / 2 + 0.095, top + 0.095)
    for k in range(legs - 1):
        a, b = heads[k][k % 2], heads[k + 1][k % 2]
        c.box(M1, min(a[0], b[0]), a[1], max(a[2], b[2]), a[3])
    return heads


def res_across(c, xc, yc, l):
    """A res_high_po leg lying along x, centred at (xc, yc).  Returns its left and right head
    met1 boxes."""
    scratch = Canvas()
    heads = res_leg(scratch, 0.0, 0.0, THIN_W, l)[:2]
    half = HEAD + l / 2
    for layer, boxes in scratch.boxes.items():
        for b in boxes:
            c.box(layer, xc + b.bottom / 1000 - half, yc + b.left / 1000,
                  xc + b.top / 1000 - half, yc + b.right / 1000)
    return [(xc + y1 - half, yc + x1, xc + y2 - half, yc + x2) for x1, y1, x2, y2 in heads]


def row_width(nf, l):
    return nf * (SD + l) + SD


# ------------------------------------------------------------------------------
# The cell
# ------------------------------------------------------------------------------
class OffsetLoop:
    def draw(self, c):
        self.counts = {}
        self.tail(c)
        self.pair(c)
        self.stage(c)
        self.miller(c)
        self.shunt(c)
        self.filters(c)
        self.hold_switch(c)
        self.rails(c)
        c.box(BOUNDARY, -self.x_max, self.y_min, self.x_max, self.y_max)
        self.size = (2 * self.x_max, self.y_max - self.y_min)
        return self

    # --------------------------------------------------------------------------
    # tail: Mct, Mt1, Mt2, Ms and the stage tail in one row, Rt underneath
    # --------------------------------------------------------------------------
    def tail(self, c):
        devices = [("mct", MCT), ("mt1", MT1), ("mt2", MT2), ("ms", MS), ("mst1", MST), ("mst2", MST), ("mss", MSS)]
        gap = 1.0
        width = sum(row_width(nf, l) for _, (nf, _, l) in devices) + gap * (len(devices) - 1)
        x = -width / 2
        half = width / 2 + INNER + T
        y0 = 2.0
        top = y0 + MCT[1] + 0.13 + 0.9 + T
        self.tail_ring = (-half, 0.0, half, top)
        ring(c, *self.tail_ring, T, T, PSDM, metal=True)

        # tracks over the rows: vss, as or ts, tx, and tz under ts
        tracks = {"vss": (y0 + 0.4, y0 + 1.4), "as": (y0 + 2.4, y0 + 3.4), "ts": (y0 + 2.4, y0 + 3.4),
                  "tz": (y0 + 1.65, y0 + 2.15), "tx": (y0 + 4.4, y0 + 5.4)}
        stripes_net = {"mct": ("vss", "vss"), "mt1": ("vss", "as"), "mt2": ("vss", "tx"), "ms": ("tx", "as"),
                       "mst1": ("vss", "ts"), "mst2": ("tz", "ts"), "mss": ("vss", "tz")}
        spans = {"as": [], "tx": [], "ts": [], "tz": []}
        tg_bars = []
        vss_licon = vss_via1 = 0
        speedb_y = None
        for name, (nf, w, l) in devices:
            bars = (False, True) if name in ("ms", "mss") else (True, False)
            xs, boxes, (licon, _) = fingers(c, x, y0, nf, w, l, SD, "n", bars=bars)
            for j, xc in enumerate(xs):
                net = stripes_net[name][j % 2]
                spans[net] = spans.get(net, []) + [xc]
                y1, y2 = tracks[net]
                cuts = cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
                if net == "vss" and name in ("mt1", "mt2"):
                    vss_licon += licon
                    vss_via1 += cuts
            if name in ("ms", "mss"):
                bx1, by1, bx2, by2 = boxes["top"]
                cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
                if speedb_y is None:
                    speedb_y = (by2 - 0.1, by2 + 0.4)
                c.box(M1, bx1, by1 - 0.05, bx2, speedb_y[1])
                via(c, 1, bx1, speedb_y[0], bx2, speedb_y[1])
                if name == "ms":
                    self.speedb_at = (half + 1.0, sum(speedb_y) / 2)
            else:
                tg_bars.append(boxes["bottom"])
            x += row_width(nf, l) + gap
        c.box(M2, spans["tx"][0] - 0.2, speedb_y[0], half + 2.0, speedb_y[1])
        self.counts.update({"tail_licon_s": vss_licon, "tail_via1_s": vss_via1, "track_um": 2 * half})

        # vss track across the row onto the ring's side bars; as, tx and ts over their devices
        y1, y2 = tracks["vss"]
        c.box(M2, -half, y1, half, y2)
        for x1 in (-half, half - T):
            cut_array(c, VIA1, x1 + 0.1, y1 + 0.085, x1 + T - 0.1, y2 - 0.085)
        for net in ("as", "tx", "ts", "tz"):
            y1, y2 = tracks[net]
            c.box(M2, min(spans[net]) - 0.2, y1, max(spans[net]) + 0.2, y2)
        self.as_track = (min(spans["as"]), tracks["as"][0], max(spans["as"]), tracks["as"][1])
        self.ts_track = (min(spans["ts"]), tracks["ts"][0], max(spans["ts"]), tracks["ts"][1])

        # tg bus over the bottom gate bars
        for bx1, by1, bx2, by2 in tg_bars:
            cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
        by1, by2 = tg_bars[0][1], tg_bars[0][3]
        c.box(M1, tg_bars[0][0], by1 - 0.05, tg_bars[-1][2], by2 + 0.05)

        # Rt in two legs under the ring: the left heads are vbn (lower) and tg (upper)
        upper = res_across(c, 0.0, -2.0, RT_L)
        lower = res_across(c, 0.0, -2.0 - PITCH, RT_L)
        span = upper[0][0] - 0.2, -2.0 - PITCH - 0.2, upper[1][2] + 0.2, -2.0 + 0.2
        c.box(RPM, span[0] - THIN_W / 2, span[1] - THIN_W / 2, span[2] + THIN_W / 2, span[3] + THIN_W / 2)
        c.box(M1, upper[1][0], lower[1][1], upper[1][2], upper[1][3])
        hx1, hy1, hx2, hy2 = upper[0]
        tx = tg_bars[0][0] + 0.3
        cut_array(c, VIA1, hx1 + 0.3, hy1 + 0.1, hx2 - 0.3, hy2 - 0.1)
        c.box(M2, hx1, hy1, tx + 0.3, hy2)
        c.box(M2, tx - 0.3, hy1, tx + 0.3, by2 + 0.05)
        cut_array(c, VIA1, tx - 0.2, by1, tx + 0.2, by2)
        self.vbn_at = ((lower[0][0] + lower[0][2]) / 2, (lower[0][1] + lower[0][3]) / 2)
        self.y_min = lower[0][1] - 1.0
        self.x_max = max(half + 2.0, upper[1][2] + 1.0)

    # --------------------------------------------------------------------------
    # common-centroid pair in units of two fingers, dummies D tied to vss
    # --------------------------------------------------------------------------
    def pair_row(self, c, y0, units, w, l, tracks, drains, gates):
        """tracks: net -> (y1, y2) above the diffusion's bottom edge; drains: unit -> drain net;
        gates: unit -> (side sign, spine).  Returns the ring box and the track boxes."""
        unit = 2 * l + 3 * SD
        gap = 0.6
        row = len(units) * unit + (len(units) - 1) * gap
        half = row / 2 + INNER + T
        d1 = y0 + T + 1.2
        d2 = d1 + w
        top = d2 + 0.3 + 0.33 + 1.0 + T
        ring(c, -half, y0, half, top, T, T, PSDM, metal=True)
        tracks = {net: (d1 + a, d1 + b) for net, (a, b) in tracks.items()}
        source = [net for net in tracks if net not in drains.values()][0]
        bars = {u: [] for u in gates}
        x = -row / 2
        for u in units:
            bar_side = (False, True) if u in "BD" else (True, False)
            xs, boxes, _ = fingers(c, x, d1, 2, w, l, SD, "n", bars=bar_side)
            if u == "D":
                bx1, by1, bx2, by2 = boxes["top"]
                c.box(LI, bx1, by1, bx2, top - 0.1)
                for xc in xs:
                    c.box(LI, xc - 0.085, y0 + 0.1, xc + 0.085, d1 + 0.1)
            else:
                box = boxes["bottom" if u == "A" else "top"]
                cut_array(c, MCON, box[0] + 0.06, box[1] + 0.08, box[2] - 0.06, box[3] - 0.08)
                bars[u].append(box)
                for xc, net in zip(xs, (source, drains[u], source)):
                    y1, y2 = tracks[net]
                    cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
            x += unit + gap
        c.box(NSDM, -row / 2 - 0.125, d1 - 0.125, row / 2 + 0.125, d2 + 0.125)

        # gate buses on met1 over the bars, out to their spines on met2
        for u, (sign, spine) in gates.items():
            boxes = bars[u]
            y1, y2 = boxes[0][1] - 0.05, boxes[0][3] + 0.05
            end = sign * (row / 2 + 0.3)
            c.box(M1, min(end, boxes[0][0]), y1, max(end, boxes[-1][2]), y2)
            v = sorted((end, end - sign * 0.5))
            via(c, 1, v[0], y1 - 0.1, v[1], y2 + 0.1)
            s = sorted((end, sign * spine[1]))
            c.box(M2, s[0], y1 - 0.1, s[1], y2 + 0.1)
            s = sorted((sign * spine[0], sign * spine[1]))
            via(c, 2, s[0], y1 - 0.1, s[1], y2 + 0.1)
        boxes = {net: (-row / 2, y1, row / 2, y2) for net, (y1, y2) in tracks.items()}
        return (-half, y0, half, top), boxes

    # --------------------------------------------------------------------------
    # auxiliary pair: A is Map (gate gp, drain sn), B is Man (gate gn, drain sp)
    # --------------------------------------------------------------------------
    def pair(self, c):
        y0 = self.tail_ring[3] + 2.4
        tracks = {"as": (0.8, 2.0), "sn": (4.4, 5.6), "sp": (7.8, 9.0)}
        self.pair_ring, boxes = self.pair_row(c, y0, PAIR_UNITS, PAIR_W, PAIR_L, tracks, {"A": "sn", "B": "sp"},
                                              {"A": (1, G_SPINE), "B": (-1, G_SPINE)})
        half = self.pair_ring[2]
        for net, (x1, y1, x2, y2) in boxes.items():
            if net == "sp":
                x1 = -half - 1.5
            if net == "sn":
                x2 = half + 1.5
            c.box(M2, x1, y1, x2, y2)
        self.sp_at = (-half - 0.9, (boxes["sp"][1] + boxes["sp"][3]) / 2)
        self.sn_at = (half + 0.9, (boxes["sn"][1] + boxes["sn"][3]) / 2)

        # as down to the tail on met3
        ax1, ay1, ax2, ay2 = self.as_track
        xc = (ax1 + ax2) / 2
        y1, y2 = boxes["as"][1], boxes["as"][3]
        via(c, 2, xc - 0.4, y1, xc + 0.4, y2)
        via(c, 2, xc - 0.4, ay1, xc + 0.4, ay2)
        c.box(M3, xc - 0.4, ay1, xc + 0.4, y2)

        # rings joined on met1
        for sx in (-1, 1):
            c.box(M1, sx * 8.0 - 1.0, self.tail_ring[3] - T, sx * 8.0 + 1.0, y0 + T)
        self.x_max = max(self.x_max, half + 2.0)

    # --------------------------------------------------------------------------
    # integrator pair: A is Mgp (gate fp, drain gn), B is Mgn (gate fn, drain gp)
    # --------------------------------------------------------------------------
    def stage(self, c):
        y0 = self.pair_ring[3] + 2.0
        tracks = {"ts": (0.3, 1.1), "gn": (1.6, 2.4), "gp": (2.9, 3.7)}
        self.stage_ring, boxes = self.pair_row(c, y0, STAGE_UNITS, STAGE_W, STAGE_L, tracks,
                                               {"A": "gn", "B": "gp"}, {"A": (-1, F_SPINE), "B": (1, F_SPINE)})

        # drains out to the gn and gp spines
        for net, sign in (("gn", -1), ("gp", 1)):
            x1, y1, x2, y2 = boxes[net]
            c.box(M2, min(x1, sign * G_SPINE[1]), y1, max(x2, sign * G_SPINE[1]), y2)
            s = sorted((sign * G_SPINE[0], sign * G_SPINE[1]))
            via(c, 2, s[0], y1, s[1], y2)

        # ts down to the stage tail on met3
        tx1, ty1, tx2, ty2 = self.ts_track
        xc = (tx1 + tx2) / 2
        x1, y1, x2, y2 = boxes["ts"]
        c.box(M2, x1, y1, max(x2, xc + 0.4), y2)
        via(c, 2, xc - 0.4, y1, xc + 0.4, y2)
        via(c, 2, xc - 0.4, ty1, xc + 0.4, ty2)
        c.box(M3, xc - 0.4, ty1, xc + 0.4, y2)

        for sx in (-1, 1):
            c.box(M1, sx * 8.0 - 1.0, self.pair_ring[3] - T, sx * 8.0 + 1.0, y0 + T)

    # --------------------------------------------------------------------------
    # capacitor rows: four 10/8 um fingers a row, two halves about a tap column
    # --------------------------------------------------------------------------
    def cap_rows(self, side, x0, y0, rows, kind, spine, plate_spine):
        """One side's rows in their own tap ring from (x0, y0).  Gates go out to spine; the
        sources, drains and taps join the ring, and plate_spine, when given, joins the ring to
        that spine.  Returns the ring's top and right edges."""
        half_row = row_width(CAP_NF // 2, CAP_L)
        dl = 2 * half_row + 2 * TAP_GAP + TAP_W
        width = dl + 2 * (INNER + T)
        pitch = CAP_W + 0.3 + 0.33 + 1.2
        top = y0 + T + INNER + rows * pitch + T
        tap_implant, body = (NSDM, PSDM) if kind == "p" else (PSDM, NSDM)
        ring(side, x0, y0, x0 + width, top, T, T, tap_implant, metal=True)
        if kind == "p":
            side.box(NWELL, x0 - WELL, y0 - WELL, x0 + width + WELL, top + WELL)
        for r in range(rows):
            yd = y0 + T + INNER + r * pitch
            # two halves of two fingers with a tap column between, so that no diffusion
            # lies more than 15 um from a tap (rule LU.2)
            xs, bars = [], []
            xl = x0 + T + INNER
            for k in range(2):
                stripes, boxes, _ = fingers(side, xl, yd, CAP_NF // 2, CAP_W, CAP_L, SD, kind, bars=(False, True))
                xs += stripes
                bars.append(boxes["top"])
                xl += half_row + 2 * TAP_GAP + TAP_W
            xt = x0 + T + INNER + half_row + TAP_GAP + TAP_W / 2
            side.box(TAP, xt - TAP_W / 2, yd, xt + TAP_W / 2, yd + CAP_W)
            side.box(tap_implant, xt - TAP_W / 2 - 0.125, yd - 0.125, xt + TAP_W / 2 + 0.125, yd + CAP_W + 0.125)
            sd_contacts(side, xt, yd, yd + CAP_W)
            side.box(M1, xt - 0.13, yd + 0.03, xt + 0.13, yd + CAP_W - 0.03)
            xs.append(xt)

            # sources, drains and tap onto a met2 track that meets both side bars
            ty1, ty2 = yd + 3.0, yd + 7.0
            end = plate_spine[1] if plate_spine else x0 + width
            side.box(M2, x0, ty1, end, ty2)
            for xc in xs:
                cut_array(side, VIA1, xc - 0.075, ty1 + 0.085, xc + 0.075, ty2 - 0.085)
            for bx in (x0, x0 + width - T):
                cut_array(side, VIA1, bx + 0.1, ty1 + 0.085, bx + T - 0.1, ty2 - 0.085)
            if plate_spine:
                via(side, 2, plate_spine[0], ty1, plate_spine[1], ty2)

            # gate bars out past the outer side bar to the spine
            for bx1, by1, bx2, by2 in bars:
                cut_array(side, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
            by1, by2 = bars[0][1], bars[0][3]
            side.box(M1, bars[0][0], by1 - 0.05, x0 + width - T - 0.3, by2 + 0.4)
            via(side, 1, x0 + width - T - 0.9, by1 - 0.05, x0 + width - T - 0.3, by2 + 0.4)
            side.box(M2, x0 + width - T - 0.9, by1 - 0.05, spine[1], by2 + 0.4)
            via(side, 2, spine[0], by1 - 0.05, spine[1], by2 + 0.4)
        return top, x0 + width

    # --------------------------------------------------------------------------
    # Miller capacitors: pfet, gate on fp, body, sources and drains on gn
    # --------------------------------------------------------------------------
    def miller(self, c):
        y0 = self.stage_ring[3] + 2.0 + WELL
        for sign in (-1, 1):
            top, right = self.cap_rows(c.at(0, 0, sign), 1.0 + WELL, y0, CAP_ROWS, "p", F_SPINE, G_SPINE)
        self.miller_top = top + WELL
        self.cap_right = right

    # --------------------------------------------------------------------------
    # shunt capacitors: nfet, gate on gn, sources, drains and ring on vss
    # --------------------------------------------------------------------------
    def shunt(self, c):
        y0 = self.miller_top + 2.0
        self.shunt_y0 = y0
        for sign in (-1, 1):
            top, _ = self.cap_rows(c.at(0, 0, sign), 1.0 + WELL, y0, SHUNT_ROWS, "n", G_SPINE, None)
        self.shunt_top = top

    # --------------------------------------------------------------------------
    # Rf: one serpentine a side, fp at the far end; Rz and the load leg
    # --------------------------------------------------------------------------
    def filters(self, c):
        y0 = 0.0
        xl = SERP_X0 + RF_LEGS * PITCH + 1.0
        yl = self.shunt_y0
        xz, yz = sum(F_SPINE) / 2, self.stage_ring[3] + 3.0
        for sign, out in ((-1, "outp"), (1, "outn")):
            side = c.at(0, 0, sign)
            heads = serpentine(side, SERP_X0, y0, RF_LEGS, PITCH)
            zb, zt, _ = res_leg(side, xz, yz, THIN_W, RZ_L)
            # fp: the last leg's bottom head, over to the outer spine
            hx1, hy1, hx2, hy2 = heads[-1][0]
            via(side, 1, hx1, hy1 + 0.3, hx2, hy2 - 0.3)
            side.box(M2, F_SPINE[0], hy1 + 0.3, hx2, hy2 - 0.3)
            via(side, 2, F_SPINE[0], hy1 + 0.3, F_SPINE[1], hy2 - 0.3)
            side.box(M3, F_SPINE[0], hy1 + 0.3, F_SPINE[1], zb[3])

            # Rz under the outer spine, which it splits into fp below and fc above
            side.box(RPM, xz - 0.7, yz - 0.2, xz + 0.7, yz + 2 * HEAD + RZ_L + 0.2)
            side.stack(*zb, 1, 3)
            side.stack(*zt, 1, 3)
            side.box(M3, F_SPINE[0], zt[1], F_SPINE[1], self.miller_top - 1.0)
            ox1, oy1, ox2, oy2 = heads[0][1]
            side.label(out, M1, (ox1 + ox2) / 2, (oy1 + oy2) / 2)

            # load leg: gn at the bottom head, over to the inner spine, which runs from the
            # integrator pair to the shunt capacitors' top row
            bottom, upper, _ = res_leg(side, xl, yl, THIN_W, RL_L)
            side.box(RPM, xl - 0.7, yl - 0.2, xl + 0.7, yl + 2 * HEAD + RL_L + 0.2)
            bx1, by1, bx2, by2 = bottom
            via(side, 1, bx1, by1 + 0.3, bx2, by2 - 0.3)
            side.box(M2, G_SPINE[0], by1 + 0.3, bx2, by2 - 0.3)
            via(side, 2, G_SPINE[0], by1 + 0.3, G_SPINE[1], by2 - 0.3)
            side.box(M3, G_SPINE[0], self.pair_ring[1], G_SPINE[1], self.shunt_top - 1.0)
            self.load_head = upper
        self.serp_top = y0 + 2 * HEAD + LEG_L
        self.x_max = max(self.x_max, xl + 1.5)
        self.top = max(self.shunt_top, self.load_head[3], self.serp_top)

    # --------------------------------------------------------------------------
    # hold switch: nfets in a p-tap ring, pfets in an n-well above, left of the tail
    # --------------------------------------------------------------------------
    def hold_switch(self, c):
        """The switch (left column) and the HOLD inverter (right column) sit below the mirrored
        halves, so they need no mirror image.  fp joins the left spine on met2, fn the right
        spine over met4, and vdd comes down on met4 from the top bar."""
        b = c.at(HOLD_X0, HOLD_Y0)
        dl = row_width(HOLD_NF, HOLD_L)
        left, right = T + INNER, T + INNER + dl + HOLD_GAP
        width = right + dl + INNER + T
        fn_x = (left + dl + 0.6, left + dl + 1.0)
        holdb_x = (right - 0.6, right - 0.2)
        hold_x = (right + dl + 0.1, right + dl + 0.5)
        tracks = {"a": (0.15, 0.55), "b": (0.8, 1.2), "c": (1.45, 1.85)}

        # nfets: Mhn (fn, fp, fn) and Min (vss, holdb, vss), gates on the bottom bars
        ring(b, 0.0, 0.0, width, 0.0 + T + 1.2 + HOLD_W + 1.0 + T, T, T, PSDM, metal=True)
        d1 = T + 1.2
        xs_l, bars_l, _ = fingers(b, left, d1, HOLD_NF, HOLD_W, HOLD_L, SD, "n", bars=(True, False))
        xs_r, bars_r, _ = fingers(b, right, d1, HOLD_NF, HOLD_W, HOLD_L, SD, "n", bars=(True, False))
        n_top = d1 + HOLD_W + 1.0 + T
        self.hold_rows(b, d1, xs_l, xs_r, tracks, fn_x, holdb_x, "vss", width)
        bx1, by1, bx2, by2 = bars_l["bottom"]
        for box in (bars_l["bottom"], bars_r["bottom"]):
            cut_array(b, MCON, box[0] + 0.06, box[1] + 0.08, box[2] - 0.06, box[3] - 0.08)
        b.box(M1, bx1, by1 - 0.05, hold_x[1], by2 + 0.05)
        via(b, 1, hold_x[0], by1 - 0.05, hold_x[1], by2 + 0.05)
        via(b, 2, hold_x[0], by1 - 0.05, hold_x[1], by2 + 0.05)
        hold_low = by1 - 0.05
        b.label("hold", M1, (left + right) / 2 + dl / 2, (by1 + by2) / 2, w=0.3, h=0.3)

        # vss: the ring's right bar over to the tail ring's left bar
        b.box(M1, width - T, 2.0, self.tail_ring[0] - HOLD_X0 + T, 3.0)

        # pfets: Mhp (fn, fp, fn) gate holdb and Mip (vdd, holdb, vdd) gate hold, on the top bars
        p0 = n_top + 1.7
        p_top = p0 + T + INNER + HOLD_W + 0.3 + 0.33 + 1.0 + T
        ring(b, 0.0, p0, width, p_top, T, T, NSDM, metal=True)
        b.box(NWELL, -WELL, p0 - WELL, width + WELL, p_top + WELL)
        d1 = p0 + T + INNER
        xs_l, bars_l, _ = fingers(b, left, d1, HOLD_NF, HOLD_W, HOLD_L, SD, "p", bars=(False, True))
        xs_r, bars_r, _ = fingers(b, right, d1, HOLD_NF, HOLD_W, HOLD_L, SD, "p", bars=(False, True))
        self.hold_rows(b, d1, xs_l, xs_r, tracks, fn_x, holdb_x, "vdd", width)
        for box, x_to in ((bars_l["top"], holdb_x), (bars_r["top"], hold_x)):
            gx1, gy1, gx2, gy2 = box
            cut_array(b, MCON, gx1 + 0.06, gy1 + 0.08, gx2 - 0.06, gy2 - 0.08)
            via(b, 1, gx1, gy1 - 0.05, gx2, gy2 + 0.3)
            b.box(M2, min(gx1, x_to[0]), gy1 - 0.05, max(gx2, x_to[1]), gy2 + 0.3)
            via(b, 2, x_to[0], gy1 - 0.05, x_to[1], gy2 + 0.3)
            gate_top = gy2 + 0.3
        b.box(M3, holdb_x[0], T + 1.2 + tracks["c"][0], holdb_x[1], gate_top)
        b.box(M3, hold_x[0], hold_low, hold_x[1], gate_top)

        # fn up to met4 and across to the right spine
        fn_top = p_top + 1.2
        b.box(M3, fn_x[0], T + 1.2 + tracks["a"][0], fn_x[1], fn_top + 0.8)
        via(b, 3, fn_x[0], fn_top, fn_x[1], fn_top + 0.8)
        y1, y2 = HOLD_Y0 + fn_top, HOLD_Y0 + fn_top + 0.8
        c.box(M4, HOLD_X0 + fn_x[0], y1, F_SPINE[1], y2)
        via(c, 3, F_SPINE[0], y1, F_SPINE[1], y2)

        # vdd: a stack on the n-well ring's top bar, met4 up to the rail in rails()
        self.hold_vdd = (HOLD_X0 + 0.6, HOLD_Y0 + p_top - T, HOLD_X0 + 2.0, HOLD_Y0 + p_top)
        b.stack(0.6, p_top - T, 2.0, p_top, 1, 4)

    def hold_rows(self, b, d1, xs_l, xs_r, tracks, fn_x, holdb_x, rail, width):
        """met2 tracks over one row of the hold switch: fn (a) out to its met3 riser, the right
        device's rail stripes (b) onto the ring's right bar, fp (c, left) out to the fp spine and
        holdb (c, right) to its riser."""
        ya = (d1 + tracks["a"][0], d1 + tracks["a"][1])
        yb = (d1 + tracks["b"][0], d1 + tracks["b"][1])
        yc = (d1 + tracks["c"][0], d1 + tracks["c"][1])
        b.box(M2, xs_l[0] - 0.2, ya[0], fn_x[1], ya[1])
        for xc in (xs_l[0], xs_l[2]):
            cut_array(b, VIA1, xc - 0.075, ya[0] + 0.085, xc + 0.075, ya[1] - 0.085)
        via(b, 2, fn_x[0], ya[0], fn_x[1], ya[1])
        b.box(M2, xs_r[0] - 0.2, yb[0], width, yb[1])
        for xc in (xs_r[0], xs_r[2]):
            cut_array(b, VIA1, xc - 0.075, yb[0] + 0.085, xc + 0.075, yb[1] - 0.085)
        cut_array(b, VIA1, width - T + 0.1, yb[0] + 0.085, width - 0.1, yb[1] - 0.085)
        b.box(M2, -F_SPINE[1] - HOLD_X0, yc[0], xs_l[1] + 0.2, yc[1])
        cut_array(b, VIA1, xs_l[1] - 0.075, yc[0] + 0.085, xs_l[1] + 0.075, yc[1] - 0.085)
        via(b, 2, -F_SPINE[1] - HOLD_X0, yc[0], -F_SPINE[0] - HOLD_X0, yc[1])
        b.box(M2, holdb_x[0], yc[0], xs_r[1] + 0.2, yc[1])
        cut_array(b, VIA1, xs_r[1] - 0.075, yc[0] + 0.085, xs_r[1] + 0.075, yc[1] - 0.085)
        via(b, 2, holdb_x[0], yc[0], holdb_x[1], yc[1])

    # --------------------------------------------------------------------------
    # rails: vss on met3 and vdd on met4 along the top, ports
    # --------------------------------------------------------------------------
    def rails(self, c):
        vss_bar = (self.top + 1.0, self.top + 2.0)
        vdd_bar = (self.top + 2.6, self.top + 3.6)
        c.box(M3, -self.x_max + 0.5, vss_bar[0], self.x_max - 0.5, vss_bar[1])
        c.box(M4, -self.x_max + 0.5, vdd_bar[0], self.x_max - 0.5, vdd_bar[1])
        lx1, ly1, lx2, ly2 = self.load_head
        hx1, hy1, hx2, _ = self.hold_vdd
        c.box(M4, hx1, hy1, hx2, vdd_bar[1])
        for sign in (-1, 1):
            side = c.at(0, 0, sign)
            # load heads up to vdd
            side.stack(lx1, ly2 - 1.2, lx2, ly2, 1, 4)
            side.box(M4, lx1, ly2 - 1.2, lx2, vdd_bar[1])
            # vss strap from the integrator ring's top bar through the shunt rings to the bar
            ring_top = self.stage_ring[3]
            side.stack(20.0, ring_top - T, 22.0, ring_top, 1, 3)
            side.stack(20.0, self.shunt_y0, 22.0, self.shunt_y0 + T, 1, 3)
            side.stack(20.0, self.shunt_top - T, 22.0, self.shunt_top, 1, 3)
            side.box(M3, 20.0, ring_top - T, 22.0, vss_bar[1])

        c.label("sp", M2, *self.sp_at)
        c.label("sn", M2, *self.sn_at)
        c.label("vbn", M1, *self.vbn_at)
        c.label("speedb", M2, *self.speedb_at)
        c.label("vss", M1, 0.0, self.tail_ring[1] + T / 2)
        c.label("vdd", M4, 0.0, sum(vdd_bar) / 2)
        c.box(M4, -1.0, vdd_bar[1] + 0.6, 1.0, vdd_bar[1] + 1.6)
        c.label("pdb", M4, 0.0, vdd_bar[1] + 1.1)
        self.y_max = vdd_bar[1] + 2.6

    # --------------------------------------------------------------------------
    # tail path resistance
    # --------------------------------------------------------------------------
    def straps(self):
        n = self.counts
        parts = {"licon": CUT_OHM["licon_n"] / n["tail_licon_s"], "via1": CUT_OHM[VIA1] / n["tail_via1_s"]}
        # the vss track is fed from both side bars and loaded along its length
        parts["track"] = SHEET[M2] * n["track_um"] / 1.0 / 12
        # the side bars reach the port at the middle of the bottom bar, half the ring each way
        parts["ring"] = SHEET[M1] * n["track_um"] / 2 / T / 2
        return parts


def write_straps(loop, path):
    parts = loop.straps()
    total = sum(parts.values())
    lines = ["* ==============================================================================",
             "* offset_loop_straps.spice    tail path resistance of the drawn loop, generated",
             "* ==============================================================================",
             "* Generated by layout/offset_loop.py (make layout) from the drawn sizes.",
             "* The extraction is capacitance only, so the contacts and ring metal from the",
             "* tails' sources to the vss port are placed here, in ohm, at the kit's figures.",
             "*",
             "* vss  " + "  ".join(f"{name} {value:.4f}" for name, value in parts.items()) + f"  total {total:.4f}",
             f".param r_loop_vss = {total:.4f}", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/offset_loop.gds")
    parser.add_argument("--straps", default="build/layout/offset_loop_straps.spice")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    loop = OffsetLoop().draw(canvas)
    write(canvas, "offset_loop", Path(args.out))
    total = write_straps(loop, Path(args.straps))
    print(f"offset_loop: {loop.size[0]:.2f} x {loop.size[1]:.2f} um, r_loop_vss {total * 1e3:.1f} mohm")


if __name__ == "__main__":
    main()
