# ----------------------------------------------------------------------------
# orientation_cases.py  Built cells turned, composed and stripped of dummies
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from yucca.checks.connect import MOS, PNP, RESISTOR, X, Y
from yucca.checks.gds import DIFF, POLY

ORIENTATIONS = {
    "R0":   db.Trans.R0,
    "R90":  db.Trans.R90,
    "R180": db.Trans.R180,
    "R270": db.Trans.R270,
    "M0":   db.Trans.M0,
    "M45":  db.Trans.M45,
    "M90":  db.Trans.M90,
    "M135": db.Trans.M135,
}

# the layer whose shape over a device's polygon makes it a device
DEFINING = {MOS: POLY, RESISTOR: POLY, PNP: DIFF}


def read(source):
    layout = db.Layout()
    layout.read(str(source))
    return layout


def write(layout, folder, cell):
    path = Path(folder) / f"{cell}.gds"
    layout.write(str(path))
    return path


# ============================================================================
# Axes under a transformation
# ============================================================================

def image(trans, axis):
    """The axis that an axis turns into, and whether its low end stays low."""
    vector = trans * (db.Vector(1, 0) if axis == X else db.Vector(0, 1))
    return (X if vector.x else Y), vector.x + vector.y > 0


# ============================================================================
# Written cases
# ============================================================================

def turned(source, cell, folder, trans):
    """The cell turned about the origin with its shapes, labels and instances.

    The top cell is turned in place rather than flattened, so the kit's
    device cells keep their names and the ring check still leaves out their
    own taps.
    """
    layout = read(source)
    layout.cell(cell).transform(trans)
    return write(layout, folder, cell)


def composed(source, cell, path, placements, top="composed"):
    """A new top cell holding one instance of a written cell per placement."""
    layout = read(source)
    parent = layout.create_cell(top)
    for trans in placements:
        parent.insert(db.CellInstArray(layout.cell(cell).cell_index(), trans))
    layout.write(str(path))
    return path


def stripped(source, cell, folder, trans, devices):
    """The cell flattened and turned, its shapes over the given devices erased.

    The devices are those traced in the unturned cell.
    """
    layout = read(source)
    top = layout.cell(cell)
    top.flatten(True)
    top.transform(trans)
    for kind, layer in DEFINING.items():
        cut = db.Region([device.polygon.transformed(trans) for device in devices if device.kind == kind])
        if cut.is_empty():
            continue
        shapes = top.shapes(layout.find_layer(*layer))
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts)]
        kept = db.Region(shapes) - cut
        shapes.clear()
        shapes.insert(kept)
        for text in texts:
            shapes.insert(text)
    return write(layout, folder, cell)


# ============================================================================
# Dummies to erase
# ============================================================================

def span(device, axis):
    box = device.bbox
    return (box.left, box.right) if axis == X else (box.bottom, box.top)


def end_dummies(devices, axis, high):
    """Dummies at one end of the lowest line along an axis that holds an active device.

    A dummy unit can be more than one device (a stack of two segments), so
    the whole run of dummies at that end is returned.
    """
    across = Y if axis == X else X
    active = [device for device in devices if not device.dummy]
    first = min(active, key=lambda device: (span(device, across), span(device, axis)))
    low, top = span(first, across)
    line = sorted((device for device in devices if device.kind == first.kind
                   and span(device, across)[0] < top and low < span(device, across)[1]),
                  key=lambda device: sum(span(device, axis)), reverse=high)
    run = []
    for device in line:
        if not device.dummy:
            break
        run.append(device)
    return run
