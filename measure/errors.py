# ============================================================================
# errors.py  measurement failure
# ============================================================================


class MeasureError(Exception):
    """A figure that could not be computed, with the file and the cause."""
