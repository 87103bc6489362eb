# ==============================================================================
# primitives.py    sky130 drawing primitives shared by the layout scripts
# ==============================================================================
"""Layers, kit figures and the few device shapes that the layout scripts draw with klayout.db.

Kit figures (sky130A.tech, extract section, 'resist' in mohm/sq and 'contact' in
mohm a cut; nominal corner):

    li1 12.8, met1 0.125, met2 0.125, met3 0.047, met4 0.047, met5 0.029 ohm/sq
    licon on n+ 185, on p+ 585, mcon 9.3, via1 4.5, via2 3.41, via3 3.41,
    via4 0.38 ohm a cut

Metal for the pulsed HBM current, per um of width, at 2e7 A/cm2 (a fifth of the
about 1e8 A/cm2 at which AlCu lines melt open under 150 ns pulses) times the
thickness in the same file ('height'):

    li1 20, met1 72, met2 72, met3 169, met4 169, met5 252 mA/um
"""

from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers (sky130A.map): (layer, datatype)
# ------------------------------------------------------------------------------
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, RPM, POLYRES, LVTN, CAPM = (93, 44), (94, 20), (95, 20), (86, 20), (66, 13), (125, 44), (89, 44)
BOUNDARY = (235, 4)
METALS = [LI, M1, M2, M3, M4, M5]          # level 0 .. 5
LABEL = {LI: (67, 5), M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
PIN = {LI: (67, 16), M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16), M5: (72, 16)}

# Cuts between level k and k+1: (layer, size, space, enclosure by both metals)
CUTS = [(MCON, 0.17, 0.19, 0.06), (VIA1, 0.15, 0.17, 0.085), (VIA2, 0.20, 0.20, 0.085),
        (VIA3, 0.20, 0.20, 0.09), (VIA4, 0.80, 0.80, 0.19)]

# Kit figures (sky130A.tech): ohm/sq and ohm a cut
SHEET = {LI: 12.8, M1: 0.125, M2: 0.125, M3: 0.047, M4: 0.047, M5: 0.029}
CUT_OHM = {"licon_n": 185.0, "licon_p": 585.0, MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41, VIA4: 0.38}

# HBM current per um of width, A/um (see the notes above)
AMP_PER_UM = {LI: 0.020, M1: 0.072, M2: 0.072, M3: 0.169, M4: 0.169, M5: 0.252}


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value * 200)) * 5


class Canvas:
    """Boxes by layer in um, labels, and a place (origin and x sign) for drawing parts."""

    def __init__(self):
        self.boxes, self.labels, self.ox, self.oy, self.sx = {}, [], 0.0, 0.0, 1

    def at(self, ox, oy, sx=1):
        part = Canvas.__new__(Canvas)
        part.boxes, part.labels = self.boxes, self.labels
        part.ox, part.oy, part.sx = self.ox + self.sx * ox, self.oy + oy, self.sx * sx
        return part

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.ox + self.sx * x1, self.ox + self.sx * x2))
        ya, yb = sorted((self.oy + y1, self.oy + y2))
        if xb - xa > 1e-6 and yb - ya > 1e-6:
            self.boxes.setdefault(layer, []).append(db.Box(nm(xa), nm(ya), nm(xb), nm(yb)))

    def label(self, text, metal, x, y, w=0.6, h=0.6):
        gx, gy = self.ox + self.sx * x, self.oy + y
        self.labels.append((text, metal, gx, gy))
        self.box(PIN[metal], x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        """A centred array of square cuts inside the box; returns how many."""
        pitch = size + space
        nx, ny = int((x2 - x1 + space) / pitch + 1e-9), int((y2 - y1 + space) / pitch + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError(f"no room for a {layer} cut in ({x1:.3f},{y1:.3f};{x2:.3f},{y2:.3f})")
        x0 = (x1 + x2 - nx * pitch + space) / 2
        y0 = (y1 + y2 - ny * pitch + space) / 2
        # Snap the array's corner to the grid so every cut keeps its size.
        x0, y0 = nm(x0) / 1000, nm(y0) / 1000
        for i in range(nx):
            for j in range(ny):
                self.box(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
        return nx * ny

    def stack(self, x1, y1, x2, y2, low, high, top_box=True):
        """Metals from level low to high over the box, with a cut array between each pair.
        Returns {cut layer: count}."""
        counts = {}
        for level in range(low, high + 1):
            if level < high or top_box:
                self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            layer, size, space, enc = CUTS[level]
            counts[layer] = self.cuts(layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)
        return counts



# Cut size and space of each cut layer
CUT_SIZE = {LICON: (0.17, 0.17), MCON: (0.17, 0.19), VIA1: (0.15, 0.17), VIA2: (0.20, 0.20),
            VIA3: (0.20, 0.20), VIA4: (0.80, 0.80)}


def cut_array(c, layer, x1, y1, x2, y2):
    """A cut array of the layer's size and space inside the box; returns how many."""
    size, space = CUT_SIZE[layer]
    return c.cuts(layer, x1, y1, x2, y2, size, space)


def via(c, level, x1, y1, x2, y2):
    """Metal levels level and level + 1 over the box, joined by a cut array inside their
    enclosure; returns how many cuts."""
    layer, _, _, enc = CUTS[level]
    c.box(METALS[level], x1, y1, x2, y2)
    c.box(METALS[level + 1], x1, y1, x2, y2)
    return cut_array(c, layer, x1 + enc, y1 + enc, x2 - enc, y2 - enc)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def sd_contacts(c, xc, y1, y2, mcon=True):
    """licon, li and (where mcon is set) mcon down a source or drain stripe centred at xc over
    diffusion y1..y2.  Returns the numbers of licon and mcon cuts."""
    n = c.cuts(LICON, xc - 0.085, y1 + 0.12, xc + 0.085, y2 - 0.12, 0.17, 0.17)
    c.box(LI, xc - 0.085, y1 + 0.04, xc + 0.085, y2 - 0.04)
    m = c.cuts(MCON, xc - 0.085, y1 + 0.1, xc + 0.085, y2 - 0.1, 0.17, 0.19) if mcon else 0
    return n, m


def fingers(c, x0, y0, nf, w, l, sd, kind, bars=(True, True), cols=1, bar=0.33):
    """A row of nf MOS fingers on one diffusion, lower-left corner (x0, y0), w tall with vertical
    gates l wide; sd-wide source and drain stripes (sources at even index) carry cols licon and
    mcon columns, li and met1; poly bars below (bars[0]) and above (bars[1]) the diffusion carry
    licon and li.  Returns (stripe x centres, {"bottom"|"top": bar li box}, licon and mcon counts
    a stripe)."""
    dl = nf * (sd + l) + sd
    c.box(DIFF, x0, y0, x0 + dl, y0 + w)
    implant = NSDM if kind == "n" else PSDM
    c.box(implant, x0 - 0.125, y0 - 0.125, x0 + dl + 0.125, y0 + w + 0.125)
    gx = [x0 + sd + i * (sd + l) for i in range(nf)]
    boxes = {}
    spans = {"bottom": (y0 - 0.3 - bar, y0 - 0.3), "top": (y0 + w + 0.3, y0 + w + 0.3 + bar)}
    lo = spans["bottom"][0] if bars[0] else y0 - 0.13
    hi = spans["top"][1] if bars[1] else y0 + w + 0.13
    for g in gx:
        c.box(POLY, g, lo, g + l, hi)
    for side, on in zip(("bottom", "top"), bars):
        if on:
            b1, b2 = spans[side]
            c.box(POLY, gx[0], b1, gx[-1] + l, b2)
            c.cuts(LICON, gx[0] + 0.05, b1 + 0.08, gx[-1] + l - 0.05, b2 - 0.08, 0.17, 0.17)
            c.box(NPC, gx[0] - 0.1, b1 - 0.1, gx[-1] + l + 0.1, b2 + 0.1)
            c.box(LI, gx[0], b1, gx[-1] + l, b2)
            boxes[side] = (gx[0], b1, gx[-1] + l, b2)
    half_licon = 0.085 + (cols - 1) * 0.17
    half_mcon = 0.085 + (cols - 1) * 0.18
    half_li = max(half_licon, half_mcon)
    stripes = []
    for j in range(nf + 1):
        xc = x0 + j * (sd + l) + sd / 2
        n = c.cuts(LICON, xc - half_licon, y0 + 0.12, xc + half_licon, y0 + w - 0.12, 0.17, 0.17)
        c.box(LI, xc - half_li, y0 + 0.04, xc + half_li, y0 + w - 0.04)
        m = c.cuts(MCON, xc - half_mcon, y0 + 0.1, xc + half_mcon, y0 + w - 0.1, 0.17, 0.19)
        c.box(M1, xc - half_mcon - 0.045, y0 + 0.03, xc + half_mcon + 0.045, y0 + w - 0.03)
        stripes.append(xc)
    return stripes, boxes, (n, m)


def ring(c, x1, y1, x2, y2, wtb, wlr, implant, metal=True):
    """A tap ring whose outer edge is the box, wtb tall at top and bottom and wlr wide at the sides;
    licon and li all round, mcon and met1 on the bars where metal is set.  Returns the licon and mcon
    counts."""
    bars = [(x1, y1, x2, y1 + wtb), (x1, y2 - wtb, x2, y2),
            (x1, y1 + wtb, x1 + wlr, y2 - wtb), (x2 - wlr, y1 + wtb, x2, y2 - wtb)]
    n = m = 0
    for k, bar in enumerate(bars):
        a, b, cc, d = bar
        c.box(TAP, *bar)
        c.box(LI, *bar)
        if k < 2:
            n += c.cuts(LICON, a + 0.2, b + 0.12, cc - 0.2, d - 0.12, 0.17, 0.17)
        else:
            n += c.cuts(LICON, a + 0.215, b + 0.3, cc - 0.215, d - 0.3, 0.17, 0.17)
    for k, (bar, on) in enumerate(zip(bars, metal if isinstance(metal, (list, tuple)) else [metal] * 4)):
        if on:
            a, b, cc, d = bar
            if k < 2:
                m += c.cuts(MCON, a + 0.2, b + 0.12, cc - 0.2, d - 0.12, 0.17, 0.19)
            else:
                m += c.cuts(MCON, a + 0.215, b + 0.3, cc - 0.215, d - 0.3, 0.17, 0.19)
            c.box(M1, *bar)
    # implant ring, 0.125 beyond the tap on both sides
    e = 0.125
    c.box(implant, x1 - e, y1 - e, x2 + e, y1 + wtb + e)
    c.box(implant, x1 - e, y2 - wtb - e, x2 + e, y2 + e)
    c.box(implant, x1 - e, y1 - e, x1 + wlr + e, y2 + e)
    c.box(implant, x2 - wlr - e, y1 - e, x2 + e, y2 + e)
    return n, m


def res_leg(c, xc, y0, w, l):
    """A res_high_po leg drawn as the kit draws it: 0.19 x 2 um licon slots in each head.
    Returns (bottom head met1 box, top head met1 box, licon slots a head)."""
    head = 2.08
    top = y0 + 2 * head + l
    c.box(POLY, xc - w / 2, y0, xc + w / 2, top)
    c.box(POLYRES, xc - w / 2, y0 + head, xc + w / 2, y0 + head + l)
    c.box(RPM, xc - w / 2 - 0.2, y0 - 0.2, xc + w / 2 + 0.2, top + 0.2)
    c.box(PSDM, xc - w / 2 - 0.11, y0 - 0.11, xc + w / 2 + 0.11, top + 0.11)
    c.box(NPC, xc - w / 2 - 0.095, y0 - 0.095, xc + w / 2 + 0.095, top + 0.095)
    slots = int((w - 0.19 - 0.4) / 0.71 + 1e-9) + 1
    # heads of a narrow leg are widened on li and met1 so that a row of mcon fits
    hw = max(w / 2, 0.29)
    heads = []
    for hy in (y0, top - head - 0.08):
        sy = hy + 0.08 if hy == y0 else top - 2.08
        for k in range(slots):
            sx = xc + (k - (slots - 1) / 2) * 0.71
            c.box(LICON, sx - 0.095, sy, sx + 0.095, sy + 2.0)
        ly1, ly2 = (y0, y0 + 2.16) if hy == y0 else (top - 2.16, top)
        c.box(LI, xc - hw, ly1, xc + hw, ly2)
        c.cuts(MCON, xc - hw + 0.1, ly1 + 0.1, xc + hw - 0.1, ly2 - 0.1, 0.17, 0.19)
        heads.append((xc - hw + 0.02, ly1 + 0.06, xc + hw - 0.02, ly2 - 0.06))
        c.box(M1, *heads[-1])
    return heads[0], heads[1], slots


def mim(c, xc, yc, side):
    """A cap_mim_m3_1: capm over a met3 bottom plate, via3 array to a met4 top plate.
    The bottom plate is drawn by the caller; returns the capm box."""
    h = side / 2
    c.box(CAPM, xc - h, yc - h, xc + h, yc + h)
    c.box(M4, xc - h + 0.1, yc - h + 0.1, xc + h - 0.1, yc + h - 0.1)
    c.cuts(VIA3, xc - h + 0.25, yc - h + 0.25, xc + h - 0.25, yc + h - 0.25, 0.2, 0.8)
    return (xc - h, yc - h, xc + h, yc + h)


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
def write(canvas, name, path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, boxes in canvas.boxes.items():
        region = db.Region(boxes)
        region.merge()
        cell.shapes(layout.layer(*layer)).insert(region)
    for text, metal, x, y in canvas.labels:
        cell.shapes(layout.layer(*LABEL[metal])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return cell


def picture(gds, png):
    """A small picture of the drawn core: its main layers from the GDS, with the ports named."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    shown = [(NWELL, "#c8e6c9", 1.0), (DIFF, "#66bb6a", 1.0), (TAP, "#2e7d32", 1.0), (POLY, "#e53935", 1.0),
             (RPM, "#ffcc80", 0.6), (M2, "#90caf9", 0.5), (M3, "#5c6bc0", 0.45), (CAPM, "#8e24aa", 0.5),
             (M4, "#26c6da", 0.35), (M5, "#9e9e9e", 0.25)]
    fig, ax = plt.subplots(figsize=(7.5, 6.6), dpi=90)
    for layer, colour, alpha in shown:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        polygons = [[(pt.x / 1000, pt.y / 1000) for pt in poly.each_point_hull()]
                    for poly in db.Region(cell.begin_shapes_rec(index)).merged().each()]
        ax.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
    for metal in LABEL.values():
        index = layout.find_layer(*metal)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                ax.text(shape.text_pos.x / 1000, shape.text_pos.y / 1000, shape.text_string, fontsize=7,
                        ha="center", va="center", color="black")
    box = cell.dbbox()
    ax.set_xlim(box.left - 2, box.right + 2)
    ax.set_ylim(box.bottom - 2, box.top + 2)
    ax.set_aspect("equal")
    ax.set_xlabel("um")
    ax.set_title(f"{cell.name}, {box.width():.0f} x {box.height():.0f} um (nwell, diff, tap, poly, rpm, met2 to met5, capm)",
                 fontsize=9)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png)
