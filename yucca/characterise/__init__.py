# ----------------------------------------------------------------------------
# __init__.py  Characterisation figures from swept measurements
# ----------------------------------------------------------------------------

from .tc import SweepError, box_tc, read_sweep

__all__ = ["SweepError", "box_tc", "read_sweep"]
