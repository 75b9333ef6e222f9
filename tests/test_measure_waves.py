# ------------------------------------------------------------------------------
# test_measure_waves.py    Reading of good and damaged wrdata files
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from measure import WaveformError, load_wrdata

CASES = Path(__file__).parent / "cases" / "measure"
NAMES = ["v(a)", "v(b)"]


def test_good_file():
    time, columns = load_wrdata(CASES / "good.txt", NAMES, min_points=11, span=(0.0, 1e-9))
    assert list(columns) == NAMES
    assert np.allclose(time, np.arange(11) * 1e-10, rtol=0.0, atol=1e-22)
    assert columns["v(a)"][5] == pytest.approx(0.2)
    assert columns["v(b)"][1] == pytest.approx(0.36)


def test_names_ignore_case_and_blanks():
    _, columns = load_wrdata(CASES / "good.txt", ["V(A)", "v( b )"])
    assert columns["v( b )"][0] == pytest.approx(0.4)


@pytest.mark.parametrize("name, message", [
    ("truncated.txt",       "cut short"),
    ("header_mismatch.txt", "does not match"),
    ("nan.txt",             "not finite in column 'v(b)'"),
    ("backwards.txt",       "time does not increase at line 7"),
    ("repeated_time.txt",   "time does not increase at line 7"),
    ("empty.txt",           "empty file"),
    ("no_header.txt",       "wr_vecnames"),
    ("short_row.txt",       "line 5 has 2 fields"),
    ("garbled.txt",         "line 9 holds a field that is not a number"),
    ("two_scales.txt",      "wr_singlescale"),
    ("absent.txt",          "file not found"),
])
def test_damaged_file_raises(name, message):
    with pytest.raises(WaveformError) as caught:
        load_wrdata(CASES / name, NAMES)
    assert name in str(caught.value)
    assert message in str(caught.value)


def test_wrong_order_of_names_raises():
    with pytest.raises(WaveformError, match="does not match"):
        load_wrdata(CASES / "good.txt", ["v(b)", "v(a)"])


def test_too_few_points_raises():
    with pytest.raises(WaveformError, match="11 points, at least 12 needed"):
        load_wrdata(CASES / "good.txt", NAMES, min_points=12)


@pytest.mark.parametrize("span", [(0.0, 1.1e-9), (-1e-12, 1e-9)])
def test_short_span_raises(span):
    with pytest.raises(WaveformError, match="does not cover"):
        load_wrdata(CASES / "good.txt", NAMES, span=span)
