# ------------------------------------------------------------------------------
# test_hbt_nodes.py    Saved terminals and stress of every npn13G2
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
import whole_post  # noqa: E402
from hierarchy import flatten, read_cells  # noqa: E402
from measure import load_rawfile, load_wrdata, run_ngspice  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "benches", "hierarchy.spice")
TOP_LINE = "xt a b y vcc 0 top"
NODES = ["a", "b", "y", "xt.n1", "xt.p1", "xt.ny", "xt.xfirst.tail", "xt.xsecond.tail"]
TERMINALS = [
    ["0", "xt.xfirst.xq1",  "xt.n1", "a",     "xt.xfirst.tail"],
    ["1", "xt.xfirst.xq2",  "xt.p1", "b",     "xt.xfirst.tail"],
    ["2", "xt.xsecond.xq1", "xt.ny", "xt.p1", "xt.xsecond.tail"],
    ["3", "xt.xsecond.xq2", "y",     "xt.n1", "xt.xsecond.tail"],
]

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
write stress.raw
.endc
.end
"""


def generate(tmp_path, *options):
    output = tmp_path / "vce"
    completed = subprocess.run([sys.executable, SCRIPT, *options, str(output), TOP_LINE, CELLS],
                               cwd=os.path.join(ROOT, "benches"), capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    return output


def pwl(values):
    return " ".join(f"{index * 1e-9:.3g} {value}" for index, value in enumerate(values))


def map_rows(output):
    lines = output.with_suffix(".map").read_text().splitlines()
    return [line.split() for line in lines if not line.startswith("*")]


def test_files_beside_each_other(tmp_path):
    output = generate(tmp_path)
    saved = (tmp_path / "vce.save").read_text().splitlines()[1:]
    assert saved == [f".save v({node})" for node in sorted(NODES)]
    assert map_rows(output) == TERMINALS
    assert not output.with_suffix(".control").exists()


def test_flat_names_below_the_block(tmp_path):
    cells = tmp_path / "block.spice"
    cells.write_text(".subckt pair INP INN OUTP OUTN VEE\n"
                     "xq1 OUTN INP tail VEE npn13G2\n"
                     "xq2 OUTP INN tail VEE npn13G2\n"
                     ".ends pair\n"
                     ".subckt block A B Y VEE\n"
                     "xin A B p1 Y VEE pair\n"
                     ".ends block\n"
                     ".subckt top A B Y VEE\n"
                     "xb A B Y VEE block\n"
                     ".ends top\n")
    output = tmp_path / "vce"
    completed = subprocess.run([sys.executable, SCRIPT, "--flat", "block", str(output),
                                "xt a b y 0 top", str(cells)],
                               cwd=os.path.join(ROOT, "benches"), capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert map_rows(output) == [["0", "xt.xb.xin.xq1", "y",        "a", "xt.xb.xin_tail"],
                                ["1", "xt.xb.xin.xq2", "xt.xb.p1", "b", "xt.xb.xin_tail"]]
    saved = (tmp_path / "vce.save").read_text().splitlines()[1:]
    assert saved == [".save v(a)", ".save v(b)", ".save v(xt.xb.p1)", ".save v(xt.xb.xin_tail)",
                     ".save v(y)"]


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
    run_ngspice(deck, tmp_path, outputs=["nodes.txt", "stress.raw"])
    devices = whole_post.read_map(output.with_suffix(".map").read_text(), "vce.map")
    _, columns = load_rawfile(tmp_path / "stress.raw",
                              [f"v({node})" for node in whole_post.saved_nodes(devices)])
    largest = whole_post.largest_stress(devices, columns)

    _, waves = load_wrdata(tmp_path / "nodes.txt", [f"v({node})" for node in NODES])

    def voltage(node):
        return 0.0 if node == "0" else waves[f"v({node})"]

    devices = sorted(flatten(read_cells([CELLS]), TOP_LINE, {"npn13g2"}),
                     key=lambda device: device.path)
    for name, (plus, minus) in (("vce", (0, 2)), ("vbc_fwd", (1, 0))):
        values = [float(np.max(voltage(device.nodes[plus]) - voltage(device.nodes[minus])))
                  for device in devices]
        assert largest[name][0] == pytest.approx(max(values), abs=1e-5)
        assert largest[name][1] == devices[int(np.argmax(values))].path
