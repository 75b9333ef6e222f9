* ------------------------------------------------------------------------------
* gain1.spice    Cascoded first gain stage
* ------------------------------------------------------------------------------
.subckt gain1 INP INN OUTP OUTN VBN VR VCC VEE

* input pair, four units a side
xq1a    c1     INP    e      VEE  npn13G2
xq1b    c1     INP    e      VEE  npn13G2
xq1c    c1     INP    e      VEE  npn13G2
xq1d    c1     INP    e      VEE  npn13G2
xq2a    c2     INN    e      VEE  npn13G2
xq2b    c2     INN    e      VEE  npn13G2
xq2c    c2     INN    e      VEE  npn13G2
xq2d    c2     INN    e      VEE  npn13G2

* cascodes on VR, hold the pair's Vce while both inputs move together
xq3a    OUTN   VR     c1     VEE  npn13G2
xq3b    OUTN   VR     c1     VEE  npn13G2
xq3c    OUTN   VR     c1     VEE  npn13G2
xq3d    OUTN   VR     c1     VEE  npn13G2
xq4a    OUTP   VR     c2     VEE  npn13G2
xq4b    OUTP   VR     c2     VEE  npn13G2
xq4c    OUTP   VR     c2     VEE  npn13G2
xq4d    OUTP   VR     c2     VEE  npn13G2

* loads, 0.4 V swing at 1 mA
xrp     VCC    OUTP   VEE    rsil w=0.7u l=39.76u           $ 400 ohm
xrn     VCC    OUTN   VEE    rsil w=0.7u l=39.76u           $ 400 ohm

* tail 1 mA, L = 2 um keeps 95 % at 0.5 V
xmt     e      VBN    VEE    VEE  sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

.ends gain1
