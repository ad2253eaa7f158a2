# ----------------------------------------------------------------------------
# matching.py  Common centroid, dummy and PNP centre checks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations

from . import LIMIT_NM, CheckError, Result, plural
from .connect import MOS, PNP, X, Y, GroupFault, centroid

ACROSS = {X: Y, Y: X}
ENDS   = {X: ("left", "right"), Y: ("bottom", "top")}


@dataclass
class CentroidResult(Result):
    centroids: dict = field(default_factory=dict)
    worst: tuple = ()
    distance_nm: float = None


@dataclass
class DummyResult(Result):
    rows: list = field(default_factory=list)
    axes: list = field(default_factory=list)


@dataclass
class CentreResult(Result):
    centre: tuple = ()
    distance_nm: float = None


def in_nm(netlist, point):
    return tuple(netlist.drawing.nm(value) for value in point)


def where(netlist, device):
    x, y = (float(netlist.drawing.nm(value)) / 1000 for value in (device.bbox.left, device.bbox.bottom))
    return f"{device.kind} at ({x:.3f}, {y:.3f}) um"


def apart(first, second):
    """Squared distance, exact."""
    return (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2


# ============================================================================
# Common centroid
# ============================================================================

def check_centroid(netlist, labels, limit_nm=LIMIT_NM):
    if len(labels) < 2 or len(set(labels)) != len(labels):
        raise CheckError(f"a centroid check needs two distinct labels or more, not {labels}")
    result = CentroidResult("centroid", netlist.drawing.name)

    groups = {}
    for label in labels:
        try:
            groups[label] = netlist.group(label)
        except GroupFault as fault:
            result.faults.append(str(fault))

    owner = {}
    for label, devices in groups.items():
        for device in devices:
            if device in owner:
                result.faults.append(f"{where(netlist, device)} lies in groups {owner[device]} and {label}")
            else:
                owner[device] = label

    result.centroids = {label: in_nm(netlist, centroid(devices)) for label, devices in groups.items()}
    worst = None
    for first, second in combinations(result.centroids, 2):
        squared = apart(result.centroids[first], result.centroids[second])
        if worst is None or squared > worst[0]:
            worst = (squared, first, second)
    if worst is None:
        result.summary = "no pair of groups to compare"
        return result

    squared, first, second = worst
    result.worst = (first, second)
    result.distance_nm = math.sqrt(squared)
    result.summary = f"worst {first}-{second} {result.distance_nm:.1f} nm"
    if squared > Fraction(limit_nm) ** 2:
        result.faults.append(f"the centroids of {first} and {second} lie {result.distance_nm:.1f} nm apart, "
                             f"over {limit_nm} nm")
    return result


# ============================================================================
# Dummies
# ============================================================================

def span(device, axis):
    box = device.bbox
    return (box.left, box.right) if axis == X else (box.bottom, box.top)


def rows(devices, axis=X):
    """Devices in rows along an axis: overlapping extent across it, each row sorted along it."""
    across = ACROSS[axis]
    found = []
    for device in sorted(devices, key=lambda device: span(device, across)):
        low, high = span(device, across)
        if found and low < found[-1][0]:
            end, members = found[-1]
            found[-1] = (max(end, high), members + [device])
        else:
            found.append((high, [device]))
    return [sorted(members, key=lambda device: sum(span(device, axis)))
            for _, members in found]


def row_axes(netlist, device):
    """Axes of the rows a device must end in dummies along.

    MOS fingers sit side by side along the channel, and resistor units
    across their length. A PNP has no direction, so its arrays must end in
    dummies along both axes.
    """
    if device.kind == PNP:
        return (X, Y)
    if device.flank is None:
        along = "channel" if device.kind == MOS else "length"
        raise CheckError(f"{where(netlist, device)} has no clear {along} axis")
    return (device.flank,) if device.kind == MOS else (ACROSS[device.flank],)


def check_dummies(netlist):
    result = DummyResult("dummies", netlist.drawing.name)
    if not netlist.devices:
        result.faults.append("the cell holds no device")
        return result

    sets = {}
    for device in netlist.devices:
        for axis in row_axes(netlist, device):
            sets.setdefault((device.kind, axis), []).append(device)

    for (kind, axis), devices in sorted(sets.items()):
        across = ACROSS[axis]
        for row in rows(devices, axis):
            result.rows.append(row)
            result.axes.append(axis)
            missing = [end for end, device in zip(ENDS[axis], (row[0], row[-1])) if not device.dummy]
            if missing:
                position = float(netlist.drawing.nm(min(span(device, across)[0] for device in row))) / 1000
                result.faults.append(f"{kind} row along {axis} at {across} {position:.3f} um has no dummy "
                                     f"at its {' and '.join(missing)} end")

    # "5 rows along x, 5 along y, 16 dummies"
    parts = []
    for axis in (X, Y):
        count = result.axes.count(axis)
        if count:
            parts.append(f"{count if parts else plural(count, 'row')} along {axis}")
    dummies = sum(device.dummy for device in netlist.devices)
    result.summary = ", ".join(parts + [plural(dummies, "dummy", "dummies")])
    return result


# ============================================================================
# PNP centre
# ============================================================================

def check_centre(netlist, label, limit_nm=LIMIT_NM):
    result = CentreResult("centre", netlist.drawing.name)
    pnps = [device for device in netlist.devices if device.kind == PNP]
    if not pnps:
        result.faults.append("the cell holds no PNP")
        return result

    left = min(device.bbox.left for device in pnps)
    right = max(device.bbox.right for device in pnps)
    bottom = min(device.bbox.bottom for device in pnps)
    top = max(device.bbox.top for device in pnps)
    result.centre = in_nm(netlist, (Fraction(left + right, 2), Fraction(bottom + top, 2)))

    try:
        group = netlist.group(label)
    except GroupFault as fault:
        result.faults.append(str(fault))
        return result
    if len(group) != 1 or group[0].kind != PNP:
        result.faults.append(f"group {label} holds {plural(len(group), 'device')}, not one PNP")
        return result

    squared = apart(in_nm(netlist, group[0].centroid), result.centre)
    result.distance_nm = math.sqrt(squared)
    result.summary = f"{label} {result.distance_nm:.1f} nm from the array centre"
    if squared > Fraction(limit_nm) ** 2:
        result.faults.append(f"{label} lies {result.distance_nm:.1f} nm from the array centre, "
                             f"over {limit_nm} nm")
    return result
