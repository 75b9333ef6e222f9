#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py    Datasheet curves from the curves and model benches
# ------------------------------------------------------------------------------
"""Draw the datasheet's curves; each PNG says in its title that this script made it.

Usage: python3 doc/plots.py RUN_FOLDER OUTPUT_FOLDER LABEL
RUN_FOLDER is the spec folder of a signoff sim run of the curves and model benches at tt,
LABEL names that run in the titles.
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100


def table(path):
    with open(path) as source:
        rows = list(csv.DictReader(source))
    if not rows:
        sys.exit(f"{path}: no rows")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def save(figure, path, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def curves(folder, output, label):
    data = table(folder / "curves" / "tt" / "curves.csv")
    source = f"doc/plots.py, {label}, extracted detector, tt"

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data["skew_from_threshold_ps"], data["held_v"], "o-", markersize=3)
    axis.set_xscale("symlog", linthresh=0.1)
    axis.set_xlabel("skew minus threshold (ps)")
    axis.set_ylabel("held QP-QN (V)")
    axis.grid(True, linewidth=0.3)
    save(figure, output / "decision.png", f"Held decision against skew\n{source}")

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data["skew_from_threshold_ps"], data["clock_to_q_ps"], "o-", markersize=3)
    axis.set_xscale("symlog", linthresh=0.1)
    axis.set_xlabel("skew minus threshold (ps)")
    axis.set_ylabel("clock-to-Q (ps)")
    axis.grid(True, linewidth=0.3)
    save(figure, output / "clock_to_q.png", f"Clock-to-Q against skew\n{source}")


def model(folder, output, label):
    data = table(folder / "model" / "tt" / "sweep.csv")
    source = f"doc/plots.py, {label}, model, tt"

    figure, axis = plt.subplots(figsize=SIZE)
    axis.step(data["skew_ps"], data["code"], where="post", linewidth=0.8)
    axis.set_xlabel("interval S1 to S2 (ps)")
    axis.set_ylabel("count N")
    axis.grid(True, linewidth=0.3)
    save(figure, output / "count.png", f"Count against interval\n{source}")

    profile = table(folder / "model" / "tt" / "inl.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(profile["transition_ps"], profile["inl_counts"], ".", markersize=3)
    axis.axhline(0.3, color="grey", linewidth=0.5)
    axis.axhline(-0.3, color="grey", linewidth=0.5)
    axis.set_xlabel("code transition (ps)")
    axis.set_ylabel("INL (counts)")
    axis.grid(True, linewidth=0.3)
    save(figure, output / "inl.png", f"INL against interval\n{source}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    run, out, label = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    curves(run, out, label)
    model(run, out, label)
