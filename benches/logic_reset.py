#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic_reset.py    Reset of the logic with the clock stopped
# ------------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from model_sim import logic_sources, run_icarus  # noqa: E402
from measure.errors import MeasureError  # noqa: E402
from measure.cpu import report_cpu  # noqa: E402

TESTBENCH = ROOT / "logic" / "tb" / "reset_tb.sv"
DEFAULT_DIR = ROOT / "build" / "logic_reset"

UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$")
FAILURES = re.compile(r"^failures = (\d+)$")


def single(pattern, lines, name):
    values = [pattern.match(line.strip()) for line in lines]
    values = [int(match.group(1)) for match in values if match]
    if len(values) != 1:
        raise MeasureError(f"{len(values)} {name} lines in the testbench output, expected one")
    return values[0]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_DIR).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        lines = run_icarus(folder, "reset_tb", [TESTBENCH] + logic_sources())
        unknown = single(UNKNOWN, lines, "unknown_outputs")
        failures = single(FAILURES, lines, "failures")
    except MeasureError as error:
        sys.exit(f"logic_reset: {error}")

    print(f"unknown_outputs = {unknown}", flush=True)
    failed = [line for line in lines if line.startswith("FAIL")]
    if failures or failed:
        for line in failed:
            print(line, file=sys.stderr)
        sys.exit(f"logic_reset: {max(failures, len(failed))} output checks failed after reset")


if __name__ == "__main__":
    try:
        main()
    finally:
        report_cpu()
