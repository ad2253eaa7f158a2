# ----------------------------------------------------------------------------
# ring.py  Guard ring closure check on drawn GDS
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

from . import Result, plural
from .gds import LOCALI, METAL1, NSDM, NWELL, PSDM, TAP


@dataclass
class LayerResult:
    layer: str
    polygons: int
    holes: int
    area_um2: float


@dataclass
class Ring:
    origin: tuple
    implant: str = ""
    labels: list = field(default_factory=list)
    layers: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def name(self):
        where = f"({self.origin[0]:.3f}, {self.origin[1]:.3f})"
        return f"{'/'.join(self.labels) or 'unlabelled'} at {where}"


@dataclass
class RingResult(Result):
    rings: list = field(default_factory=list)


def judge_layer(drawing, name, shapes):
    shapes = shapes.merged()
    polygons = list(shapes.each())
    holes = sum(polygon.holes() for polygon in polygons)
    area = drawing.um2(sum(polygon.area() for polygon in polygons))
    return LayerResult(name, len(polygons), holes, area), polygons


def judge_ring(drawing, tap, metals, labels, wells, implants):
    box = tap.bbox()
    ring = Ring((float(drawing.nm(box.left)) / 1000, float(drawing.nm(box.bottom)) / 1000))
    footprint = db.Region(tap)

    # closure on every ring layer
    result, _ = judge_layer(drawing, "tap", footprint)
    ring.layers.append(result)
    if tap.holes() != 1:
        ring.faults.append(f"tap has {plural(tap.holes(), 'hole')}, not one")
    on_ring = {}
    for name, shapes in metals.items():
        # clipped, so wiring that only touches the ring is left out
        result, polygons = judge_layer(drawing, name, shapes & footprint)
        ring.layers.append(result)
        on_ring[name] = polygons
        if result.polygons != 1 or result.holes != 1:
            ring.faults.append(f"{name} over the ring merges into {plural(result.polygons, 'polygon')} "
                               f"with {plural(result.holes, 'hole')}, not one with one")

    # port label on the metal ring
    ring.labels = sorted({label.text for label in labels if label.layer in on_ring
                          and any(polygon.inside(label.point) for polygon in on_ring[label.layer])})
    if not ring.labels:
        ring.faults.append("no top-cell label lies on the ring's li or met1")

    # implant, and the well under an n-tap ring
    n_type = not (footprint & implants["nsdm"]).is_empty()
    p_type = not (footprint & implants["psdm"]).is_empty()
    if n_type == p_type:
        ring.faults.append(f"the tap lies under {'both' if n_type else 'neither'} nsdm and psdm")
    ring.implant = "ntap" if n_type and not p_type else "ptap" if p_type and not n_type else "?"
    if n_type and not (footprint - wells).is_empty():
        ring.faults.append("the n-tap ring is not wholly inside n-well")
    return ring


def check_rings(drawing, count):
    """Judge every tap ring drawn outside the kit's device cells, and its straps."""
    result = RingResult("rings", drawing.name)
    taps = drawing.region(TAP, kit=False).merged()
    metals = {"li": drawing.region(LOCALI), "met1": drawing.region(METAL1)}
    implants = {"nsdm": drawing.region(NSDM), "psdm": drawing.region(PSDM)}
    wells = drawing.region(NWELL)
    labels = drawing.labels()

    # A plain bar of tap that lies inside a closed ring is a well or
    # substrate strap; any other tap without a hole is a ring left open.
    ordered = sorted(taps.each(), key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
    interiors = db.Region()
    for tap in ordered:
        if tap.holes():
            interiors += db.Region(db.Polygon(list(tap.each_point_hull()))) - db.Region(tap)
    straps = [index for index, tap in enumerate(ordered)
              if tap.is_box() and (db.Region(tap) - interiors).is_empty()]

    for index, tap in enumerate(ordered):
        if index in straps:
            box = tap.bbox()
            where = f"strap at ({drawing.nm(box.left) / 1000:.3f}, {drawing.nm(box.bottom) / 1000:.3f})"
            result.details.append(f"{where} inside a ring")
            footprint = db.Region(tap)
            if not (footprint & implants["nsdm"]).is_empty() and not (footprint - wells).is_empty():
                result.faults.append(f"{where}: the n-tap is not wholly inside n-well")
            continue
        ring = judge_ring(drawing, tap, metals, labels, wells, implants)
        result.rings.append(ring)
        result.faults += [f"ring {ring.name}: {fault}" for fault in ring.faults]
        result.details.append(f"ring {ring.name}, {ring.implant}")
        result.details += [f"  {layer.layer:5s} polygons {layer.polygons:3d}  holes {layer.holes:3d}"
                           f"  area {layer.area_um2:10.4f} um2" for layer in ring.layers]

    if len(result.rings) != count:
        result.faults.insert(0, f"{len(result.rings)} rings drawn, {count} declared")
    sound = sum(not ring.faults for ring in result.rings)
    result.summary = f"{plural(len(result.rings), 'ring')} of {count} declared, {sound} without fault"
    if straps:
        result.summary += f", {plural(len(straps), 'strap')}"
    return result
