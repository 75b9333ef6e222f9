* ------------------------------------------------------------------------------
* lvc.spice    Input emitter followers with pad bias
* ------------------------------------------------------------------------------
.subckt lvc A B AL BL VBN VMID VCC VEE

* pad bias, holds an open input at mid-range
xra     A      VMID   VEE    rsil w=0.5u l=1484u           $ 20 kohm
xrb     B      VMID   VEE    rsil w=0.5u l=1484u           $ 20 kohm

* collector drops, VR's drop at 0.6 mA, keep Vce near 0.8 V
xrca    VCC    ca     VEE    rsil w=0.5u l=42u             $ 583 ohm
xrcb    VCC    cb     VEE    rsil w=0.5u l=42u             $ 583 ohm

* A follower, four units against the 10 % area sigma
xqa1    ca     A      AL     VEE  npn13G2
xqa2    ca     A      AL     VEE  npn13G2
xqa3    ca     A      AL     VEE  npn13G2
xqa4    ca     A      AL     VEE  npn13G2

* B follower
xqb1    cb     B      BL     VEE  npn13G2
xqb2    cb     B      BL     VEE  npn13G2
xqb3    cb     B      BL     VEE  npn13G2
xqb4    cb     B      BL     VEE  npn13G2

* tails, 0.6 mA each
xma     AL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmb     BL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* wire loads, estimated
cwa     AL     VEE    8f
cwb     BL     VEE    8f

.ends lvc
