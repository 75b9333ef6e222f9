* ------------------------------------------------------------------------------
* cml2cmos.spice    CML decision to CMOS on VDDL
* ------------------------------------------------------------------------------
.subckt cml2cmos INP INN Q VBN VCC VDDL VEE

* emitter followers, so that the pair's collectors can sit 0.6 to 0.9 V under VCC
xqfp    VCC    INP    fp     VEE  npn13G2
xqfn    VCC    INN    fn     VEE  npn13G2
xmfp    fp     VBN    VEE    VEE  sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 50 uA
xmfn    fn     VBN    VEE    VEE  sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u      $ 50 uA

* switching pair
xq1     cp     fp     e      VEE  npn13G2
xq2     cn     fn     e      VEE  npn13G2
xmt     e      VBN    VEE    VEE  sg13_hv_nmos w=50u l=2u ng=5 as=11p ad=11p ps=62.2u pd=62.2u         $ 250 uA, 1.7 V across

* folded cascodes, 0.32 mA per side leaves 0.08 mA in the cascode of the side that is on
xptp    cp     vbp    VCC    VCC  sg13_hv_pmos w=24u l=0.4u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ Vdsat 0.40 V of 0.59 V
xptn    cn     vbp    VCC    VCC  sg13_hv_pmos w=24u l=0.4u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u $ Vdsat 0.40 V of 0.59 V
xpcp    sum    vcas   cp     VCC  sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ Vsg 1.35 to 1.7 V
xpcn    ref    vcas   cn     VCC  sg13_hv_pmos w=10u l=0.4u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u   $ Vsg 1.35 to 1.7 V

* bias of the folds, both tracking VCC
xpb     vbp    vbp    VCC    VCC  sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ 1:12 of the top sources
xmb     vbp    VBN    VEE    VEE  sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u     $ 30 uA
xqc     VCC    VCC    cref   VEE  npn13G2
xpr     vcas   vcas   cref   VCC  sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ vcas at VCC - 2.3 V
xmc     vcas   VBN    VEE    VEE  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u      $ 20 uA

* pull side mirrored onto the summing node
xnr     ref    ref    VEE    VEE  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u   $ 0.08 to 0.32 mA
xnm     sum    ref    VEE    VEE  sg13_lv_nmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* clamp, holds sum within 0.4 to 0.8 V around the output threshold
xnc     sum    sum    VEE    VEE  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpc     sum    sum    VDDL   VDDL sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output
xno     Q      sum    VEE    VEE  sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u   $ flip-flop D and 5 fF
xpo     Q      sum    VDDL   VDDL sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold while VDDL is off
* The folds push current as soon as VCC is up, so hold shorts sum and ref to VEE
* until VDDL passes about 0.85 V. Without it both would sit near 0.8 V at VDDL = 0 V.
xmhs    sum    hold   VEE    VEE  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.12 V at 0.32 mA
xmhr    ref    hold   VEE    VEE  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 0.12 V at 0.32 mA
xmhd    hold   VDDL   VEE    VEE  sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ releases near 0.85 V
xphu    hold   VDDL   VCC    VCC  sg13_hv_pmos w=0.5u l=5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ 3 uA pull-up

* start values, the high-impedance fold has no operating point from zero at ff_cold
.nodeset v(sum)=0.6 v(ref)=0.6

.ends cml2cmos
