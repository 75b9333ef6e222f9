# ------------------------------------------------------------------------------
# __init__.py    Measurement package for the ngspice benches
# ------------------------------------------------------------------------------

from .edges import (clock_to_q, crossings, held_value, least_magnitude, nearest_crossing,
                    settled_swing, skew, swing_ratio, value_at)
from .errors import (CrossingError, MeasureError, SearchError, SimulationError,
                     WaveformError)
from .ngspice import asks_operating_point, log_faults, run_ngspice
from .search import Bisection, search_near, search_threshold, worst
from .waves import load_rawfile, load_wrdata

__all__ = [
    "Bisection", "CrossingError", "MeasureError", "SearchError", "SimulationError",
    "WaveformError", "asks_operating_point", "clock_to_q", "crossings", "held_value",
    "least_magnitude", "load_rawfile", "load_wrdata", "log_faults", "nearest_crossing",
    "run_ngspice", "search_near", "search_threshold", "settled_swing", "skew", "swing_ratio", "value_at",
    "worst",
]
