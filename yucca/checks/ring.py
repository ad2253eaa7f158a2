# ----------------------------------------------------------------------------
# ring.py  Guard ring closure check on drawn GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from . import CheckError

# sky130 GDS layers
TAP = (65, 44)
LOCALI = (67, 20)
METAL1 = (68, 20)
METAL1_LABEL = (68, 5)
NWELL = (64, 20)

RING_LAYERS = {"tap": TAP, "li": LOCALI, "met1": METAL1}


@dataclass
class LayerResult:
    layer: str
    polygons: int
    holes: int
    area_um2: float


@dataclass
class RingResult:
    cell: str
    port: str
    layers: list
    faults: list

    @property
    def passed(self):
        return not self.faults


def read_top(path, cell):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise CheckError(f"{path}: no cell {cell}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def outermost(shapes):
    # the ring is the polygon that reaches the layer's bounding box
    box = shapes.bbox()
    around = [polygon for polygon in shapes.each() if polygon.bbox() == box]
    return around[0] if len(around) == 1 else None


def label_points(layout, top, text):
    index = layout.find_layer(*METAL1_LABEL)
    points = []
    if index is None:
        return points
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text() and shape.text.string == text:
            points.append(shapes.trans() * shape.text.trans.disp)
        shapes.next()
    return points


def check_ring(path, cell, port, well=False):
    """Check that the guard ring of cell is closed and carries its port."""
    layout, top = read_top(path, cell)
    results = []
    faults = []
    rings = {}

    for name, layer in RING_LAYERS.items():
        shapes = region(layout, top, layer)
        if shapes.is_empty():
            faults.append(f"{name}: layer {layer[0]}/{layer[1]} is empty")
            continue
        ring = outermost(shapes)
        if ring is None:
            faults.append(f"{name}: no single polygon spans the layer's extent")
            continue
        rings[name] = ring
        area = ring.area() * layout.dbu * layout.dbu
        results.append(LayerResult(name, shapes.count(), ring.holes(), area))
        if ring.holes() != 1:
            faults.append(f"{name}: the ring has {ring.holes()} holes, not 1")

    # port label on the metal ring
    points = label_points(layout, top, port)
    if not points:
        faults.append(f"met1: no {port} label")
    elif "met1" in rings:
        if not any(rings["met1"].inside(point) or _on_edge(rings["met1"], point) for point in points):
            faults.append(f"met1: no {port} label lies on the ring")

    # well under an n-tap ring
    if well:
        wells = region(layout, top, NWELL)
        if "tap" in rings and not (db.Region(rings["tap"]) - wells).is_empty():
            faults.append("nwell: the n-tap ring is not wholly inside n-well")

    return RingResult(cell, port, results, faults)


def _on_edge(polygon, point):
    return any(edge.contains(point) for edge in polygon.each_edge())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m yucca.checks.ring")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("port")
    parser.add_argument("--well", action="store_true", help="the ring is an n-tap ring in n-well")
    options = parser.parse_args(argv)
    try:
        result = check_ring(options.gds, options.cell, options.port, options.well)
    except CheckError as error:
        print(f"ERROR ring {options.cell}: {error}")
        return 2
    print(format_result(result))
    return 0 if result.passed else 1


def format_result(result):
    lines = []
    verdict = "PASS" if result.passed else "FAIL"
    lines.append(f"{verdict}  ring {result.cell} ({result.port})")
    for layer in result.layers:
        lines.append(f"      {layer.layer:5s} polygons {layer.polygons:4d}  ring holes {layer.holes}"
                     f"  ring area {layer.area_um2:10.4f} um2")
    for fault in result.faults:
        lines.append(f"      fault {fault}")
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
