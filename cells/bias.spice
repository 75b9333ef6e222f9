* ------------------------------------------------------------------------------
* bias.spice    Vbe/R tail reference, cascode and pad bias
* ------------------------------------------------------------------------------
.subckt bias IBIAS VBN VR VMID VCC VEE

* two-diode stack on a density replica of the VBN diode
xq1     IBIAS  IBIAS  n1     VEE  npn13G2                  $ 100 uA from IBIAS
xq2     n1     n1     n2     VEE  npn13G2
xm1     n2     n2     VEE    VEE  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 100 uA, Vgs as xm2

* degenerated follower, I = (2 Vbe + Vgs - Vbe - Vgs) / R1 = Vbe / R1
xrc     VCC    c3     VEE    rsil w=1.4u l=48.16u           $ 250 ohm, keeps Vce under 1.3 V at 3.6 V
xq3a    c3     IBIAS  n3     VEE  npn13G2 Nx=10            $ 20 units, Vbe density of xq1
xq3b    c3     IBIAS  n3     VEE  npn13G2 Nx=10
xr1     n3     VBN    VEE    rsil w=1.4u l=78.4u             $ 395 ohm, 2 mA at tt

* VBN diode, 100 uA per 20 um
xm2     VBN    VBN    VEE    VEE  sg13_hv_nmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u

* VR and VMID string, drops scale with Vbe
xr2     VCC    VR     VEE    rsil w=0.5u l=128.7u          $ 1.75 kohm, VR = VCC - 0.35 V
xr3     VR     VMID   VEE    rsil w=0.5u l=145u            $ 2 kohm, VMID = VCC - 0.75 V, open pads read low
xm3     VMID   VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 200 uA

* VR follows VCC at high frequency
xcr     VR     VCC    cap_cmim w=25u l=25u                 $ 0.94 pF

.ends bias
