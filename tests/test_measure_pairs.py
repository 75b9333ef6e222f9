# ------------------------------------------------------------------------------
# test_measure_pairs.py    Pair capacitance of an extracted netlist
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pairs as bench  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.pairs import flat, imbalance, largest, subcircuit, wiring  # noqa: E402

FF = 1e-15

NETLIST = """\
* a cell that is not the detector
.subckt buffer a y VEE
Cw0 a VEE 9f
.ends buffer
.subckt detector A B VEE
X0 p n tail VEE npn13g2 nx=1
Cw0 p VEE 2.5e-15
Cw1 p n 1.0f
Cw2 n VEE 0.5f
Cw3 q VEE 4f
+
Cw4 r VEE
+ 3f
Cw5 q r 0.25f
.ends detector
"""


def totals(text=NETLIST):
    return wiring(subcircuit(text, "detector"))


def test_coupling_counts_on_both_nets():
    found = totals()
    assert found["p"] == pytest.approx(3.5 * FF)
    assert found["n"] == pytest.approx(1.5 * FF)
    assert found["r"] == pytest.approx(3.25 * FF)


def test_other_subcircuits_are_left_out():
    assert totals()["VEE"] == pytest.approx(10.0 * FF)


def test_difference_keeps_its_sign_in_both_orders():
    found = totals()
    (_, _, first, second, difference), = imbalance(found, [("p", "n")])
    assert (first, second) == (pytest.approx(3.5 * FF), pytest.approx(1.5 * FF))
    assert difference == pytest.approx(2.0 * FF)
    (_, _, _, _, difference), = imbalance(found, [("n", "p")])
    assert difference == pytest.approx(-2.0 * FF)


def test_largest_is_the_magnitude_in_either_order():
    found = totals()
    assert largest(imbalance(found, [("p", "n"), ("q", "r")])) == pytest.approx(2.0 * FF)
    assert largest(imbalance(found, [("r", "q"), ("n", "p")])) == pytest.approx(2.0 * FF)
    assert largest(imbalance(found, [("q", "r")])) == pytest.approx(0.75 * FF)


def test_missing_net_fails():
    with pytest.raises(MeasureError, match="xlatch_ckpl"):
        imbalance(totals(), [("p", "n"), ("xlatch_ckpl", "n")])


@pytest.mark.parametrize("line", ["Cw9 p VEE", "Cw9 p VEE 1x", "Cw9 p VEE -1f", "Cw9 p VEE 1f m=2", "Cw9 p VEE nan"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(MeasureError):
        totals(NETLIST.replace("Cw5 q r 0.25f", line))


def test_netlist_without_capacitors_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Cw", "+")))
    with pytest.raises(MeasureError, match="not an extracted one"):
        totals(text)


def test_missing_or_doubled_detector_fails():
    with pytest.raises(MeasureError):
        subcircuit(NETLIST.replace(".subckt detector", ".subckt other"), "detector")
    with pytest.raises(MeasureError):
        subcircuit(NETLIST + NETLIST.split(".ends buffer\n")[1], "detector")
    with pytest.raises(MeasureError):
        subcircuit(NETLIST.replace(".ends detector", ""), "detector")


def test_hierarchical_detector_fails():
    text = NETLIST.replace("X0 p n tail VEE npn13g2 nx=1", "X0 p y VEE buffer")
    with pytest.raises(MeasureError, match="not flat"):
        flat(subcircuit(text, "detector"), text)
    flat(subcircuit(NETLIST, "detector"), NETLIST)


def detector(values):
    """A flat detector holding every net of the bench, each pair's positive side 1 fF heavier."""
    lines = [".subckt detector A B VEE", "X0 A B VEE VEE npn13g2 nx=1"]
    for number, (positive, negative) in enumerate([*bench.PAIRS, bench.INPUTS]):
        lines.append(f"Cp{number} {positive} VEE {values.get(positive, 3.0)}f")
        lines.append(f"Cn{number} {negative} VEE {values.get(negative, 2.0)}f")
    return "\n".join([*lines, ".ends detector", ""])


def run(tmp_path, text):
    path = tmp_path / "netlist.spice"
    path.write_text(text)
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pairs.py")], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_NETLIST": str(path)})


def test_bench_prints_both_figures(tmp_path):
    done = run(tmp_path, detector({"xstrobe_d3n": 5.5, "al": 4.0, "bl": 1.5}))
    assert done.returncode == 0, done.stderr
    assert "pair_imbalance_ff = 2.500" in done.stdout
    assert "al_bl_imbalance_ff = 2.500" in done.stdout
    comments = [line for line in done.stdout.splitlines() if line.startswith("# ")]
    assert len([line for line in comments if not line.startswith("# cpu ")]) == len(bench.PAIRS) + 1
    assert comments[-1].startswith("# cpu ")


def test_bench_fails_on_a_missing_net(tmp_path):
    text = "\n".join(line for line in detector({}).splitlines() if " xlatch_skpn " not in line)
    done = run(tmp_path, text)
    assert done.returncode != 0
    assert "xlatch_skpn" in done.stderr


def test_bench_fails_on_the_schematic(tmp_path):
    text = (ROOT / "cells" / "detector.spice").read_text() + (ROOT / "cells" / "lvc.spice").read_text()
    assert run(tmp_path, text).returncode != 0
