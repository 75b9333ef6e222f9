* ------------------------------------------------------------------------------
* latch.spice    Master-slave CML latch on strobe pulses
* ------------------------------------------------------------------------------
.subckt latch DP DN CKP CKN SKP SKN QP QN VBN VCC VEE

* master strobe followers, one Vbe down for the clock pair
* The tails are rppd resistors, not mirrors. The current of each follower sets the
* strobe's delay, and 0.2 mA into a resistor puts the decision within 0.9 ps of the held
* window's middle at every corner on the drawn detector (walk bench). Mirrors from VBN
* lose current at ss_hot and hang 15 fF or more of drain on ckpl and ckpn: at 0.35 mA
* they put the decision at ss_hot 5 ps later than at tt.
xqfp    VCC    CKP    ckpl   VEE  npn13G2
xqfn    VCC    CKN    ckpn   VEE  npn13G2
xrfp    ckpl   VEE    VEE    rppd w=0.6u l=25u             $ 10.9 kohm, 0.2 mA at tt
xrfn    ckpn   VEE    VEE    rppd w=0.6u l=25u             $ 10.9 kohm, 0.2 mA at tt

* slave strobe followers
xqgp    VCC    SKP    skpl   VEE  npn13G2
xqgn    VCC    SKN    skpn   VEE  npn13G2
xmgp    skpl   VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   $ 0.2 mA
xmgn    skpn   VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u   $ 0.2 mA

* master, tracks while CKP is low and regenerates during the pulse
xq1     mn     DP     me1    VEE  npn13G2
xq2     mp     DN     me1    VEE  npn13G2
xq3     mn     mp     me2    VEE  npn13G2
xq4     mp     mn     me2    VEE  npn13G2
xq5     me1    ckpn   mt     VEE  npn13G2
xq6     me2    ckpl   mt     VEE  npn13G2
xrmp    VCC    mp     VEE    rsil w=0.8u l=27.52u          $ 250 ohm, 0.3 V
xrmn    VCC    mn     VEE    rsil w=0.8u l=27.52u          $ 250 ohm
xmm     mt     VBN    VEE    VEE  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ 1.2 mA

* slave, passes inside the master's pulse while SKP is high, holds otherwise
xq7     QN     mp     se1    VEE  npn13G2
xq8     QP     mn     se1    VEE  npn13G2
xq9     QN     QP     se2    VEE  npn13G2
xq10    QP     QN     se2    VEE  npn13G2
xq11    se1    skpl   st     VEE  npn13G2
xq12    se2    skpn   st     VEE  npn13G2
xrsp    VCC    QP     VEE    rsil w=0.5u l=35.8u           $ 500 ohm, 0.3 V
xrsn    VCC    QN     VEE    rsil w=0.5u l=35.8u           $ 500 ohm
xms     st     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ 0.6 mA

.ends latch
