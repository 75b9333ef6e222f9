* ------------------------------------------------------------------------------
* cells.spice    Empty leaf cells for the netlist check
* ------------------------------------------------------------------------------
.subckt bias IBIAS VBN VR VMID VCC VEE
.ends bias
.subckt lvc A B AL BL VBN VMID VCC VEE
.ends lvc
.subckt gain1 INP INN OUTP OUTN VBN VR VCC VEE
.ends gain1
.subckt gain2 INP INN OUTP OUTN VBN VCC VEE
.ends gain2
.subckt strobe BL AL VTH STP STN VBN VR VCC VEE
.ends strobe
.subckt latch DP DN CKP CKN QP QN VBN VCC VEE
.ends latch
.subckt cml2cmos QP QN Q VBN VCC VDDL VEE
.ends cml2cmos
