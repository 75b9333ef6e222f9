#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py    Logic testbench on model detectors, in Icarus
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_sim import MODEL, logic_sources, macro, run_icarus  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.cpu import report_cpu  # noqa: E402

TESTBENCH = ROOT / "logic" / "tb" / "model_tb.sv"
PARAMS = ROOT / "model" / "params_tt.txt"
DEFAULT_DIR = ROOT / "build" / "logic_model"

# timing noise of the chatter detectors (ps)
# The beats 9.9 ps apart toggled in none of 126 runs at 3 ps, and often at 8 ps.
CHATTER_NOISE_PS = 8.0

FAILURES = re.compile(r"^failures = (\d+)$")


def chatter_parameters(folder):
    """Copy of the typical file with the chatter noise in place of its own."""
    lines = PARAMS.read_text().splitlines()
    noise = [i for i, line in enumerate(lines) if line.split()[:1] == ["noise_ps"]]
    if len(noise) != 1:
        raise MeasureError(f"{PARAMS} holds {len(noise)} noise_ps lines")
    lines[noise[0]] = f"{'noise_ps':<16}{CHATTER_NOISE_PS:g}"
    path = folder / "model_params_chatter.txt"
    path.write_text("\n".join(lines) + "\n")
    return path.resolve()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        chatter = chatter_parameters(folder)
        lines = run_icarus(folder, "model_tb", [MODEL, TESTBENCH] + logic_sources(),
                           options=[macro("MODEL_PARAMS", PARAMS.resolve()),
                                    macro("CHATTER_PARAMS", chatter)])
    except MeasureError as error:
        sys.exit(f"logic: {error}")

    # failed checks go to stderr, where no figure is read
    for line in lines:
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)
    counts = [FAILURES.match(line.strip()) for line in lines]
    counts = [int(match.group(1)) for match in counts if match]
    if len(counts) != 1:
        sys.exit(f"logic: {len(counts)} failures lines in the testbench output, expected one")
    print(f"failures = {counts[0]}", flush=True)


if __name__ == "__main__":
    try:
        main()
    finally:
        report_cpu()
