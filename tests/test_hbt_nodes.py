# ------------------------------------------------------------------------------
# test_hbt_nodes.py    Generated stress maxima of every npn13G2
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "hbt_nodes.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from hierarchy import flatten, read_cells  # noqa: E402
from measure import load_wrdata, run_ngspice  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "benches", "hierarchy.spice")
TOP_LINE = "xt a b y vcc 0 top"
NODES = ["a", "b", "y", "xt.n1", "xt.p1", "xt.ny", "xt.xfirst.tail", "xt.xsecond.tail"]

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")

# The stand-in devices are resistors, so every terminal voltage follows from the
# sources.
CHECK_DECK = """\
* generated maxima against numpy
.include {cells}
.subckt npn13G2 c b e s
rcb     c      b      2k
rbe     b      e      3k
rce     c      e      5k
.ends npn13G2
.subckt sg13_hv_nmos d g s b w=1u l=1u
rds     d      s      1k
.ends sg13_hv_nmos
va      a      0      pwl({wave_a})
vb      b      0      pwl({wave_b})
vcc     vcc    0      pwl({wave_vcc})
ry      y      vcc    1k
xt      a      b      y      vcc    0      top
.include {output}.save
.tran 10p 3n
.control
run
set wr_singlescale
set wr_vecnames
wrdata nodes.txt {vectors}
.include {output}.control
.endc
.end
"""


def generate(tmp_path):
    output = tmp_path / "vce"
    completed = subprocess.run([sys.executable, SCRIPT, str(output), TOP_LINE, CELLS],
                               cwd=os.path.join(ROOT, "benches"), capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return output


def pwl(values):
    return " ".join(f"{index * 1e-9:.3g} {value}" for index, value in enumerate(values))


def test_files_beside_each_other(tmp_path):
    output = generate(tmp_path)
    saved = (tmp_path / "vce.save").read_text().splitlines()[1:]
    assert saved == [f".save v({node})" for node in sorted(NODES)]
    paths = (tmp_path / "vce.map").read_text().splitlines()[1:]
    assert [line.split() for line in paths] == [
        ["0", "xt.xfirst.xq1"], ["1", "xt.xfirst.xq2"],
        ["2", "xt.xsecond.xq1"], ["3", "xt.xsecond.xq2"]]
    control = (tmp_path / "vce.control").read_text()
    prints = [line for line in control.splitlines() if line.startswith("print")]
    assert prints == ["print vce_max_v", "print vce_max_index",
                      "print vbc_fwd_max_v", "print vbc_fwd_max_index"]
    assert output.with_suffix(".control").is_file()


def test_base_and_collector_terms():
    import hbt_nodes
    assert hbt_nodes.difference("xt.p1", "xt.n1") == "v(xt.p1) - v(xt.n1)"
    assert hbt_nodes.difference("vcc", "0") == "v(vcc)"
    assert hbt_nodes.difference("0", "b") == "0 - v(b)"
    assert hbt_nodes.difference("0", "0") == "0"


def test_no_device_fails(tmp_path):
    cells = tmp_path / "plain.spice"
    cells.write_text(".subckt plain a b\nxm1 a b 0 0 sg13_hv_nmos w=1u l=1u\n.ends plain\n")
    completed = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "vce"), "xp a b plain",
                                str(cells)], cwd=os.path.join(ROOT, "benches"),
                               capture_output=True, text=True)
    assert completed.returncode != 0 and "no npn13G2" in completed.stderr


# Sources chosen so that the largest values fall on different devices
@needs_ngspice
@pytest.mark.parametrize("wave_a, wave_b, wave_vcc", [
    ((0.2, 1.9, 0.4, 0.4), (1.1, 0.3, 2.2, 2.2), (1.5, 1.2, 1.7, 1.7)),
    ((2.5, 0.1, 0.1, 0.1), (0.0, 0.0, 0.3, 0.3), (1.0, 1.0, 1.0, 1.0)),
    ((0.0, 0.0, 0.0, 0.0), (0.0, 0.4, 2.8, 0.0), (3.0, 0.5, 0.5, 0.5)),
])
def test_maxima_match_numpy(tmp_path, wave_a, wave_b, wave_vcc):
    output = generate(tmp_path)
    vectors = " ".join(f"v({node})" for node in NODES)
    deck = CHECK_DECK.format(cells=CELLS, output=output, vectors=vectors, wave_a=pwl(wave_a),
                             wave_b=pwl(wave_b), wave_vcc=pwl(wave_vcc))
    log = run_ngspice(deck, tmp_path, outputs=["nodes.txt"])
    printed = {line.split("=")[0].strip(): float(line.split("=")[1])
               for line in log.splitlines() if "_max_" in line and "=" in line}

    _, waves = load_wrdata(tmp_path / "nodes.txt", [f"v({node})" for node in NODES])

    def voltage(node):
        return 0.0 if node == "0" else waves[f"v({node})"]

    devices = sorted(flatten(read_cells([CELLS]), TOP_LINE, {"npn13g2"}),
                     key=lambda device: device.path)
    for name, (plus, minus) in (("vce", (0, 2)), ("vbc_fwd", (1, 0))):
        values = [float(np.max(voltage(device.nodes[plus]) - voltage(device.nodes[minus])))
                  for device in devices]
        assert printed[f"{name}_max_v"] == pytest.approx(max(values), abs=1e-5)
        assert printed[f"{name}_max_index"] == int(np.argmax(values))
