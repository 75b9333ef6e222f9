* ------------------------------------------------------------------------------
* lvc.spice    Input emitter followers with pad bias
* ------------------------------------------------------------------------------
.subckt lvc A B AL BL VBN VMID VCC VEE

* pad bias, holds an open input at mid-range
xra     A      VMID   VEE    rsil w=0.5u l=1484u           $ 20 kohm
xrb     B      VMID   VEE    rsil w=0.5u l=1484u           $ 20 kohm

* collector drops, 0.46 V with the follower on and 0.26 V with it off
* A bleed keeps each collector below VCC while a fast falling edge cuts its follower
* off, which would otherwise put 1.6 V across it at 800 mV swing.
xrca    VCC    ca     VEE    rsil w=0.5u l=23.2u           $ 330 ohm
xrcb    VCC    cb     VEE    rsil w=0.5u l=23.2u           $ 330 ohm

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

* collector bleeds, 0.8 mA each
xba     ca     VBN    VEE    VEE  sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
xbb     cb     VBN    VEE    VEE  sg13_hv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* tails, 0.6 mA each
xma     AL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmb     BL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* wire loads, estimated
cwa     AL     VEE    8f
cwb     BL     VEE    8f

.ends lvc
