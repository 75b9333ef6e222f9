# ------------------------------------------------------------------------------
# test_whole_post.py    Count, margins and stress of the whole bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "whole_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import whole_post  # noqa: E402

RF = 990.099e-12
FIRST_CLOCK = 1e-9
START = 24e-9 + 2.05e-9 + 6 * RF
RESET = 24e-9 + 4e-9
VDDL = 1.2

# path, collector, base and emitter of each device, the second with its emitter grounded
DEVICES = [
    ("xv.xbias.xq1",        "vcc",          "xv.xbias.b1",  "xv.xbias.e1"),
    ("xv.xdet1.xlatch.xq3", "xv.xdet1.c3",  "xv.xdet1.b3",  "0"),
    ("xv.xrfclk.xq7",       "xv.xrfclk.c7", "xv.xrfclk.b7", "xv.xrfclk.e7"),
]
EMITTERS = {"xv.xbias.xq1": 2.3, "xv.xdet1.xlatch.xq3": 0.0, "xv.xrfclk.xq7": 0.8}
PEAKS = {"vce": (1.4, 1.2, 1.3), "vbc_fwd": (0.2, 0.35, 0.1)}


def square(time, edges, first):
    """Logic level that starts at `first` and toggles at every edge."""
    level = np.full(time.shape, float(first))
    for edge in edges:
        level = np.where(time >= edge, 1.0 - level, level)
    return level * VDDL


def bits(time, value, before=None, load=None):
    """N[6:0] columns that hold before until load, then value."""
    columns = {}
    for bit in range(7):
        level = np.full(time.shape, VDDL * ((value >> bit) & 1))
        if before is not None:
            level = np.where(time < load, VDDL * ((before >> bit) & 1), level)
        columns[f"v(n{bit})"] = level
    return columns


def bump(time, base, peak, at):
    """Level base with one 2 ns trapezoid up to peak, centred on the given time."""
    corners = [0.0, at - 1e-9, at - 0.1e-9, at + 0.1e-9, at + 1e-9, time[-1]]
    return np.interp(time, corners, [base, base, peak, peak, base, base])


def terminal_waves(time, peaks, missing=None):
    """Node voltages whose Vce and Vbc peaks are the given ones, at separate times.

    Each collector sits 1 V above its emitter and each base 0.5 V below its
    collector, apart from one bump per quantity and device.
    """
    nodes = {}
    for index, (path, collector, base, emitter) in enumerate(DEVICES):
        low = EMITTERS[path]
        if emitter != "0":
            nodes[emitter] = np.full(time.shape, low)
        nodes[collector] = bump(time, low + 1.0, low + peaks["vce"][index], (10 + 2 * index) * 1e-9)
        nodes[base] = bump(time, low + 0.5, low + 1.0 + peaks["vbc_fwd"][index],
                           (20 + 2 * index) * 1e-9)
    nodes.pop(missing, None)
    return {f"v({node})": wave for node, wave in nodes.items()}


def write_rawfile(path, time, columns):
    """Binary rawfile of real data in the layout that ngspice writes."""
    names = ["time", *columns]
    header = ["Title: whole vernier", "Date: none", "Plotname: Transient Analysis",
              "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(time)}",
              "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    values = np.column_stack([time, *columns.values()]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode("ascii") + values.tobytes())


def write_run(folder, count, done_at, d1_fall, d2_fall, peaks=PEAKS, missing=None,
              times=(START, RESET), pol=0, err=0, before=None, d2_glitch=None):
    time = np.linspace(0, done_at + 5e-9, 20000)
    clock_edges = np.arange(FIRST_CLOCK, time[-1], RF / 2)
    d2_edges = [d2_fall] if d2_glitch is None else sorted([d2_fall, *d2_glitch])
    columns = {
        "v(clk)": square(time, clock_edges, 0),
        "v(d1)": square(time, [d1_fall], 1),
        "v(d2)": square(time, d2_edges, 1),
        "v(done)": square(time, [done_at], 0),
    }
    columns.update(bits(time, count, before, done_at - RF))
    columns["v(pol)"] = np.full(time.shape, VDDL * pol)
    columns["v(err)"] = np.full(time.shape, VDDL * err)
    with open(os.path.join(folder, "whole.txt"), "w") as out:
        out.write("time " + " ".join(columns) + " \n")
        for row in zip(time, *columns.values()):
            out.write(" ".join(f"{value:.10e}" for value in row) + " \n")
    write_rawfile(folder / "stress.raw", time, terminal_waves(time, peaks, missing))

    lines = ["i_vcc               =  -4.500000e-02 from=  2.8e-08 to=  4.8e-08",
             "i_vddl              =  -6.000000e-04 from=  2.8e-08 to=  4.8e-08"]
    for name, value in zip(("t_start", "t_reset"), times):
        if value is not None:
            lines.append(f"{name:<20s}=  {value:.6e}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def post(tmp_path, skew_ps):
    (tmp_path / "build" / "logic").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "benches").mkdir(parents=True, exist_ok=True)
    (tmp_path / "build" / "logic" / "power_mw.txt").write_text("logic_power_mw = 6.5\n")
    map_path = tmp_path / "build" / "benches" / "vce.map"
    map_path.write_text(
        "* generated by benches/hbt_nodes.py from cells/, do not edit\n"
        + "".join(f"{index:<5d} {' '.join(device)}\n" for index, device in enumerate(DEVICES)))
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3", SIGNOFF_VDDL="1.2",
               SIGNOFF_SKEW_PS=str(skew_ps), HBT_MAP=str(map_path))
    result = subprocess.run([sys.executable, SCRIPT], cwd=tmp_path, env=env,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    figures = dict(line.split(" = ") for line in lines if " = " in line and not line.startswith("#"))
    comments = [line for line in lines if line.startswith("#")]
    return result.returncode, {name: float(value) for name, value in figures.items()}, \
        result.stderr + "\n".join(comments)


def typical(tmp_path, **settings):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF, **settings)
    return post(tmp_path, 50)


# ------------------------------------------------------------------------------
# Count
# ------------------------------------------------------------------------------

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


def test_count_is_the_value_loaded_before_done(tmp_path):
    write_run(tmp_path, 20, START + 40 * RF, START + 27.5 * RF, START + 7.5 * RF, before=99)
    code, figures, _ = post(tmp_path, 200)
    assert code == 0 and figures["n_count"] == 20


def test_result_block_for_people(tmp_path):
    write_run(tmp_path, 20, START + 40 * RF, START + 27.5 * RF, START + 7.5 * RF, pol=1)
    code, figures, comments = post(tmp_path, 200)
    assert code == 0
    assert figures["pol"] == 1
    assert "#   N          20" in comments
    assert "#   interval   198.00 ps" in comments
    assert "#   POL        1" in comments
    assert "#   ERR        0" in comments


def test_error_at_done_refuses_the_count(tmp_path):
    code, figures, text = typical(tmp_path, err=1)
    assert code != 0
    assert "n_count" not in figures and "count_error" not in figures and "pol" not in figures
    assert "ERR is set at DONE" in text
    assert "#   ERR        1" in text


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


# ------------------------------------------------------------------------------
# Times from the deck
# ------------------------------------------------------------------------------

def test_start_time_comes_from_the_log(tmp_path):
    # a run shorter than the old fixed start time, with DONE long before it
    start = 4e-9
    write_run(tmp_path, 5, start + 25 * RF, start + 12.5 * RF, start + 7.5 * RF,
              times=(start, start - 1e-9))
    code, figures, _ = post(tmp_path, 50)
    assert code == 0 and figures["n_count"] == 5


def test_reset_time_comes_from_the_log(tmp_path):
    glitch = (START - 2e-9, START - 2e-9 + 80e-12)
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF, d2_glitch=glitch)
    _, early, _ = post(tmp_path, 50)
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF, d2_glitch=glitch,
              times=(START, START - 1e-9))
    _, late, _ = post(tmp_path, 50)
    assert early["d2_changes"] == 3 and early["hold_min_ps"] == pytest.approx(80, abs=4)
    assert late["d2_changes"] == 1 and late["hold_min_ps"] > 500


@pytest.mark.parametrize("missing", [0, 1])
def test_missing_time_fails(tmp_path, missing):
    times = [START, RESET]
    times[missing] = None
    code, figures, error = typical(tmp_path, times=times)
    assert code != 0 and not figures
    assert whole_post.TIMES[missing] in error


# ------------------------------------------------------------------------------
# Beat timing
# ------------------------------------------------------------------------------

def test_beat_change_distance_from_the_rising_clock(tmp_path):
    first = FIRST_CLOCK + 40 * RF
    write_run(tmp_path, 5, START + 25 * RF, first + 0.30 * RF, first + 3 * RF + 0.45 * RF)
    code, figures, _ = post(tmp_path, 50)
    assert code == 0
    assert figures["d_edge_min_frac"] == pytest.approx(0.30, abs=5e-3)
    assert figures["d_edge_max_frac"] == pytest.approx(0.45, abs=5e-3)


def test_clock_fractions_use_the_last_rise():
    clock = np.array([1.0, 2.0, 3.0]) * RF
    fractions = whole_post.clock_fractions([2.3 * RF, 2.8 * RF], clock)
    assert fractions == pytest.approx([0.3, 0.8])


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


def test_glitch_on_the_second_beat_shows_as_short_hold(tmp_path):
    glitch = (START + 3.5 * RF, START + 3.5 * RF + 120e-12)
    code, figures, _ = typical(tmp_path, d2_glitch=glitch)
    assert code == 0
    assert figures["d1_changes"] == 1 and figures["d2_changes"] == 3
    assert figures["hold_min_ps"] == pytest.approx(120, abs=4)


def test_shortest_hold_over_both_beats():
    window = (0.0, 10.0)
    changes = {"v(d1)": np.array([4.0]), "v(d2)": np.array([5.0, 5.5, 8.0])}
    assert whole_post.shortest_hold(changes, window) == pytest.approx(0.5)


# ------------------------------------------------------------------------------
# Stress and power
# ------------------------------------------------------------------------------

def test_stress_maxima_and_their_devices(tmp_path):
    code, figures, comments = typical(tmp_path)
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(1.4)
    assert figures["vbc_fwd_max_v"] == pytest.approx(0.35)
    assert "# largest Vce at          xv.xbias.xq1" in comments
    assert "# largest forward Vbc at  xv.xdet1.xlatch.xq3" in comments


# the largest Vce on the first device and the largest Vbc on the last, then the reverse
@pytest.mark.parametrize("peaks, vce, vbc", [
    ({"vce": (1.52, 1.31, 1.47), "vbc_fwd": (0.28, 0.12, 0.41)}, 0, 2),
    ({"vce": (1.33, 1.29, 1.61), "vbc_fwd": (0.44, 0.30, 0.21)}, 2, 0),
])
def test_stress_on_the_first_and_the_last_device(tmp_path, peaks, vce, vbc):
    code, figures, comments = typical(tmp_path, peaks=peaks)
    assert code == 0
    assert figures["vce_max_v"] == pytest.approx(peaks["vce"][vce])
    assert figures["vbc_fwd_max_v"] == pytest.approx(peaks["vbc_fwd"][vbc])
    assert f"# largest Vce at          {DEVICES[vce][0]}" in comments
    assert f"# largest forward Vbc at  {DEVICES[vbc][0]}" in comments


def test_stress_arithmetic():
    time = np.linspace(0.0, 40e-9, 4001)
    peaks = {"vce": (1.25, 1.5, 1.0), "vbc_fwd": (0.05, -0.1, 0.3)}
    devices = [whole_post.Terminals(*device) for device in DEVICES]
    largest = whole_post.largest_stress(devices, terminal_waves(time, peaks))
    assert largest["vce"] == (pytest.approx(1.5), "xv.xdet1.xlatch.xq3")
    assert largest["vbc_fwd"] == (pytest.approx(0.3), "xv.xrfclk.xq7")


def test_map_node_missing_from_the_rawfile_fails(tmp_path):
    code, figures, error = typical(tmp_path, missing="xv.xdet1.b3")
    assert code != 0 and "vce_max_v" not in figures
    assert "stress.raw: no vector v(xv.xdet1.b3)" in error


def test_missing_rawfile_fails(tmp_path):
    write_run(tmp_path, 5, START + 25 * RF, START + 12.5 * RF, START + 7.5 * RF)
    (tmp_path / "stress.raw").unlink()
    code, figures, error = post(tmp_path, 50)
    assert code != 0 and "vce_max_v" not in figures and "file not found" in error


def test_map_out_of_order_fails():
    text = "0 xv.xq1 c b e\n2 xv.xq2 c b e\n"
    with pytest.raises(whole_post.MeasureError, match="line 2"):
        whole_post.read_map(text, "vce.map")


def test_power_adds_both_supplies_and_logic(tmp_path):
    _, figures, _ = typical(tmp_path)
    assert figures["power_mw"] == pytest.approx(45e-3 * 3.3e3 + 0.6e-3 * 1.2e3 + 6.5, abs=0.02)


# ------------------------------------------------------------------------------
# Ramp reruns of the whole bench
# ------------------------------------------------------------------------------

def test_whole_bench_counts_its_ramp_reruns(tmp_path, monkeypatch, capsys):
    import detector_bench
    import whole

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST",
                       os.path.join(ROOT, "tests", "cases", "benches", "detector_extracted.spice"))
    monkeypatch.setenv("SIGNOFF_SKEW_PS", "200")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(whole, "ROOT", ROOT)
    ramps = []

    # the ramp stops at its first step and passes at the second
    def ramp(deck, folder, name, outputs=()):
        ramps.append(deck)
        if len(ramps) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise detector_bench.SimulationError(f"{name} failed")
        return ""

    def counting_run(deck, folder, name, outputs=()):
        raise whole.MeasureError("counting run reached")

    monkeypatch.setattr(detector_bench, "run_ngspice", ramp)
    monkeypatch.setattr(whole, "write_start_values", lambda raw, path, statement: 12)
    monkeypatch.setattr(whole, "run_ngspice", counting_run)
    with pytest.raises(whole.MeasureError, match="counting run reached"):
        whole.main()
    figures = [line for line in capsys.readouterr().out.splitlines() if not line.startswith("#")]
    assert figures == ["detector_extracted = 1", "reruns = 1"]
    assert len(ramps) == 2
