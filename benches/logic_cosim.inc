* ------------------------------------------------------------------------------
* logic_cosim.inc    Counter logic in d_cosim with 1 ps bridges
* ------------------------------------------------------------------------------
* d_cosim takes each vector most significant bit first: din is RST_N START D3 D2 D1 CLK
* and dout is ERR DONE POL N[6:0]. XSPICE defaults every delay to 1 ns, so each is set.
aadc    [rst_n start d3 d2 d1 clk] [rst_n_d start_d d3_d d2_d d1_d clk_d] bridge_in
alogic  [rst_n_d start_d d3_d d2_d d1_d clk_d]
+       [err_d done_d pol_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d] logic_model
adac    [err_d done_d pol_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d]
+       [err done pol n6 n5 n4 n3 n2 n1 n0] bridge_out

.model logic_model d_cosim simulation="$ROOT/build/logic/vernier_cosim.so" delay=1p
.model bridge_in   adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1p fall_delay=1p
.model bridge_out  dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1p t_fall=1p
