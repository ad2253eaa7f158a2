# ----------------------------------------------------------------------------
# connect.py  Nets, devices and device groups of a drawn cell
# ----------------------------------------------------------------------------

from fractions import Fraction

import klayout.db as db

from . import CheckError
from .gds import (CAPM, DIFF, LICON, LOCALI, MCON, METAL1, METAL2, METAL3, METAL4, NWELL,
                  PNP_MARKER, POLY, POLY_RESISTOR, TAP, VIA1, VIA2, VIA3)

MOS      = "mos"
RESISTOR = "resistor"
PNP      = "pnp"

X = "x"
Y = "y"


class GroupFault(Exception):
    """A device group that cannot be formed from its label."""


# ============================================================================
# Exact areas and centroids
# ============================================================================

def moments(polygon):
    """Twice the area and six times the first moments of a polygon, in integers."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    area2 = moment_x6 = moment_y6 = 0
    for index, points in enumerate(contours):
        a = mx = my = 0
        for p, q in zip(points, points[1:] + points[:1]):
            cross = p.x * q.y - q.x * p.y
            a += cross
            mx += (p.x + q.x) * cross
            my += (p.y + q.y) * cross
        # hull counts positive and holes negative, whatever their winding
        sign = (1 if a > 0 else -1) * (1 if index == 0 else -1)
        area2 += sign * a
        moment_x6 += sign * mx
        moment_y6 += sign * my
    return area2, moment_x6, moment_y6


def centroid(devices):
    """Area centroid of a set of devices, as exact fractions of the database unit."""
    area2 = sum(device.moments[0] for device in devices)
    if area2 == 0:
        raise CheckError("centroid of no area")
    x6 = sum(device.moments[1] for device in devices)
    y6 = sum(device.moments[2] for device in devices)
    return Fraction(x6, 3 * area2), Fraction(y6, 3 * area2)


def inside_point(polygon):
    # the vertex mean of a convex piece lies inside it
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.Point(round(x), round(y))


def flank_axis(body, pieces):
    """The axis along which two terminal pieces lie either side of a body, or None."""
    # where each piece meets the body, compared in twice its centre to stay exact
    rim = db.Region(body).sized(1)
    first, second = ((rim & db.Region(piece)).bbox() for piece in pieces)
    dx = abs(second.left + second.right - first.left - first.right)
    dy = abs(second.bottom + second.top - first.bottom - first.top)
    if dx == dy:
        return None
    return X if dx > dy else Y


# ============================================================================
# Devices
# ============================================================================

class Device:
    """A drawn device: its defining polygon, the nets of its terminals and their axis.

    flank is the axis along which the two channel or body terminals lie
    either side of the polygon, None for a PNP or where no axis is clear.
    """

    def __init__(self, kind, polygon, terminals, channel, flank=None):
        self.kind = kind
        self.polygon = polygon
        self.terminals = tuple(terminals)
        self.channel = tuple(channel)
        self.flank = flank
        self.moments = moments(polygon)
        self.bbox = polygon.bbox()

    @property
    def centroid(self):
        return centroid([self])

    @property
    def dummy(self):
        return len(set(self.terminals)) == 1


# ============================================================================
# Netlist
# ============================================================================

class Netlist:
    """Nets over the sky130 conductor stack, the devices on them and their labels."""

    def __init__(self, drawing):
        self.drawing = drawing
        drawn = {layer: drawing.region(layer) for layer in (
            NWELL, DIFF, TAP, POLY, POLY_RESISTOR, LICON, LOCALI, MCON, METAL1, VIA1,
            METAL2, VIA2, METAL3, VIA3, METAL4, CAPM, PNP_MARKER)}

        # conductors
        self.diffusion = drawn[DIFF] - drawn[POLY]
        self.poly = drawn[POLY] - drawn[POLY_RESISTOR]
        self.nwell = drawn[NWELL]
        well_tap = drawn[TAP] & drawn[NWELL]
        via3_capm = drawn[VIA3] & drawn[CAPM]
        via3_metal = drawn[VIA3] - drawn[CAPM]
        self.metals = {
            "li":   drawn[LOCALI],
            "met1": drawn[METAL1],
            "met2": drawn[METAL2],
            "met3": drawn[METAL3],
            "met4": drawn[METAL4],
        }

        # connections
        extractor = db.LayoutToNetlist(drawing.name, drawing.layout.dbu)
        layers = {
            "diff": self.diffusion, "tap": drawn[TAP], "poly": self.poly, "nwell": self.nwell,
            "well_tap": well_tap, "licon": drawn[LICON], "mcon": drawn[MCON],
            "via1": drawn[VIA1], "via2": drawn[VIA2], "via3_metal": via3_metal,
            "via3_capm": via3_capm, "capm": drawn[CAPM], **self.metals,
        }
        for name, region in layers.items():
            extractor.register(region, name)
            extractor.connect(region)
        pairs = [
            ("diff", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li"),
            ("li", "mcon"), ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
            ("met2", "via2"), ("via2", "met3"), ("met3", "via3_metal"), ("via3_metal", "met4"),
            ("capm", "via3_capm"), ("via3_capm", "met4"),
            ("nwell", "well_tap"), ("well_tap", "tap"),
        ]
        for lower, upper in pairs:
            extractor.connect(layers[lower], layers[upper])
        extractor.extract_netlist()
        self.extractor = extractor

        self.labels = {}
        self.stray = {}
        self._read_labels()
        self.labelled = set().union(*self.labels.values())
        self.devices = self._mos(drawn) + self._resistors(drawn) + self._pnps(drawn)
        self.devices.sort(key=lambda device: (device.kind, device.bbox.bottom, device.bbox.left))
        self.on_net = {}
        for device in self.devices:
            for net in set(device.channel):
                self.on_net.setdefault(net, []).append(device)

    def net_at(self, region, point):
        net = self.extractor.probe_net(region, point)
        return None if net is None else net.cluster_id

    def _read_labels(self):
        for label in self.drawing.labels():
            net = self.net_at(self.metals[label.layer], label.point)
            if net is None:
                self.stray.setdefault(label.text, label.layer)
            else:
                self.labels.setdefault(label.text, set()).add(net)

    def names(self, net):
        return sorted(text for text, nets in self.labels.items() if net in nets)

    # recognition

    def _pieces(self, body, region, what):
        """Nets of the two pieces beside a body, and the axis they lie along."""
        pieces = sorted(region.interacting(db.Region(body)).each(),
                        key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
        if len(pieces) != 2:
            raise CheckError(f"{what} at {body.bbox()} has {len(pieces)} terminals beside it, not 2")
        nets = [self.net_at(region, inside_point(piece)) for piece in pieces]
        return nets, flank_axis(body, pieces)

    def _mos(self, drawn):
        gates = ((drawn[POLY] & drawn[DIFF]) - drawn[PNP_MARKER]).merged()
        devices = []
        for gate in gates.each():
            (source, drain), axis = self._pieces(gate, self.diffusion, "gate")
            control = self.net_at(self.poly, inside_point(gate))
            devices.append(Device(MOS, gate, (control, source, drain), (source, drain), axis))
        return devices

    def _resistors(self, drawn):
        bodies = (drawn[POLY] & drawn[POLY_RESISTOR]).merged()
        devices = []
        for body in bodies.each():
            heads, axis = self._pieces(body, self.poly, "resistor body")
            devices.append(Device(RESISTOR, body, heads, heads, axis))
        return devices

    def _pnps(self, drawn):
        emitters = (drawn[DIFF] & drawn[PNP_MARKER]).merged()
        devices = []
        for emitter in emitters.each():
            point = inside_point(emitter)
            net = self.net_at(self.diffusion, point)
            base = self.net_at(self.nwell, point)
            if net is None or base is None:
                raise CheckError(f"emitter at {emitter.bbox()} has no {'n-well' if net else 'diffusion'} net")
            devices.append(Device(PNP, emitter, (net, base), (net, base)))
        return devices

    # groups

    def group(self, label):
        """Devices reached from a label's net across unlabelled nets."""
        if label not in self.labels:
            if label in self.stray:
                raise GroupFault(f"label {label} lies on no {self.stray[label]}")
            raise GroupFault(f"no label {label}")
        members = {}
        reached = set(self.labels[label])
        queue = list(reached)
        while queue:
            net = queue.pop()
            for device in self.on_net.get(net, []):
                if device in members:
                    continue
                members[device] = None
                for other in device.channel:
                    if other not in reached and other not in self.labelled:
                        reached.add(other)
                        queue.append(other)
        if not members:
            raise GroupFault(f"group {label} holds no device")
        return list(members)
