# ------------------------------------------------------------------------------
# test_whole_post.py    Count and margins of the whole bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "whole_post.py")
RF = 990.099e-12
START = 24e-9 + 2.05e-9 + 6 * RF
VDDL = 1.2


def square(time, edges, first):
    """Logic level that starts at `first` and toggles at every edge."""
    level = np.full(time.shape, float(first))
    for edge in edges:
        level = np.where(time >= edge, 1.0 - level, level)
    return level * VDDL


def write_run(folder, count, done_at, d1_fall, d2_fall, vce=(1.2, 1.4)):
    time = np.linspace(0, done_at + 5e-9, 20000)
    clock_edges = np.arange(1e-9, time[-1], RF / 2)
    columns = {
        "v(clk)": square(time, clock_edges, 0),
        "v(d1)": square(time, [d1_fall], 1),
        "v(d2)": square(time, [d2_fall], 1),
        "v(done)": square(time, [done_at], 0),
    }
    for bit in range(7):
        columns[f"v(n{bit})"] = np.full(time.shape, VDDL * ((count >> bit) & 1))
    columns["v(pol)"] = np.zeros(time.shape)
    columns["v(err)"] = np.zeros(time.shape)
    with open(os.path.join(folder, "whole.txt"), "w") as out:
        out.write("time " + " ".join(columns) + " \n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.10e}" for value in row) + " \n")
    with open(os.path.join(folder, "run.log"), "w") as out:
        out.write("i_vcc               =  -4.500000e-02 from=  2.8e-08 to=  4.8e-08\n")
        out.write("i_vddl              =  -6.000000e-04 from=  2.8e-08 to=  4.8e-08\n")
        for index, value in enumerate(vce):
            out.write(f"vce_{index:03d} = {value:.6e}\n")


def post(tmp_path, skew_ps):
    (tmp_path / "build" / "logic").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "logic" / "power_mw.txt").write_text("logic_power_mw = 6.5\n")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.2",
               SIGNOFF_SKEW_PS=str(skew_ps))
    result = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stderr


def test_count_read_at_done(tmp_path):
    write_run(tmp_path, 20, START + 40 * RF, START + 27.5 * RF, START + 7.5 * RF)
    code, figures, _ = post(tmp_path, 200)
    assert code == 0
    assert figures["n_count"] == 20
    assert figures["count_error"] == pytest.approx(20 - 200 / 9.9, abs=1e-3)


def test_count_one_too_many_is_seen(tmp_path):
    write_run(tmp_path, 21, START + 40 * RF, START + 27.5 * RF, START + 7.5 * RF)
    _, figures, _ = post(tmp_path, 200)
    assert figures["count_error"] == pytest.approx(21 - 200 / 9.9, abs=1e-3)


def test_largest_vce_whatever_the_order(tmp_path):
    for order in ((1.1, 1.45, 0.9), (1.45, 0.9, 1.1)):
        write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF, vce=order)
        _, figures, _ = post(tmp_path, 50)
        assert figures["vce_max_v"] == pytest.approx(1.45)


def test_power_adds_both_supplies_and_logic(tmp_path):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF)
    _, figures, _ = post(tmp_path, 50)
    assert figures["power_mw"] == pytest.approx(45e-3 * 3.3e3 + 0.6e-3 * 1.2e3 + 6.5, abs=0.02)


def test_beat_change_position_in_the_clock_period(tmp_path):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF + 1e-9, START + 7.5 * RF + 1e-9)
    _, figures, _ = post(tmp_path, 50)
    assert 0.0 <= figures["d_edge_min_frac"] <= figures["d_edge_max_frac"] < 1.0


def test_missing_done_fails(tmp_path):
    write_run(tmp_path, 5, START + 200 * RF, START + 12.5 * RF, START + 7.5 * RF)
    text = (tmp_path / "whole.txt").read_text().splitlines()
    (tmp_path / "whole.txt").write_text("\n".join(text[:5000]) + "\n")
    code, figures, error = post(tmp_path, 50)
    assert code != 0 and "count_error" not in figures and "DONE" in error


def test_truncated_waveform_fails(tmp_path):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF)
    text = (tmp_path / "whole.txt").read_text()
    (tmp_path / "whole.txt").write_text(text[: len(text) // 2])
    code, figures, _ = post(tmp_path, 50)
    assert code != 0 and "count_error" not in figures


def test_log_without_stress_fails(tmp_path):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF, vce=())
    code, figures, error = post(tmp_path, 50)
    assert code != 0 and "vce" in error


def test_beat_glitch_shows_as_short_hold(tmp_path):
    glitch = START + 3.5 * RF
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF)
    text = (tmp_path / "whole.txt").read_text().splitlines()
    rows = [text[0]]
    for line in text[1:]:
        values = line.split()
        if glitch <= float(values[0]) < glitch + 150e-12:
            values[2] = f"{0.0:.10e}"
        rows.append(" ".join(values) + " ")
    (tmp_path / "whole.txt").write_text("\n".join(rows) + "\n")
    _, figures, _ = post(tmp_path, 50)
    assert figures["d1_changes"] == 3 and figures["d2_changes"] == 1
    assert 100 < figures["hold_min_ps"] < 200
