# ------------------------------------------------------------------------------
# test_flow_reports.py    Figures and derates of the flow bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402

DERATE = "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"


def figures(setup_slow=0.120, hold_slow=0.080, setup_fast=0.410, hold_fast=0.095,
            drc=0, antenna=0, drop=None, extra=""):
    """Text of flow_figures.txt with one line left out if asked."""
    lines = {
        "setup_slack_slow_ns": setup_slow,
        "hold_slack_slow_ns":  hold_slow,
        "setup_slack_fast_ns": setup_fast,
        "hold_slack_fast_ns":  hold_fast,
        "route_drc_violations": drc,
        "antenna_violations":  antenna,
        "flow_wall_s":         96.4,
        "flow_cpu_s":          151.2,
    }
    if drop:
        del lines[drop]
    return "".join(f"{name} = {value}\n" for name, value in lines.items()) + extra


def write_folder(folder, text, slow=DERATE, fast=DERATE):
    (folder / "timing").mkdir(parents=True, exist_ok=True)
    (folder / "flow_figures.txt").write_text(text)
    if slow is not None:
        (folder / "timing" / "slow.sdc").write_text(slow)
    if fast is not None:
        (folder / "timing" / "fast.sdc").write_text(fast)


# ==============================================================================
# Known answers
# ==============================================================================
def test_known_answer(tmp_path):
    write_folder(tmp_path, figures(drc=2, antenna=1))
    result = flow.read_results(tmp_path)
    assert result["slack_slow_ns"] == pytest.approx(0.080)
    assert result["slack_fast_ns"] == pytest.approx(0.095)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["route_violations"] == 3


def test_setup_worse_then_hold_worse():
    setup_worse = flow.summarise(flow.parse_figures(figures(-0.030, 0.210, 0.150, 0.400)),
                                 {"slow": 5.0, "fast": 5.0})
    hold_worse = flow.summarise(flow.parse_figures(figures(0.210, -0.030, 0.400, 0.150)),
                                {"slow": 5.0, "fast": 5.0})
    assert setup_worse["slack_slow_ns"] == pytest.approx(-0.030)
    assert setup_worse["slack_fast_ns"] == pytest.approx(0.150)
    assert hold_worse["slack_slow_ns"] == pytest.approx(-0.030)
    assert hold_worse["slack_fast_ns"] == pytest.approx(0.150)


def test_corners_kept_apart():
    result = flow.summarise(flow.parse_figures(figures(0.300, 0.200, 0.050, 0.060)),
                            {"slow": 5.0, "fast": 5.0})
    assert result["slack_slow_ns"] == pytest.approx(0.200)
    assert result["slack_fast_ns"] == pytest.approx(0.050)


# ==============================================================================
# Derates
# ==============================================================================
def test_derate_as_written_by_opensta():
    assert flow.parse_derate("create_clock -name CLK -period 0.9900\n" + DERATE) == 5.0


def test_derate_split_by_kind():
    text = ("set_timing_derate -cell_delay -early 0.9400\n"
            "set_timing_derate -net_delay -early 0.9500\n"
            "set_timing_derate -cell_delay -late 1.0600\n"
            "set_timing_derate -net_delay -late 1.0500\n")
    assert flow.parse_derate(text) == 5.0


def test_derate_weakest_side_counts():
    assert flow.parse_derate("set_timing_derate -early 0.9500\n"
                             "set_timing_derate -late 1.0300\n") == 3.0


def test_derate_on_cells_only_counts_as_none():
    assert flow.parse_derate("set_timing_derate -cell_delay -early 0.9500\n"
                             "set_timing_derate -cell_delay -late 1.0500\n") == 0.0


def test_derate_missing_is_zero():
    assert flow.parse_derate("create_clock -name CLK -period 0.9900\n") == 0.0


def test_instance_derate_is_not_global():
    text = DERATE + "set_timing_derate -late 1.0100 [get_cells {u_reset}]\n"
    assert flow.parse_derate(text) == 5.0


def test_lowest_corner_derate_is_reported(tmp_path):
    write_folder(tmp_path, figures(), fast="set_timing_derate -early 0.9800\n"
                                          "set_timing_derate -late 1.0500\n")
    assert flow.read_results(tmp_path)["derate_pct"] == pytest.approx(2.0)


def test_garbled_derate_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate("set_timing_derate -early lots\n")


# ==============================================================================
# Missing and garbled reports
# ==============================================================================
@pytest.mark.parametrize("name", flow.FIGURES)
def test_missing_line_fails(name):
    with pytest.raises(flow.FlowError, match=name):
        flow.parse_figures(figures(drop=name))


@pytest.mark.parametrize("line", [
    "setup_slack_slow_ns = -",
    "hold_slack_fast_ns = 0.1.2",
    "hold_slack_slow_ns 0.1",
    "route_drc_violations = nan",
    "antenna_violations = inf",
])
def test_garbled_line_fails(line):
    with pytest.raises(flow.FlowError):
        flow.parse_figures(figures() + line + "\n")


def test_untimed_slack_fails():
    with pytest.raises(flow.FlowError, match="no path"):
        flow.parse_figures(figures(setup_fast=1e30))


def test_fractional_count_fails():
    with pytest.raises(flow.FlowError, match="count"):
        flow.parse_figures(figures(drc=1.5))


def test_empty_figures_fail():
    with pytest.raises(flow.FlowError):
        flow.parse_figures("")


def test_missing_figures_file_fails(tmp_path):
    write_folder(tmp_path, figures())
    (tmp_path / "flow_figures.txt").unlink()
    with pytest.raises(flow.FlowError, match="flow_figures.txt"):
        flow.read_results(tmp_path)


def test_missing_applied_constraints_fail(tmp_path):
    write_folder(tmp_path, figures(), fast=None)
    with pytest.raises(flow.FlowError, match="fast.sdc"):
        flow.read_results(tmp_path)


# ==============================================================================
# Bench
# ==============================================================================
def test_failed_flow_stops_the_bench():
    # flow.sh refuses a work folder inside logic/ before the flow starts.
    inside = os.path.join(ROOT, "logic", "flow", "refused")
    run = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow.py")], cwd=ROOT,
                         env=dict(os.environ, SIGNOFF_DIR=inside), capture_output=True, text=True,
                         check=False)
    assert run.returncode != 0
    assert "flow.py:" in run.stderr
    assert " = " not in run.stdout
    assert not os.path.exists(inside)
