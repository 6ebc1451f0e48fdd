from collections import defaultdict
from dataclasses import dataclass

import klayout.db as kdb

from .shapes import box, cut_centres, layer
from .tech import RULES

VIA3 = RULES["via3.size"]
VIA3_PITCH = RULES["via3.size"] + RULES["via3.space"]
VIA2 = RULES["via2.size"]
CAPM_VIA3 = RULES["capm.via3_enc"]
PLATE = RULES["capm.met3_enc"]
MET4_VIA3 = RULES["via3.met4_enc"]
VIA_CLEARANCE = 0.15  # via2 and via3 outside capm, a grid step over the 0.14 rule


class Canvas:
    """Shapes in um, collected per layer and merged when written to a cell."""

    def __init__(self):
        self.regions = defaultdict(kdb.Region)
        self.texts = []

    def box(self, name, x1, y1, x2, y2):
        self.regions[name].insert(box(x1, y1, x2, y2))

    def label(self, metal, name, x1, y1, x2, y2):
        """Port text on the metal's label datatype, with its drawing and pin shapes."""
        self.box(metal, x1, y1, x2, y2)
        self.box(f"{metal}_pin", x1, y1, x2, y2)
        self.texts.append((f"{metal}_label", name, (x1 + x2) / 2, (y1 + y2) / 2))

    def write(self, layout, cell):
        for name, region in self.regions.items():
            cell.shapes(layer(layout, name)).insert(region.merged())
        for name, text, x, y in self.texts:
            origin = box(x, y, x, y).p1
            cell.shapes(layer(layout, name)).insert(kdb.Text(text, kdb.Trans(origin.x, origin.y)))


@dataclass
class Mim:
    x: float
    y: float
    w: float
    l: float

    @property
    def capm(self):
        return (self.x - self.w / 2, self.y - self.l / 2, self.x + self.w / 2, self.y + self.l / 2)

    @property
    def bottom(self):
        x1, y1, x2, y2 = self.capm
        return (x1 - PLATE, y1 - PLATE, x2 + PLATE, y2 + PLATE)

    def via3_centres(self):
        x1, y1, x2, y2 = self.capm
        xs = cut_centres(x1 + CAPM_VIA3, x2 - CAPM_VIA3, VIA3, VIA3_PITCH)
        ys = cut_centres(y1 + CAPM_VIA3, y2 - CAPM_VIA3, VIA3, VIA3_PITCH)
        if not xs or not ys:
            raise ValueError(f"a {self.w} x {self.l} um capm holds no via3")
        return xs, ys

    @property
    def top(self):
        """The met4 plate: the via3 array and its enclosure, inside the capm."""
        xs, ys = self.via3_centres()
        edge = VIA3 / 2 + MET4_VIA3
        return (xs[0] - edge, ys[0] - edge, xs[-1] + edge, ys[-1] + edge)

    def edge(self, plate, side):
        """Coordinate of one side ('left', 'right', 'bottom', 'top') of a plate."""
        box = {"capm": self.capm, "bottom": self.bottom, "top": self.top}[plate]
        return {"left": box[0], "bottom": box[1], "right": box[2], "top": box[3]}[side]

    def draw(self, canvas):
        canvas.box("capm", *self.capm)
        canvas.box("met3", *self.bottom)
        canvas.box("met4", *self.top)
        xs, ys = self.via3_centres()
        half = VIA3 / 2
        for x in xs:
            for y in ys:
                canvas.box("via3", x - half, y - half, x + half, y + half)
        return self


def via_column(canvas, via, x, y1, y2, metals, enclosures):
    """A column of square vias centred on x, each metal enclosing the column by its margin."""
    size = RULES[f"{via}.size"]
    pitch = size + RULES[f"{via}.space"]
    return _via_line(canvas, via, size, pitch, x, y1, y2, metals, enclosures, vertical=True)


def via_row(canvas, via, y, x1, x2, metals, enclosures):
    size = RULES[f"{via}.size"]
    pitch = size + RULES[f"{via}.space"]
    return _via_line(canvas, via, size, pitch, y, x1, x2, metals, enclosures, vertical=False)


def _via_line(canvas, via, size, pitch, centre, start, stop, metals, enclosures, vertical):
    half = size / 2
    positions = cut_centres(start, stop, size, pitch)
    if not positions:
        raise ValueError(f"no {via} fits between {start} and {stop}")
    for position in positions:
        if vertical:
            canvas.box(via, centre - half, position - half, centre + half, position + half)
        else:
            canvas.box(via, position - half, centre - half, position + half, centre + half)
    low, high = positions[0] - half, positions[-1] + half
    for metal, enclosure in zip(metals, enclosures):
        if vertical:
            canvas.box(metal, centre - half - enclosure, low - enclosure,
                       centre + half + enclosure, high + enclosure)
        else:
            canvas.box(metal, low - enclosure, centre - half - enclosure,
                       high + enclosure, centre + half + enclosure)
    return positions
