# ----------------------------------------------------------------------------
# ring_cases.py  Writes guard ring GDS cases for the ring check
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

NWELL        = (64, 20)
TAP          = (65, 44)
LOCALI       = (67, 20)
METAL1       = (68, 20)
PSDM         = (94, 20)
NSDM         = (93, 44)
LOCALI_LABEL = (67, 5)
METAL1_LABEL = (68, 5)

RING_LAYERS = (TAP, LOCALI, METAL1)
IMPLANTS = {"p": PSDM, "n": NSDM}
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# a 20 x 10 um clear interior and a 600 nm ring, in nm
INNER = (0, 0, 20000, 10000)
WIDTH = 600


@dataclass
class RingCase:
    inner: tuple = INNER
    width: int = WIDTH
    gap: int = 0
    bridge: int = 0
    implant: str = "p"
    gap_layers: tuple = RING_LAYERS

    def lower_side(self):
        """Middle of the ring's lower side, where its label goes by default."""
        return ((self.inner[0] + self.inner[2]) // 2, self.inner[1] - self.width // 2)


def closed(inner=INNER, width=WIDTH, implant="p"):
    return RingCase(inner, width, implant=implant)


def opened(gap, inner=INNER, width=WIDTH, layers=RING_LAYERS):
    return RingCase(inner, width, gap=gap, gap_layers=layers)


def bridged(bar, inner=INNER, width=WIDTH):
    return RingCase(inner, width, bridge=bar)


def ring_boxes(inner, width, gap=0):
    """Four sides of a ring; gap cuts the left side open by that many nm."""
    x0, y0, x1, y1 = inner
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    boxes = [
        db.Box(outer[0], outer[1], outer[2], y0),
        db.Box(outer[0], y1, outer[2], outer[3]),
        db.Box(x1, y0, outer[2], y1),
    ]
    if gap:
        middle = (y0 + y1) // 2
        boxes.append(db.Box(outer[0], y0, x0, middle))
        boxes.append(db.Box(outer[0], middle + gap, x0, y1))
    else:
        boxes.append(db.Box(outer[0], y0, x0, y1))
    return boxes


def draw_ring(layout, cell, ring):
    for layer in RING_LAYERS:
        shapes = cell.shapes(layout.layer(*layer))
        for box in ring_boxes(ring.inner, ring.width, ring.gap if layer in ring.gap_layers else 0):
            shapes.insert(box)
        if ring.bridge:
            middle = (ring.inner[0] + ring.inner[2]) // 2
            shapes.insert(db.Box(middle, ring.inner[1], middle + ring.bridge, ring.inner[3]))
    if ring.implant:
        implant = cell.shapes(layout.layer(*IMPLANTS[ring.implant]))
        for box in ring_boxes(ring.inner, ring.width):
            implant.insert(box)


def write_case(path, rings, labels="VSS", well=None, cell="ring_case", wires=(), kit_rings=(),
               straps=()):
    """Write a cell holding the given rings.

    labels is a text put on the lower side of every ring, None for no label,
    or a list of (text, (x, y), layer). wires are (layer, box) shapes drawn
    besides, kit_rings are drawn inside a cell named like the kit's PNP, and
    straps are (box, implant) bars of tap without a hole.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    for ring in rings:
        draw_ring(layout, top, ring)

    if kit_rings:
        kit = layout.create_cell(KIT_CELL)
        for ring in kit_rings:
            draw_ring(layout, kit, ring)
        top.insert(db.CellInstArray(kit.cell_index(), db.Trans()))

    if isinstance(labels, str):
        labels = [(labels, ring.lower_side(), METAL1_LABEL) for ring in rings]
    for text, point, layer in labels or ():
        top.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(*point)))

    if well is not None:
        top.shapes(layout.layer(*NWELL)).insert(db.Box(*well))
    for layer, box in wires:
        top.shapes(layout.layer(*layer)).insert(db.Box(*box))
    for box, implant in straps:
        top.shapes(layout.layer(*TAP)).insert(db.Box(*box))
        top.shapes(layout.layer(*IMPLANTS[implant])).insert(db.Box(*box))

    layout.write(str(path))
    return path
