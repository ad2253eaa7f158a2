# ----------------------------------------------------------------------------
# __init__.py  Layout primitives that write Magic Tcl
# ----------------------------------------------------------------------------

from .layout import Cell, Layout, PrimitiveError, Rect
from .ring import guard_ring
from .pnp import pnp_array
from .resistor import resistor_array
from .mos import current_mirror, matched_pair, mos_row
from .mim import mim_array
from .route import stack_cell, via_stack, wire, wire_cell

PRIMITIVES = {
    "guard_ring": guard_ring,
    "pnp_array": pnp_array,
    "resistor_array": resistor_array,
    "mos_row": mos_row,
    "matched_pair": matched_pair,
    "current_mirror": current_mirror,
    "mim_array": mim_array,
    "via_stack": stack_cell,
    "wire": wire_cell,
}

__all__ = ["Cell", "Layout", "PrimitiveError", "Rect", "PRIMITIVES",
           "guard_ring", "pnp_array", "resistor_array",
           "mos_row", "matched_pair", "current_mirror", "mim_array",
           "stack_cell", "via_stack", "wire", "wire_cell"]
