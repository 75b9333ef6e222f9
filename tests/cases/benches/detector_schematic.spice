* ------------------------------------------------------------------------------
* detector_schematic.spice    Detector that instantiates its leaf cells
* ------------------------------------------------------------------------------
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
xlvc    A    B    al   bl   VBN  VMID VCC  VEE                lvc
xgain1  al   bl   g1p  g1n  VBN  VR   VCC  VEE                gain1
.ends detector
