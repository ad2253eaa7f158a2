# ----------------------------------------------------------------------------
# __init__.py  Layout primitives that write Magic Tcl
# ----------------------------------------------------------------------------

from .layout import Cell, Layout, PrimitiveError, Rect
from .ring import guard_ring
from .pnp import pnp_array
from .resistor import resistor_array

PRIMITIVES = {
    "guard_ring": guard_ring,
    "pnp_array": pnp_array,
    "resistor_array": resistor_array,
}

__all__ = ["Cell", "Layout", "PrimitiveError", "Rect", "PRIMITIVES",
           "guard_ring", "pnp_array", "resistor_array"]
