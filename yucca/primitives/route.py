# ----------------------------------------------------------------------------
# route.py  Via stacks and wires from li to met4
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .layout import Layout, Cell, PrimitiveError, Rect, subckt, GRID_NM

LAYERS = ("li", "met1", "met2", "met3", "met4")
MAGIC_LAYER = {"li": "locali", "met1": "metal1", "met2": "metal2",
               "met3": "metal3", "met4": "metal4"}

# kit rules in nm
MIN_WIDTH = {"li": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}
MIN_AREA = {"li": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}


@dataclass(frozen=True)
class Contact:
    layer: str             # Magic contact type, drawn as an area
    width: int             # smallest area, cut plus its border
    below: int             # enclosure by the lower metal
    above: int             # enclosure by the upper metal


# Magic's contact areas with the larger of each metal's enclosures on every
# side, so the directional rules hold whichever way the stack is entered.
CONTACTS = {
    ("li", "met1"):   Contact("viali", 170, 0, 60),
    ("met1", "met2"): Contact("via1", 260, 30, 30),
    ("met2", "met3"): Contact("via2", 280, 45, 25),
    ("met3", "met4"): Contact("via3", 320, 30, 5),
}


def _check_layer(parameter, layer):
    if layer not in LAYERS:
        raise PrimitiveError(parameter, f"{layer!r} is not one of {', '.join(LAYERS)}")
    return LAYERS.index(layer)


def _widened(rect, width, height):
    """rect grown about its centre to at least width x height."""
    extra_x = max(0, width - rect.width)
    extra_y = max(0, height - rect.height)
    left = GRID_NM * (extra_x // GRID_NM // 2)
    bottom = GRID_NM * (extra_y // GRID_NM // 2)
    return Rect(rect.x0 - left, rect.y0 - bottom,
                rect.x1 + extra_x - left, rect.y1 + extra_y - bottom)


def _filled(rect, area):
    """rect grown about its centre until it holds area nm2."""
    width, height = rect.width, rect.height
    while width * height < area:
        if width <= height:
            width += 2 * GRID_NM
        else:
            height += 2 * GRID_NM
    return _widened(rect, width, height)


def _span(rects):
    return Rect(min(r.x0 for r in rects), min(r.y0 for r in rects),
                max(r.x1 for r in rects), max(r.y1 for r in rects))


def via_stack(layout, rect, bottom, top):
    """Contacts from bottom to top over rect; returns the metal drawn per layer."""
    low, high = _check_layer("bottom", bottom), _check_layer("top", top)
    if low == high:
        raise PrimitiveError("top", f"a stack needs two layers, both are {top}")
    low, high = min(low, high), max(low, high)

    # contact areas, each at least its own smallest size
    areas = {}
    for index in range(low, high):
        pair = (LAYERS[index], LAYERS[index + 1])
        contact = CONTACTS[pair]
        areas[pair] = _widened(rect, contact.width, contact.width)

    # metals around the contacts that reach them
    metals = {}
    for index in range(low, high + 1):
        layer = LAYERS[index]
        around = [rect]
        if index > low:
            pair = (LAYERS[index - 1], layer)
            around.append(areas[pair].grown(CONTACTS[pair].above))
        if index < high:
            pair = (layer, LAYERS[index + 1])
            around.append(areas[pair].grown(CONTACTS[pair].below))
        metal = _widened(_span(around), MIN_WIDTH[layer], MIN_WIDTH[layer])
        metals[layer] = _filled(metal, MIN_AREA[layer])

    # metals first, so the contacts stack on top of them
    for layer, metal in metals.items():
        layout.paint(MAGIC_LAYER[layer], metal)
    for pair, area in areas.items():
        layout.paint(CONTACTS[pair].layer, area)
    return metals


def _check_width(layer, width):
    if not isinstance(width, int) or isinstance(width, bool):
        raise PrimitiveError("width", f"{width!r} is not a width in nm")
    if width < MIN_WIDTH[layer]:
        raise PrimitiveError("width", f"{width} nm is below the {MIN_WIDTH[layer]} nm of {layer}")
    if width % (2 * GRID_NM):
        raise PrimitiveError("width", f"{width} nm is not a multiple of {2 * GRID_NM} nm")


def wire(layout, layer, points, width):
    """A Manhattan wire through points, each end carried on by half its width."""
    _check_layer("layer", layer)
    _check_width(layer, width)
    if len(points) < 2:
        raise PrimitiveError("points", "a wire needs at least two points")
    half = width // 2
    segments = []
    for start, end in zip(points, points[1:]):
        if start == end:
            raise PrimitiveError("points", f"the segment at {start} has no length")
        if start[0] != end[0] and start[1] != end[1]:
            raise PrimitiveError("points", f"the segment {start} to {end} is not straight")
        segment = Rect(start[0], start[1], end[0], end[1]).grown(half)
        layout.paint(MAGIC_LAYER[layer], segment)
        segments.append(segment)
    return segments


# ============================================================================
# Lone cells
# ============================================================================

def stack_cell(name, bottom="li", top="met4", width=170, height=170, net="NET"):
    """A lone via stack over width x height nm, its net labelled on the top metal."""
    for parameter, value in (("width", width), ("height", height)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise PrimitiveError(parameter, f"{value!r} is not a size in nm")
        if value % (2 * GRID_NM):
            raise PrimitiveError(parameter, f"{value} nm is not a multiple of {2 * GRID_NM} nm")
    layout = Layout(name)
    metals = via_stack(layout, Rect(0, 0, width, height), bottom, top)
    upper = max(metals, key=LAYERS.index)
    layout.label(net, MAGIC_LAYER[upper], metals[upper], 1)
    return Cell(name, layout.tcl(), subckt(name, [net], []), [net], layout.bbox)


def wire_cell(name, layer="met3", width=600, run=10000, rise=0, net="NET"):
    """A lone wire, straight along x or L-shaped up y, labelled at its start."""
    for parameter, value, least in (("run", run, 1), ("rise", rise, 0)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise PrimitiveError(parameter, f"{value!r} nm is not a length of at least {least} nm")
        if value % GRID_NM:
            raise PrimitiveError(parameter, f"{value} nm is off the {GRID_NM} nm grid")
    layout = Layout(name)
    points = [(0, 0), (run, 0)] + ([(run, rise)] if rise else [])
    first = wire(layout, layer, points, width)[0]
    pin = Rect(first.x0, first.y0, first.x0 + min(width, run), first.y1)
    layout.label(net, MAGIC_LAYER[layer], pin, 1)
    return Cell(name, layout.tcl(), subckt(name, [net], []), [net], layout.bbox)
