vernier logic smoke test through d_cosim
* ------------------------------------------------------------------------------
* cosim_smoke.sp    vernier_cosim in d_cosim, 200 ps interval
* ------------------------------------------------------------------------------
* Run from the project root, after make -C logic all.

.param vddl = 1.2
.param tclk = 990.099p
.param edge = 20p

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* D2 falls after RF edge 30 and D1 after edge 50, half a period after the
* edge as the detectors do, and both repeat every beat of 101 cycles.
vclk   clk   0 pulse(0 {vddl} 0 {edge} {edge} {tclk/2 - edge} {tclk})
vrst   rst_n 0 pwl(0 0 {2.5*tclk} 0 {2.5*tclk + edge} {vddl})
vstart start 0 pwl(0 0 8.3n 0 {8.3n + edge} {vddl})
vd3    d3    0 dc {vddl}
vd2    d2    0 pulse({vddl} 0 {30.5*tclk} {edge} {edge} {50*tclk} {101*tclk})
vd1    d1    0 pulse({vddl} 0 {50.5*tclk} {edge} {edge} {50*tclk} {101*tclk})

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* d_cosim takes each vector most significant bit first, so din lists
* RST_N START D3 D2 D1 CLK and dout lists ERR DONE POL N[6:0].
* Every bridge and the model itself default to 1 ns delays.
aadc [rst_n start d3 d2 d1 clk] [rst_n_d start_d d3_d d2_d d1_d clk_d] bridge_in
alogic [rst_n_d start_d d3_d d2_d d1_d clk_d]
+      [err_d done_d pol_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d] vernier_logic_model
adac [err_d done_d pol_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+    [err done pol n6 n5 n4 n3 n2 n1 n0] bridge_out

.model vernier_logic_model d_cosim simulation="build/logic/vernier_cosim.so" delay=1p
.model bridge_in  adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model bridge_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1p t_fall=1p

* ------------------------------------------------------------------------------
* Run and readout
* ------------------------------------------------------------------------------
.control
set num_threads=1
tran 10p 70n
let t_done = -1
meas tran t_done when v(done)=0.6 rise=1
if t_done lt 0
  echo "smoke_n = none (DONE never rose)"
  quit 1
end
let t_read = t_done
meas tran b0 find v(n0) at=$&t_read
meas tran b1 find v(n1) at=$&t_read
meas tran b2 find v(n2) at=$&t_read
meas tran b3 find v(n3) at=$&t_read
meas tran b4 find v(n4) at=$&t_read
meas tran b5 find v(n5) at=$&t_read
meas tran b6 find v(n6) at=$&t_read
let low3 = (b0 gt 0.6) + 2*(b1 gt 0.6) + 4*(b2 gt 0.6)
let smoke_n = low3 + 8*(b3 gt 0.6) + 16*(b4 gt 0.6) + 32*(b5 gt 0.6) + 64*(b6 gt 0.6)
echo "smoke_n = $&smoke_n"
quit 0
.endc

.end
