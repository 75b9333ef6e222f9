# ------------------------------------------------------------------------------
# test_layout_latchup.py    Latch-up check of the drawn detector
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import latchup  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


def draw(path, shapes):
    """A cell of boxes, each (layer, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.03, y - 0.03, x + 1.03, y + 1.03)]


def run(path, capsys):
    code = latchup.main(["latchup.py", path])
    return code, capsys.readouterr().out


def test_active_beyond_reach_at_one_end_fails(tmp_path, capsys):
    # 30 um of n+ active with a tie 0.5 um beyond its left end: the part from 19.5 um on is out of reach
    path = draw(tmp_path / "one.gds", [(ACTIV, 0, 0, 30, 1), *tie(-1.5, 0)])
    code, out = run(path, capsys)
    assert code == 1
    assert "1 parts of n+ active more than 20 um" in out
    assert "beyond 20 um: (19.50, 0.00) to (30.00, 1.00)" in out


def test_ties_at_both_ends_give_the_distance_to_the_middle(tmp_path, capsys):
    path = draw(tmp_path / "two.gds", [(ACTIV, 0, 0, 30, 1), *tie(-1.5, 0), *tie(30.5, 0)])
    code, out = run(path, capsys)
    assert code == 0
    distance = float(out.split("tie ")[1].split(" um")[0])
    # 15.5 um from the middle of the active to the nearer tie's edge, the polygon in place of the circle
    # at most 0.5 % short, and the bisection's 0.05 um
    assert 15.5 <= distance <= 15.5 * 1.005 + 0.05


def test_active_in_an_nwell_is_no_n_plus_active_in_the_substrate(tmp_path, capsys):
    path = draw(tmp_path / "well.gds", [(ACTIV, 0, 0, 5, 1), *tie(-1.5, 0),
                                        (ACTIV, 100, 0, 130, 1), (NWELL, 99, -1, 131, 2)])
    code, out = run(path, capsys)
    assert code == 0
    assert "PASS" in out


def test_no_tie_fails(tmp_path):
    path = draw(tmp_path / "bare.gds", [(ACTIV, 0, 0, 5, 1)])
    with pytest.raises(SystemExit, match="no substrate tie"):
        latchup.main(["latchup.py", path])


def test_no_n_plus_active_fails(tmp_path):
    path = draw(tmp_path / "ties.gds", tie(0, 0))
    with pytest.raises(SystemExit, match="no n\\+ active"):
        latchup.main(["latchup.py", path])


def test_detector_without_its_substrate_ties_is_caught(tmp_path, capsys):
    """The planted fault tests/faults/detector_without_ties.patch, on a copy of the layout script."""
    copy = tmp_path / "layout"
    shutil.copytree(ROOT / "layout", copy)
    patch = ROOT / "tests" / "faults" / "detector_without_ties.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=tmp_path, check=True)
    gds = tmp_path / "detector.gds"
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, str(copy / "detector.py"), str(gds)], check=True)
    code, out = run(str(gds), capsys)
    assert code == 1
    assert "14 parts of n+ active more than 20 um" in out
