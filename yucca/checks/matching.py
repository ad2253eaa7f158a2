# ----------------------------------------------------------------------------
# matching.py  Common centroid, dummy and PNP centre checks
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from fractions import Fraction
from itertools import combinations

from . import LIMIT_NM, CheckError, Result, plural
from .connect import PNP, GroupFault, centroid


@dataclass
class CentroidResult(Result):
    centroids: dict = field(default_factory=dict)
    worst: tuple = ()
    distance_nm: float = None


@dataclass
class DummyResult(Result):
    rows: list = field(default_factory=list)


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

def rows(devices):
    """Devices of one kind in rows of overlapping vertical extent, each sorted along x."""
    found = []
    for device in sorted(devices, key=lambda device: (device.bbox.bottom, device.bbox.top)):
        if found and device.bbox.bottom < found[-1][0]:
            top, members = found[-1]
            found[-1] = (max(top, device.bbox.top), members + [device])
        else:
            found.append((device.bbox.top, [device]))
    return [sorted(members, key=lambda device: device.bbox.left + device.bbox.right)
            for _, members in found]


def check_dummies(netlist):
    result = DummyResult("dummies", netlist.drawing.name)
    if not netlist.devices:
        result.faults.append("the cell holds no device")
        return result

    kinds = sorted({device.kind for device in netlist.devices})
    for kind in kinds:
        for row in rows([device for device in netlist.devices if device.kind == kind]):
            result.rows.append(row)
            missing = [end for end, device in (("left", row[0]), ("right", row[-1])) if not device.dummy]
            if missing:
                bottom = float(netlist.drawing.nm(min(device.bbox.bottom for device in row))) / 1000
                result.faults.append(f"{kind} row at y {bottom:.3f} um has no dummy at its "
                                     f"{' and '.join(missing)} end")

    dummies = sum(device.dummy for device in netlist.devices)
    result.summary = f"{plural(len(result.rows), 'row')}, {plural(dummies, 'dummy', 'dummies')}"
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
