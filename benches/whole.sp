whole vernier with the logic, one interval
* ------------------------------------------------------------------------------
* whole.sp    Vernier and logic counting one interval
* ------------------------------------------------------------------------------
* benches/whole.py adds the models, the cells and the start values, and sets skew_ps
* and the counting swings.

* ------------------------------------------------------------------------------
* Timing plan
* ------------------------------------------------------------------------------
* RF has an edge at tstart, and S2 leads it there by 6.7 vernier steps, so the
* first D2 coincidence falls 6.7 steps after START whatever the skew.
.param skew     = {skew_ps}
.param trf      = 990.099p
.param period   = 1n
.param dstep    = {period - trf}
.param tstart   = {2.05n + 6*trf}
.param tds2     = {tstart - 6.7*dstep - 50p - 5n}
.param tds1     = {tds2 - skew*1p}
.param tdrf     = {tstart - 50p - 6*trf}
.param tswing   = 5n
.param treset   = 4n
.param ncount   = {floor(6.7 + skew*1p/dstep) + 1}
.param tstop    = {tstart + (ncount + 11)*trf + 0.3n}
.param tpower   = {tstart + 20*trf}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
vcc     vcc    0      {vdd}
vddl    vddl   0      {vddl}
vth     vth    0      {vdd-0.5}
ibias   vcc    ib     100u

* ------------------------------------------------------------------------------
* Clocks through 50 ohm, 100 ps edges
* ------------------------------------------------------------------------------
* inputs held low at 800 mV swing, clocks at 800 mV until tswing, then each at its own
* counting swing (s1_mv, s2_mv, rf_mv)
vsw1    sw1    0      pwl(0 0.4 {tswing} 0.4 {tswing+100p} {s1_mv/2000})
vsw2    sw2    0      pwl(0 0.4 {tswing} 0.4 {tswing+100p} {s2_mv/2000})
vswr    swr    0      pwl(0 0.4 {tswing} 0.4 {tswing+100p} {rf_mv/2000})
vu1     u1     0      pulse(-1 1 {tds1} 100p 100p 400p {period})
vu2     u2     0      pulse(-1 1 {tds2} 100p 100p 400p {period})
vur     ur     0      pulse(-1 1 {tdrf} 100p 100p {trf/2-100p} {trf})
bs1     s1x    0      v = {vdd} - 0.5 + v(sw1)*v(u1)
bs2     s2x    0      v = {vdd} - 0.5 + v(sw2)*v(u2)
brf     rfx    0      v = {vdd} - 0.5 + v(swr)*v(ur)
rs1     s1x    s1     50
rs2     s2x    s2     50
rrf     rfx    rf     50

* ------------------------------------------------------------------------------
* Vernier and its loads
* ------------------------------------------------------------------------------
xv      s1 s2 rf vth ib d1 d2 d3 clk vcc vddl 0 vernier
xff1    ff1q ff1qn clk d1 vddl vddl 0 sg13g2_dfrbp_1
xff2    ff2q ff2qn clk d2 vddl vddl 0 sg13g2_dfrbp_1
xff3    ff3q ff3qn clk d3 vddl vddl 0 sg13g2_dfrbp_1
xclkbuf clkbuf clk vddl 0 sg13g2_buf_8

* ------------------------------------------------------------------------------
* Logic in d_cosim
* ------------------------------------------------------------------------------
* d_cosim drives no output in a run with .ic lines when every logic input is low at
* the operating point, so RST_N starts high and asserts at 0.5 ns.
vrst    rst_n  0      pwl(0 {vddl} 0.5n {vddl} 0.6n 0 {treset} 0 {treset+100p} {vddl})
vstart  start  0      pwl(0 0 {tstart} 0 {tstart+100p} {vddl})
@LOGIC@

* ------------------------------------------------------------------------------
* Saved vectors and measures
* ------------------------------------------------------------------------------
.save v(clk) v(d1) v(d2) v(d3) v(done) v(pol) v(err) i(vcc) i(vddl)
.save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6)
.include @VCE@.save

.meas tran t_start param='tstart'
.meas tran t_reset param='treset'
.meas tran i_vcc  avg i(vcc)  from={tstart} to={tpower}
.meas tran i_vddl avg i(vddl) from={tstart} to={tpower}

* 3 ps steps moved Vce by 1 mV and forward Vbc by 3 mV at most against 2 ps at the four
* corners, left every count alone and took a quarter less CPU time (this bench at 200 ps,
* extracted detector, tree of commit 5f1bf83 with either step); 5 ps steps abort.
.option method=gear reltol=1e-3 klu
.tran 1p {tstop} 0 3p

* ngspice -b runs the .tran line once more after the control block unless the block
* quits, which doubled every run
.control
set wr_singlescale
set wr_vecnames
run
wrdata whole.txt v(clk) v(d1) v(d2) v(done) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(pol) v(err)
set filetype=binary
write stress.raw
quit
.endc
.end
