# ----------------------------------------------------------------------------
# test_route.py  Via stacks, wires and lone route cells
# ----------------------------------------------------------------------------

import itertools
import re

import pytest

from yucca.primitives import Layout, PrimitiveError, Rect, stack_cell, via_stack, wire, wire_cell
from yucca.primitives.route import (CONTACTS, LAYERS, MAGIC_LAYER, MIN_AREA, MIN_WIDTH,
                                    _filled, _widened)

PAIRS = list(itertools.combinations(LAYERS, 2))


def painted(layout):
    """(layer, Rect) for every paint, read back from the Tcl."""
    shapes = []
    box = None
    for line in layout.lines:
        if line.startswith("box "):
            box = Rect(*(round(float(value[:-2]) * 1000) for value in line.split()[1:]))
        elif line.startswith("paint "):
            shapes.append((line.split()[1], box))
    return shapes


def encloses(outer, inner, margin):
    return (outer.x0 <= inner.x0 - margin and outer.y0 <= inner.y0 - margin
            and outer.x1 >= inner.x1 + margin and outer.y1 >= inner.y1 + margin)


def assert_names(error, parameter):
    assert error.value.parameter == parameter
    assert str(error.value).startswith(f"{parameter}:")


# via stack

@pytest.mark.parametrize("bottom, top", PAIRS)
def test_stack_between_every_pair(bottom, top):
    layout = Layout("stack")
    metals = via_stack(layout, Rect(0, 0, 170, 170), bottom, top)
    low, high = LAYERS.index(bottom), LAYERS.index(top)
    assert list(metals) == list(LAYERS[low:high + 1])

    # one contact area per step, each enclosed by both its metals
    pairs = list(zip(LAYERS[low:high], LAYERS[low + 1:high + 1]))
    contacts = [(layer, rect) for layer, rect in painted(layout)
                if layer in {contact.layer for contact in CONTACTS.values()}]
    assert [layer for layer, _ in contacts] == [CONTACTS[pair].layer for pair in pairs]
    for (lower, upper), (_, area) in zip(pairs, contacts):
        contact = CONTACTS[(lower, upper)]
        assert area.width >= contact.width and area.height >= contact.width
        assert encloses(metals[lower], area, contact.below)
        assert encloses(metals[upper], area, contact.above)

    for layer, metal in metals.items():
        assert min(metal.width, metal.height) >= MIN_WIDTH[layer]
        assert metal.width * metal.height >= MIN_AREA[layer]
        assert (MAGIC_LAYER[layer], metal) in painted(layout)


@pytest.mark.parametrize("bottom, top", PAIRS)
def test_stack_is_the_same_in_either_order(bottom, top):
    upward, downward = Layout("up"), Layout("down")
    via_stack(upward, Rect(0, 0, 1000, 500), bottom, top)
    via_stack(downward, Rect(0, 0, 1000, 500), top, bottom)
    assert painted(upward) == painted(downward)


def test_wide_stack_keeps_its_rectangle():
    layout = Layout("rail")
    metals = via_stack(layout, Rect(0, 0, 2000, 2000), "met3", "met4")
    assert ("via3", Rect(0, 0, 2000, 2000)) in painted(layout)
    assert metals["met3"] == Rect(-30, -30, 2030, 2030)
    assert metals["met4"] == Rect(-5, -5, 2005, 2005)


@pytest.mark.parametrize("bottom, top, parameter", [
    ("met3", "met3", "top"), ("nokit", "met4", "bottom"), ("li", "met5", "top"), ("poly", "met1", "bottom")])
def test_stack_layer_errors(bottom, top, parameter):
    with pytest.raises(PrimitiveError) as error:
        via_stack(Layout("stack"), Rect(0, 0, 500, 500), bottom, top)
    assert_names(error, parameter)


@pytest.mark.parametrize("width, height", [(300, 100), (100, 300)])
def test_area_fill_grows_the_shorter_side(width, height):
    filled = _filled(Rect(0, 0, width, height), 240000)
    assert filled.width * filled.height >= 240000
    assert abs(filled.width - filled.height) <= 10


@pytest.mark.parametrize("width, height", [(100, 400), (400, 100)])
def test_widening_keeps_the_longer_side(width, height):
    widened = _widened(Rect(0, 0, width, height), 320, 320)
    assert (widened.width, widened.height) == (max(width, 320), max(height, 320))
    assert widened.cx == width // 2 and widened.cy == height // 2


# wires

def test_straight_wire_either_direction():
    forward, backward = Layout("forward"), Layout("backward")
    wire(forward, "met3", [(0, 0), (5000, 0)], 600)
    wire(backward, "met3", [(5000, 0), (0, 0)], 600)
    assert painted(forward) == painted(backward) == [("metal3", Rect(-300, -300, 5300, 300))]


def test_l_wire_fills_its_corner():
    layout = Layout("l")
    wire(layout, "met4", [(0, 0), (30000, 0), (30000, 20000)], 2000)
    assert painted(layout) == [("metal4", Rect(-1000, -1000, 31000, 1000)),
                               ("metal4", Rect(29000, -1000, 31000, 21000))]


@pytest.mark.parametrize("layer", LAYERS)
def test_wire_at_least_width_is_drawn(layer):
    layout = Layout("thin")
    wire(layout, layer, [(0, 0), (0, 2000)], MIN_WIDTH[layer])
    assert painted(layout)[0][0] == MAGIC_LAYER[layer]


@pytest.mark.parametrize("layer, width", [("met3", 290), ("met4", 290), ("met1", 130), ("li", 160)])
def test_wire_below_least_width_fails(layer, width):
    with pytest.raises(PrimitiveError) as error:
        wire(Layout("thin"), layer, [(0, 0), (0, 2000)], width)
    assert_names(error, "width")


@pytest.mark.parametrize("points, parameter", [
    ([(0, 0)], "points"), ([(0, 0), (100, 100)], "points"), ([(0, 0), (0, 0)], "points")])
def test_wire_path_errors(points, parameter):
    with pytest.raises(PrimitiveError) as error:
        wire(Layout("bad"), "met3", points, 600)
    assert_names(error, parameter)


@pytest.mark.parametrize("layer, width, parameter", [
    ("met3", 605, "width"), ("met3", 600.0, "width"), ("nokit", 600, "layer")])
def test_wire_option_errors(layer, width, parameter):
    with pytest.raises(PrimitiveError) as error:
        wire(Layout("bad"), layer, [(0, 0), (1000, 0)], width)
    assert_names(error, parameter)


# lone cells

def test_stack_cell_labels_its_net_on_the_top_metal():
    cell = stack_cell("stack", bottom="li", top="met4", width=170, height=170, net="VSS")
    assert cell.ports == ["VSS"]
    assert cell.spice == ".subckt stack VSS\n.ends stack\n"
    assert re.search(r"label VSS c metal4\nport make 1", cell.tcl)


@pytest.mark.parametrize("parameter, value", [("width", 0), ("height", -10), ("width", 175), ("height", "170")])
def test_stack_cell_size_errors(parameter, value):
    sizes = {"width": 170, "height": 170, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        stack_cell("stack", **sizes)
    assert_names(error, parameter)


def test_wire_cell_labels_its_start():
    cell = wire_cell("signal", layer="met3", width=600, run=20000, rise=10000, net="VREF")
    assert cell.ports == ["VREF"]
    assert cell.bbox == Rect(-300, -300, 20300, 10300)
    assert "box -0.300um -0.300um 0.300um 0.300um\nlabel VREF c metal3\nport make 1" in cell.tcl


def test_wire_cell_without_rise_is_straight():
    cell = wire_cell("straight", layer="met4", width=2000, run=30000, rise=0)
    assert cell.tcl.count("paint metal4") == 1


@pytest.mark.parametrize("parameter, value", [("run", 0), ("rise", -5), ("run", 5003), ("rise", 1.5)])
def test_wire_cell_length_errors(parameter, value):
    lengths = {"run": 5000, "rise": 0, parameter: value}
    with pytest.raises(PrimitiveError) as error:
        wire_cell("wire", **lengths)
    assert_names(error, parameter)
