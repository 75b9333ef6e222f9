# ------------------------------------------------------------------------------
# test_model_inl.py    Code transitions and INL of a sweep
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.errors import MeasureError  # noqa: E402
from measure.inl import inl_counts, inl_profile, transitions, unwrapped  # noqa: E402

STEP = 1000.0 / 101


def ideal(skews):
    return [int(np.floor(skew / STEP + 0.5)) % 101 for skew in skews]


def moved(skews, code, shift):
    """Ideal codes with the transition into code moved by shift (ps)."""
    codes = ideal(skews)
    edge = (code - 0.5) * STEP
    for i, skew in enumerate(skews):
        if edge <= skew < edge + shift:
            codes[i] = code - 1
    return codes


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_codes_read_zero_within_sampling():
    skews = list(range(0, 901))
    assert inl_counts(skews, ideal(skews)) <= 1.0 / STEP


def test_ideal_transitions_lie_half_a_step_off_the_codes():
    skews = [i / 10 for i in range(0, 9001)]
    points = transitions(skews, ideal(skews))
    assert [code for code, _ in points] == list(range(1, 92))
    assert [skew for _, skew in points] == pytest.approx(
        [(code - 0.5) * STEP for code in range(1, 92)], abs=0.06)


def test_transition_moved_by_4_ps_reads_040_count():
    skews = [i / 10 for i in range(0, 9001)]
    codes = moved(skews, 40, 4.0)
    assert inl_counts(skews, codes) == pytest.approx(0.40, abs=0.02)
    profile = dict(inl_profile(skews, codes))
    assert profile[40] == pytest.approx(0.40, abs=0.02)
    assert abs(profile[39]) < 0.02


def test_wrap_at_zero_is_unwrapped():
    skews = [-2.0, -1.0, 0.0, 1.0, 6.0, 7.0, 16.0, 17.0]
    codes = [100, 100, 0, 0, 1, 1, 2, 2]
    assert unwrapped(skews, codes) == [-1, -1, 0, 0, 1, 1, 2, 2]
    assert transitions(skews, codes) == [(0, -0.5), (1, 3.5), (2, 11.5)]
    assert inl_counts(skews, codes) == pytest.approx(1.0 / 3.0)


def test_wrap_over_a_whole_sweep():
    skews = list(range(-10, 901))
    codes = ideal(skews)
    assert codes[0] == 100
    values = unwrapped(skews, codes)
    assert values[0] == -1 and values[-1] == 91
    assert inl_counts(skews, codes) <= 1.0 / STEP


def test_numpy_input_is_taken():
    skews = np.arange(0, 901)
    assert inl_counts(skews, np.array(ideal(skews))) <= 1.0 / STEP


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------

def test_missing_code_fails():
    skews = list(range(0, 901))
    codes = [code + 1 if code >= 30 else code for code in ideal(skews)]
    codes = [min(code, 100) for code in codes]
    with pytest.raises(MeasureError, match="missing"):
        inl_counts(skews, codes)


def test_missing_code_across_the_wrap_fails():
    with pytest.raises(MeasureError, match="missing"):
        inl_counts([0, 1, 2, 3], [99, 99, 0, 0])


def test_non_monotonic_code_fails():
    skews = list(range(0, 901))
    codes = ideal(skews)
    codes[300] = codes[300] - 1
    with pytest.raises(MeasureError, match="falls"):
        inl_counts(skews, codes)


def test_err_fails():
    skews = list(range(0, 901))
    errors = [0] * len(skews)
    errors[450] = 1
    with pytest.raises(MeasureError, match="ERR"):
        inl_counts(skews, ideal(skews), errors)


def test_fewer_than_two_transitions_fail():
    with pytest.raises(MeasureError, match="transitions"):
        inl_counts([0, 1, 2, 3, 4, 5], [0, 0, 0, 1, 1, 1])


@pytest.mark.parametrize("skews, codes", [
    ([0, 1, 2], [0, 1]),
    ([0, 1, 2], [0, 1, "x"]),
    ([0, 1, 2], [0, 1, None]),
    ([0, 1, 2], [0, 1, 2.5]),
    ([0, 1, 2], [0, 1, 101]),
    ([0, 1, 2], [0, 1, -1]),
    ([0, 2, 1], [0, 1, 2]),
    ([0, float("nan"), 2], [0, 1, 2]),
    (["a", 1, 2], [0, 1, 2]),
    ([], []),
])
def test_garbled_input_fails(skews, codes):
    with pytest.raises(MeasureError):
        inl_counts(skews, codes)
