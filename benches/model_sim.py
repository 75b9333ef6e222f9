# ------------------------------------------------------------------------------
# model_sim.py    Icarus runs of the detector model benches
# ------------------------------------------------------------------------------
import re
import subprocess
import sys
from collections.abc import Mapping
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.errors import MeasureError  # noqa: E402

MODEL = ROOT / "model" / "detector.sv"
SWEEP_TB = ROOT / "model" / "sweep_tb.sv"
THRESHOLD_TB = ROOT / "model" / "threshold_tb.sv"
MAKEFILE = ROOT / "logic" / "Makefile"

# a sweep of 901 skews takes 10 to 20 s
TIMEOUT_S = 600

PARAMETERS = ("delay_a_ps", "delay_b_ps", "strobe_ps", "gain", "offset_v", "swing_v",
              "latch_offset_v", "hysteresis_v", "tau_ps", "clkq_ps", "clock_ps", "noise_ps")

RESULT = re.compile(r"^(-?\d+\.\d+) (\d+) ([01]) ([01])$")
RUNS = re.compile(r"^sweep_runs = (\d+)$")
THRESHOLD = re.compile(r"^threshold_ps = (-?\d+\.\d+)$")


# ------------------------------------------------------------------------------
# Sources and parameters
# ------------------------------------------------------------------------------

def logic_sources(makefile=MAKEFILE):
    """Paths of the logic sources, from the SOURCES list of logic/Makefile."""
    try:
        text = Path(makefile).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {makefile}: {error}") from error
    joined = text.replace("\\\n", " ")
    match = re.search(r"^SOURCES\s*:?=\s*(.+)$", joined, re.MULTILINE)
    if match is None:
        raise MeasureError(f"{makefile} holds no SOURCES list")
    names = match.group(1).split()
    if not names:
        raise MeasureError(f"the SOURCES list of {makefile} is empty")
    return [Path(makefile).parent / name for name in names]


def parameter_file(params, folder):
    """Path of a parameter file, written to folder when params is a mapping."""
    if isinstance(params, Mapping):
        missing = [name for name in PARAMETERS if name not in params]
        if missing:
            raise MeasureError(f"model parameters lack {', '.join(missing)}")
        path = Path(folder) / "model_params.txt"
        lines = [f"{name:<16}{float(params[name]):.9g}" for name in PARAMETERS]
        path.write_text("\n".join(lines) + "\n")
        return path.resolve()
    path = Path(params)
    if not path.is_file():
        raise MeasureError(f"no parameter file {path}")
    return path.resolve()


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def macro(name, path):
    """iverilog option that defines a macro as a quoted path."""
    return f'-D{name}="{path}"'


def run_icarus(folder, name, sources, options=(), arguments=()):
    """Compile sources with iverilog -g2012, run them with vvp in folder and return
    the output lines. A compile or run failure raises MeasureError."""
    folder = Path(folder)
    program = folder / f"{name}.vvp"
    compile_command = (["iverilog", "-g2012", "-o", str(program)] + list(options)
                       + [str(source) for source in sources])
    run_command = ["vvp", "-n", str(program)] + list(arguments)

    for step, command in (("compile", compile_command), ("run", run_command)):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise MeasureError(f"{name}: {step} failed: {error}") from error
        log = result.stdout + result.stderr
        (folder / f"{name}_{step}.log").write_text(log)
        if result.returncode != 0:
            raise MeasureError(f"{name}: {step} failed with exit {result.returncode}: "
                               f"{log.strip()[-2000:]}")
    return result.stdout.splitlines()


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def sweep(params, folder, skews_ps=range(0, 901)):
    """(skew_ps, n, pol, err) of the logic fed by three model detectors, one run per skew."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    skews = [float(skew) for skew in skews_ps]
    if not skews:
        raise MeasureError("sweep: no skews")
    params_path = parameter_file(params, folder)
    skew_file = folder / "skews.txt"
    skew_file.write_text("".join(f"{skew:.3f}\n" for skew in skews))

    lines = run_icarus(folder, "sweep", [MODEL, SWEEP_TB] + logic_sources(),
                       options=[macro("MODEL_PARAMS", params_path)],
                       arguments=[f"+skews={skew_file.resolve()}"])
    return parse_sweep(lines, skews)


def parse_sweep(lines, skews):
    results = []
    runs = None
    for line in lines:
        line = line.strip()
        if not line:
            continue
        match = RESULT.match(line)
        if match:
            skew, n, pol, err = match.groups()
            results.append((float(skew), int(n), int(pol), int(err)))
            continue
        match = RUNS.match(line)
        if match and runs is None:
            runs = int(match.group(1))
            continue
        raise MeasureError(f"sweep: unexpected line '{line}'")

    if runs is None:
        raise MeasureError("sweep: the closing line sweep_runs is missing")
    if runs != len(skews):
        raise MeasureError(f"sweep: the bench ran {runs} skews, not {len(skews)}")
    if len(results) != len(skews):
        raise MeasureError(f"sweep: {len(results)} results for {len(skews)} skews")
    for (skew, *_), expected in zip(results, skews):
        if abs(skew - expected) > 0.0005:
            raise MeasureError(f"sweep: result for {skew} ps where {expected} ps was asked")
    return results


def threshold(params, folder):
    """Zero-skew threshold of the model (ps), bisected with its noise held at zero."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = parameter_file(params, folder)
    lines = run_icarus(folder, "threshold", [MODEL, THRESHOLD_TB],
                       options=[macro("MODEL_PARAMS", params_path), "-Pthreshold_tb.NOISE_PS=0.0"])
    return parse_threshold(lines)


def parse_threshold(lines):
    values = [THRESHOLD.match(line.strip()) for line in lines]
    values = [float(match.group(1)) for match in values if match]
    if len(values) != 1:
        raise MeasureError(f"threshold: {len(values)} threshold_ps lines, expected one")
    return values[0]
