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
between fp and the Miller gates.  The hold switch and the two halves of its inverter
form a mirrored row of their own between the integrator pair and the Miller capacitors.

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
HOLD_W, HOLD_L = 2.0, 0.15                                # hold switch and inverter halves, fingers of 2/0.15 um
HOLD_GAP = 2.0                                            # switch to each inverter half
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


def span(xs, ys):
    """Box corners from an x pair in either order and a y pair."""
    x1, x2 = sorted(xs)
    return x1, ys[0], x2, ys[1]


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
        self.hold_switch(c)
        self.miller(c)
        self.shunt(c)
        self.filters(c)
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
        y0 = self.switch_top + 2.0 + WELL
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
        xz, yz = sum(F_SPINE) / 2, self.switch_top + 3.0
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
    # hold switch: nfets in a p-tap ring, pfets in an n-well above, between the
    # integrator and the Miller capacitors
    # --------------------------------------------------------------------------
    def hold_switch(self, c):
        """Each ring holds the switch (fp, mid, fn: two fingers in series) at the centre and one
        half of the HOLD inverter on either side, so the row mirrors about x = 0 in its nets as
        well as its shapes, and holdb, which sits at VDD while the loop runs, reaches fp and fn
        alike.  hold comes up the axis on met4 from the bottom edge, vdd down it from the rail."""
        dl = row_width(2, HOLD_L)
        inv = dl / 2 + HOLD_GAP
        half = inv + dl + INNER + T
        riser = (dl / 2 + 0.8, dl / 2 + 1.2)
        tracks = {"a": (0.15, 0.55), "b": (0.8, 1.2), "c": (1.45, 1.85)}

        # nfets: gates on the bottom bars, all hold
        y0 = self.stage_ring[3] + 2.0
        d1 = y0 + T + 1.2
        n_top = d1 + HOLD_W + 1.0 + T
        ring(c, -half, y0, half, n_top, T, T, PSDM, metal=True)
        bars = self.hold_row(c, d1, "n", (True, False), inv, half, tracks, riser)
        for bx1, by1, bx2, by2 in bars:
            cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
        by1, by2 = bars[0][1] - 0.1, bars[0][3] - 0.02
        c.box(M1, -inv - dl, by1, inv + dl, by2)
        c.stack(-0.2, by1, 0.2, by2, 1, 4)
        hold_low = by1
        for sx in (-1, 1):
            c.box(M1, sx * (half - 1.6), self.stage_ring[3] - T, sx * (half - 0.6), y0 + T)

        # hold up the axis from the bottom edge, where it is labelled
        c.box(M4, -0.2, self.y_min + 0.5, 0.2, by2)
        c.label("hold", M4, 0.0, self.y_min + 0.9, w=0.3, h=0.3)

        # pfets: the switch's gate (holdb) on its bottom bar, the inverter halves' (hold) on
        # their top bars
        p0 = n_top + 1.7 + WELL
        d1 = p0 + T + 1.2
        p_top = d1 + HOLD_W + 0.3 + 0.33 + 1.0 + T
        ring(c, -half, p0, half, p_top, T, T, NSDM, metal=True)
        c.box(NWELL, -half - WELL, p0 - WELL, half + WELL, p_top + WELL)
        bars = self.hold_row(c, d1, "p", None, inv, half, tracks, riser)
        gx1, gy1, gx2, gy2 = bars[1]
        cut_array(c, MCON, gx1 + 0.06, gy1 + 0.08, gx2 - 0.06, gy2 - 0.08)
        gy1, gy2 = gy1 - 0.1, gy2 - 0.02
        c.box(M1, gx1, gy1, gx2, gy2)
        via(c, 1, -0.3, gy1, 0.3, gy2)
        c.box(M2, -riser[1], gy1, riser[1], gy2)
        for sx in (-1, 1):
            via(c, 2, *span((sx * riser[0], sx * riser[1]), (gy1, gy2)))
        for bx1, by1, bx2, by2 in (bars[0], bars[2]):
            cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
        ty1, ty2 = bars[0][1] + 0.02, bars[0][3] + 0.1
        c.box(M1, -inv - dl, ty1, inv + dl, ty2)
        c.stack(-0.2, ty1, 0.2, ty2, 1, 3)
        c.box(M3, -0.2, hold_low, 0.2, ty2)

        # holdb risers on met3, from the nfets' holdb track to the pfets'
        yb = self.stage_ring[3] + 2.0 + T + 1.2 + tracks["b"][0]
        for sx in (-1, 1):
            c.box(M3, *span((sx * riser[0], sx * riser[1]), (yb, d1 + tracks["b"][1])))

        # vdd: a stack on the n-well ring's top bar, met4 up to the rail in rails()
        self.hold_vdd = (-0.4, p_top - T, 0.4, p_top)
        c.stack(-0.4, p_top - T, 0.4, p_top, 1, 4)
        self.switch_top = p_top + WELL

    def hold_row(self, c, d1, kind, bars, inv, half, tracks, riser):
        """One ring's devices and met2 tracks: the switch at the centre, fp on its left stripe and
        fn on its right one, each taken out to its spine (c); the inverter halves' rail stripes
        to the ring's side bars (a) and their holdb stripes to the risers (b).  Returns the
        gate bars of the left half, the switch and the right half."""
        dl = row_width(2, HOLD_L)
        inverter_bars = bars or (False, True)
        switch_bars = bars or (True, False)
        xs, found = {}, []
        for name, x0, side in (("left", -inv - dl, inverter_bars), ("switch", -dl / 2, switch_bars),
                               ("right", inv, inverter_bars)):
            stripes, boxes, _ = fingers(c, x0, d1, 2, HOLD_W, HOLD_L, SD, kind, bars=side)
            xs[name] = stripes
            found.append(boxes["bottom" if side[0] else "top"])
        ya, yb, yc = ((d1 + a, d1 + b) for a, b in (tracks["a"], tracks["b"], tracks["c"]))
        for sx, name, spine in ((-1, "left", F_SPINE), (1, "right", F_SPINE)):
            outer, middle, inner = xs[name] if sx < 0 else xs[name][::-1]
            # rail stripes onto the side bar
            c.box(M2, *span((sx * half, inner - sx * 0.2), ya))
            for xc in (outer, inner):
                cut_array(c, VIA1, xc - 0.075, ya[0] + 0.085, xc + 0.075, ya[1] - 0.085)
            cut_array(c, VIA1, *span((sx * (half - T + 0.1), sx * (half - 0.1)), (ya[0] + 0.085, ya[1] - 0.085)))
            # holdb stripe over to its riser
            c.box(M2, *span((middle + sx * 0.2, sx * riser[0]), yb))
            cut_array(c, VIA1, middle - 0.075, yb[0] + 0.085, middle + 0.075, yb[1] - 0.085)
            via(c, 2, *span((sx * riser[0], sx * riser[1]), yb))
            # fp (left) and fn (right) from the switch's outer stripe out to the spine
            end = xs["switch"][0] if sx < 0 else xs["switch"][2]
            c.box(M2, *span((sx * spine[1], end - sx * 0.2), yc))
            cut_array(c, VIA1, end - 0.075, yc[0] + 0.085, end + 0.075, yc[1] - 0.085)
            via(c, 2, *span((sx * spine[0], sx * spine[1]), yc))
        return found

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
