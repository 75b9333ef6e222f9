# ------------------------------------------------------------------------------
# test_benches_levels.py    Resistor sizes of the levels bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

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
