# ------------------------------------------------------------------------------
# test_model_sim.py    Icarus benches of the detector model
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_sim  # noqa: E402
from measure.errors import MeasureError  # noqa: E402

PARAMS = ROOT / "tests" / "cases" / "model_params_tt.txt"
STEP = 1000.0 / 101

# pad swing (V) and edge (ps) of the benches, the model's defaults
SWING = 0.4
EDGE = 100.0


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and not fields[0].startswith("#"):
            values[fields[0]] = float(fields[1])
    return values


def model_threshold(values):
    """Skew at which the held latch input crosses zero after two decisions of 1."""
    offset = (values["latch_offset_v"] + values["hysteresis_v"]) / values["gain"] + values["offset_v"]
    return (values["delay_a_ps"] - values["delay_b_ps"]
            - offset * EDGE / SWING)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_threshold_matches_the_model_equations(tmp_path):
    expected = model_threshold(read_parameters(PARAMS))
    assert model_sim.threshold(PARAMS, tmp_path) == pytest.approx(expected, abs=0.05)


def test_threshold_follows_the_delays(tmp_path):
    values = read_parameters(PARAMS)
    values["delay_b_ps"] = values["delay_a_ps"] - 2.5
    values["latch_offset_v"] = 0.01
    expected = model_threshold(values)
    assert model_sim.threshold(values, tmp_path) == pytest.approx(expected, abs=0.05)


SKEWS = {3.0: 1, 22.0: 1, 251.0: 1, 497.0: 1, 603.0: 0, 902.0: 0, 985.0: 0, 988.0: 0}


@pytest.fixture(scope="module")
def sweep_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    return {row[0]: row for row in model_sim.sweep(PARAMS, folder, list(SKEWS))}


@pytest.mark.parametrize("skew", list(SKEWS))
def test_sweep_codes_and_polarity(sweep_results, skew):
    _, n, pol, err = sweep_results[skew]
    expected = round(skew / STEP) % 101
    assert min((n - expected) % 101, (expected - n) % 101) <= 1
    assert pol == SKEWS[skew]
    assert err == 0


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def test_sweep_parse_takes_results():
    lines = ["0.000 0 1 0", "5.000 1 1 0", "sweep_runs = 2"]
    assert model_sim.parse_sweep(lines, [0.0, 5.0]) == [(0.0, 0, 1, 0), (5.0, 1, 1, 0)]


@pytest.mark.parametrize("lines", [
    ["0.000 0 1 0", "sweep_runs = 2"],
    ["0.000 0 1 0", "5.000 1 1 0"],
    ["0.000 0 1 0", "5.000 1 x 0", "sweep_runs = 2"],
    ["0.000 0 1 0", "sweep_tb: no result at skew 5.000 ps", "sweep_runs = 2"],
    ["0.000 0 1 0", "6.000 1 1 0", "sweep_runs = 2"],
    ["0.000 0 1 0", "5.000 1 1 0", "sweep_runs = 3"],
])
def test_sweep_parse_refuses_missing_or_garbled_lines(lines):
    with pytest.raises(MeasureError):
        model_sim.parse_sweep(lines, [0.0, 5.0])


@pytest.mark.parametrize("lines", [[], ["threshold_ps = x"],
                                   ["threshold_ps = 0.1", "threshold_ps = 0.2"]])
def test_threshold_parse_refuses_missing_or_garbled_lines(lines):
    with pytest.raises(MeasureError):
        model_sim.parse_threshold(lines)


def test_missing_parameter_fails(tmp_path):
    values = read_parameters(PARAMS)
    del values["clock_ps"]
    with pytest.raises(MeasureError, match="clock_ps"):
        model_sim.sweep(values, tmp_path, [10.0])


def test_run_failure_raises(tmp_path):
    path = tmp_path / "broken.txt"
    path.write_text("\n".join(line for line in PARAMS.read_text().splitlines()
                              if not line.startswith("gain")) + "\n")
    with pytest.raises(MeasureError, match="run failed"):
        model_sim.threshold(path, tmp_path)
