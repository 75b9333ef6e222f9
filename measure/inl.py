# ------------------------------------------------------------------------------
# inl.py    Code transitions and integral nonlinearity
# ------------------------------------------------------------------------------

import math
from numbers import Integral

from .errors import MeasureError

# codes of one beat, 0 to 100
CODES = 101


def _checked(skews_ps, codes, errors):
    try:
        skews = [float(skew) for skew in skews_ps]
        values = list(codes)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"skews or codes are not numbers: {error}") from error
    if len(skews) != len(values):
        raise MeasureError(f"{len(skews)} skews for {len(values)} codes")
    if len(skews) < 2:
        raise MeasureError("fewer than two samples")
    if any(not math.isfinite(skew) for skew in skews):
        raise MeasureError("a skew is not finite")
    if any(later <= earlier for earlier, later in zip(skews, skews[1:])):
        raise MeasureError("skews do not increase")

    for skew, code in zip(skews, values):
        if isinstance(code, bool) or not isinstance(code, Integral) or not 0 <= code < CODES:
            raise MeasureError(f"code {code!r} at {skew:g} ps is not a count of 0 to {CODES - 1}")
    if errors is not None:
        flags = list(errors)
        if len(flags) != len(skews):
            raise MeasureError(f"{len(flags)} ERR flags for {len(skews)} skews")
        for skew, flag in zip(skews, flags):
            if flag:
                raise MeasureError(f"ERR set at {skew:g} ps")
    return skews, values


def unwrapped(skews_ps, codes, errors=None):
    """Codes made to increase across the wrap from 100 to 0.

    A step of one code, including 100 to 0, is taken as an increase. A larger step
    forward is a missing code, and a step back is a non-monotonic code, and both raise
    MeasureError. The result is shifted by whole beats until its median lies in 0 to 100,
    so a sweep that starts at 100 just below zero skew starts at -1.
    """
    skews, values = _checked(skews_ps, codes, errors)
    result = [values[0]]
    for skew, previous, code in zip(skews[1:], values, values[1:]):
        step = (code - previous) % CODES
        if step > CODES // 2:
            raise MeasureError(f"code falls from {previous} to {code} at {skew:g} ps")
        if step > 1:
            raise MeasureError(f"code steps from {previous} to {code} at {skew:g} ps, "
                               f"missing {step - 1}")
        result.append(result[-1] + step)

    median = sorted(result)[len(result) // 2]
    shift = CODES * math.floor(median / CODES)
    return [code - shift for code in result]


def transitions(skews_ps, codes, errors=None):
    """(code, skew_ps) of every code transition, code being the one entered.

    The transition lies midway between the last skew with the code below and the
    first skew with the code entered.
    """
    skews, _ = _checked(skews_ps, codes, errors)
    values = unwrapped(skews, codes)
    return [(code, (skews[i] + skews[i + 1]) / 2.0)
            for i, code in enumerate(values[1:]) if code != values[i]]


def inl_profile(skews_ps, codes, errors=None):
    """(code, INL in counts) of every transition against the end-point line.

    The line runs through the first and the last transition, and a count is the
    line's own slope. A transition at a larger skew than the line gives a positive
    INL.
    """
    points = transitions(skews_ps, codes, errors)
    if len(points) < 2:
        raise MeasureError(f"{len(points)} code transitions, at least two are needed")
    (first_code, first_skew), (last_code, last_skew) = points[0], points[-1]
    slope = (last_skew - first_skew) / (last_code - first_code)
    if slope <= 0.0:
        raise MeasureError("the end-point line does not rise")
    return [(code, (skew - first_skew - (code - first_code) * slope) / slope)
            for code, skew in points]


def inl_counts(skews_ps, codes, errors=None):
    """Largest |INL| of the code transitions, in counts of the end-point line's slope."""
    return max(abs(inl) for _, inl in inl_profile(skews_ps, codes, errors))
