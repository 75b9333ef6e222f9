* ------------------------------------------------------------------------------
* detector_extracted.spice    Flat detector with its wiring capacitors
* ------------------------------------------------------------------------------
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
X0 xlvc_ca A al VEE npn13g2 nx=1
X1 al VBN VEE VEE sg13_hv_nmos w=10u l=2u
Cw0 A B 3.89725e-15
Cw1 al VEE 1.45986e-15
.ends detector
