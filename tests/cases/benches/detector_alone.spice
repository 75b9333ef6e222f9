* ------------------------------------------------------------------------------
* detector_alone.spice    Flat detector without its surroundings
* ------------------------------------------------------------------------------
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
X0 xlvc_ca A al VEE npn13g2 nx=1
X1 al VBN VEE VEE sg13_hv_nmos w=10u l=2u
.ends detector
