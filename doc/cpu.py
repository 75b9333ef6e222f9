#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu.py    CPU time of each bench in a sign-off run folder
# ------------------------------------------------------------------------------
"""Print a Markdown table of the CPU minutes that each bench took in a sign-off run.

Usage: python3 doc/cpu.py RUN_FOLDER...  (build/signoff/NAME of signoff run)

Every bench prints "# cpu N s" when it ends, for itself and its simulators. Runs of
a planted fault are counted apart from the sign-off's own, under the fault's name.
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

CPU = re.compile(r"^# cpu ([0-9.]+) s$", re.MULTILINE)


def cpu_times(folder):
    """CPU seconds and run count keyed by (part, bench), part the fault's name or ''."""
    found = defaultdict(lambda: [0.0, 0])
    logs = sorted(Path(folder).rglob("command.log"))
    if not logs:
        raise SystemExit(f"{folder}: no bench logs")
    for log in logs:
        parts = log.relative_to(folder).parts
        if "spec" not in parts[:-2]:
            continue
        at = len(parts) - 1 - parts[::-1].index("spec")
        bench = parts[at + 1]
        fault = next((part for part in parts[:at] if part not in ("faults", "spec")), "")
        times = CPU.findall(log.read_text(errors="replace"))
        if len(times) != 1:
            raise SystemExit(f"{log}: {len(times)} cpu lines, expected one")
        found[fault, bench][0] += float(times[0])
        found[fault, bench][1] += 1
    return found


def main(folders):
    print("| Configuration | Bench | Runs | CPU (min) |")
    print("|---|---|---|---|")
    total = 0.0
    for folder in folders:
        name = Path(folder).name
        rows = cpu_times(folder)
        for (fault, bench), (seconds, runs) in sorted(rows.items(), key=lambda item: (item[0][0], -item[1][0])):
            label = f"{name}, fault {fault}" if fault else name
            print(f"| {label} | {bench} | {runs} | {seconds / 60:.1f} |")
            total += seconds
    print(f"| all | | | {total / 60:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit(__doc__.strip())
    main(sys.argv[1:])
