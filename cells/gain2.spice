* ------------------------------------------------------------------------------
* gain2.spice    Second gain stage at CML levels
* ------------------------------------------------------------------------------
.subckt gain2 INP INN OUTP OUTN VBN VCC VEE

* pair, two units a side for 0.6 mA
xq1a    OUTN   INP    e      VEE  npn13G2
xq1b    OUTN   INP    e      VEE  npn13G2
xq2a    OUTP   INN    e      VEE  npn13G2
xq2b    OUTP   INN    e      VEE  npn13G2

* loads, 0.3 V swing at 1.2 mA, as the strobe's master pulse gate
xrp     VCC    OUTP   VEE    rsil w=0.8u l=28.2u           $ 250 ohm
xrn     VCC    OUTN   VEE    rsil w=0.8u l=28.2u           $ 250 ohm

* tail 1.2 mA
xmt     e      VBN    VEE    VEE  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u

.ends gain2
