# ----------------------------------------------------------------------------
# ring_cases.py  Writes guard ring GDS cases for the ring check
# ----------------------------------------------------------------------------

import klayout.db as db

TAP = (65, 44)
LOCALI = (67, 20)
METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
NWELL = (64, 20)

# a 20 x 10 um clear interior and a 600 nm ring, in nm
INNER = (0, 0, 20000, 10000)
WIDTH = 600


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


def write_case(path, rings, label="VSS", label_at=None, well=None, cell="ring_case"):
    """Write a cell with the given rings, each (inner, width, gap, bridge).

    A bridge is a bar across the ring's interior on every ring layer, which
    splits its hole in two.  label_at defaults to the middle of the first
    ring's lower side.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layers = {key: layout.layer(*key) for key in (TAP, LOCALI, METAL1, METAL1_LABEL, NWELL)}

    for inner, width, gap, bridge in rings:
        for layer in (TAP, LOCALI, METAL1):
            for box in ring_boxes(inner, width, gap):
                top.shapes(layers[layer]).insert(box)
            if bridge:
                middle = (inner[0] + inner[2]) // 2
                top.shapes(layers[layer]).insert(db.Box(middle, inner[1], middle + bridge, inner[3]))

    if label is not None:
        if label_at is None:
            inner, width = rings[0][0], rings[0][1]
            label_at = ((inner[0] + inner[2]) // 2, inner[1] - width // 2)
        top.shapes(layers[METAL1_LABEL]).insert(db.Text(label, db.Trans(*label_at)))

    if well is not None:
        top.shapes(layers[NWELL]).insert(db.Box(*well))

    layout.write(str(path))
    return path


def closed(inner=INNER, width=WIDTH):
    return (inner, width, 0, 0)


def opened(gap, inner=INNER, width=WIDTH):
    return (inner, width, gap, 0)


def bridged(bar, inner=INNER, width=WIDTH):
    return (inner, width, 0, bar)
