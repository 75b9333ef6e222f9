* ------------------------------------------------------------------------------
* strobe.spice    Strobe pulse from B against VTH
* ------------------------------------------------------------------------------
.subckt strobe BL AL VTH STP STN VBN VR VCC VEE

* VTH follower, an LVC replica so that VTHL sits at BL's midpoint
xrcv    VCC    cv     VEE    rsil w=0.5u l=42u             $ 583 ohm, Vce near the LVC's
xqva    cv     VTH    vthl   VEE  npn13G2
xqvb    cv     VTH    vthl   VEE  npn13G2
xqvc    cv     VTH    vthl   VEE  npn13G2
xqvd    cv     VTH    vthl   VEE  npn13G2
xmv     vthl   VBN    VEE    VEE  sg13_hv_nmos w=120u l=2u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
cwv     vthl   VEE    8f                                   $ wire load, estimated

* gain1 replica, BL against VTHL
xq1a    c1     BL     e1     VEE  npn13G2
xq1b    c1     BL     e1     VEE  npn13G2
xq1c    c1     BL     e1     VEE  npn13G2
xq1d    c1     BL     e1     VEE  npn13G2
xq2a    c2     vthl   e1     VEE  npn13G2
xq2b    c2     vthl   e1     VEE  npn13G2
xq2c    c2     vthl   e1     VEE  npn13G2
xq2d    c2     vthl   e1     VEE  npn13G2
xq3a    sn     VR     c1     VEE  npn13G2
xq3b    sn     VR     c1     VEE  npn13G2
xq3c    sn     VR     c1     VEE  npn13G2
xq3d    sn     VR     c1     VEE  npn13G2
xq4a    sp     VR     c2     VEE  npn13G2
xq4b    sp     VR     c2     VEE  npn13G2
xq4c    sp     VR     c2     VEE  npn13G2
xq4d    sp     VR     c2     VEE  npn13G2
xr1p    VCC    sp     VEE    rsil w=0.5u l=28.4u           $ 400 ohm
xr1n    VCC    sn     VEE    rsil w=0.5u l=28.4u
xm1     e1     VBN    VEE    VEE  sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* dummy stage on AL, the same load as BL sees
xq5a    c5     AL     e2     VEE  npn13G2
xq5b    c5     AL     e2     VEE  npn13G2
xq5c    c5     AL     e2     VEE  npn13G2
xq5d    c5     AL     e2     VEE  npn13G2
xq6a    c6     vthl   e2     VEE  npn13G2
xq6b    c6     vthl   e2     VEE  npn13G2
xq6c    c6     vthl   e2     VEE  npn13G2
xq6d    c6     vthl   e2     VEE  npn13G2
xq7a    dn     VR     c5     VEE  npn13G2
xq7b    dn     VR     c5     VEE  npn13G2
xq7c    dn     VR     c5     VEE  npn13G2
xq7d    dn     VR     c5     VEE  npn13G2
xq8a    dp     VR     c6     VEE  npn13G2
xq8b    dp     VR     c6     VEE  npn13G2
xq8c    dp     VR     c6     VEE  npn13G2
xq8d    dp     VR     c6     VEE  npn13G2
xr2p    VCC    dp     VEE    rsil w=0.5u l=28.4u
xr2n    VCC    dn     VEE    rsil w=0.5u l=28.4u
xm2     e2     VBN    VEE    VEE  sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* delay line, sets the pulse width
* The loads are rppd, not rsil: rsil's 3100 ppm/K spread the R C delay by 2.1 times
* over the corners, outside the 200 to 400 ps window, and rppd's 170 ppm/K gives 1.6.
xqd1p   d1n    sp     de1    VEE  npn13G2
xqd1n   d1p    sn     de1    VEE  npn13G2
xrd1p   VCC    d1p    VEE    rppd w=1u l=3.19u             $ 880 ohm
xrd1n   VCC    d1n    VEE    rppd w=1u l=3.19u
xcd1p   d1p    VEE    cap_cmim w=8u l=8u                   $ 96 fF sets the stage delay
xcd1n   d1n    VEE    cap_cmim w=8u l=8u
xmd1    de1    VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xqd2p   d2n    d1p    de2    VEE  npn13G2
xqd2n   d2p    d1n    de2    VEE  npn13G2
xrd2p   VCC    d2p    VEE    rppd w=1u l=3.19u
xrd2n   VCC    d2n    VEE    rppd w=1u l=3.19u
xcd2p   d2p    VEE    cap_cmim w=8u l=8u
xcd2n   d2n    VEE    cap_cmim w=8u l=8u
xmd2    de2    VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xqd3p   d3n    d2p    de3    VEE  npn13G2
xqd3n   d3p    d2n    de3    VEE  npn13G2
xrd3p   VCC    d3p    VEE    rppd w=1u l=3.19u
xrd3n   VCC    d3n    VEE    rppd w=1u l=3.19u
xcd3p   d3p    VEE    cap_cmim w=8u l=8u
xcd3n   d3n    VEE    cap_cmim w=8u l=8u
xmd3    de3    VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xqd4p   d4n    d3p    de4    VEE  npn13G2
xqd4n   d4p    d3n    de4    VEE  npn13G2
xrd4p   VCC    d4p    VEE    rppd w=1u l=3.19u
xrd4n   VCC    d4n    VEE    rppd w=1u l=3.19u
xcd4p   d4p    VEE    cap_cmim w=8u l=8u
xcd4n   d4n    VEE    cap_cmim w=8u l=8u
xmd4    de4    VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* delayed phase one Vbe down for the lower pair
xqfp    VCC    d4p    lp     VEE  npn13G2
xqfn    VCC    d4n    ln     VEE  npn13G2
xmfp    lp     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u
xmfn    ln     VBN    VEE    VEE  sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* pulse gate, STP = S and not delayed S
xqa     STN    sp     ue     VEE  npn13G2
xqb     STP    sn     ue     VEE  npn13G2
xqc     ue     ln     le     VEE  npn13G2
xqd     cd     lp     le     VEE  npn13G2
xqe     STP    VCC    cd     VEE  npn13G2                  $ keeps xqd's Vce under 1 V
xrsp    VCC    STP    VEE    rsil w=0.5u l=21u             $ 300 ohm, 0.3 V
xrsn    VCC    STN    VEE    rsil w=0.5u l=21u
xms     le     VBN    VEE    VEE  sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* wire loads, estimated
cwsp    STP    VEE    10f
cwsn    STN    VEE    10f

.ends strobe
