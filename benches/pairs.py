#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pairs.py    Wiring balance of the drawn detector's differential pairs
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.getcwd())
from measure import MeasureError  # noqa: E402
from measure.cpu import report_cpu  # noqa: E402
from measure.pairs import flat, imbalance, largest, subcircuit, wiring  # noqa: E402

# nets of the flat extracted detector, positive side first
PAIRS = [
    ("stp", "stn"),
    ("skp", "skn"),
    ("g1p", "g1n"),
    ("g2p", "g2n"),
    ("xlatch_ckpl", "xlatch_ckpn"),
    ("qp", "qn"),
    ("xstrobe_sp", "xstrobe_sn"),
    ("xstrobe_d1p", "xstrobe_d1n"),
    ("xstrobe_d2p", "xstrobe_d2n"),
    ("xstrobe_d3p", "xstrobe_d3n"),
    ("xstrobe_d4p", "xstrobe_d4n"),
    ("xstrobe_lp", "xstrobe_ln"),
    ("xstrobe_kp", "xstrobe_kn"),
    ("xlatch_mp", "xlatch_mn"),
    ("xlatch_skpl", "xlatch_skpn"),
]
INPUTS = ("al", "bl")
FF = 1e-15


def measure(netlist):
    """The pairs' rows, the inputs' row, and the two figures (fF)."""
    body = subcircuit(netlist, "detector")
    flat(body, netlist)
    totals = wiring(body)
    rows = imbalance(totals, PAIRS)
    inputs = imbalance(totals, [INPUTS])
    return rows, inputs[0], largest(rows) / FF, largest(inputs) / FF


def main():
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as source:
            rows, inputs, pairs_ff, inputs_ff = measure(source.read())
    except (MeasureError, OSError, KeyError) as error:
        sys.exit(f"pairs: {error}")
    for positive, negative, first, second, difference in [*rows, inputs]:
        print(f"# {positive:<12s} {first / FF:7.2f} fF   {negative:<12s} {second / FF:7.2f} fF   "
              f"difference {difference / FF:+6.2f} fF")
    print(f"pair_imbalance_ff = {pairs_ff:.3f}")
    print(f"al_bl_imbalance_ff = {inputs_ff:.3f}")


if __name__ == "__main__":
    try:
        main()
    finally:
        report_cpu()
