# ----------------------------------------------------------------------------
# ring.py  Substrate and n-well guard rings
# ----------------------------------------------------------------------------

from .layout import Layout, Cell, PrimitiveError, Rect, subckt

TAP_WIDTH = 600
CONTACT_WIDTH = 170
METAL_WIDTH = 430
WELL_MARGIN = {False: 180, True: 330}
MIN_INNER = 1000

KINDS = {
    # kind: (tap, contact, port)
    "ptap": ("psd", "psc", "VSS"),
    "ntap": ("nsd", "nsc", "VDD"),
}


def _ring(layout, layer, outer, width):
    # four sides, so nothing already drawn inside is erased
    layout.paint(layer, Rect(outer.x0, outer.y0, outer.x1, outer.y0 + width))
    layout.paint(layer, Rect(outer.x0, outer.y1 - width, outer.x1, outer.y1))
    layout.paint(layer, Rect(outer.x0, outer.y0, outer.x0 + width, outer.y1))
    layout.paint(layer, Rect(outer.x1 - width, outer.y0, outer.x1, outer.y1))


def draw_ring(layout, kind, inner, hv=False, port_index=None, net=None):
    """Draw a closed tap ring around inner and return its outer rectangle."""
    if kind not in KINDS:
        raise PrimitiveError("kind", f"{kind!r} is not one of {sorted(KINDS)}")
    tap, contact, port = KINDS[kind]
    port = net or port
    if hv:
        tap, contact = "mv" + tap, "mv" + contact
    outer = inner.grown(TAP_WIDTH)

    if kind == "ntap":
        layout.paint("nwell", outer.grown(WELL_MARGIN[hv]))

    _ring(layout, tap, outer, TAP_WIDTH)
    inset = (TAP_WIDTH - CONTACT_WIDTH) // 2
    _ring(layout, contact, outer.grown(-inset), CONTACT_WIDTH)
    _ring(layout, "locali", outer, TAP_WIDTH)
    _ring(layout, "viali", outer.grown(-inset), CONTACT_WIDTH)
    metal_inset = (TAP_WIDTH - METAL_WIDTH) // 2
    _ring(layout, "metal1", outer.grown(-metal_inset), METAL_WIDTH)

    if port_index is not None:
        side = outer.grown(-metal_inset)
        pin = Rect(side.cx - 200, side.y0, side.cx + 200, side.y0 + METAL_WIDTH)
        layout.label(port, "metal1", pin, port_index)
    return outer


def guard_ring(name, kind="ptap", width=10000, height=10000, hv=False):
    """A lone guard ring with a clear interior of width x height nm."""
    for parameter, value in (("width", width), ("height", height)):
        if not isinstance(value, int) or value < MIN_INNER:
            raise PrimitiveError(parameter, f"inner {parameter} {value} nm is below {MIN_INNER} nm")
        if value % 10:
            raise PrimitiveError(parameter, f"{value} nm is not a multiple of 10 nm")
    layout = Layout(name)
    inner = Rect(0, 0, width, height)
    draw_ring(layout, kind, inner, hv=hv, port_index=1)
    port = KINDS[kind][2]
    return Cell(name, layout.tcl(), subckt(name, [port], []), [port], layout.bbox)
