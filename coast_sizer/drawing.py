# ==============================================================================
# drawing.py  shared layout pieces for the KLayout cell scripts
# ==============================================================================
# Imported only inside KLayout (klayout -zz), where klayout.db and the kit's
# SG13_dev PCells are loaded; the scripts set KLAYOUT_PATH for the latter.
import math

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
ACTIV     = (1, 0)
GATPOLY   = (5, 0)
CONT      = (6, 0)
NSD       = (7, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
VIA1      = (19, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
MIM       = (36, 0)
VIA3      = (49, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPVIA1   = (125, 0)
TOPMETAL1 = (126, 0)
TEXT      = 25
METALS    = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS      = [VIA1, VIA2, VIA3, (66, 0)]

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------
GRID      = 0.005
CUT       = 0.16
CUT_SPACE = 0.20
VIA       = 0.19
VIA_SPACE = 0.22
ENDCAP    = 0.05

RING_WIDTH = 0.7     # guard ring, Activ and Metal1
RING_PSD   = 0.1     # pSD beyond the ring's Activ


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{value:g}u"


def around(x, y, width, height):
    return db.DBox(snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2))


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
class Canvas:
    """One top cell of an SG13G2 layout, with the shapes every script draws."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.name = name

    def layer(self, pair):
        return self.layout.layer(pair[0], pair[1])

    def rect(self, pair, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(pair)).insert(box)
        return box

    def fill(self, pair, box):
        return self.rect(pair, box.left, box.bottom, box.right, box.top)

    def region(self, pair, region):
        self.top.shapes(self.layer(pair)).insert(region)

    def label(self, pair, text, x, y):
        self.top.shapes(self.layout.layer(pair[0], TEXT)).insert(db.DText(text, snap(x), snap(y)))

    def cuts(self, pair, box, size, space, margin):
        """An array of square cuts centred in box, margin from its edges."""
        inner_width = box.width() - 2 * margin
        inner_height = box.height() - 2 * margin
        if min(inner_width, inner_height) < size - 1e-6:
            raise ValueError(f"no room for a cut of {pair} in {box}")
        pitch = size + space
        across = int(math.floor((inner_width - size) / pitch + 1e-6)) + 1
        along = int(math.floor((inner_height - size) / pitch + 1e-6)) + 1
        left = box.center().x - ((across - 1) * pitch + size) / 2
        bottom = box.center().y - ((along - 1) * pitch + size) / 2
        for i in range(across):
            for j in range(along):
                x = left + i * pitch
                y = bottom + j * pitch
                self.rect(pair, x, y, x + size, y + size)

    def stack(self, box, low, high):
        """Vias from metal level low to high, with a pad of box on each level."""
        for level in range(low, high + 1):
            self.fill(METALS[level - 1], box)
        for level in range(low, high):
            self.cuts(VIAS[level - 1], box, VIA, VIA_SPACE, ENDCAP)

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"{name} is not in SG13_dev; KLAYOUT_PATH must hold the kit's klayout folder")
        return cell

    def place(self, cell, trans):
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def boxes(self, cell, pair, trans=db.DTrans()):
        """Merged shapes of one layer of a cell, as boxes in the top frame."""
        region = db.Region(cell.begin_shapes_rec(self.layer(pair)))
        region.merge()
        return [polygon.bbox().to_dtype(self.layout.dbu).transformed(trans) for polygon in region.each()]

    def guard_ring(self, inner, width=RING_WIDTH, psd=True, corner_clear=0.1):
        """A p+ ring tied on Metal1 around box inner; returns its outer box and sides.

        The contacts of the left and right sides stop corner_clear short of
        the corners, so they keep their spacing to those of the top and
        bottom sides.
        """
        outer = inner.enlarged(width, width)
        sides = [
            db.DBox(outer.left, inner.top, outer.right, outer.top),
            db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            db.DBox(outer.left, inner.bottom, inner.left, inner.top),
            db.DBox(inner.right, inner.bottom, outer.right, inner.top),
        ]
        ring = db.Region()
        for side in sides:
            ring.insert(side.to_itype(self.layout.dbu))
        ring.merge()
        self.region(ACTIV, ring)
        self.region(METAL1, ring)

        for side in sides[:2]:
            self.cuts(CONT, side, CUT, CUT_SPACE, (width - CUT) / 2)
        for side in sides[2:]:
            self.cuts(CONT, side.enlarged(0, -corner_clear), CUT, CUT_SPACE, (width - CUT) / 2)

        if psd:
            band = db.Region(outer.enlarged(RING_PSD, RING_PSD).to_itype(self.layout.dbu))
            band -= db.Region(inner.enlarged(-RING_PSD, -RING_PSD).to_itype(self.layout.dbu))
            self.region(PSD, band)
        return outer, sides

    def write(self, path):
        self.layout.write(path)
        return self.top.dbbox()


# ------------------------------------------------------------------------------
# npn13G2 arrays
# ------------------------------------------------------------------------------
# SG13_dev npn13G2 at Nx = 1 in its own frame, collector up
HBT_C     = (-0.925,  1.01,  0.925,  1.25)
HBT_B     = (-0.975, -1.26,  0.975, -1.02)
HBT_PSD   = (-3.35,  -3.33,  3.35,   3.78)
HBT_TRANS = (-2.45,  -2.43,  2.45,   2.88)


def hbt_psd_sheet(canvas, ring_outer, windows):
    """One pSD sheet over a guard ring and its HBT array, open at every TRANS window.

    The sheet closes the gaps between the HBT footprints (pSD.b). The PCell
    leaves pSD out of its TRANS window, where the collector contact must stay
    N+, so every window is cut back out.
    """
    sheet = db.Region(ring_outer.enlarged(RING_PSD, RING_PSD).to_itype(canvas.layout.dbu))
    for window in windows:
        sheet -= db.Region(window.to_itype(canvas.layout.dbu))
    canvas.region(PSD, sheet)
    return sheet
