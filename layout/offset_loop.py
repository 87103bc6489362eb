#!/usr/bin/env python3
# ==============================================================================
# offset_loop.py    layout of the offset-cancellation loop
# ==============================================================================
"""Draw offset_loop of ip/offset_loop.spice into a GDS, and write the resistance of its tail path.

    python3 layout/offset_loop.py [--out build/layout/offset_loop.gds] [--straps build/layout/offset_loop_straps.spice]
    python3 layout/offset_loop.py --out GDS --png PICTURE

The cell is symmetric about x = 0, the P side (outp, fp, sp) on the left.  From
the bottom: Rt lying in two legs under the tail's p+ ring, which holds Mct, Mt1,
Mt2 and Ms in one row; the auxiliary pair, common-centroid in units of two
fingers with a dummy at each end; and the two filter capacitors side by side.
Rf and Rd of each side stand at the outer edge as one serpentine of equal
legs, Rf first, so that fp is the jumper between its fifth and sixth legs.
A met3 spine on each side carries fp or fn up past the pair and the capacitor.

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
    BOUNDARY, CUT_OHM, LI, LICON, M1, M2, M3, MCON, NPC, NSDM, PSDM, RPM, SHEET, TAP, VIA1, VIA2,
    Canvas, cut_array, fingers, picture, res_leg, ring, sd_contacts, via, write)


# ------------------------------------------------------------------------------
# Device sizes, as in ip/offset_loop.spice
# ------------------------------------------------------------------------------
SD = 0.30
THIN_W, PITCH, HEAD = 0.35, 1.5, 2.08
LEG_L, RF_LEGS, RD_LEGS = 100.0, 5, 23                   # 500 um and 2300 um
RT_LEGS, RT_L = 2, 50.0                                   # 100 um
CAP_ROWS, CAP_NF, CAP_W, CAP_L = 4, 4, 10.0, 8.0          # 16 fingers of 10/8 um a side
PAIR_UNITS, PAIR_W, PAIR_L = "DABBAABBAABBAD", 10.0, 1.5  # 12 fingers of 10/1.5 um a side
MCT = (2, 10.0, 8.0)                                      # nf, finger w, l
MT1 = (4, 6.0, 0.5)
MT2 = (12, 6.0, 0.5)
MS = (8, 6.0, 0.15)
T, INNER = 0.6, 0.8                                       # ring bar, and its gap to the devices

SERP_X0 = 42.0
SPINE = (40.0, 40.6)
TAP_W, TAP_GAP = 0.8, 0.4                                 # p+ tap column between capacitor halves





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
        self.caps(c)
        self.filters(c)
        self.vss(c)
        c.box(BOUNDARY, -self.x_max, self.y_min, self.x_max, self.y_max)
        self.size = (2 * self.x_max, self.y_max - self.y_min)
        return self

    # --------------------------------------------------------------------------
    # tail: Mct, Mt1, Mt2 and Ms in one row, Rt underneath
    # --------------------------------------------------------------------------
    def tail(self, c):
        devices = [("mct", MCT, "n"), ("mt1", MT1, "n"), ("mt2", MT2, "n"), ("ms", MS, "n")]
        gap = 1.0
        width = sum(row_width(nf, l) for _, (nf, _, l), _ in devices) + gap * (len(devices) - 1)
        x = -width / 2
        half = width / 2 + INNER + T
        y0 = 2.0
        top = y0 + MCT[1] + 0.13 + 0.9 + T
        self.tail_ring = (-half, 0.0, half, top)
        ring(c, *self.tail_ring, T, T, PSDM, metal=True)

        # tracks over the 6 um rows: vss, as, tx
        tracks = {"vss": (y0 + 0.4, y0 + 1.4), "as": (y0 + 2.4, y0 + 3.4), "tx": (y0 + 4.4, y0 + 5.4)}
        stripes_net = {"mct": ("vss", "vss"), "mt1": ("vss", "as"), "mt2": ("vss", "tx"), "ms": ("tx", "as")}
        spans = {"as": [], "tx": []}
        tg_bars = []
        vss_licon = vss_via1 = 0
        for name, (nf, w, l), kind in devices:
            bars = (False, True) if name == "ms" else (True, False)
            xs, boxes, (licon, _) = fingers(c, x, y0, nf, w, l, SD, kind, bars=bars)
            for j, xc in enumerate(xs):
                net = stripes_net[name][j % 2]
                y1, y2 = tracks[net]
                cuts = cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
                if net in spans:
                    spans[net] += [xc]
                if net == "vss" and name in ("mt1", "mt2"):
                    vss_licon += licon
                    vss_via1 += cuts
            if name == "ms":
                bx1, by1, bx2, by2 = boxes["top"]
                cut_array(c, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
                c.box(M1, bx1, by1 - 0.05, bx2, by2 + 0.4)
                via(c, 1, bx1, by2 - 0.1, bx2, by2 + 0.4)
                c.box(M2, bx1, by2 - 0.1, half + 2.0, by2 + 0.4)
                self.speedb_at = (half + 1.0, by2 + 0.15)
            else:
                tg_bars.append(boxes["bottom"])
            x += row_width(nf, l) + gap
        self.counts.update({"tail_licon_s": vss_licon, "tail_via1_s": vss_via1, "track_um": 2 * half})

        # vss track across the row onto the ring's side bars; as and tx over their devices
        y1, y2 = tracks["vss"]
        c.box(M2, -half, y1, half, y2)
        for x1 in (-half, half - T):
            cut_array(c, VIA1, x1 + 0.1, y1 + 0.085, x1 + T - 0.1, y2 - 0.085)
        for net, xs in spans.items():
            y1, y2 = tracks[net]
            c.box(M2, min(xs) - 0.2, y1, max(xs) + 0.2, y2)
        self.as_track = (min(spans["as"]), tracks["as"][0], max(spans["as"]), tracks["as"][1])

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
    # auxiliary pair: A is Map (fp, drain sn), B is Man (fn, drain sp), D dummies to vss
    # --------------------------------------------------------------------------
    def pair(self, c):
        unit = 2 * PAIR_L + 3 * SD
        gap = 0.6
        row = len(PAIR_UNITS) * unit + (len(PAIR_UNITS) - 1) * gap
        half = row / 2 + INNER + T
        y0 = self.tail_ring[3] + 2.4
        d1 = y0 + T + 1.2
        d2 = d1 + PAIR_W
        top = d2 + 0.3 + 0.33 + 1.0 + T
        self.pair_ring = (-half, y0, half, top)
        ring(c, *self.pair_ring, T, T, PSDM, metal=True)
        tracks = {"as": (d1 + 0.8, d1 + 2.0), "sn": (d1 + 4.4, d1 + 5.6), "sp": (d1 + 7.8, d1 + 9.0)}
        gates = {"A": [], "B": []}
        x = -row / 2
        for u in PAIR_UNITS:
            bars = (False, True) if u in "BD" else (True, False)
            xs, boxes, _ = fingers(c, x, d1, 2, PAIR_W, PAIR_L, SD, "n", bars=bars)
            if u == "D":
                bx1, by1, bx2, by2 = boxes["top"]
                c.box(LI, bx1, by1, bx2, top - 0.1)
                for xc in xs:
                    c.box(LI, xc - 0.085, y0 + 0.1, xc + 0.085, d1 + 0.1)
            else:
                box = boxes["bottom" if u == "A" else "top"]
                cut_array(c, MCON, box[0] + 0.06, box[1] + 0.08, box[2] - 0.06, box[3] - 0.08)
                gates[u].append(box)
                for xc, net in zip(xs, ("as", "sn" if u == "A" else "sp", "as")):
                    y1, y2 = tracks[net]
                    cut_array(c, VIA1, xc - 0.075, y1 + 0.085, xc + 0.075, y2 - 0.085)
            x += unit + gap
        c.box(NSDM, -row / 2 - 0.125, d1 - 0.125, row / 2 + 0.125, d2 + 0.125)
        for net, (y1, y2) in tracks.items():
            x1, x2 = -row / 2, row / 2
            if net == "sp":
                x1 = -half - 1.5
            if net == "sn":
                x2 = half + 1.5
            c.box(M2, x1, y1, x2, y2)
        self.sp_at = (-half - 0.9, sum(tracks["sp"]) / 2)
        self.sn_at = (half + 0.9, sum(tracks["sn"]) / 2)

        # fp and fn buses on met1 over the gate bars, out to the spines on met2
        self.pair_gate_y = {}
        for u, sign in (("A", -1), ("B", 1)):
            boxes = gates[u]
            y1, y2 = boxes[0][1] - 0.05, boxes[0][3] + 0.05
            end = sign * (row / 2 + 0.3)
            x1, x2 = sorted((end, boxes[0][0] if sign < 0 else boxes[-1][2]))
            x1, x2 = min(x1, boxes[0][0]), max(x2, boxes[-1][2])
            c.box(M1, x1, y1, x2, y2)
            v = sorted((end, end - sign * 0.5))
            via(c, 1, v[0], y1 - 0.1, v[1], y2 + 0.1)
            s = sorted((end, sign * SPINE[1]))
            c.box(M2, s[0], y1 - 0.1, s[1], y2 + 0.1)
            s = sorted((sign * SPINE[0], sign * SPINE[1]))
            via(c, 2, s[0], y1 - 0.1, s[1], y2 + 0.1)
            self.pair_gate_y[u] = (y1 - 0.1, y2 + 0.1)

        # as down to the tail on met3
        ax1, ay1, ax2, ay2 = self.as_track
        xc = (ax1 + ax2) / 2
        y1, y2 = tracks["as"]
        via(c, 2, xc - 0.4, y1, xc + 0.4, y2)
        via(c, 2, xc - 0.4, ay1, xc + 0.4, ay2)
        c.box(M3, xc - 0.4, ay1, xc + 0.4, y2)

        # rings joined on met1
        for sx in (-1, 1):
            c.box(M1, sx * 8.0 - 1.0, self.tail_ring[3] - T, sx * 8.0 + 1.0, y0 + T)
        self.x_max = max(self.x_max, half + 2.0)

    # --------------------------------------------------------------------------
    # filter capacitors: four rows of four 10/8 um fingers a side, gates up the spine
    # --------------------------------------------------------------------------
    def caps(self, c):
        half_row = row_width(CAP_NF // 2, CAP_L)
        dl = 2 * half_row + 2 * TAP_GAP + TAP_W
        width = dl + 2 * (INNER + T)
        y0 = self.pair_ring[3] + 2.0
        pitch = CAP_W + 0.3 + 0.33 + 1.2
        top = y0 + T + INNER + CAP_ROWS * pitch + T
        self.cap_top = top
        for sign in (-1, 1):
            side = c.at(0, 0, sign)
            x0 = 1.0
            ring(side, x0, y0, x0 + width, top, T, T, PSDM, metal=True)
            for r in range(CAP_ROWS):
                yd = y0 + T + INNER + r * pitch
                # two halves of two fingers with a p+ tap column between, so that no n+
                # lies more than 15 um from a p+ tap (rule LU.2)
                xs, bars = [], []
                xl = x0 + T + INNER
                for k in range(2):
                    stripes, boxes, _ = fingers(side, xl, yd, CAP_NF // 2, CAP_W, CAP_L, SD, "n", bars=(False, True))
                    xs += stripes
                    bars.append(boxes["top"])
                    xl += half_row + 2 * TAP_GAP + TAP_W
                xt = x0 + T + INNER + half_row + TAP_GAP + TAP_W / 2
                side.box(TAP, xt - TAP_W / 2, yd, xt + TAP_W / 2, yd + CAP_W)
                side.box(PSDM, xt - TAP_W / 2 - 0.125, yd - 0.125, xt + TAP_W / 2 + 0.125, yd + CAP_W + 0.125)
                sd_contacts(side, xt, yd, yd + CAP_W)
                side.box(M1, xt - 0.13, yd + 0.03, xt + 0.13, yd + CAP_W - 0.03)
                xs.append(xt)

                # sources, drains and tap onto a met2 track that meets both side bars
                ty1, ty2 = yd + 3.0, yd + 7.0
                side.box(M2, x0, ty1, x0 + width, ty2)
                for xc in xs:
                    cut_array(side, VIA1, xc - 0.075, ty1 + 0.085, xc + 0.075, ty2 - 0.085)
                for bx in (x0, x0 + width - T):
                    cut_array(side, VIA1, bx + 0.1, ty1 + 0.085, bx + T - 0.1, ty2 - 0.085)

                # gate bars out past the outer side bar to the spine
                for bx1, by1, bx2, by2 in bars:
                    cut_array(side, MCON, bx1 + 0.06, by1 + 0.08, bx2 - 0.06, by2 - 0.08)
                by1, by2 = bars[0][1], bars[0][3]
                side.box(M1, bars[0][0], by1 - 0.05, x0 + width - T - 0.3, by2 + 0.4)
                via(side, 1, x0 + width - T - 0.9, by1 - 0.05, x0 + width - T - 0.3, by2 + 0.4)
                side.box(M2, x0 + width - T - 0.9, by1 - 0.05, SPINE[1], by2 + 0.4)
                via(side, 2, SPINE[0], by1 - 0.05, SPINE[1], by2 + 0.4)
            # ring to the pair's ring
            side.box(M1, 20.0, self.pair_ring[3] - T, 22.0, y0 + T)
        self.cap_x = 1.0 + width
        self.y_max = top + 1.0

    # --------------------------------------------------------------------------
    # Rf and Rd: one serpentine a side, fp at the jumper after Rf's last leg
    # --------------------------------------------------------------------------
    def filters(self, c):
        y0 = 0.0
        legs = RF_LEGS + RD_LEGS
        for sign, out in ((-1, "outp"), (1, "outn")):
            side = c.at(0, 0, sign)
            heads = serpentine(side, SERP_X0, y0, legs, PITCH)
            # fp: the bottom jumper between the last Rf leg and the first Rd leg, over to the spine
            jx = SERP_X0 + (RF_LEGS - 0.5) * PITCH
            jy1, jy2 = heads[RF_LEGS][0][1], heads[RF_LEGS][0][3]
            via(side, 1, jx - 0.3, jy1 + 0.3, jx + 0.3, jy2 - 0.3)
            side.box(M2, SPINE[0], jy1 + 0.3, jx + 0.3, jy2 - 0.3)
            via(side, 2, SPINE[0], jy1 + 0.3, SPINE[1], jy2 - 0.3)
            side.box(M3, SPINE[0], jy1 + 0.3, SPINE[1], self.cap_top - 1.0)
            ox1, oy1, ox2, oy2 = heads[0][1]
            side.label(out, M1, (ox1 + ox2) / 2, (oy1 + oy2) / 2)
            self.vss_heads = heads[-1][1]
        self.serp_top = y0 + 2 * HEAD + LEG_L
        self.x_max = max(self.x_max, SERP_X0 + (legs - 1) * PITCH + 1.5)
        self.y_max = max(self.y_max, self.serp_top + 3.0)

    # --------------------------------------------------------------------------
    # vss: the Rd ends and the capacitor rings on a met3 bar along the top
    # --------------------------------------------------------------------------
    def vss(self, c):
        bar = (self.serp_top + 1.0, self.serp_top + 2.0)
        c.box(M3, -self.x_max + 0.5, bar[0], self.x_max - 0.5, bar[1])
        vx1, vy1, vx2, vy2 = self.vss_heads
        for sign in (-1, 1):
            side = c.at(0, 0, sign)
            side.box(M1, vx1, vy1, vx2, bar[1])
            side.stack(vx1, bar[0], vx2, bar[1], 1, 3)
            side.box(M3, 20.0, self.cap_top - T, 22.0, bar[1])
            side.stack(20.0, self.cap_top - T, 22.0, self.cap_top, 1, 3)

        c.label("sp", M2, *self.sp_at)
        c.label("sn", M2, *self.sn_at)
        c.label("vbn", M1, *self.vbn_at)
        c.label("speedb", M2, *self.speedb_at)
        c.label("vss", M1, 0.0, self.tail_ring[1] + T / 2)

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
