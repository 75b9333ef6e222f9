# ------------------------------------------------------------------------------
# test_hierarchy.py    Flattened device terminals
# ------------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from hierarchy import flatten, read_cells  # noqa: E402

CELLS = os.path.join(ROOT, "tests", "cases", "benches", "hierarchy.spice")


def test_ports_map_to_the_parent_and_inner_nets_get_the_path():
    devices = flatten(read_cells([CELLS]), "xt a b y vcc 0 top", {"npn13g2"})
    terminals = {device.path: device.nodes[:3] for device in devices}
    assert terminals == {
        "xt.xfirst.xq1": ["xt.n1", "a", "xt.xfirst.tail"],
        "xt.xfirst.xq2": ["xt.p1", "b", "xt.xfirst.tail"],
        "xt.xsecond.xq1": ["xt.ny", "xt.p1", "xt.xsecond.tail"],
        "xt.xsecond.xq2": ["y", "xt.n1", "xt.xsecond.tail"],
    }
    assert {device.cell for device in devices} == {"pair"}


def test_other_models_are_left_out():
    devices = flatten(read_cells([CELLS]), "xt a b y vcc 0 top", {"sg13_hv_nmos"})
    assert [device.nodes for device in devices] == [["xt.xfirst.tail", "0", "0", "0"],
                                                    ["xt.xsecond.tail", "0", "0", "0"]]


def test_unknown_top_cell_fails():
    with pytest.raises(KeyError):
        flatten(read_cells([CELLS]), "xt a b y vcc 0 missing", {"npn13g2"})
