* ------------------------------------------------------------------------------
* latch.spice    Master-slave CML latch on strobe phases
* ------------------------------------------------------------------------------
.subckt latch DP DN CKP CKN QP QN VBN VCC VEE

* strobe followers, one Vbe down for the clock pairs
xqfp    VCC    CKP    ckpl   VEE  npn13G2
xqfn    VCC    CKN    ckpn   VEE  npn13G2
xmfp    ckpl   VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 0.3 mA
xmfn    ckpn   VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 0.3 mA

* master, tracks while CKP is low and regenerates during the pulse
xq1     mn     DP     me1    VEE  npn13G2
xq2     mp     DN     me1    VEE  npn13G2
xq3     mn     mp     me2    VEE  npn13G2
xq4     mp     mn     me2    VEE  npn13G2
xq5     me1    ckpn   mt     VEE  npn13G2
xq6     me2    ckpl   mt     VEE  npn13G2
xrmp    VCC    mp     VEE    rsil w=0.5u l=17.2u           $ 250 ohm, 0.3 V
xrmn    VCC    mn     VEE    rsil w=0.5u l=17.2u           $ 250 ohm
xmm     mt     VBN    VEE    VEE  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ 1.2 mA

* slave, passes during the pulse and holds for the rest of the cycle
xq7     QN     mp     se1    VEE  npn13G2
xq8     QP     mn     se1    VEE  npn13G2
xq9     QN     QP     se2    VEE  npn13G2
xq10    QP     QN     se2    VEE  npn13G2
xq11    se1    ckpl   st     VEE  npn13G2
xq12    se2    ckpn   st     VEE  npn13G2
xrsp    VCC    QP     VEE    rsil w=0.5u l=17.2u           $ 250 ohm
xrsn    VCC    QN     VEE    rsil w=0.5u l=17.2u           $ 250 ohm
xms     st     VBN    VEE    VEE  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ 1.2 mA

* wire loads, estimated
cwmp    mp     VEE    4f
cwmn    mn     VEE    4f
cwqp    QP     VEE    6f
cwqn    QN     VEE    6f

.ends latch
