# ------------------------------------------------------------------------------
# test_layout_merge.py    Merged fingers of an extracted netlist
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge  # noqa: E402

EXTRACTED = """\
* detector, extracted by Magic
.subckt detector A B VCC VEE
X0 tail VBN VEE VEE sg13_hv_nmos ad=2p pd=10u as=3p ps=11u w=10u l=2u pre_layout=0
X1 VEE VBN tail VEE sg13_hv_nmos ad=5p pd=12u as=7p ps=13u w=10u l=2u pre_layout=0
X2 tail VBN VEE VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=5u l=2u pre_layout=0
X3 tail VBN VEE VEE sg13_hv_nmos ad=1p pd=9u as=1p ps=9u w=5u l=1u pre_layout=0
X4 VR VR VR VEE npn13g2 nx=1
X5 c A tail VEE npn13g2 nx=1
C0 tail VEE 1.5f
.ends detector
"""


def test_fingers_with_every_terminal_alike_become_one_device():
    lines, fingers, devices, dropped = merge.merge(EXTRACTED.splitlines(keepends=True))
    assert (fingers, devices, dropped) == (4, 2, 1)
    merged = [line.split() for line in lines if "l=2u" in line]
    assert len(merged) == 1
    words = merged[0]
    assert words[:6] == ["X0", "tail", "VBN", "VEE", "VEE", "sg13_hv_nmos"]
    params = dict(word.split("=") for word in words[6:])
    assert merge.number(params["w"]) == pytest.approx(25e-6)
    assert params["ng"] == "3"
    # drain areas follow the net, whichever side Magic listed it on
    assert merge.number(params["ad"]) == pytest.approx((2 + 7 + 1) * 1e-12)
    assert merge.number(params["as"]) == pytest.approx((3 + 5 + 1) * 1e-12)
    assert merge.number(params["pd"]) == pytest.approx((10 + 13 + 9) * 1e-6)
    assert params["pre_layout"] == "0"


def test_other_lines_stay_and_shorted_hbts_go():
    lines, *_ = merge.merge(EXTRACTED.splitlines(keepends=True))
    text = "".join(lines)
    assert "X5 c A tail VEE npn13g2 nx=1\n" in text
    assert "C0 tail VEE 1.5f\n" in text
    assert "X4 VR VR VR" not in text
    assert "l=1u" in text


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        merge.number("10q")
