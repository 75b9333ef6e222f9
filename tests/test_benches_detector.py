# ------------------------------------------------------------------------------
# test_benches_detector.py    Shared deck, sequence and decision of the benches
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import detector_bench as bench  # noqa: E402
from latch_runs import SWINGS, made_run, pwl_wave  # noqa: E402
from measure import MeasureError, SearchError, crossings, value_at  # noqa: E402

PS = 1e-12
VDD = 3.3
LEVEL = VDD - 0.5
CASES = Path(__file__).parent / "cases" / "benches"
CELLS = Path(__file__).resolve().parents[1] / "cells"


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

def test_run_reads_decisions_and_edges():
    skews = bench.vernier(2 * PS)
    run = made_run(skews, (1, 1, 0))
    assert [run.decision(cycle) for cycle in range(3)] == [1, 1, 0]
    assert run.read() == pytest.approx(-SWINGS[0], abs=1e-6)
    assert run.pin_skews == pytest.approx(list(skews), abs=0.01 * PS)
    assert abs(run.pin_offset) < 0.01 * PS
    rise, fall = run.pulse()
    assert fall - rise == pytest.approx(300 * PS, abs=1.5 * PS)


def test_pin_offset_is_pad_skew_minus_source_skew():
    run = made_run(bench.vernier(2 * PS), (1, 1, 0), delays=(1.5 * PS, 4.0 * PS))
    assert run.pin_offset == pytest.approx(+2.5 * PS, abs=0.01 * PS)
    run = made_run(bench.vernier(2 * PS), (1, 1, 0), delays=(4.0 * PS, 1.5 * PS))
    assert run.pin_offset == pytest.approx(-2.5 * PS, abs=0.01 * PS)


def test_swing_ratio_uses_earlier_hold():
    run = made_run(bench.vernier(0.0), (1, 1, 1))
    assert run.swing_ratio() == pytest.approx(1.0, rel=1e-6)


def test_settled_swing_comes_from_a_cycle_that_decided_alike():
    # the cycle right before decided the other way, with a larger swing
    run = made_run(bench.vernier(0.0), (0, 1, 0))
    assert run.swing_ratio() == pytest.approx(1.0, rel=1e-6)
    run = made_run(bench.vernier(0.0), (1, 0, 1))
    assert run.swing_ratio() == pytest.approx(1.0, rel=1e-6)


def test_settled_swing_of_the_other_sign_without_an_alike_cycle():
    run = made_run(bench.vernier(0.0), (1, 1, 0))
    assert run.swing_ratio() == pytest.approx(SWINGS[0] / SWINGS[1], rel=1e-6)


def test_late_decision_is_short_of_swing():
    # crosses zero 390 ps after the strobing edge, -0.05 V at 400 ps, full swing at 430 ps
    run = made_run(bench.vernier(0.0), (0, 1, 0), late=280 * PS)
    assert run.decision() == 0
    assert run.swing_ratio() == pytest.approx(0.05 / SWINGS[0], abs=0.005)
    assert made_run(bench.vernier(0.0), (0, 1, 0)).swing_ratio() > bench.FULL_SWING


def test_sign_change_in_the_hold_window_is_a_fault():
    run = made_run(bench.vernier(0.0), (1, 1, 0), late=320 * PS)
    with pytest.raises(MeasureError, match="changes sign"):
        run.decision()


def test_held_output_sees_a_dip_that_one_instant_misses():
    edge = bench.LEAD + 2e-9
    dip = (edge + 700 * PS, 100 * PS, 0.8)
    run = made_run(bench.vernier(0.0), (1, 1, 1), dips=[dip])
    assert run.read() == pytest.approx(0.2 * SWINGS[1], abs=1e-3)
    assert run.decision() == 1
    assert run.swing_ratio() == pytest.approx(0.2, abs=0.01)
    untouched = value_at(run.time, run.difference, edge + bench.READ_DELAY)
    assert untouched == pytest.approx(SWINGS[1], abs=1e-6)


def test_held_output_of_an_earlier_cycle_ends_at_the_next_edge():
    edge = bench.LEAD + 1e-9
    dip = (edge + 990 * PS, 20 * PS, 0.5)
    run = made_run(bench.vernier(0.0), (1, 1, 1), dips=[dip])
    assert run.read(1) == pytest.approx(0.5 * SWINGS[1], abs=0.02)
    assert run.read(0) == pytest.approx(SWINGS[1], abs=1e-6)


def test_run_that_ends_before_the_next_edge_fails():
    run = made_run(bench.vernier(0.0), (1, 1, 1), tail=600 * PS)
    with pytest.raises(MeasureError, match="outside the run"):
        run.read()


def test_pulse_into_next_edge_leaves_no_hold():
    run = made_run(bench.vernier(0.0), (1, 1, 1), pulse=950 * PS)
    with pytest.raises(MeasureError, match="hold window"):
        run.swing_ratio()


def test_first_cycle_has_no_swing():
    run = made_run(bench.vernier(0.0), (1, 1, 1))
    with pytest.raises(MeasureError, match="first cycle"):
        run.swing_ratio(0)


# ------------------------------------------------------------------------------
# Hold dip
# ------------------------------------------------------------------------------

def test_hold_dip_covers_the_whole_cycle():
    # a dip 80 ps after the strobing edge, which the held read does not see
    edge = bench.LEAD + 2e-9
    run = made_run(bench.vernier(0.0), (1, 1, 1), dips=[(edge + 80 * PS, 60 * PS, 0.7)])
    assert run.read() == pytest.approx(SWINGS[1], abs=1e-6)
    assert run.hold_dip() == pytest.approx(0.3 * SWINGS[1], abs=1e-3)


def test_hold_dip_needs_an_alike_decision():
    run = made_run(bench.vernier(0.0), (1, 1, 0))
    with pytest.raises(MeasureError, match="decided unlike"):
        run.hold_dip()
    with pytest.raises(MeasureError, match="first cycle"):
        run.hold_dip(0)


def test_hold_dip_min_takes_runs_with_alike_last_cycles():
    edge = bench.LEAD + 2e-9
    runs = [
        made_run(bench.vernier(0.0), (1, 1, 1), dips=[(edge + 80 * PS, 60 * PS, 0.5)]),
        made_run(bench.vernier(0.0), (0, 0, 0), dips=[(edge + 80 * PS, 60 * PS, 0.4)]),
        # changes its decision, so its deeper dip does not count
        made_run(bench.vernier(0.0), (1, 1, 0), dips=[(edge + 600 * PS, 60 * PS, 0.9)]),
    ]
    assert bench.hold_dip_min(runs) == pytest.approx(min(0.5 * SWINGS[1], 0.6 * SWINGS[0]),
                                                     abs=1e-3)
    with pytest.raises(MeasureError, match="no run decided alike"):
        bench.hold_dip_min(runs[2:])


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
    with pytest.raises(MeasureError, match="lacks the cells detector"):
        bench.Bench("threshold")


def test_surroundings_come_from_cells_only_when_missing(signoff, monkeypatch):
    assert bench.Bench("threshold").surroundings == ""
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "detector_alone.spice"))
    text = bench.Bench("threshold").surroundings
    assert text.splitlines() == [f".include {bench.ROOT}/cells/{cell}.spice"
                                 for cell in bench.SURROUNDINGS]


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
    assert edges_b[-1] - edges_a[-1] == pytest.approx(-5 * PS, abs=1e-18)
    assert min(edges_b) - bench.EDGE / 2 > 0.0
    assert f".tran {bench.MAX_STEP:.3g} {end:.6e} 0 {bench.MAX_STEP:.3g}" in text
    assert end >= edges_b[-1] + bench.TAIL - 1e-15
    breakpoints = bench.corners(edges_a, 1e-9) + bench.corners(edges_b, 1e-9)
    assert min(abs(point - end) for point in breakpoints) >= bench.STOP_CLEARANCE - 1e-15


@pytest.mark.parametrize("period", [1e-9, 1e-9 / 1.5])
def test_run_reaches_past_the_next_strobing_edge(signoff, monkeypatch, period):
    test_bench = bench.Bench("threshold")
    test_bench.start_values = signoff / "start.inc"
    decks = []

    def run_ngspice(deck, folder, name, outputs):
        decks.append(deck)
        raise MeasureError("deck written")

    monkeypatch.setattr(bench, "run_ngspice", run_ngspice)
    with pytest.raises(MeasureError, match="deck written"):
        test_bench.run(bench.vernier(0.0), period=period)
    end = float(re.search(r"(?m)^\.tran \S+ (\S+)", decks[0])[1])
    last_strobe = bench.LEAD + 2 * period
    assert end >= last_strobe + period + bench.TAIL - 1e-15
    assert end < last_strobe + period + bench.TAIL + 2 * bench.STOP_CLEARANCE


def test_stop_time_keeps_clear_of_breakpoints():
    off_grid = 1e-9 + 0.5 * bench.MAX_STEP
    assert bench.stop_time(off_grid, [0.5e-9, 1.5e-9]) == pytest.approx(off_grid, abs=1e-18)
    moved = bench.stop_time(1e-9, [1e-9, 1e-9 + 4 * PS, 2e-9])
    assert moved >= 1e-9 + 4 * PS + bench.STOP_CLEARANCE - 1e-18
    assert moved <= 1e-9 + 4 * PS + bench.STOP_CLEARANCE + bench.OFF_GRID + 1e-18


@pytest.mark.parametrize("earliest", [3.08e-9, 3.081e-9, 3.0801e-9])
def test_stop_time_leaves_the_step_grid(earliest):
    end = bench.stop_time(earliest, [0.5115e-9, 2.6115e-9])
    steps = end / bench.MAX_STEP
    assert abs(steps - round(steps)) > 0.2
    assert earliest <= end <= earliest + bench.OFF_GRID + 1e-18


class FakeRun:
    def __init__(self, skew, threshold):
        self.skew = skew
        self.threshold = threshold
        self.pin_offset = 0.02 * PS

    def decision(self):
        return int(self.skew > self.threshold)


@pytest.mark.parametrize("threshold, count", [(-7.77 * PS, 10), (0.0, 8), (2.9 * PS, 8),
                                              (12.34 * PS, 10)])
def test_threshold_search_counts_runs(signoff, threshold, count):
    test_bench = bench.Bench("threshold")
    calls = []

    def run(skews, label="", **conditions):
        calls.append(skews)
        return FakeRun(skews[-1], threshold)

    test_bench.run = run
    found = test_bench.threshold()
    assert len(calls) == count
    assert all(len(skews) == 3 for skews in calls)
    assert found.resolution <= 0.1 * PS
    assert found.value == pytest.approx(threshold + 0.02 * PS, abs=found.resolution / 2)


def test_threshold_moves_by_the_mean_pin_offset():
    search = SimpleNamespace(low=-0.5 * PS, high=0.5 * PS, estimate=0.0, width=1 * PS)
    runs = {search.low: SimpleNamespace(pin_offset=0.30 * PS),
            search.high: SimpleNamespace(pin_offset=0.10 * PS),
            -4 * PS: SimpleNamespace(pin_offset=5.0 * PS)}
    found = bench.Threshold(search, runs)
    assert found.value == pytest.approx(0.20 * PS, abs=1e-18)
    assert found.resolution == pytest.approx(1 * PS, abs=1e-18)


def test_threshold_outside_bracket_fails(signoff):
    test_bench = bench.Bench("threshold")
    test_bench.run = lambda skews, label="", **conditions: FakeRun(skews[-1], 20 * PS)
    with pytest.raises(SearchError, match="holds no threshold"):
        test_bench.threshold()


def test_pulse_start_without_its_end():
    run = made_run(bench.vernier(0.0), (1, 1, 1), pulse=700 * PS, tail=600 * PS)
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


def test_start_values_written_as_statements(tmp_path):
    raw = tmp_path / "ramp.raw"
    raw.write_text(RAW)
    path = tmp_path / "start.inc"
    assert bench.write_start_values(raw, path, ".ic") == 2
    assert path.read_text().splitlines() == [".ic v(vbn)=1.046", ".ic v(xdet.al)=2.05"]
    assert not raw.exists()


def test_rawfile_cut_short_fails():
    with pytest.raises(MeasureError):
        bench.last_values(RAW[:-40])


# ------------------------------------------------------------------------------
# Which detector a bench simulates
# ------------------------------------------------------------------------------

def test_flat_detector_with_wiring_capacitors_is_extracted():
    assert bench.detector_is_extracted((CASES / "detector_extracted.spice").read_text())


def test_flat_detector_without_capacitors_is_not_extracted():
    assert not bench.detector_is_extracted((CASES / "cells.spice").read_text())
    assert not bench.detector_is_extracted((CASES / "detector_alone.spice").read_text())


def test_capacitors_outside_the_detector_do_not_count():
    text = (CASES / "cells.spice").read_text()
    text += ".subckt load A\nC0 A 0 1f\n.ends load\n"
    assert not bench.detector_is_extracted(text)


def test_detector_of_leaf_cells_is_the_schematic():
    assert not bench.detector_is_extracted((CASES / "detector_schematic.spice").read_text())
    assert not bench.detector_is_extracted((CELLS / "detector.spice").read_text())
    text = (CASES / "detector_schematic.spice").read_text()
    loaded = text.replace(".ends detector", "Cw0 A B 3.9f\n.ends detector")
    assert not bench.detector_is_extracted(loaded)


def test_netlist_without_detector_fails():
    with pytest.raises(MeasureError, match="no detector"):
        bench.detector_is_extracted((CASES / "cells_partial.spice").read_text())


# ------------------------------------------------------------------------------
# Supply ramp with a finer step after a timestep failure
# ------------------------------------------------------------------------------

def fake_ramps(monkeypatch, tmp_path, logs):
    """run_ngspice stand-in that fails with each given log in turn, then passes."""
    calls = []

    def run(deck, folder, name, outputs=()):
        calls.append(deck)
        if len(calls) <= len(logs):
            (tmp_path / f"{name}.log").write_text(logs[len(calls) - 1])
            raise bench.SimulationError(f"{name}.sp: ngspice exited with code 1")
        return "ramp done"

    monkeypatch.setattr(bench, "run_ngspice", run)
    return calls


def test_ramp_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, tmp_path, ["doAnalyses: TRAN:  Timestep too small; time = 5e-11"])
    notes = []
    assert bench.run_ramp(lambda step: f"tran {step}", tmp_path, "start", [], notes.append) == "ramp done"
    assert calls == [f"tran {step}" for step in bench.RAMP_STEPS[:2]]
    assert len(notes) == 1


def test_ramp_other_faults_are_not_retried(monkeypatch, tmp_path):
    calls = fake_ramps(monkeypatch, tmp_path, ["Error: no such vector v(vbn)"])
    with pytest.raises(bench.SimulationError):
        bench.run_ramp(lambda step: f"tran {step}", tmp_path, "start", [], lambda text: None)
    assert len(calls) == 1


def test_ramp_fails_when_every_step_fails(monkeypatch, tmp_path):
    logs = ["Timestep too small"] * len(bench.RAMP_STEPS)
    calls = fake_ramps(monkeypatch, tmp_path, logs)
    with pytest.raises(bench.SimulationError):
        bench.run_ramp(lambda step: f"tran {step}", tmp_path, "start", [], lambda text: None)
    assert len(calls) == len(bench.RAMP_STEPS)


def test_numerical_faults_are_recognised(tmp_path):
    log = tmp_path / "run08.log"
    log.write_text("doAnalyses: TRAN:  Timestep too small; time = 2.013e-09, timestep = 2.5e-24\n")
    assert bench.numerical_fault(bench.SimulationError("run08 failed"), log)
    assert bench.numerical_fault(bench.WaveformError("run08.txt: time does not increase at line 7"),
                                 tmp_path / "missing.log")
    assert not bench.numerical_fault(bench.WaveformError("run08.txt: line 7 is blank"), log)
    assert not bench.numerical_fault(bench.MeasureError("no decision"), log)
    log.write_text("Error: no such vector v(xdet.qp)\n")
    assert not bench.numerical_fault(bench.SimulationError("run08 failed"), log)
    assert not bench.numerical_fault(bench.SimulationError("run08 failed"), tmp_path / "none.log")


def retried_run(signoff, monkeypatch, faults):
    """Decks of one run whose ngspice attempts fail with the given log texts, None for a pass."""
    test_bench = bench.Bench("threshold")
    test_bench.start_values = signoff / "start.inc"
    decks = []

    def run_ngspice(deck, folder, name, outputs):
        decks.append(deck)
        fault = faults[len(decks) - 1]
        if fault is not None:
            (folder / f"{name}.log").write_text(fault)
            raise bench.SimulationError(f"{name} failed")
        raise MeasureError("deck passed")

    monkeypatch.setattr(bench, "run_ngspice", run_ngspice)
    with pytest.raises(MeasureError) as caught:
        test_bench.run(bench.vernier(0.0))
    return decks, str(caught.value)


def first_edge(deck):
    return float(re.search(r"(?m)^va +sa +0 +pwl\(\S+ \S+ (\S+)", deck)[1])


def test_run_after_a_timestep_failure_moves_every_edge(signoff, monkeypatch):
    decks, message = retried_run(signoff, monkeypatch, ["Timestep too small; time = 2.013e-09", None])
    assert message == "deck passed"
    assert len(decks) == 2
    assert first_edge(decks[1]) - first_edge(decks[0]) == pytest.approx(bench.RETRY_SHIFT, abs=1e-18)
    steps = [float(re.search(r"(?m)^\.tran (\S+) ", deck)[1]) for deck in decks]
    assert steps == [pytest.approx(bench.MAX_STEP, abs=1e-18), pytest.approx(bench.RETRY_STEP, abs=1e-18)]
    assert bench.RETRY_STEP < bench.MAX_STEP


def test_run_fails_after_a_second_timestep_failure(signoff, monkeypatch):
    decks, message = retried_run(signoff, monkeypatch, ["Timestep too small"] * 2)
    assert "failed" in message
    assert len(decks) == 2


def test_run_with_a_circuit_fault_is_not_repeated(signoff, monkeypatch):
    decks, message = retried_run(signoff, monkeypatch, ["singular matrix", None])
    assert "failed" in message
    assert len(decks) == 1


# ------------------------------------------------------------------------------
# Count of runs repeated after a numerical fault
# ------------------------------------------------------------------------------

def faked_runs(signoff, monkeypatch, faults, waves=None):
    """A bench whose ngspice runs fail with the given log texts in turn, None for a pass.

    A passing run writes an empty output, and its waveforms are waves (a made-up Run).
    """
    test_bench = bench.Bench("threshold")
    decks = []

    def run_ngspice(deck, folder, name, outputs=()):
        decks.append(deck)
        fault = faults[len(decks) - 1] if len(decks) <= len(faults) else None
        if fault is not None:
            (folder / f"{name}.log").write_text(fault)
            raise bench.SimulationError(f"{name} failed")
        for output in outputs:
            (folder / output).write_text("")
        return ""

    def load_wrdata(path, probes, min_points=2, span=None):
        return waves.time, dict(waves.waves)

    monkeypatch.setattr(bench, "run_ngspice", run_ngspice)
    monkeypatch.setattr(bench, "load_wrdata", load_wrdata)
    return test_bench, decks


def test_run_repeated_at_a_finer_step_is_counted(signoff, monkeypatch):
    skews = bench.vernier(2 * PS)
    test_bench, decks = faked_runs(signoff, monkeypatch, ["Timestep too small", None, None],
                                   made_run(skews, (1, 1, 0)))
    test_bench.start_values = signoff / "start.inc"
    assert test_bench.run(skews).decision() == 0
    assert test_bench.reruns == 1
    assert test_bench.run(skews).decision() == 0
    assert test_bench.reruns == 1
    assert len(decks) == 3
    assert "run again" in test_bench.journal.read_text()


def test_failed_rerun_is_counted_too(signoff, monkeypatch):
    test_bench, decks = faked_runs(signoff, monkeypatch, ["Timestep too small"] * 2)
    test_bench.start_values = signoff / "start.inc"
    with pytest.raises(bench.SimulationError):
        test_bench.run(bench.vernier(0.0))
    assert test_bench.reruns == 1


def test_circuit_fault_is_no_rerun(signoff, monkeypatch):
    test_bench, decks = faked_runs(signoff, monkeypatch, ["singular matrix"])
    test_bench.start_values = signoff / "start.inc"
    with pytest.raises(bench.SimulationError):
        test_bench.run(bench.vernier(0.0))
    assert test_bench.reruns == 0


def test_ramp_repeated_at_a_finer_step_is_counted(signoff, monkeypatch):
    test_bench, decks = faked_runs(signoff, monkeypatch, ["Timestep too small"] * 2)
    monkeypatch.setattr(bench, "write_start_values", lambda raw, path, statement: 12)
    test_bench.start_nodesets("vcc     vcc    0      {vdd}\n", "start")
    assert test_bench.reruns == 2
    assert [re.search(r"(?m)^tran (\S+) ", deck)[1] for deck in decks] == list(bench.RAMP_STEPS)


def test_bench_prints_its_reruns_also_when_it_fails(signoff, monkeypatch, capsys):
    skews = bench.vernier(2 * PS)
    # one rerun of the supply ramp, one of the transient
    faked_runs(signoff, monkeypatch, ["Timestep too small", None, "Timestep too small", None],
               made_run(skews, (1, 1, 0)))
    monkeypatch.setattr(bench, "write_start_values", lambda raw, path, statement: 12)

    def measure(test_bench):
        test_bench.run(skews)
        raise MeasureError("no threshold")

    with pytest.raises(SystemExit, match="threshold: no threshold"):
        bench.main("threshold", measure)
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["detector_extracted = 0", "reruns = 2"]
    assert len(lines) == 3 and lines[2].startswith("# cpu ")


# ------------------------------------------------------------------------------
# Slew rate of the held input difference
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("swing_a, swing_b", [(0.2, 0.8), (0.8, 0.2)])
def test_held_difference_takes_the_mean_slew_of_both_pads(signoff, monkeypatch, swing_a, swing_b):
    skews = bench.vernier(3 * PS)
    waves = made_run(skews, (1, 1, 1))
    time = waves.time
    waves.waves["v(xdet.g2p)"] = np.full(time.shape, 2.9)
    waves.waves["v(xdet.g2n)"] = np.full(time.shape, 2.8)
    test_bench, decks = faked_runs(signoff, monkeypatch, [], waves)
    test_bench.start_values = signoff / "start.inc"
    run = test_bench.run(skews, swing_a=swing_a, swing_b=swing_b,
                         probes=bench.LATCH + bench.PULSE + bench.GAIN)

    # 0.5 V over 100 ps edges, at a 3 ps skew
    held, gain = run.gain_sample()
    assert held == pytest.approx(3e-12 * 5e9, rel=0.01)
    assert gain == pytest.approx(0.1, abs=1e-9)

    # each pad swings its own amplitude about VTH
    source = {pad: re.search(rf"(?m)^v{pad} +s{pad} +0 +pwl\((.*)\)$", decks[0])[1]
              for pad in "ab"}
    assert source["a"].split()[1] == f"{{vdd-0.5-{swing_a / 2:g}}}"
    assert source["b"].split()[1] == f"{{vdd-0.5-{swing_b / 2:g}}}"
