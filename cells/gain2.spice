* ------------------------------------------------------------------------------
* gain2.spice    Second gain stage at CML levels
* ------------------------------------------------------------------------------
.subckt gain2 INP INN OUTP OUTN VBN VCC VEE

* pair, double size for 0.8 mA a side
xq1     OUTN   INP    e      VEE  npn13G2 Nx=2
xq2     OUTP   INN    e      VEE  npn13G2 Nx=2

* loads, 0.3 V swing at 1.6 mA
xrp     VCC    OUTP   VEE    rsil w=0.5u l=12.6u           $ 187 ohm
xrn     VCC    OUTN   VEE    rsil w=0.5u l=12.6u           $ 187 ohm

* tail 1.6 mA
xmt     e      VBN    VEE    VEE  sg13_hv_nmos w=320u l=2u ng=32 as=63.8p ad=60.8p ps=352.8u pd=332.2u

* wire loads, estimated
cwp     OUTP   VEE    6f
cwn     OUTN   VEE    6f

.ends gain2
