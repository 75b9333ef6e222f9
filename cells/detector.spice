* ------------------------------------------------------------------------------
* detector.spice    In-phase skew detector
* ------------------------------------------------------------------------------
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
xlvc    A    B    al   bl   VBN  VMID VCC  VEE                lvc
xgain1  al   bl   g1p  g1n  VBN  VR   VCC  VEE                gain1
xgain2  g1p  g1n  g2p  g2n  VBN  VCC  VEE                     gain2
xstrobe bl   al   VTH  stp  stn  skp  skn  VBN  VR   VCC  VEE strobe
xlatch  g2p  g2n  stp  stn  skp  skn  qp   qn   VBN  VCC  VEE latch
xconv   qp   qn   Q    VBN  VCC  VDDL VEE                     cml2cmos
.ends detector
