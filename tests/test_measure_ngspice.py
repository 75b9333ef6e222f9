# ------------------------------------------------------------------------------
# test_measure_ngspice.py    Batch ngspice runs and their fault checks
# ------------------------------------------------------------------------------

import shutil

import pytest

from measure import (SimulationError, asks_operating_point, load_wrdata, log_faults,
                     run_ngspice, skew)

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


def test_log_faults_catch_a_logic_library_that_did_not_load():
    line = ("Instance: alogic   Message: d_cosim failed to load simulation binary "
            "$ROOT/build/logic/vernier_cosim.so.")
    assert log_faults("\n".join(["Using KLU as Direct Linear Solver", line, "t_start = 8e-09"])) == [line]


# ------------------------------------------------------------------------------
# Operating point that fell back to a transient
# ------------------------------------------------------------------------------

# lines of ngspice 45 on a node that no DC solution balances
FALLBACK_LOG = """\
Warning: singular matrix:  check node a

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

Circuit: * no DC solution
No. of Data Rows : 1008
"""

# gmin stepping failed, but source stepping found the operating point
RECOVERED_LOG = """\
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
No. of Data Rows : 1008
"""

NO_DC = """\
* no DC solution
i1      0      a      1m
b1      a      0      i = 1m*tanh(v(a))
c1      a      0      1p
.tran 1p 1n{option}
.control
run
print v(a)[0]
.endc
.end
"""


@pytest.fixture
def fake_ngspice(tmp_path):
    """A program that prints a given log in place of ngspice."""
    def make(log):
        (tmp_path / "fake.log").write_text(log)
        program = tmp_path / "fake_ngspice"
        program.write_text(f"#!/bin/sh\ncat {tmp_path / 'fake.log'}\n")
        program.chmod(0o755)
        return str(program)
    return make


def test_fallback_lines_are_faults():
    assert log_faults(FALLBACK_LOG) == [
        "Warning: source stepping failed",
        "Note: Transient op started",
        "Note: Transient op finished successfully",
    ]
    assert log_faults(FALLBACK_LOG, operating_point=False) == []
    assert log_faults(RECOVERED_LOG) == []


@pytest.mark.parametrize("deck, asks", [
    (".tran 1p 1n\n", True),
    (".tran 1p 1n 0 1p uic\n", False),
    (".TRAN 1p 1n UIC\n", False),
    (".tran 1p 1n\n+ 0 1p uic\n", False),
    (".control\ntran 20p 10n uic\n.endc\n", False),
    (".control\ntran 20p 10n\n.endc\n", True),
    ("* .tran 1p 1n uic\n.tran 1p 1n\n", True),
    (".ic v(a)=0 uic\n.tran 1p 1n\n", True),
])
def test_uic_on_the_tran_line_only(deck, asks):
    assert asks_operating_point(deck) is asks


def test_fallback_fails_a_run(tmp_path, fake_ngspice):
    program = fake_ngspice(FALLBACK_LOG)
    with pytest.raises(SimulationError, match="source stepping failed.* and 2 more"):
        run_ngspice("* deck\n.tran 1p 1n\n.end\n", tmp_path, program=program)


def test_fallback_passes_with_uic(tmp_path, fake_ngspice):
    program = fake_ngspice(FALLBACK_LOG)
    log = run_ngspice("* deck\n.tran 1p 1n 0 1p uic\n.end\n", tmp_path, program=program)
    assert "Transient op started" in log


@needs_ngspice
def test_no_dc_solution_fails_in_ngspice(tmp_path):
    with pytest.raises(SimulationError, match="source stepping failed"):
        run_ngspice(NO_DC.format(option=""), tmp_path)
    assert "Transient op finished successfully" in (tmp_path / "run.log").read_text()


@needs_ngspice
def test_no_dc_solution_passes_with_uic(tmp_path):
    log = run_ngspice(NO_DC.format(option=" uic"), tmp_path)
    assert "skipped by 'uic'" in log
