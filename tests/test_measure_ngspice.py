# ------------------------------------------------------------------------------
# test_measure_ngspice.py    Batch ngspice runs and their fault checks
# ------------------------------------------------------------------------------

import shutil

import pytest

from measure import SimulationError, load_wrdata, log_faults, run_ngspice, skew

PS = 1e-12

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None,
                                   reason="ngspice is not installed")

CLOCKS = """\
* skew of two pulse clocks
va a 0 pulse(0 0.4 1n 100p 100p 400p 1n)
vb b 0 pulse(0 0.4 {delay} 100p 100p 400p 1n)
ra a 0 1k
rb b 0 1k
.control
set wr_singlescale
set wr_vecnames
tran 1p 3n
wrdata {output} v(a) v(b)
.endc
.end
"""


@needs_ngspice
@pytest.mark.parametrize("expected", [7.3 * PS, -7.3 * PS])
def test_skew_from_ngspice(tmp_path, expected):
    deck = CLOCKS.format(delay=f"{1e-9 + expected:.6e}", output="clocks.txt")
    run_ngspice(deck, tmp_path, outputs=["clocks.txt"])
    time, columns = load_wrdata(tmp_path / "clocks.txt", ["v(a)", "v(b)"],
                                min_points=100, span=(0.0, 3e-9))
    measured = skew(time, columns["v(a)"], columns["v(b)"], 0.2, 1.05e-9)
    assert measured == pytest.approx(expected, abs=0.01 * PS)
    assert (tmp_path / "run.log").is_file()


@needs_ngspice
def test_error_in_log_raises(tmp_path):
    deck = CLOCKS.format(delay="1n", output="clocks.txt").replace("v(b)\n", "v(nothing)\n")
    with pytest.raises(SimulationError, match="no such vector"):
        run_ngspice(deck, tmp_path, outputs=["clocks.txt"])


@needs_ngspice
def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with code"):
        run_ngspice("* empty deck\nr1 a\n.end\n", tmp_path)


@needs_ngspice
def test_stale_output_is_not_taken(tmp_path):
    (tmp_path / "clocks.txt").write_text("left from an earlier run\n")
    deck = CLOCKS.format(delay="1n", output="other.txt")
    with pytest.raises(SimulationError, match="clocks.txt is missing"):
        run_ngspice(deck, tmp_path, outputs=["clocks.txt"])


@needs_ngspice
def test_empty_output_raises(tmp_path):
    deck = CLOCKS.format(delay="1n", output="clocks.txt").replace(
        "wrdata", "shell touch empty.txt\nwrdata")
    with pytest.raises(SimulationError, match="empty.txt is empty"):
        run_ngspice(deck, tmp_path, outputs=["clocks.txt", "empty.txt"])


def test_log_faults():
    log = "\n".join([
        "Circuit: * skew of two pulse clocks",
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
        "run simulation(s) aborted",
        "Error: no such vector nothing",
        "count_error = 0.3",
        "No. of Data Rows : 2055",
    ])
    assert log_faults(log) == [
        "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22",
        "run simulation(s) aborted",
        "Error: no such vector nothing",
    ]
