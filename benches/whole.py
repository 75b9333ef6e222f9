#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole.py    Whole vernier run from supply-ramp start values
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from detector_bench import detector_is_extracted, run_ramp, write_start_values  # noqa: E402
from measure import MeasureError, run_ngspice  # noqa: E402
from measure.cpu import report_cpu  # noqa: E402

STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# counting swing of each clock (mV), unless the run sets its own
SWINGS = {"s1_mv": 400.0, "s2_mv": 400.0, "rf_mv": 400.0}

# The tail gates put about 80 pF on VBN, which settles with a 6 ns time constant, so a
# run that starts from zero spends 25 ns at the full time resolution before it can count.
# A ramp with static inputs and long steps reaches the same state at a tenth of the cost,
# and the counting run holds every node at that state while its operating point is solved.
RAMP = """whole start values
.include {header}
.include {netlist}
{cells}
.include {stdcell}
vcc     vcc    0      pwl(0 0 5n {{vdd}})
vddl    vddl   0      pwl(0 0 5n {{vddl}})
bvth    vth    0      v = v(vcc)*(1 - 0.5/{{vdd}})
ibias   vcc    ib     pwl(0 0 0.2n 100u)
bs1     s1     0      v = v(vcc)*(1 - 0.9/{{vdd}})
bs2     s2     0      v = v(vcc)*(1 - 0.9/{{vdd}})
brf     rf     0      v = v(vcc)*(1 - 0.9/{{vdd}})
xv      s1 s2 rf vth ib d1 d2 d3 clk vcc vddl 0 vernier
xff1    ff1q ff1qn clk d1 vddl vddl 0 sg13g2_dfrbp_1
xff2    ff2q ff2qn clk d2 vddl vddl 0 sg13g2_dfrbp_1
xff3    ff3q ff3qn clk d3 vddl vddl 0 sg13g2_dfrbp_1
xclkbuf clkbuf clk vddl 0 sg13g2_buf_8
.option method=gear reltol=1e-3 klu
.control
tran {step} 45n uic
set filetype=ascii
write ramp.raw
.endc
.end
"""


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        skew_ps = float(os.environ["SIGNOFF_SKEW_PS"])
        swings = {name: float(os.environ.get(f"SIGNOFF_{name.upper()}", value))
                  for name, value in SWINGS.items()}
        stdcell = os.path.join(os.environ["PDK_ROOT"], STDCELL)
    except KeyError as error:
        raise MeasureError(f"environment variable {error.args[0]} is not set") from None
    cells = f".include {ROOT}/cells/vernier.spice"
    extracted = detector_is_extracted(Path(netlist).read_text())
    print(f"detector_extracted = {int(extracted)}", flush=True)
    stress = os.path.join(ROOT, "build", "benches", "vce_drawn" if extracted else "vce")

    # start values
    reruns = []

    def repeated(text):
        reruns.append(text)
        print(f"# {text}", flush=True)

    run_ramp(lambda step: RAMP.format(header=header, netlist=netlist, cells=cells, stdcell=stdcell,
                                      step=step),
             folder, "ramp", ["ramp.raw"], repeated)
    print(f"reruns = {len(reruns)}", flush=True)
    write_start_values(folder / "ramp.raw", folder / "start.inc", ".ic")

    # counting run
    deck = Path(ROOT, "benches", "whole.sp").read_text().replace("@VCE@", stress)
    logic = Path(ROOT, "benches", "logic_cosim.inc").read_text().replace("$ROOT", ROOT)
    deck = deck.replace("@LOGIC@", logic)
    title, body = deck.split("\n", 1)
    deck = (f"{title}\n.include {header}\n.include {netlist}\n{cells}\n.include {stdcell}\n"
            f".include start.inc\n.param skew_ps = {skew_ps:g}\n"
            + "".join(f".param {name} = {value:g}\n" for name, value in swings.items()) + body)
    # The rawfile of every HBT terminal is about 50 MB, so it is removed once the
    # figures are out, whether or not they pass.
    try:
        run_ngspice(deck, folder, "run", outputs=["whole.txt", "stress.raw"])

        # figures
        post = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "whole_post.py")],
                              env=dict(os.environ, HBT_MAP=f"{stress}.map"), check=False)
    finally:
        (folder / "stress.raw").unlink(missing_ok=True)
    if post.returncode != 0:
        raise MeasureError(f"whole_post.py exited with code {post.returncode}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as fault:
        sys.exit(f"whole.py: {fault}")
    finally:
        report_cpu()
