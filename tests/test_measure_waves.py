# ------------------------------------------------------------------------------
# test_measure_waves.py    Reading of good and damaged wrdata files and rawfiles
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import WaveformError, load_rawfile, load_wrdata, run_ngspice

CASES = Path(__file__).parent / "cases" / "measure"
NAMES = ["v(a)", "v(b)"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")

# The rawfile is left in ngspice's default format, which the reader expects to be binary.
RAW_DECK = """\
* rawfile against wrdata
.subckt half in out
r1      in     mid    1k
r2      mid    out    1k
.ends half
va      a      0      pwl(0 0 1n 1 2n -0.5)
vb      b      0      sin(0.2 1 1g)
xc      a      y      half
ry      y      0      1k
rb      b      0      1k
.save v(a) v(B) v(xc.mid) i(va)
.tran 10p 2n
.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(a) v(b) v(xc.mid)
write waves.raw
.endc
.end
"""
RAW_NAMES = ["v(a)", "v(b)", "v(xc.mid)"]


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


# ------------------------------------------------------------------------------
# Binary rawfiles
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def rawfile(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_ngspice(RAW_DECK, folder, outputs=["waves.txt", "waves.raw"])
    return folder / "waves.raw"


def damaged(rawfile, tmp_path, edit):
    target = tmp_path / "damaged.raw"
    target.write_bytes(edit(rawfile.read_bytes()))
    return target


@needs_ngspice
def test_rawfile_matches_wrdata(rawfile):
    time, columns = load_rawfile(rawfile, RAW_NAMES, min_points=100)
    printed_time, printed = load_wrdata(rawfile.with_name("waves.txt"), RAW_NAMES)
    assert list(columns) == RAW_NAMES
    assert np.allclose(time, printed_time, rtol=1e-8, atol=0.0)
    for name in RAW_NAMES:
        assert np.allclose(columns[name], printed[name], rtol=1e-8, atol=1e-8)
    assert columns["v(xc.mid)"].max() == pytest.approx(2 / 3, rel=1e-6)


@needs_ngspice
def test_rawfile_holds_every_saved_vector(rawfile):
    _, columns = load_rawfile(rawfile)
    assert sorted(columns) == ["i(va)", "v(a)", "v(b)", "v(xc.mid)"]
    _, folded = load_rawfile(rawfile, ["V(XC.MID)", "v( a )"])
    assert np.array_equal(folded["V(XC.MID)"], columns["v(xc.mid)"])


@needs_ngspice
@pytest.mark.parametrize("cut", [8, 1, 4000])
def test_rawfile_cut_short_raises(rawfile, tmp_path, cut):
    target = damaged(rawfile, tmp_path, lambda data: data[:-cut])
    with pytest.raises(WaveformError, match="data cut short"):
        load_rawfile(target, RAW_NAMES)


@needs_ngspice
@pytest.mark.parametrize("old, new, message", [
    (b"No. Points:",       b"No. Samples:",    "no 'No. Points' field"),
    (b"No. Variables: 5",  b"No. Variables: x", "not whole numbers"),
    (b"No. Variables: 5",  b"No. Variables: 6", "5 variables listed, 6 expected"),
    (b"Plotname:",         b"Plotname",        "header line 'Plotname"),
    (b"\t0\ttime\ttime",   b"\t0\ttime",        "variable line '0 time'"),
    (b"Flags: real",       b"Flags: complex",  "complex data"),
    (b"Binary:",           b"Values:",         "filetype=binary"),
])
def test_rawfile_bad_header_raises(rawfile, tmp_path, old, new, message):
    target = damaged(rawfile, tmp_path, lambda data: data.replace(old, new, 1))
    with pytest.raises(WaveformError, match=re.escape(message)):
        load_rawfile(target, RAW_NAMES)


@needs_ngspice
def test_rawfile_without_the_vector_raises(rawfile):
    with pytest.raises(WaveformError, match=r"no vector v\(y\)"):
        load_rawfile(rawfile, ["v(a)", "v(y)"])


def test_absent_rawfile_raises(tmp_path):
    with pytest.raises(WaveformError, match="absent.raw: file not found"):
        load_rawfile(tmp_path / "absent.raw", RAW_NAMES)
