# ------------------------------------------------------------------------------
# errors.py    Exceptions of the measurement package
# ------------------------------------------------------------------------------


class MeasureError(Exception):
    """Base class of every fault reported by the measurement package."""


class WaveformError(MeasureError):
    """A wrdata or rawfile is missing, malformed, too short or out of range."""


class CrossingError(MeasureError):
    """A required level crossing is absent."""


class SearchError(MeasureError):
    """A bisection bracket is invalid, or its runs are spent."""


class SimulationError(MeasureError):
    """An ngspice run failed or left a requested output missing or empty."""
