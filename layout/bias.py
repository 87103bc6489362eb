#!/usr/bin/env python3
# ==============================================================================
# bias.py    layout of the tail-current mirror and SPEED decode
# ==============================================================================
"""Draw the bias cell of ip/bias.spice into a GDS with klayout.db.

    python3 layout/bias.py [--out build/layout/bias.gds]
    python3 layout/bias.py --out GDS --png PICTURE

From the left: Rvb as one straight res_high_po leg, the mirror row, the SPEEDB
switch, the SPEED inverter's nfet, the VBC diode, the PD inverter's nfet and the
power-down pull-downs on IREF, VBN and VBC, then the five pfets in their n-well
above the tracks, and the two decoupling gates stacked at the right end.  The mirror row holds the IREF diode (A), the cascode-gate generator's
unit (C) and the switched unit (B) in the order D A C B D, with dummies D at
both ends.  A and B sit symmetric about C's gate, which is the row's axis.

Each unit stays one 4/0.5 um finger, as every tail counts in these units.
Splitting each into two 2 um fingers would give A, B and C one centroid, but
the narrow fingers' higher threshold raised every tail by 6 to 14% at tt and
the offset loop's by up to 26% (ss_cold, 1 Gb/s), so the split was dropped.

Every signal runs on a met2 track across the cell, and the stubs are met1.

The cell carries only IREF and gate currents.  Its largest path, IREF through
the diode's drain stripe (eleven licon cuts on n+), is about 18 ohm, which moves
the diode's drain by under 1 mV at 50 uA and leaves its gate voltage alone, so
no strap file is written.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from primitives import (  # noqa: E402
    CUT_OHM, Canvas, DIFF, LI, LICON, M1, M2, M3, M4, MCON, NPC, NSDM, NWELL, POLY, PSDM, RPM, TAP, VIA1,
    VIA2, fingers, picture, res_leg, sd_contacts, write)


# ------------------------------------------------------------------------------
# Sizes, as in ip/bias.spice
# ------------------------------------------------------------------------------
SD = 0.34
UNIT_W, UNIT_L = 4.0, 0.5            # one mirror unit a finger
MIRROR = "DACBD"
UNIT_NET = {"A": "iref", "B": "dx", "C": "pg"}
DECAP_NF, DECAP_W, DECAP_L = 4, 10.0, 8.0
RVB_W, RVB_L = 0.35, 20.0

# ------------------------------------------------------------------------------
# Rows and tracks (um)
# ------------------------------------------------------------------------------
VSS_Y = (0.0, 2.0)
NROW_Y = 2.6
TRACKS = ["iref", "dx", "pg", "vbc", "speedb", "speed", "pd", "pdb", "vbn"]
TRACK_Y = {net: (8.0 + k, 8.5 + k) for k, net in enumerate(TRACKS)}
PROW_Y = 18.0
NWELL_Y = (17.0, 24.6)
NTAP_Y = (22.8, 23.8)
VDD_Y = (29.4, 31.4)
LEG_X, LEG_Y = 1.2, 3.0


def via1(c, x, net):
    y1, y2 = TRACK_Y[net]
    c.cuts(VIA1, x - 0.075, (y1 + y2) / 2 - 0.075, x + 0.075, (y1 + y2) / 2 + 0.075, 0.15, 0.17)


def stub(c, x, y_from, net):
    """A met1 stub from a device up or down onto a track, with its via."""
    y1, y2 = TRACK_Y[net]
    c.box(M1, x - 0.13, min(y_from, y1), x + 0.13, max(y_from, y2))
    via1(c, x, net)


def device(c, x0, y0, w, l, kind, top, tab=True):
    """One MOS finger (S G D, left to right) with its gate bar above (top) or below the diffusion;
    where tab is set the bar runs 1.3 um to the left into a contacted tab.  Returns the stripe and
    tab x centres and the bar's y span."""
    dl = 2 * SD + l
    c.box(DIFF, x0, y0, x0 + dl, y0 + w)
    c.box(NSDM if kind == "n" else PSDM, x0 - 0.125, y0 - 0.125, x0 + dl + 0.125, y0 + w + 0.125)
    g = x0 + SD
    b1, b2 = (y0 + w + 0.3, y0 + w + 0.63) if top else (y0 - 0.63, y0 - 0.3)
    c.box(POLY, g, min(b1, y0 - 0.13), g + l, max(b2, y0 + w + 0.13))
    x1 = x0 - 1.3 if tab else g
    c.box(POLY, x1, b1, g + l, b2)
    c.box(LI, x1, b1, g + l, b2)
    c.box(NPC, x1 - 0.1, b1 - 0.1, g + l + 0.1, b2 + 0.1)
    xt = x0 - 0.8 if tab else g + l / 2
    c.cuts(LICON, xt - 0.085, b1 + 0.08, xt + 0.085, b2 - 0.08, 0.17, 0.17)
    if tab:
        c.cuts(MCON, xt - 0.085, b1 + 0.08, xt + 0.085, b2 - 0.08, 0.17, 0.19)
    xs, xd = x0 + SD / 2, x0 + SD + l + SD / 2
    for xc in (xs, xd):
        sd_contacts(c, xc, y0, y0 + w)
        c.box(M1, xc - 0.13, y0 + 0.03, xc + 0.13, y0 + w - 0.03)
    return dict(s=xs, d=xd, tab=xt, bar=(b1, b2), right=x0 + dl, top=y0 + w)


class Bias:
    def __init__(self):
        self.mirror_x = []
        self.places = {}

    def draw(self, c):
        x = LEG_X + 2.6

        # mirror row, common centroid
        bar = None
        for k, unit in enumerate(MIRROR):
            d = device(c, x, NROW_Y, UNIT_W, UNIT_L, "n", top=True, tab=False)
            b1, b2 = d["bar"]
            if unit == "D":
                gc = d["tab"]
                c.cuts(MCON, gc - 0.085, b1 + 0.08, gc + 0.085, b2 - 0.08, 0.17, 0.19)
                c.box(M1, x - 0.02, VSS_Y[0], d["right"] + 0.02, b2 + 0.03)
            else:
                c.box(M1, d["s"] - 0.13, VSS_Y[0], d["s"] + 0.13, NROW_Y + 0.2)
                stub(c, d["d"], NROW_Y + UNIT_W - 0.2, UNIT_NET[unit])
                bar = bar or [d["tab"], b1, b2]
                bar[0] = min(bar[0], d["tab"])
                bar.append(d["tab"])
            self.mirror_x.append((unit, d["tab"]))
            x = d["right"] + 0.6
        c.box(NSDM, LEG_X + 2.6 - 0.125, NROW_Y - 0.125, x - 0.6 + 0.125, NROW_Y + UNIT_W + 0.125)
        xa, xb = min(bar[3:]), max(bar[3:])
        b1, b2 = bar[1], bar[2]
        c.box(POLY, xa - UNIT_L / 2, b1, xb + UNIT_L / 2, b2)
        c.box(LI, xa - UNIT_L / 2, b1, xb + UNIT_L / 2, b2)
        c.box(NPC, xa - UNIT_L / 2 - 0.1, b1 - 0.1, xb + UNIT_L / 2 + 0.1, b2 + 0.1)
        middle = (xa + xb) / 2
        c.cuts(MCON, middle - 0.085, b1 + 0.08, middle + 0.085, b2 - 0.08, 0.17, 0.19)
        stub(c, middle, b1, "iref")
        self.mirror_axis = middle

        # SPEEDB switch: drain on IREF, source on DX, gate on SPEEDB
        x += 1.6
        d = device(c, x, NROW_Y, 4.0, 0.15, "n", top=True)
        stub(c, d["d"], NROW_Y + 0.2, "iref")
        stub(c, d["s"], NROW_Y + 0.2, "dx")
        stub(c, d["tab"], d["bar"][0], "speedb")
        x = d["right"] + 2.0

        # SPEED inverter's nfet, VBC diode, PD inverter's nfet, power-down pull-downs
        nfets = ((1.0, 0.15, "speedb", "speed"), (1.0, 1.31, "vbc", "vbc"), (1.0, 0.15, "pdb", "pd"),
                 (1.0, 0.15, "iref", "pd"), (1.0, 0.15, "vbn", "pd"), (1.0, 0.15, "vbc", "pd"))
        for w, l, drain, gate in nfets:
            x += 0.7
            d = device(c, x, NROW_Y, w, l, "n", top=True)
            c.box(M1, d["s"] - 0.13, VSS_Y[0], d["s"] + 0.13, NROW_Y + 0.2)
            stub(c, d["d"], NROW_Y + 0.2, drain)
            stub(c, d["tab"], d["bar"][0], gate)
            x = d["right"] + 1.6

        # pfets in their n-well: VBC generator, the two inverters' pfets, the mirror gate's pull-up
        well_x1 = x - 0.2
        pfets = ((4.0, 0.5, "pg", "pg"), (4.0, 0.5, "vbc", "pg"), (2.0, 0.15, "speedb", "speed"),
                 (2.0, 0.15, "pdb", "pd"), (1.0, 0.15, "pg", "pdb"))
        for w, l, drain, gate in pfets:
            x += 1.5
            d = device(c, x, PROW_Y, w, l, "p", top=False)
            c.box(M1, d["s"] - 0.13, PROW_Y + w - 0.2, d["s"] + 0.13, VDD_Y[0] + 0.5)
            stub(c, d["d"], PROW_Y + 0.2, drain)
            stub(c, d["tab"], d["bar"][1], gate)
            x = d["right"] + 0.8
        well_x2 = x + 0.4
        c.box(NWELL, well_x1, NWELL_Y[0], well_x2, NWELL_Y[1])
        c.box(TAP, well_x1 + 0.4, NTAP_Y[0], well_x2 - 0.4, NTAP_Y[1])
        c.box(NSDM, well_x1 + 0.275, NTAP_Y[0] - 0.125, well_x2 - 0.275, NTAP_Y[1] + 0.125)
        c.box(LI, well_x1 + 0.4, NTAP_Y[0], well_x2 - 0.4, NTAP_Y[1])
        c.box(M1, well_x1 + 0.4, NTAP_Y[0], well_x2 - 0.4, NTAP_Y[1])
        c.cuts(LICON, well_x1 + 0.6, NTAP_Y[0] + 0.12, well_x2 - 0.6, NTAP_Y[1] - 0.12, 0.17, 0.17)
        c.cuts(MCON, well_x1 + 0.6, NTAP_Y[0] + 0.12, well_x2 - 0.6, NTAP_Y[1] - 0.12, 0.17, 0.19)
        c.box(M1, well_x1 + 0.4, NTAP_Y[1], well_x1 + 1.0, VDD_Y[0] + 0.5)
        self.signal_end = well_x2

        # decoupling gates, VBN below and VBC above, sharing their VSS stripes
        x = well_x2 + 2.5
        dl = DECAP_NF * (SD + DECAP_L) + SD
        low, low_bars, _ = fingers(c, x, NROW_Y, DECAP_NF, DECAP_W, DECAP_L, SD, "n", bars=(False, True))
        high_y = TRACK_Y["vbn"][1] + 1.5
        high, high_bars, _ = fingers(c, x, high_y, DECAP_NF, DECAP_W, DECAP_L, SD, "n", bars=(True, False))
        # The upper gate is over 15 um from the rail's tap, so a p+ bar above it ties the substrate.
        tie = (high_y + DECAP_W + 0.35, high_y + DECAP_W + 0.95)
        c.box(TAP, x, tie[0], x + dl, tie[1])
        c.box(PSDM, x - 0.125, tie[0] - 0.125, x + dl + 0.125, tie[1] + 0.125)
        c.box(LI, x, tie[0], x + dl, tie[1])
        c.box(M1, x, tie[0], x + dl, tie[1])
        c.cuts(LICON, x + 0.2, tie[0] + 0.12, x + dl - 0.2, tie[1] - 0.12, 0.17, 0.17)
        c.cuts(MCON, x + 0.2, tie[0] + 0.12, x + dl - 0.2, tie[1] - 0.12, 0.17, 0.19)
        for xc in low:
            c.box(M1, xc - 0.13, VSS_Y[0], xc + 0.13, tie[1])
        gates = [x + SD + k * (SD + DECAP_L) + DECAP_L / 2 for k in range(DECAP_NF)]
        _, b1, _, b2 = low_bars["top"]
        c.cuts(MCON, gates[0] - 0.085, b1 + 0.08, gates[0] + 0.085, b2 - 0.08, 0.17, 0.19)
        stub(c, gates[0], b1, "vbn")
        _, b1, _, b2 = high_bars["bottom"]
        c.cuts(MCON, gates[-1] - 0.085, b1 + 0.08, gates[-1] + 0.085, b2 - 0.08, 0.17, 0.19)
        stub(c, gates[-1], b2, "vbc")
        self.width = x + dl + 1.0

        # Rvb, one straight leg: IREF at the bottom head, VBN at the top
        bottom, top, _ = res_leg(c, LEG_X, LEG_Y, RVB_W, RVB_L)
        c.box(RPM, LEG_X - 0.7, LEG_Y - 0.2, LEG_X + 0.7, top[3] + 0.26)
        c.box(M1, bottom[0], bottom[1], LEG_X + 1.5, bottom[1] + 1.0)
        stub(c, LEG_X + 1.37, bottom[1], "iref")
        c.stack(top[0], top[1], top[2], top[3], 1, 3)
        c.box(M3, LEG_X - 0.4, TRACK_Y["vbn"][0], LEG_X + 0.4, top[3])
        c.cuts(VIA2, LEG_X - 0.3, TRACK_Y["vbn"][0] + 0.05, LEG_X + 0.3, TRACK_Y["vbn"][1] - 0.05, 0.2, 0.2)

        # rails, tracks, ports
        width = self.width
        c.box(TAP, 0, VSS_Y[0], width, VSS_Y[1])
        c.box(PSDM, -0.125, VSS_Y[0] - 0.125, width + 0.125, VSS_Y[1] + 0.125)
        c.cuts(LICON, 0.2, VSS_Y[0] + 0.12, width - 0.2, VSS_Y[1] - 0.12, 0.17, 0.17)
        c.stack(0, VSS_Y[0], width, VSS_Y[1], 0, 4)
        c.stack(LEG_X + 2.0, VDD_Y[0], width, VDD_Y[1], 1, 4)
        for net, (y1, y2) in TRACK_Y.items():
            end = width if net in ("vbn", "vbc") else self.signal_end
            c.box(M2, 0, y1, end, y2)
            if net not in ("dx", "pg"):
                c.label(net, M2, 0.4, (y1 + y2) / 2, 0.6, 0.5)
        c.label("vss", M4, width / 2, sum(VSS_Y) / 2, 1.0, 1.0)
        c.label("vdd", M4, width / 2, sum(VDD_Y) / 2, 1.0, 1.0)
        self.size = (width, VDD_Y[1])
        return self


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", default="build/layout/bias.gds")
    parser.add_argument("--png", help="only draw a picture of the GDS given by --out into this file")
    args = parser.parse_args()
    if args.png:
        picture(Path(args.out), Path(args.png))
        return
    canvas = Canvas()
    bias = Bias().draw(canvas)
    write(canvas, "bias", Path(args.out))
    print(f"bias: {bias.size[0]:.2f} x {bias.size[1]:.2f} um")
    cuts = int((UNIT_W - 0.24 + 0.17) / 0.34 + 1e-9)
    iref = (CUT_OHM["licon_n"] + CUT_OHM[MCON]) / cuts
    print(f"IREF through the diode's drain cuts: {iref:.1f} ohm")


if __name__ == "__main__":
    main()
