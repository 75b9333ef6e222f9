* ------------------------------------------------------------------------------
* strobe.spice    Master and slave strobe pulses from B against VTH
* ------------------------------------------------------------------------------
.subckt strobe BL AL VTH STP STN SKP SKN VBN VR VCC VEE

* VTH follower, an LVC follower at the same current, so that VTHL sits at BL's midpoint
xrcv    VCC    cv     VEE    rsil w=0.5u l=50.6u           $ 700 ohm, 0.42 V as in the LVC
xqva    cv     VTH    vthl   VEE  npn13G2
xqvb    cv     VTH    vthl   VEE  npn13G2
xqvc    cv     VTH    vthl   VEE  npn13G2
xqvd    cv     VTH    vthl   VEE  npn13G2
xmv     vthl   VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u

* gain1 replica, BL against VTHL, and its dummy on AL, so that AL and BL see one load
xrep    BL     vthl   sp     sn     VBN    VR     VCC    VEE    gain1
xdum    AL     vthl   dp     dn     VBN    VR     VCC    VEE    gain1

* delay line, sets the pulse widths
* The loads are rppd, not rsil: rsil's 3100 ppm/K spread the R C delay by 2.1 times
* over the corners, outside the 200 to 400 ps window, and rppd's 170 ppm/K gives 1.6.
* The stages run at 0.15 mA with twice the load and half the capacitance of the first
* cut, which keeps the swing and saves 1.8 mA over three detectors.
xqd1p   d1n    sp     de1    VEE  npn13G2
xqd1n   d1p    sn     de1    VEE  npn13G2
xrd1p   VCC    d1p    VEE    rppd w=0.5u l=3.19u           $ 1.76 kohm
xrd1n   VCC    d1n    VEE    rppd w=0.5u l=3.19u
xcd1p   d1p    VEE    cap_cmim w=4.7u l=4.7u               $ 33 fF sets the stage delay
xcd1n   d1n    VEE    cap_cmim w=4.7u l=4.7u
xmd1    de1    VBN    VEE    VEE  sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xqd2p   d2n    d1p    de2    VEE  npn13G2
xqd2n   d2p    d1n    de2    VEE  npn13G2
xrd2p   VCC    d2p    VEE    rppd w=0.5u l=3.19u
xrd2n   VCC    d2n    VEE    rppd w=0.5u l=3.19u
xcd2p   d2p    VEE    cap_cmim w=4.7u l=4.7u
xcd2n   d2n    VEE    cap_cmim w=4.7u l=4.7u
xmd2    de2    VBN    VEE    VEE  sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xqd3p   d3n    d2p    de3    VEE  npn13G2
xqd3n   d3p    d2n    de3    VEE  npn13G2
xrd3p   VCC    d3p    VEE    rppd w=0.5u l=3.19u
xrd3n   VCC    d3n    VEE    rppd w=0.5u l=3.19u
xcd3p   d3p    VEE    cap_cmim w=4.7u l=4.7u
xcd3n   d3n    VEE    cap_cmim w=4.7u l=4.7u
xmd3    de3    VBN    VEE    VEE  sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xqd4p   d4n    d3p    de4    VEE  npn13G2
xqd4n   d4p    d3n    de4    VEE  npn13G2
xrd4p   VCC    d4p    VEE    rppd w=0.5u l=3.19u
xrd4n   VCC    d4n    VEE    rppd w=0.5u l=3.19u
xcd4p   d4p    VEE    cap_cmim w=4.7u l=4.7u
xcd4n   d4n    VEE    cap_cmim w=4.7u l=4.7u
xmd4    de4    VBN    VEE    VEE  sg13_hv_nmos w=30u l=2u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* delayed phases one Vbe down for the lower pairs
xqfp    VCC    d4p    lp     VEE  npn13G2
xqfn    VCC    d4n    ln     VEE  npn13G2
xmfp    lp     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmfn    ln     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xqkp    VCC    d2p    kp     VEE  npn13G2
xqkn    VCC    d2n    kn     VEE  npn13G2
xmkp    kp     VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xmkn    kn     VBN    VEE    VEE  sg13_hv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* master pulse, STP = S and not S delayed by four stages
* Current, loads and load match gain2, so that the strobe path after the replica is as
* fast as the data path after gain1.
xqa     STN    sp     ue     VEE  npn13G2
xqb     STP    sn     ue     VEE  npn13G2
xqc     ue     ln     le     VEE  npn13G2
xqd     cd     lp     le     VEE  npn13G2
xqe     STP    VCC    cd     VEE  npn13G2                  $ keeps xqd's Vce under 1 V
xrsp    VCC    STP    VEE    rsil w=0.8u l=28.2u           $ 250 ohm, 0.3 V
xrsn    VCC    STN    VEE    rsil w=0.8u l=28.2u
xms     le     VBN    VEE    VEE  sg13_hv_nmos w=240u l=2u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u  $ 1.2 mA

* slave pass window, SKP = S delayed by one stage and not by two
* The slave opens one stage after the master has started to regenerate, and closes two
* stages before the master tracks again, so the held output moves only on a new decision.
* Each edge of the window dips QP-QN for about 50 ps, and closing after three stages put
* the second dip 400 ps after the strobing edge at ss_hot, inside the held window.
xqsa    SKN    d1p    us     VEE  npn13G2
xqsb    SKP    d1n    us     VEE  npn13G2
xqsc    us     kn     ls     VEE  npn13G2
xqsd    cs     kp     ls     VEE  npn13G2
xqse    SKP    VCC    cs     VEE  npn13G2                  $ keeps xqsd's Vce under 1 V
xrkp    VCC    SKP    VEE    rsil w=0.5u l=43.7u           $ 600 ohm, 0.3 V
xrkn    VCC    SKN    VEE    rsil w=0.5u l=43.7u
xmks    ls     VBN    VEE    VEE  sg13_hv_nmos w=100u l=2u ng=10 as=22p ad=19p ps=124.4u pd=103.8u  $ 0.5 mA

.ends strobe
