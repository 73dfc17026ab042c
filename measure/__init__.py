# ============================================================================
# __init__.py  SIBRAIL measurement package
# ============================================================================

from .errors import MeasureError
from .figures import (
    Loop,
    Wake,
    departure,
    follows,
    loop_figures,
    max_error,
    rise_time,
    settle_time,
    wake_time,
    window,
    window_mean,
    worst,
)
from .raw import read_raw

__all__ = [
    "Loop",
    "MeasureError",
    "Wake",
    "departure",
    "follows",
    "loop_figures",
    "max_error",
    "read_raw",
    "rise_time",
    "settle_time",
    "wake_time",
    "window",
    "window_mean",
    "worst",
]
