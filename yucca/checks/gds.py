# ----------------------------------------------------------------------------
# gds.py  Drawn cell, sky130 layers and top-cell labels
# ----------------------------------------------------------------------------

import os
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as db

from . import CheckError

# ============================================================================
# sky130 GDS layers as Magic writes them
# ============================================================================

NWELL         = (64, 20)
DIFF          = (65, 20)
TAP           = (65, 44)
POLY          = (66, 20)
POLY_RESISTOR = (66, 13)
LICON         = (66, 44)
LOCALI        = (67, 20)
MCON          = (67, 44)
METAL1        = (68, 20)
VIA1          = (68, 44)
METAL2        = (69, 20)
VIA2          = (69, 44)
METAL3        = (70, 20)
VIA3          = (70, 44)
METAL4        = (71, 20)
CAPM          = (89, 44)
PNP_MARKER    = (82, 44)
PSDM          = (94, 20)
NSDM          = (93, 44)

LABEL_LAYERS = {
    "li":   (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}

# The kit's device cells draw taps and labels of their own
KIT_CELLS = "sky130_fd_pr__*"


@dataclass(frozen=True)
class Label:
    text: str
    layer: str
    point: db.Point


class Drawing:
    """One cell of a GDS file, read flat."""

    def __init__(self, path, cell):
        path = str(path)
        if not os.path.isfile(path):
            raise CheckError(f"{path}: no such file")
        self.path = path
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise CheckError(f"{path}: unreadable GDS ({error})") from None
        self.top = self.layout.cell(cell)
        if self.top is None:
            raise CheckError(f"{path}: no cell {cell}")
        self.name = cell
        self.nm_per_unit = Fraction(repr(self.layout.dbu)) * 1000

    def region(self, layer, kit=True):
        """Shapes of a layer over the whole hierarchy, optionally without kit cells."""
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        shapes = self.top.begin_shapes_rec(index)
        if not kit:
            shapes.unselect_cells(KIT_CELLS)
        return db.Region(shapes)

    def labels(self):
        """Texts of the top cell only, on the metal label layers."""
        found = []
        for conductor, layer in LABEL_LAYERS.items():
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    found.append(Label(text.string, conductor, db.Point(text.x, text.y)))
        return found

    def nm(self, value):
        return value * self.nm_per_unit

    def um2(self, area):
        return float(area * (self.nm_per_unit / 1000) ** 2)
