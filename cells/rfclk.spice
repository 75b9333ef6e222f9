* ------------------------------------------------------------------------------
* rfclk.spice    RF against VTH to the logic clock
* ------------------------------------------------------------------------------
.subckt rfclk RF VTH CKP CKN VBN VR VCC VEE

* followers, collector levels as in the LVC
* Each collector sits 0.42 V below VCC, decoupled to VCC on the RF side, so that an
* 800 mV edge at the top of the input range turns no base-collector junction forward,
* and a bleed keeps it low while a falling edge cuts the follower off.
xrcr    VCC    cr     VEE    rsil w=0.5u l=43.2u           $ 600 ohm at 0.7 mA
xrcv    VCC    cv     VEE    rsil w=0.5u l=43.2u
xccr    cr     VCC    cap_cmim w=30u l=30u                 $ 1.35 pF
xqr     cr     RF     rl     VEE  npn13G2
xqv     cv     VTH    vl     VEE  npn13G2
xbr     cr     VBN    VEE    VEE  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ 0.4 mA bleed
xbv     cv     VBN    VEE    VEE  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xmr     rl     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmv     vl     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* cascoded comparator, outputs swapped so that CKP rises on RF's falling edge
xq1     c1     rl     e1     VEE  npn13G2
xq2     c2     vl     e1     VEE  npn13G2
xq3     rp     VR     c1     VEE  npn13G2
xq4     rn     VR     c2     VEE  npn13G2
xr1p    VCC    rp     VEE    rsil w=0.5u l=35.8u           $ 500 ohm, 0.3 V
xr1n    VCC    rn     VEE    rsil w=0.5u l=35.8u
xm1     e1     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* delay buffers, the detectors' strobe-to-output delay
xqb1p   b1n    rp     be1    VEE  npn13G2
xqb1n   b1p    rn     be1    VEE  npn13G2
xrb1p   VCC    b1p    VEE    rsil w=0.5u l=54.4u           $ 750 ohm, 0.3 V
xrb1n   VCC    b1n    VEE    rsil w=0.5u l=54.4u
xmb1    be1    VBN    VEE    VEE  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xqb2p   b2n    b1p    be2    VEE  npn13G2
xqb2n   b2p    b1n    be2    VEE  npn13G2
xrb2p   VCC    b2p    VEE    rsil w=0.5u l=54.4u           $ 750 ohm, 0.3 V
xrb2n   VCC    b2n    VEE    rsil w=0.5u l=54.4u
xmb2    be2    VBN    VEE    VEE  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
xqb3p   CKN    b2p    be3    VEE  npn13G2
xqb3n   CKP    b2n    be3    VEE  npn13G2
xrb3p   VCC    CKP    VEE    rsil w=0.5u l=54.4u           $ 750 ohm, 0.3 V
xrb3n   VCC    CKN    VEE    rsil w=0.5u l=54.4u
xmb3    be3    VBN    VEE    VEE  sg13_hv_nmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u

* wire loads, estimated
cwp     CKP    VEE    6f
cwn     CKN    VEE    6f

.ends rfclk
