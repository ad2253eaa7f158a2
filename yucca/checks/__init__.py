# ----------------------------------------------------------------------------
# __init__.py  Layout checks read with klayout.db
# ----------------------------------------------------------------------------


class CheckError(Exception):
    """A check that could not reach a verdict."""
