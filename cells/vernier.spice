* ------------------------------------------------------------------------------
* vernier.spice    Three skew detectors, clock path and bias
* ------------------------------------------------------------------------------
.subckt vernier S1 S2 RF VTH IBIAS D1 D2 D3 CLK VCC VDDL VEE
xbias   IBIAS vbn  vr   vmid VCC  VEE                         bias

* D1 and D2 strobe on RF, D3 on S2
xd1     S1   RF   VTH  D1   vbn  vr   vmid VCC  VDDL VEE      detector
xd2     S2   RF   VTH  D2   vbn  vr   vmid VCC  VDDL VEE      detector
xd3     S1   S2   VTH  D3   vbn  vr   vmid VCC  VDDL VEE      detector

* logic clock
xrfclk  RF   VTH  ckp  ckn  vbn  vr   VCC  VEE                rfclk
xclk    ckp  ckn  CLK  vbn  VCC  VDDL VEE                     cml2cmos
.ends vernier
