* ------------------------------------------------------------------------------
* bias.spice    Vbe/R tail reference, cascode and pad bias
* ------------------------------------------------------------------------------
.subckt bias IBIAS VBN VR VMID VCC VEE

* two-diode stack on a density replica of the VBN diode
xq1     IBIAS  IBIAS  n1     VEE  npn13G2                  $ 100 uA from IBIAS
xq2     n1     n1     n2     VEE  npn13G2
xm1     n2     n2     VEE    VEE  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 100 uA, Vgs as xm2

* degenerated follower, I = (2 Vbe + Vgs - Vbe - Vgs) / R1 = Vbe / R1
* At 1 mA VBN settles with a time constant of about 12 ns at power-up. The benches start
* from the end of a supply ramp, so only the operating point counts there.
xrc     VCC    c3     VEE    rsil w=1.4u l=96.32u           $ 500 ohm, keeps Vce under 1.3 V at 3.6 V
xq3a    c3     IBIAS  n3     VEE  npn13G2 Nx=5             $ 10 units, Vbe density of xq1
xq3b    c3     IBIAS  n3     VEE  npn13G2 Nx=5
xr1     n3     VBN    VEE    rsil w=1.4u l=156.8u            $ 790 ohm, 1 mA at tt

* VBN diode, 100 uA per 20 um
xm2     VBN    VBN    VEE    VEE  sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* VR and VMID string, drops scale with Vbe
* VR sits 0.40 V below VCC, which holds gain1's pair to 1.44 V at ff_cold with both pads
* at VCC-0.9 V, and still keeps its forward Vbc to 0.30 V with both pads at VCC-0.1 V.
xr2     VCC    VR     VEE    rsil w=0.5u l=147.1u          $ 2 kohm, VR = VCC - 0.40 V
xr3     VR     VMID   VEE    rsil w=0.5u l=126.9u          $ 1.75 kohm, VMID = VCC - 0.75 V, open pads read low
xm3     VMID   VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 200 uA

* VR follows VCC at high frequency
xcr     VR     VCC    cap_cmim w=25u l=25u                 $ 0.94 pF

.ends bias
