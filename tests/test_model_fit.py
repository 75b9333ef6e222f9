# ------------------------------------------------------------------------------
# test_model_fit.py    Fit of the detector model on made-up block results
# ------------------------------------------------------------------------------

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import model_fit as fit  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12

# unequal on purpose, so that a swapped sign, path or factor of two shows
TRUE = {
    "delay_a_ps":     39.2,
    "delay_b_ps":     38.6,
    "strobe_ps":      46.1,
    "gain":           27.5,
    "offset_v":       2.2e-3,
    "swing_v":        0.31,
    "latch_offset_v": 0.4e-3,
    "hysteresis_v":   0.15e-3,
    "tau_ps":         5.7,
    "clkq_ps":        305.0,
    "noise_ps":       0.045,
    "clock_ps":       201.5,
}

# master gain at the switch, and the clock-to-Q change between the edges of Q
MASTER_GAIN = 2.6
Q_SPREAD = 3.0 * PS
SLEW_PS = fit.SWING / fit.EDGE_PS


def chain_results(params):
    referred = params["offset_v"] / SLEW_PS
    skews = [-0.5, 0.1, 0.5]
    zero = params["delay_a_ps"] - params["delay_b_ps"] - referred
    return {
        "a_delay": (params["delay_a_ps"] - referred) * PS,
        "b_delay": (params["delay_b_ps"] + referred) * PS,
        "low":     -params["swing_v"],
        "high":    params["swing_v"],
        "skews":   [skew * PS for skew in skews],
        "values":  [params["gain"] * SLEW_PS * (skew - zero) for skew in skews],
        "strobe":  [(params["strobe_ps"] + shift) * PS for shift in (-0.2, 0.1, 0.1)],
        "common":  3.15,
    }


def latch_results(params, inputs=(0.31, -0.31, 0.31, 3e-3, -3e-3, -3e-3, 3e-3)):
    cycles, previous = [], None
    switch = params["strobe_ps"] - 0.6
    for index, value in enumerate(inputs):
        kind = "full" if abs(value) > 0.1 else "small"
        effective = value + params["latch_offset_v"]
        if previous is not None:
            effective += params["hysteresis_v"] if previous else -params["hysteresis_v"]
        decision = int(effective > 0.0)
        cycle = {"kind": kind, "input": value, "decision": decision,
                 "strobe": switch * PS, "q": None, "master": None}
        if previous is not None and decision != previous:
            spread = Q_SPREAD if decision else -Q_SPREAD
            cycle["q"] = (params["clkq_ps"] - params["strobe_ps"]) * PS + spread
        if kind == "small":
            growth = np.exp(fit.MASTER_DELAYS / (params["tau_ps"] * PS))
            cycle["master"] = list(MASTER_GAIN * effective * growth)
        cycles.append(cycle)
        previous = decision
    return {"cycles": cycles}


def made_results(params=TRUE):
    total = params["noise_ps"] * PS * params["gain"] * fit.SLEW
    return {
        "chain": chain_results(params),
        "latch": latch_results(params),
        "clock": {"delay": params["clock_ps"] * PS},
        "noise": {"total": total, "gain": 20.0},
    }


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", fit.PARAMETERS)
def test_fit_finds_every_parameter(name):
    found = fit.fit(made_results())
    assert found[name] == pytest.approx(TRUE[name], rel=1e-3, abs=1e-9)


def test_fit_keeps_the_model_order():
    assert tuple(fit.fit(made_results())) == fit.PARAMETERS


def test_offset_follows_the_sign_of_the_chain_zero():
    mirrored = dict(TRUE, offset_v=-TRUE["offset_v"])
    found = fit.fit(made_results(mirrored))
    assert found["offset_v"] == pytest.approx(-TRUE["offset_v"], rel=1e-3)
    assert found["delay_a_ps"] == pytest.approx(TRUE["delay_a_ps"], abs=1e-6)


def test_hysteresis_and_offset_come_apart():
    pulled = dict(TRUE, latch_offset_v=-0.7e-3, hysteresis_v=0.5e-3)
    found = fit.fit(made_results(pulled))
    assert found["latch_offset_v"] == pytest.approx(-0.7e-3, rel=1e-3)
    assert found["hysteresis_v"] == pytest.approx(0.5e-3, rel=1e-3)


def test_model_threshold_from_the_fit():
    # after two decisions of 1 the threshold is the chain's zero less the latch's pull
    found = fit.fit(made_results())
    slope = found["gain"] * SLEW_PS
    pull = (found["latch_offset_v"] + found["hysteresis_v"]) / slope
    zero = TRUE["delay_a_ps"] - TRUE["delay_b_ps"] - TRUE["offset_v"] / SLEW_PS
    assert fit.zero_time(
        lambda skew: fit.latch_input(found, fit.chain_output(found, found["strobe_ps"],
                                                              -skew, 0.0), 1),
        -5.0, 5.0) == pytest.approx(zero - pull, abs=1e-6)


def test_noise_is_referred_through_gain_and_slew():
    results = made_results()
    results["noise"]["total"] *= 2
    assert fit.fit(results)["noise_ps"] == pytest.approx(2 * TRUE["noise_ps"], rel=1e-6)


# ------------------------------------------------------------------------------
# Check against the block runs
# ------------------------------------------------------------------------------

def test_check_passes_on_the_runs_of_the_fit():
    results = made_results()
    lines = fit.check(fit.fit(results), results)
    assert any("B to Q" in line for line in lines)


@pytest.mark.parametrize("name, factor", [
    ("offset_v", -1.0), ("gain", 2.0), ("delay_a_ps", 1.1), ("swing_v", 0.5),
    ("strobe_ps", 1.2), ("clkq_ps", 1.1), ("tau_ps", 2.0), ("latch_offset_v", 20.0),
])
def test_check_fails_on_a_wrong_parameter(name, factor):
    results = made_results()
    params = fit.fit(results)
    params[name] *= factor
    with pytest.raises(MeasureError, match="misses its block runs"):
        fit.check(params, results)


def test_check_fails_on_a_bent_chain():
    results = made_results()
    results["chain"]["values"][1] += 5e-3
    with pytest.raises(MeasureError, match="latch input"):
        fit.check(fit.fit(results), results)


# ------------------------------------------------------------------------------
# Missing and garbled results
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("block, key", [
    ("chain", "a_delay"), ("chain", "values"), ("chain", "strobe"), ("clock", "delay"),
    ("noise", "total"), ("latch", "cycles"),
])
def test_missing_result_fails(block, key):
    results = made_results()
    del results[block][key]
    with pytest.raises(MeasureError, match=f"{block}.{key} is missing"):
        fit.fit(results)


def test_missing_block_fails():
    results = made_results()
    del results["noise"]
    with pytest.raises(MeasureError, match="missing"):
        fit.fit(results)


@pytest.mark.parametrize("block, key, value", [
    ("chain", "a_delay", float("nan")),
    ("chain", "b_delay", "37 ps"),
    ("chain", "values", [0.01, float("inf"), 0.02]),
    ("chain", "values", [0.01, 0.02]),
    ("chain", "skews", "0 1 2"),
    ("clock", "delay", None),
    ("noise", "total", -1e-3),
])
def test_garbled_result_fails(block, key, value):
    results = made_results()
    results[block][key] = value
    with pytest.raises(MeasureError):
        fit.fit(results)


@pytest.mark.parametrize("key, value, message", [
    ("decision", 2, "decision"),
    ("kind", "large", "kind"),
    ("q", None, "latch.q is missing"),
    ("master", [0.01] * 7, "master holds"),
    ("input", float("nan"), "not finite"),
])
def test_garbled_latch_cycle_fails(key, value, message):
    results = made_results()
    cycle = results["latch"]["cycles"][4] if key != "q" else results["latch"]["cycles"][1]
    cycle[key] = value
    with pytest.raises(MeasureError, match=message):
        fit.fit(results)


def test_latch_without_pair_of_one_side_fails():
    results = made_results()
    results["latch"] = latch_results(TRUE, inputs=(0.31, -0.31, 0.31, 3e-3, -3e-3))
    with pytest.raises(MeasureError, match="after a decision of 0"):
        fit.fit(results)


def test_chain_that_falls_with_skew_fails():
    results = made_results()
    results["chain"]["values"] = results["chain"]["values"][::-1]
    with pytest.raises(MeasureError, match="does not grow"):
        fit.fit(results)


# ------------------------------------------------------------------------------
# Parameter file and wiring
# ------------------------------------------------------------------------------

def test_parameter_file_holds_each_name_once():
    text = fit.parameter_text(TRUE, "corner tt, written by the model bench")
    lines = text.splitlines()
    assert lines[0] == "# corner tt, written by the model bench"
    values = {}
    for line in lines:
        fields = line.split()
        if fields[0] != "#":
            assert fields[0] not in values
            values[fields[0]] = float(fields[1])
    assert values == pytest.approx(TRUE, rel=1e-5)
    assert "# estimate from .noise of the data chain" in lines


def test_parameter_file_refuses_a_value_that_is_not_finite():
    with pytest.raises(MeasureError, match="gain"):
        fit.parameter_text(dict(TRUE, gain=math.nan), "corner tt")


NETLIST = """\
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
X1 al VBN VEE VEE sg13_hv_nmos w=1u l=2u
Cw0 A al 1e-15
Cw1 al VEE 2.5e-15
Cw2 xlatch_ckpl VEE 4e-15
Cw3 A B 0.5e-15
.ends detector
.subckt other IN OUT
Cw9 al VEE 1e-12
.ends other
"""


def test_wiring_sums_every_capacitor_on_a_net():
    totals = fit.wiring_totals(NETLIST)
    assert totals["al"] == pytest.approx(3.5e-15)
    assert totals["A"] == pytest.approx(1.5e-15)
    assert totals["xlatch_ckpl"] == pytest.approx(4e-15)


def test_wiring_goes_on_the_nodes_of_the_block_only():
    totals = {net: 1e-15 for net, _ in fit.WIRING}
    lines = fit.wiring_lines(totals, "xlatch  g2p g2n stp stn skp skn qp qn vbn vcc 0 latch\n")
    nodes = {line.split()[1] for line in lines.splitlines()}
    assert "xlatch.ckpl" in nodes and "g2p" in nodes and "qp" in nodes
    assert "al" not in nodes and "xlvc.ca" not in nodes and "xconv.sum" not in nodes


def test_schematic_detector_has_no_wiring():
    schematic = ".subckt detector A B\nxlvc A B al bl lvc\n.ends detector\n"
    with pytest.raises(MeasureError, match="not the extracted one"):
        fit.wiring_totals(schematic)


def test_missing_wiring_net_fails():
    totals = {net: 1e-15 for net, _ in fit.WIRING if net != "xlatch_ckpl"}
    with pytest.raises(MeasureError, match="xlatch_ckpl"):
        fit.wiring_lines(totals, "xlatch  g2p g2n stp stn skp skn qp qn vbn vcc 0 latch\n")


def test_results_are_not_changed_by_the_fit():
    results = made_results()
    kept = copy.deepcopy(results)
    fit.check(fit.fit(results), results)
    assert results == kept
