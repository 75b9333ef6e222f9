# ------------------------------------------------------------------------------
# test_benches_detector.py    Shared deck, sequence and decision of the benches
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import detector_bench as bench  # noqa: E402
from measure import MeasureError, SearchError, crossings  # noqa: E402

PS = 1e-12
VDD = 3.3
LEVEL = VDD - 0.5
CASES = Path(__file__).parent / "cases" / "benches"


def pwl_wave(text, time):
    """Evaluate a clock() point list at time, with vdd set to VDD."""
    fields = text.split()
    times = [float(value) for value in fields[0::2]]
    volts = [LEVEL + float(re.fullmatch(r"\{vdd-0\.5([+-][\d.]+)\}", value)[1])
             for value in fields[1::2]]
    return np.interp(time, times, volts)


# ------------------------------------------------------------------------------
# Sequence and clocks
# ------------------------------------------------------------------------------

def test_vernier_sequence_ends_at_skew():
    skews = bench.vernier(3 * PS)
    assert skews == pytest.approx((22.8 * PS, 12.9 * PS, 3 * PS), abs=1e-18)


@pytest.mark.parametrize("swing", [0.2, 0.4, 0.8])
def test_clock_crosses_midpoint_at_edges(swing):
    edges = [100 * PS, 1100 * PS]
    time = np.arange(0.0, 2e-9, 0.1 * PS)
    wave = pwl_wave(bench.clock(edges, 1e-9, swing), time)
    assert crossings(time, wave, LEVEL, "rising") == pytest.approx(edges, abs=0.01 * PS)
    assert crossings(time, wave, LEVEL, "falling") == pytest.approx(
        [600 * PS, 1600 * PS], abs=0.01 * PS)
    assert wave.max() - wave.min() == pytest.approx(swing, rel=1e-6)
    slope = np.max(np.diff(wave) / np.diff(time))
    assert slope == pytest.approx(swing / bench.EDGE, rel=1e-3)


# ------------------------------------------------------------------------------
# One run, from made-up waveforms
# ------------------------------------------------------------------------------

def made_run(skews, decisions, pulse=300 * PS, period=1e-9, late=0.0, swing=0.3):
    """A Run whose latch moves to each decision over 100 ps, from 50 ps after its strobe.

    late delays the move of the last cycle.
    """
    time = np.arange(0.0, 2.7e-9, 1 * PS)
    edges_a = [60 * PS + index * period for index in range(len(skews))]
    edges_b = [edge + skew for edge, skew in zip(edges_a, skews)]
    waves = {
        "v(a)": pwl_wave(bench.clock(edges_a, period, 0.4), time),
        "v(b)": pwl_wave(bench.clock(edges_b, period, 0.4), time),
    }
    difference = np.full(time.shape, swing)
    strobe = np.full(time.shape, -0.3)
    for index, (edge, decision) in enumerate(zip(edges_b, decisions)):
        target = swing if decision else -swing
        start = edge + 50 * PS + (late if index == len(edges_b) - 1 else 0.0)
        share = np.clip((time - start) / (100 * PS), 0.0, 1.0)
        difference = difference * (1.0 - share) + target * share
        strobe = np.where((time >= edge + 20 * PS) & (time < edge + 20 * PS + pulse), 0.3, strobe)
    waves["v(xdet.qp)"] = VDD - 0.15 + difference / 2
    waves["v(xdet.qn)"] = VDD - 0.15 - difference / 2
    waves["v(xdet.stp)"] = VDD - 0.15 + strobe / 2
    waves["v(xdet.stn)"] = VDD - 0.15 - strobe / 2
    return bench.Run(time, waves, list(skews), edges_a, edges_b, period, LEVEL)


def test_run_reads_decisions_and_edges():
    skews = bench.vernier(2 * PS)
    run = made_run(skews, (1, 1, 0))
    assert [run.decision(cycle) for cycle in range(3)] == [1, 1, 0]
    assert run.pin_skews == pytest.approx(list(skews), abs=0.01 * PS)
    assert abs(run.pin_offset) < 0.01 * PS
    rise, fall = run.pulse()
    assert fall - rise == pytest.approx(300 * PS, abs=1.5 * PS)


def test_swing_ratio_uses_earlier_hold():
    run = made_run(bench.vernier(0.0), (1, 1, 1))
    assert run.swing_ratio() == pytest.approx(1.0, rel=1e-6)


def test_late_decision_is_short_of_swing():
    run = made_run(bench.vernier(0.0), (1, 1, 0), late=300 * PS)
    assert run.swing_ratio() < bench.FULL_SWING
    assert made_run(bench.vernier(0.0), (1, 1, 0)).swing_ratio() > bench.FULL_SWING


def test_pulse_into_next_edge_leaves_no_hold():
    run = made_run(bench.vernier(0.0), (1, 1, 1), pulse=950 * PS)
    with pytest.raises(MeasureError, match="hold window"):
        run.swing_ratio()


def test_first_cycle_has_no_swing():
    run = made_run(bench.vernier(0.0), (1, 1, 1))
    with pytest.raises(MeasureError, match="first cycle"):
        run.swing_ratio(0)


# ------------------------------------------------------------------------------
# Environment and search
# ------------------------------------------------------------------------------

@pytest.fixture
def signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path


def test_missing_cell_is_reported(signoff, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "cells_partial.spice"))
    with pytest.raises(MeasureError, match="lacks the cells cml2cmos"):
        bench.Bench("threshold")


def test_missing_environment_is_reported(signoff, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        bench.Bench("threshold")


def test_deck_names_cells_and_loads(signoff):
    test_bench = bench.Bench("threshold")
    text, edges_a, edges_b, end = test_bench.deck("title", bench.vernier(-5 * PS), 1e-9, 0.4, 0.4,
                                                  bench.LATCH, bench.TAIL, "wave.txt")
    assert text.startswith("title\n.include ")
    assert f".include {CASES / 'cells.spice'}" in text
    assert re.search(r"(?m)^xpad +a +b +\S+ +\S+ +vbn +vmid +vcc +0 +lvc$", text)
    assert re.search(r"(?m)^xflop +\S+ +\S+ +vddl +q +vddl +vddl +0 +sg13g2_dfrbp_1$", text)
    assert "method=gear reltol=1e-4" in text
    assert "wrdata wave.txt v(xdet.qp) v(xdet.qn)" in text
    assert edges_b[-1] - edges_a[-1] == pytest.approx(-5 * PS)
    assert min(edges_b) - bench.EDGE / 2 > 0.0
    assert f".tran 1e-12 {end:.6e} 0 1e-12" in text
    assert end >= edges_b[-1] + bench.TAIL - 1e-15
    breakpoints = bench.corners(edges_a, 1e-9) + bench.corners(edges_b, 1e-9)
    assert min(abs(point - end) for point in breakpoints) >= bench.STOP_CLEARANCE - 1e-15


def test_stop_time_keeps_clear_of_breakpoints():
    assert bench.stop_time(1e-9, [0.5e-9, 1.5e-9]) == pytest.approx(1e-9, abs=1e-18)
    moved = bench.stop_time(1e-9, [1e-9, 1e-9 + 4 * PS, 2e-9])
    assert moved == pytest.approx(1e-9 + 4 * PS + bench.STOP_CLEARANCE, abs=1e-18)


class FakeRun:
    def __init__(self, skew, threshold):
        self.skew = skew
        self.threshold = threshold
        self.pin_offset = 0.02 * PS

    def decision(self):
        return int(self.skew > self.threshold)


@pytest.mark.parametrize("threshold", [-7.77 * PS, 0.0, 12.34 * PS])
def test_threshold_search_counts_runs(signoff, threshold):
    test_bench = bench.Bench("threshold")
    calls = []

    def run(skews, label="", **conditions):
        calls.append(skews)
        return FakeRun(skews[-1], threshold)

    test_bench.run = run
    found = test_bench.threshold()
    assert len(calls) == 2 + bench.STEPS
    assert all(len(skews) == 3 for skews in calls)
    assert found.resolution <= 0.1 * PS
    assert found.value == pytest.approx(threshold + 0.02 * PS, abs=found.resolution / 2)


def test_threshold_outside_bracket_fails(signoff):
    test_bench = bench.Bench("threshold")
    test_bench.run = lambda skews, label="", **conditions: FakeRun(skews[-1], 20 * PS)
    with pytest.raises(SearchError, match="holds no threshold"):
        test_bench.threshold()


def test_pulse_start_without_its_end():
    run = made_run(bench.vernier(0.0), (1, 1, 1), pulse=700 * PS)
    assert run.pulse_start() == pytest.approx(run.strobes[-1] + 20 * PS, abs=1.5 * PS)
    with pytest.raises(MeasureError, match="no falling crossing"):
        run.pulse()
    rise, fall = run.pulse(-2)
    assert fall - rise == pytest.approx(700 * PS, abs=1.5 * PS)


RAW = """Title: start
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(vbn)\tvoltage
\t2\txdet.al\tvoltage
\t3\ti(vcc)\tcurrent
Values:
0\t0.000000e+00
\t0.000000e+00
\t0.000000e+00
\t0.000000e+00
1\t1.000000e-08
\t1.046000e+00
\t2.050000e+00
\t-4.400000e-02
"""


def test_last_values_of_a_rawfile():
    assert bench.last_values(RAW) == {"vbn": 1.046, "xdet.al": 2.05}


def test_rawfile_cut_short_fails():
    with pytest.raises(MeasureError):
        bench.last_values(RAW[:-40])
