#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py    Slack and violations of the routed logic
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.getcwd())
from measure.cpu import report_cpu  # noqa: E402

CORNERS = ("slow", "fast")
FIGURES = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")] \
    + ["route_drc_violations", "antenna_violations"]

# OpenSTA reports a slack of about 1e30 where no path is timed.
NO_PATH_NS = 1e6

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class FlowError(Exception):
    pass


# ==============================================================================
# Parsing
# ==============================================================================
def parse_figures(text):
    """Figures of flow_figures.txt, each checked to be present and finite."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match or not NUMBER.match(match.group(2)):
            raise FlowError(f"line {number} of the figures cannot be read: {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    for name in FIGURES:
        if name not in values:
            raise FlowError(f"{name} is missing from the figures")
        if not math.isfinite(values[name]):
            raise FlowError(f"{name} is not finite")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            if abs(values[name]) >= NO_PATH_NS:
                raise FlowError(f"{name} is {values[name]:g}, so no path was timed")
    for name in ("route_drc_violations", "antenna_violations"):
        if values[name] < 0 or values[name] != int(values[name]):
            raise FlowError(f"{name} is not a count: {values[name]:g}")
    return values


def parse_derate(text):
    """Least global derate, in percent, of the set_timing_derate lines of an SDC.

    Every combination of delay kind, path side and edge must be derated early
    and late. One that is not counts as 0 %.
    """
    kinds = ("-cell_delay", "-net_delay")
    sides = ("-clock", "-data")
    edges = ("-rise", "-fall")
    slots = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:-1] if word.startswith("-")]
        others = [word for word in words[1:-1] if not word.startswith("-")]
        # derates on named cells or instances are not global
        if others:
            continue
        if not NUMBER.match(words[-1]):
            raise FlowError(f"derate cannot be read: {line.strip()!r}")
        factor = float(words[-1])
        if "-cell_check" in flags:
            continue
        timings = [flag[1:] for flag in ("-early", "-late") if flag in flags] or ["early", "late"]
        for timing in timings:
            for kind in [flag for flag in kinds if flag in flags] or kinds:
                for side in [flag for flag in sides if flag in flags] or sides:
                    for edge in [flag for flag in edges if flag in flags] or edges:
                        slots[(timing, kind, side, edge)] = factor
    margins = []
    for timing in ("early", "late"):
        for kind in kinds:
            for side in sides:
                for edge in edges:
                    factor = slots.get((timing, kind, side, edge), 1.0)
                    margins.append(1.0 - factor if timing == "early" else factor - 1.0)
    return max(0.0, round(100.0 * min(margins), 6))


def summarise(values, derates):
    """Bench figures from the flow's figures and the derate at each corner."""
    figures = {}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = min(values[f"setup_slack_{corner}_ns"],
                                            values[f"hold_slack_{corner}_ns"])
    figures["derate_pct"] = min(derates[corner] for corner in CORNERS)
    figures["route_violations"] = int(values["route_drc_violations"] + values["antenna_violations"])
    return figures


def read_results(folder):
    """Bench figures from a finished flow folder."""
    folder = Path(folder)
    try:
        values = parse_figures((folder / "flow_figures.txt").read_text())
        derates = {corner: parse_derate((folder / "timing" / f"{corner}.sdc").read_text())
                   for corner in CORNERS}
    except OSError as error:
        raise FlowError(f"{error.filename} cannot be read") from None
    return summarise(values, derates)


# ==============================================================================
# Bench
# ==============================================================================
def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/flow").resolve()
    # flow.sh repeats its figures on stdout, which must not pass for the bench's own.
    run = subprocess.run(["bash", "logic/flow/flow.sh", str(folder)], stdout=subprocess.DEVNULL,
                         check=False)
    if run.returncode != 0:
        raise FlowError(f"logic/flow/flow.sh exited with code {run.returncode}")
    figures = read_results(folder)
    print(f"slack_slow_ns = {figures['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {figures['slack_fast_ns']:.4f}")
    print(f"derate_pct = {figures['derate_pct']:g}")
    print(f"route_violations = {figures['route_violations']}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as fault:
        sys.exit(f"flow.py: {fault}")
    finally:
        report_cpu()
