# Vernier logic

## 1 Design

`vernier_logic` counts CLK cycles from the in-phase fall of D2 to the next in-phase fall of D1. CLK is RF, so one
count is one vernier step of 9.90 ps and N (0 to 100) is the interval from S1 to S2 modulo 1 ns. Every register
is clocked on the rising edge of CLK at 1.0100 GHz.

D1 and D2 change in the middle of the CLK period and are sampled by one register each. Each beat has its own
trigger (`beat_trigger`). A fall is accepted only after K consecutive high samples, and an accepted fall blocks
further falls of the same beat for HOLDOFF cycles. The high run and the hold-off run from reset on, whatever
START does, so a fall that comes right after START is still accepted when the beat was high long enough.

START and D3 each pass a two-flip-flop synchroniser, and the rising edge of START begins a measurement. The
count begins at the first accepted D2 fall after START and ends at the next accepted D1 fall. A D1 fall in the
same cycle as that D2 fall gives N = 0, and D1 falls before the count begins are ignored. POL is the
synchronised D3 taken when the count ends.

The counter (`interval_counter`) is prescaled. A four-bit Johnson digit counts eight states, and an eight-bit
Johnson digit counts its wraps through a registered carry. Every state of a Johnson digit is decoded by one
two-input gate, so after the stop the count is decoded in registered steps to a one-hot code and then to binary,
in which the two digits stand side by side. No path between registers holds more than about two gate levels,
and the registers with the widest fanout are held in equal copies (three of the start pulse for the timer,
one of `running` for the count enable, two of the carry), each driving a share of the loads.

A nine-bit LFSR (`timeout_timer`) ends a measurement in which no count completes, and a count that passes 100
ends it too. ERR is then set with DONE, and it is also set when the decoded value is above 100.

## 2 Ports

The top module has the ports below. Every input and output is CMOS on VDDL.

| Port   | Direction | Width | Function                                     |
|--------|-----------|-------|----------------------------------------------|
| CLK    | in        | 1     | RF clock, 990.099 ps period                  |
| RST_N  | in        | 1     | reset, asserted low, released on CLK         |
| START  | in        | 1     | rising edge begins a measurement             |
| D1, D2 | in        | 1     | beat signals of the S1 and S2 detectors      |
| D3     | in        | 1     | polarity detector, asynchronous              |
| N      | out       | 7     | count, 0 to 100                              |
| POL    | out       | 1     | polarity flag                                |
| DONE   | out       | 1     | N, POL and ERR are valid                     |
| ERR    | out       | 1     | no count completed, N is not valid           |

The wrapper `vernier_cosim` carries the same ports on one input and one output vector for d_cosim, as below.

| Vector    | Bits                                                              |
|-----------|-------------------------------------------------------------------|
| din[5:0]  | RST_N START D3 D2 D1 CLK, from bit 5 to bit 0                     |
| dout[9:0] | ERR DONE POL N[6:0], from bit 9 to bit 0                          |

d_cosim connects the first node of a vector to its most significant bit, so the node lists are written in the
order of the table. The model and every bridge default to 1 ns delays and are given 1 ps (`delay=1p` on the
model, `rise_delay`, `fall_delay`, `t_rise` and `t_fall` on the bridges). `cosim_smoke.sp` shows the instance.

## 3 Parameters

The parameters of `vernier_logic` are listed below.

| Parameter | Default | Function                                                |
|-----------|---------|---------------------------------------------------------|
| K         | 4       | high samples that arm a beat                            |
| HOLDOFF   | 8       | cycles after an accepted fall in which the beat is ignored |
| TIMEOUT   | 303     | cycles from START to DONE with ERR when no count completes |

## 4 Timing

The latencies below are counted in CLK edges and hold for the defaults.

| Event                                                              | Edges           |
|--------------------------------------------------------------------|-----------------|
| START sampled to DONE and ERR cleared                              | 3               |
| START sampled to the first D2 fall that can begin the count        | 2 or more       |
| stopping D1 fall sampled to DONE rising                            | 8               |
| START sampled to DONE with ERR, no D2 fall                         | 303             |
| D2 fall that begins the count sampled to DONE with ERR, no D1 fall | 110             |
| START sampled to DONE, longest valid count (N = 100)               | 210             |

N and POL keep the last result until the next one is loaded, and DONE and ERR hold until the next START. N,
POL and ERR are loaded one cycle before DONE rises, so N can be captured on the rising edge of DONE. RST_N
clears every register without a clock, and leaves N, POL, DONE and ERR at zero.

## 5 Verification

The logic is built and checked by the targets below, run as `make -C logic TARGET` from the project root.
Results go to `build/logic/`.

| Target | Function                                                             | Output                  |
|--------|----------------------------------------------------------------------|-------------------------|
| all    | builds the d_cosim library with ngspice's vlnggen script             | vernier_cosim.so        |
| test   | runs the Icarus testbench                                            | logic_tb.log            |
| smoke  | runs `cosim_smoke.sp` in ngspice, a 200 ps interval                  | cosim_smoke.log         |
| model-test | runs the testbench around the model detectors (`benches/logic.py`) | model/figures.txt      |
| reset-test | runs the reset test with CLK stopped (`benches/logic_reset.py`)     | reset/figures.txt      |
| power  | synthesises with Yosys, simulates the netlist and runs OpenSTA       | power_mw.txt            |

The testbench models D1, D2 and D3 from a skew and a start phase and checks N, POL, DONE and ERR. It covers the
cases below, and every interval case starts once in each of the 101 phases of the beat.

| Case                                   | Settings                                                  |
|----------------------------------------|-----------------------------------------------------------|
| intervals                              | 0, 5, 50, 200, 500 and 990 ps and -9.9 ps, both counts of each |
| polarity                               | N = 0, 50, 51 and 100 with POL = 0 and 1                  |
| same cycle                             | D1 and D2 falls sampled together, N = 0                   |
| chatter                                | one or two extra toggles before or after a fall, each beat |
| hold-off and high run                  | second falls that only one of the two rejects             |
| late START                             | K-1 high samples of D2 left, N = 100                      |
| missing beat                           | D1 or D2 stuck low or high, ERR                           |
| reset                                  | RST_N with CLK stopped, before the first edge and after a result |
| hold                                   | outputs held while three more beats pass                  |

The clearing of DONE, the two ERR latencies and the stopping D1 fall to DONE are checked to the exact edge of
section 4, and the longest valid count as an upper bound. The testbench ends with the line
`logic_tb: N passed, M failed` and lists each failed check above it. The test target fails unless M is 0.
The smoke deck prints `smoke_n = 20`. The power figure is an estimate by OpenSTA from the typical Liberty and an
ideal clock, so it leaves out the clock tree. Its activity comes from a gate-level simulation in Icarus of the
synthesised netlist (`tb/power_tb.sv`), driven as the whole-circuit bench drives the logic at 200 ps and dumped
from START to DONE of one measurement, and the power target fails unless this VCD annotates every pin. The
current figures are listed below.

| Figure                 | Value                                    |
|------------------------|------------------------------------------|
| testbench              | 26832 passed, 0 failed                   |
| smoke deck             | smoke_n = 20                             |
| logic power, estimate  | 7.20 mW, 6.89 mW at default activity     |
| cells after synthesis  | 259, of which 116 flip-flops             |

The testbench around the model (`tb/model_tb.sv`) drives the logic from three real-number detectors
(`model/detector.sv`) with the parameters that the model bench fitted at tt (`model/params_tt.txt`). It
covers 19 intervals from 0 to 990 ps and two negative ones, each with START at 21 phases of the beat, S1 or
S2 stopped high and low, and chatter from detectors with 8 ps of timing noise, where N is held to the
accepted falls that a monitor of the beats saw. It ends with `failures = M`, which the sign-off holds at 0.
The reset test (`tb/reset_tb.sv`) asserts RST_N with CLK stopped, once before the first edge and once after
a result, and prints the number of outputs that are X or Z after each (`unknown_outputs`), which the
sign-off also holds at 0.

## 6 Layout

The logic is placed and routed by the stock OpenROAD flow of the PDK's sg13g2_stdcell library through
`flow/flow.sh`, run as `logic/flow/flow.sh [FOLDER]` from the project root, with its work in `build/flow/`
unless a folder is given. The command bench `benches/flow.py` runs it for the sign-off. The routed design
is then timed again with the slow and the fast Liberty of the PDK, each with the parasitics of the flow's
extraction, and the worst slacks and the route and antenna violations are written to `flow_figures.txt`.

The constraints in `flow/constraint.sdc` are listed below.

| Item             | Setting                                                                  |
|------------------|--------------------------------------------------------------------------|
| CLK              | 0.990 ns, propagated once the clock tree is built                        |
| derate           | 0.95 early, 1.05 late, at both corners                                   |
| D1, D2           | input delay 0.587 to 0.629 of the period, from the whole-circuit bench   |
| D3, START, RST_N | asynchronous, one period to the first register, no hold check            |
| outputs          | within one period of their register's clock, clock latency excluded      |

The flow runs with both corners and a hold margin of 50 ps. The core utilisation is 30 % and the placement
density 0.50, because coupling between close wires dominates the routed delays. The clock tree is built
from sg13g2_buf_8 with a fanout of 8 at most, and the register that releases the reset is clocked two
levels up the tree, so that the released reset meets recovery at every register. The tracks follow the
cells' grid, and no decap cells are used as fill.

The slow Liberty (1.08 V, 125 C) leaves the worst paths 20 ps short of the 0.99 ns period: finish[3] to N
and the count enable to the low digit, through a buffer and one or two gates, against 0.3 to 0.4 ns of
clock-to-Q and 0.26 ns of setup (flow bench, CI run of commit 5f1bf83). The row stands in `signoff/pending`
with its attempts. The figures of that run are in the datasheet (doc/datasheet.md).
