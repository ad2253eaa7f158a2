# ----------------------------------------------------------------------------
# pnp.py  Common-centroid 1:N PNP array in a substrate ring
# ----------------------------------------------------------------------------

from .layout import Layout, Cell, PrimitiveError, Rect, subckt
from .ring import draw_ring, METAL_WIDTH, TAP_WIDTH

DEVICE = "sky130_fd_pr__pnp_05v5_W3p40L3p40"
RATIOS = {8: 3, 24: 5, 48: 7}

# kit unit, as Magic's generator places it (nm from its lower left)
UNIT = 6700
PITCH = 6440
EMITTER = Rect(1825, 1825, 4875, 4875)
BASE_BAND = (945, 1305)

# wiring
VIA = 1000
STRAP = 1000
BASE_METAL = (980, 1270)
BASE_CONTACT = (1040, 1210)
RING_GAP = 2500
BUS = 600
PIN = 1200


def _centre(index):
    return index * PITCH + UNIT // 2


def pnp_array(name, n=8):
    """1:n array with the single unit at the centre and a dummy ring."""
    if n not in RATIOS:
        raise PrimitiveError("n", f"{n} is not one of {sorted(RATIOS)}")
    inner = RATIOS[n]
    size = inner + 2
    middle = size // 2
    layout = Layout(name)

    # units
    units = {}
    for row in range(size):
        for column in range(size):
            instance = f"q_{column}_{row}"
            x, y = column * PITCH, row * PITCH
            layout.gencell(DEVICE, instance, x, y, Rect(0, 0, UNIT, UNIT))
            dummy = row in (0, size - 1) or column in (0, size - 1)
            role = "dummy" if dummy else ("single" if (row, column) == (middle, middle) else "array")
            units[(column, row)] = role
    array = Rect(0, 0, (size - 1) * PITCH + UNIT, (size - 1) * PITCH + UNIT)

    # base straps, one per row, and dummy emitters tied to them
    bus = Rect(-RING_GAP + 700, BASE_METAL[0], -RING_GAP + 700 + BUS,
               (size - 1) * PITCH + BASE_METAL[1])
    for row in range(size):
        y = row * PITCH
        layout.paint("metal1", Rect(bus.x0, y + BASE_METAL[0], array.x1 - 300, y + BASE_METAL[1]))
        for column in range(size):
            x = column * PITCH
            layout.paint("viali", Rect(x + 1500, y + BASE_CONTACT[0], x + 5200, y + BASE_CONTACT[1]))
            if units[(column, row)] == "dummy":
                cx = _centre(column)
                layout.paint("metal1", Rect(cx - 350, y + BASE_METAL[1] - 10, cx + 350, y + EMITTER.y0 + 10))
    layout.paint("metal1", bus)

    # emitter vias
    half = VIA // 2
    for (column, row), role in units.items():
        if role == "dummy":
            continue
        cx, cy = _centre(column), _centre(row)
        layout.paint("via1", Rect(cx - half, cy - half, cx + half, cy + half))

    # array emitters on metal2
    first, last = _centre(1), _centre(inner)
    s = STRAP // 2
    for row in range(1, inner + 1):
        cy = _centre(row)
        if row == middle:
            layout.paint("metal2", Rect(first - s, cy - s, _centre(middle - 1) + s, cy + s))
            layout.paint("metal2", Rect(_centre(middle + 1) - s, cy - s, last + s, cy + s))
        else:
            layout.paint("metal2", Rect(first - s, cy - s, last + s, cy + s))
    for column in (1, inner):
        layout.paint("metal2", Rect(_centre(column) - s, first - s, _centre(column) + s, last + s))

    # ring
    inner_rect = array.grown(RING_GAP)
    outer = draw_ring(layout, "ptap", inner_rect, port_index=4)

    # single emitter up on metal3
    centre = _centre(middle)
    layout.paint("metal2", Rect(centre - s, centre - s, centre + s, centre + s))
    layout.paint("via2", Rect(centre - 300, centre - 300, centre + 300, centre + 300))
    top = outer.y1 + PIN
    layout.paint("metal3", Rect(centre - 400, centre - 400, centre + 400, top))
    layout.label("E1", "metal3", Rect(centre - 400, top - PIN + 200, centre + 400, top), 1)

    # array emitters down on metal2
    bottom = outer.y0 - PIN
    layout.paint("metal2", Rect(first - s, bottom, first + s, first))
    layout.label("EN", "metal2", Rect(first - s, bottom, first + s, bottom + PIN - 200), 2)

    # bases out to the left on metal2
    left = outer.x0 - PIN
    cy = _centre(middle)
    layout.paint("via1", Rect(bus.x0 + 170, cy - 130, bus.x1 - 170, cy + 130))
    layout.paint("metal2", Rect(left, cy - 300, bus.x1, cy + 300))
    layout.label("B", "metal2", Rect(left, cy - 300, left + PIN - 200, cy + 300), 3)

    # netlist
    body = []
    for (column, row), role in sorted(units.items(), key=lambda item: (item[0][1], item[0][0])):
        emitter = {"single": "E1", "array": "EN", "dummy": "B"}[role]
        prefix = "XD" if role == "dummy" else "XQ"
        body.append(f"{prefix}_{column}_{row} VSS B {emitter} {DEVICE}")
    ports = ["E1", "EN", "B", "VSS"]
    cell = Cell(name, layout.tcl(), subckt(name, ports, body), ports, layout.bbox)
    cell.extra["units"] = units
    return cell
