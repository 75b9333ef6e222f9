# ------------------------------------------------------------------------------
# test_benches_levels.py    Resistor sizes and cell supplies of the levels bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import levels  # noqa: E402

CELLS = """\
.subckt first a b VCC VEE
xra     a      b      VEE    rppd w=0.5u l=39.6u           $ 20 kohm
xrc     VCC    a      VEE    rsil w=1.4u l=48.16u
xq1     a      b      VEE    VEE  npn13G2
.ends first
.subckt second a VCC VEE
xra     VCC    a      VEE    rsil w=0.8u l=28.2u
.ends second
"""


def test_resistor_sizes_per_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS)
    assert levels.resistor_sizes([path]) == {
        ("first", "xra"): ("rppd", 0.5, 39.6),
        ("first", "xrc"): ("rsil", 1.4, 48.16),
        ("second", "xra"): ("rsil", 0.8, 28.2),
    }


def test_ratings_per_width():
    assert levels.RATING["rsil"] * 0.5e-6 == 1e-3
    assert abs(levels.RATING["rppd"] * 1e-6 - 1.2e-3) < 1e-12


# ------------------------------------------------------------------------------
# Supply of each cell
# ------------------------------------------------------------------------------

DETECTOR = """\
.subckt inner a VCC VEE
xq1     VCC    a      VEE    VEE  npn13G2
.ends inner
.subckt driver a q VCC VDDL VEE
xq1     VCC    a      q      VEE  npn13G2
xlv     q      VDDL   VEE    VEE  sg13_lv_nmos w=1u l=0.13u
.ends driver
.subckt outer a q VCC VDDL VEE
xone    a      VCC    VEE    inner
xtwo    a      q      VCC    VDDL   VEE    driver
.ends outer
.subckt loose a q VCC VDDL VEE
xone    a      VCC    VEE    inner
xlv     q      VDDL   VEE    VEE  sg13_lv_nmos w=1u l=0.13u
.ends loose
.subckt twice a q VCC VDDL VEE
xone    a      VCC    VEE    inner
xtwo    q      VCC    VEE    inner
.ends twice
"""


def test_split_puts_each_cell_on_its_own_supply(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(DETECTOR)
    cells = levels.read_cells([path])
    text, supplies = levels.split_detector(cells, "outer")
    assert supplies == [("vcc", "inner"), ("vcc", "driver"), ("vddl", "driver")]
    assert ".subckt detector_cells a q vee vcc_inner vcc_driver vddl_driver" in text
    assert "xone a vcc_inner vee inner" in text
    assert "xtwo a q vcc_driver vddl_driver vee driver" in text


@pytest.mark.parametrize("name", ["loose", "twice"])
def test_split_of_a_device_or_a_repeated_cell_fails(tmp_path, name):
    path = tmp_path / "cells.spice"
    path.write_text(DETECTOR)
    with pytest.raises(levels.MeasureError, match="other than once"):
        levels.split_detector(levels.read_cells([path]), name)


def test_split_of_the_detector_keeps_every_device(tmp_path):
    paths = sorted(str(path) for path in (ROOT / "cells").glob("*.spice"))
    cells = levels.read_cells(paths)
    text, supplies = levels.split_detector(cells)
    assert sorted({cell for _, cell in supplies}) == sorted(levels.DETECTOR_CELLS)
    assert ("vddl", "cml2cmos") in supplies
    split = tmp_path / "split.spice"
    split.write_text(text)
    cells = levels.read_cells(paths + [str(split)])
    top = levels.split_top(supplies)
    assert levels.same_devices(cells, levels.TOP, top)
    assert not levels.same_devices(cells, levels.TOP, top.replace("xdet a b", "xdet b a"))
    assert not levels.same_devices(cells, levels.TOP, levels.CLOCK)


def test_sources_run_from_the_common_supplies():
    sources = levels.supply_sources([("vcc", "lvc"), ("vddl", "cml2cmos")])
    assert sources == {
        "i_vcc_lvc": "vvcc_lvc vcc vcc_lvc 0",
        "i_vddl_cml2cmos": "vvddl_cml2cmos vddl vddl_cml2cmos 0",
        "i_pad_bias": "vpad_bias vmid_pads vmid 0",
    }
    assert levels.common_net("vcc_gain1") == "vcc"
    assert levels.common_net("vmid_pads") == "vmid"
    assert levels.common_net("xdet.g1p") == "xdet.g1p"


CURRENTS = {
    "i_vcc_lvc": 3.4e-3, "i_vcc_gain1": 1.2e-3, "i_vcc_gain2": 1.3e-3,
    "i_vcc_strobe": 5.6e-3, "i_vcc_latch": 4.1e-3, "i_vcc_cml2cmos": 0.9e-3,
    "i_vddl_cml2cmos": 0.01e-3, "i_vcc_rfclk": 2.7e-3, "i_vcc_clock_cml2cmos": 0.8e-3,
    "i_vddl_clock_cml2cmos": 0.02e-3, "i_vcc_bias": 2.5e-3, "i_pad_bias": 0.025e-3,
}


def test_front_end_sums():
    figures = levels.front_end(CURRENTS, 3.3)
    assert figures["i_vcc_lvc_ma"] == pytest.approx(3.4)
    assert figures["i_vddl_clock_cml2cmos_ma"] == pytest.approx(0.02)
    assert figures["i_pad_bias_ma"] == pytest.approx(0.025)
    assert figures["i_vcc_detector_ma"] == pytest.approx(16.5)
    # three detectors, the clock and its converter, and the bias cell less the pad bias
    # of the two detectors that the deck lacks
    total = 3 * 16.5 + 2.7 + 0.8 + 2.5 - 2 * 0.025
    assert figures["i_vcc_front_end_ma"] == pytest.approx(total)
    assert figures["power_vcc_front_end_mw"] == pytest.approx(total * 3.3)


def test_front_end_power_follows_the_corner_supply():
    low = levels.front_end(CURRENTS, 3.0)["power_vcc_front_end_mw"]
    high = levels.front_end(CURRENTS, 3.6)["power_vcc_front_end_mw"]
    assert high / low == pytest.approx(1.2)


@pytest.mark.parametrize("name", ["i_vcc_rfclk", "i_vcc_gain1", "i_pad_bias"])
def test_front_end_without_a_current_fails(name):
    currents = dict(CURRENTS)
    del currents[name]
    with pytest.raises(KeyError):
        levels.front_end(currents, 3.3)
