"""Drawing primitives for SG13G2 layouts in klayout.db: boxes, contacts, via stacks, taps, labels, kit PCells."""

import math

import klayout.db as db

from flugmid.kit import ihp_sg13g2 as kit

GRID = kit.rules().grid_nm / 1000

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "MIM": (36, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "PolyRes": (128, 0), "EXTBlock": (111, 0),
}
PIN, LABEL = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut layer above each metal: (name, size, space, space in a large array, side enclosure, end enclosure)
CUTS = {
    "Metal1": ("Via1", 0.19, 0.22, 0.29, 0.01, 0.05),
    "Metal2": ("Via2", 0.19, 0.22, 0.29, 0.01, 0.05),
    "Metal3": ("Via3", 0.19, 0.22, 0.29, 0.01, 0.05),
    "Metal4": ("Via4", 0.19, 0.22, 0.29, 0.01, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.42, 0.42, 0.42),
    "TopMetal1": ("TopVia2", 0.9, 1.06, 1.06, 0.5, 0.5),
}
CONT, CONT_SPACE, CONT_SPACE_ARRAY, CONT_ENCLOSURE = 0.16, 0.18, 0.2, 0.07


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def down(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 4)


def um(value):
    """A PCell parameter string, such as '0.13u'."""
    return f"{value:g}u"


class Box:
    """An axis-aligned box in um, snapped to the grid."""

    __slots__ = ("x1", "y1", "x2", "y2")

    def __init__(self, x1, y1, x2, y2):
        self.x1, self.y1, self.x2, self.y2 = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))

    @property
    def width(self):
        return round(self.x2 - self.x1, 4)

    @property
    def height(self):
        return round(self.y2 - self.y1, 4)

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def moved(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def dbox(self):
        return db.DBox(self.x1, self.y1, self.x2, self.y2)

    def __repr__(self):
        return f"Box({self.x1:g}, {self.y1:g}, {self.x2:g}, {self.y2:g})"


def cut_positions(low, high, size, space, margin):
    """Lower edges of the cuts that fit between low and high, centred, on the grid."""
    room = high - low - 2 * margin
    count = int(math.floor((room + space) / (size + space) + 1e-6))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    start = down(low + margin + (room - used) / 2)
    return [snap(start + n * (size + space)) for n in range(count)]


class Canvas:
    """The top cell being drawn, with a cache of kit PCell variants."""

    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.variants = {}

    def index(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, box, purpose=None):
        if box.width <= 0 or box.height <= 0:
            raise LayoutError(f"empty {name} box {box}")
        self.cell.shapes(self.index(name, purpose)).insert(box.dbox())
        return box

    def cut_array(self, name, box, size, space, space_array, margin_x, margin_y, large_after=3):
        xs = cut_positions(box.x1, box.x2, size, space, margin_x)
        ys = cut_positions(box.y1, box.y2, size, space, margin_y)
        if len(xs) > large_after and len(ys) > large_after:
            xs = cut_positions(box.x1, box.x2, size, space_array, margin_x)
            ys = cut_positions(box.y1, box.y2, size, space_array, margin_y)
        if not xs or not ys:
            raise LayoutError(f"no {name} fits in {box}")
        for x in xs:
            for y in ys:
                self.box(name, Box(x, y, x + size, y + size))
        return len(xs) * len(ys)

    def via(self, box, bottom, top):
        """Metal on every level from bottom to top over box, with the cuts between them."""
        low, high = METALS.index(bottom), METALS.index(top)
        if low > high:
            low, high = high, low
        for level in range(low, high + 1):
            self.box(METALS[level], box)
        for level in range(low, high):
            name, size, space, space_array, side, end = CUTS[METALS[level]]
            # a narrow box takes the side enclosure across and the end enclosure along
            margin_x = end if box.width >= size + 2 * end else side
            margin_y = end if box.height >= size + 2 * end or margin_x < end else side
            self.cut_array(name, box, size, space, space_array, margin_x, margin_y)

    def label(self, metal, text, box):
        """A port: a pin shape and its text on the metal, over drawn metal."""
        self.box(metal, box, PIN)
        self.cell.shapes(self.index(metal, LABEL)).insert(db.DText(text, db.DTrans(db.DVector(box.cx, box.cy))))

    def pcell(self, name, params, x=0.0, y=0.0, mirror=False, rotation=0):
        """Place a kit PCell; returns its shapes in the top cell's frame as {layer name: [Box]}."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
            self.variants[key] = cell
        cell = self.variants[key]
        trans = db.DCplxTrans(1.0, rotation, mirror, db.DVector(snap(x), snap(y)))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        return shapes_of(self.layout, cell, trans)

    def footprint(self, name, params):
        """A PCell variant's shapes at the origin, without placing it."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise LayoutError(f"the kit has no PCell {name} in SG13_dev (is KLAYOUT_PATH set?)")
            self.variants[key] = cell
        return shapes_of(self.layout, self.variants[key], db.DCplxTrans())


def shapes_of(layout, cell, trans):
    found = {}
    names = {value: key for key, value in LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = names.get((info.layer, info.datatype))
        if name is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index))
        boxes = []
        for polygon in region.each_merged():
            box = (trans * polygon.bbox().to_dtype(layout.dbu))
            boxes.append(Box(box.left, box.bottom, box.right, box.top))
        if boxes:
            found[name] = sorted(boxes, key=lambda b: (b.x1, b.y1))
    return found


def ring(canvas, inner, width, kind):
    """A closed tap ring around inner: 'ptap' (substrate) or 'ntap' (NWell, which the caller draws)."""
    outer = inner.grown(width)
    sides = [Box(outer.x1, outer.y1, outer.x2, inner.y1), Box(outer.x1, inner.y2, outer.x2, outer.y2),
             Box(outer.x1, inner.y1, inner.x1, inner.y2), Box(inner.x2, inner.y1, outer.x2, inner.y2)]
    for side in sides:
        canvas.box("Activ", side)
        canvas.box("Metal1", side)
    # cuts of the left and right sides stop short of those along the top and bottom
    gap = CONT_SPACE
    for side in sides[:2]:
        canvas.cut_array("Cont", side, CONT, CONT_SPACE, CONT_SPACE_ARRAY, CONT_ENCLOSURE, CONT_ENCLOSURE, large_after=4)
    for side in sides[2:]:
        trimmed = Box(side.x1, side.y1 + gap - CONT_ENCLOSURE, side.x2, side.y2 - gap + CONT_ENCLOSURE)
        canvas.cut_array("Cont", trimmed, CONT, CONT_SPACE, CONT_SPACE_ARRAY, CONT_ENCLOSURE, CONT_ENCLOSURE, large_after=4)
    if kind == "ptap":
        implant = 0.03
        for side in (Box(outer.x1 - implant, outer.y1 - implant, outer.x2 + implant, inner.y1 + implant),
                     Box(outer.x1 - implant, inner.y2 - implant, outer.x2 + implant, outer.y2 + implant),
                     Box(outer.x1 - implant, inner.y1, inner.x1 + implant, inner.y2),
                     Box(inner.x2 - implant, inner.y1, outer.x2 + implant, inner.y2)):
            canvas.box("pSD", side)
    return outer

