* ------------------------------------------------------------------------------
* cells.spice    Empty cells and a flat detector for the netlist check
* ------------------------------------------------------------------------------
.subckt bias IBIAS VBN VR VMID VCC VEE
.ends bias
.subckt lvc A B AL BL VBN VMID VCC VEE
.ends lvc
.subckt gain1 INP INN OUTP OUTN VBN VR VCC VEE
.ends gain1
.subckt gain2 INP INN OUTP OUTN VBN VCC VEE
.ends gain2
.subckt strobe BL AL VTH STP STN SKP SKN VBN VR VCC VEE
.ends strobe
.subckt latch DP DN CKP CKN SKP SKN QP QN VBN VCC VEE
.ends latch
.subckt cml2cmos QP QN Q VBN VCC VDDL VEE
.ends cml2cmos
.subckt detector A B VTH Q VBN VR VMID VCC VDDL VEE
X0 xlvc_ca A al VEE npn13g2 nx=1
X1 al VBN VEE VEE sg13_hv_nmos w=10u l=2u
.ends detector
