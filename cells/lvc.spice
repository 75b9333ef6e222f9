* ------------------------------------------------------------------------------
* lvc.spice    Input emitter followers with pad bias
* ------------------------------------------------------------------------------
.subckt lvc A B AL BL VBN VMID VCC VEE

* pad bias, holds an open input low
* rppd is used here because a 20 kohm rsil would be a 1.5 mm meander.
xra     A      VMID   VEE    rppd w=0.5u l=39.6u           $ 20 kohm
xrb     B      VMID   VEE    rppd w=0.5u l=39.6u           $ 20 kohm

* collector level, 0.42 V below VCC
* The collector must stay within 0.4 to 0.5 V of VCC through the edges of an 800 mV
* input, or Vbc turns forward at the top pad level and Vce passes 1.45 V at the bottom.
* A rising edge draws about 160 fC into AL, so each collector is decoupled to VCC by
* 3 pF, and a bleed keeps it low while a falling edge cuts the follower off.
xrca    VCC    ca     VEE    rsil w=0.8u l=43.5u           $ 380 ohm at 1.1 mA
xrcb    VCC    cb     VEE    rsil w=0.8u l=43.5u           $ 380 ohm at 1.1 mA
xcca    ca     VCC    cap_cmim w=45u l=45u                 $ 3 pF, 53 mV for 160 fC
xccb    cb     VCC    cap_cmim w=45u l=45u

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

* collector bleeds, 0.5 mA each
xba     ca     VBN    VEE    VEE  sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xbb     cb     VBN    VEE    VEE  sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* tails, 0.6 mA each
xma     AL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
xmb     BL     VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

.ends lvc
