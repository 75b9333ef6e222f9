* two-level netlist with known npn13G2 terminals
.subckt pair INP INN OUTP OUTN VCC VEE
xq1     OUTN   INP    tail   VEE  npn13G2        $ note
xq2     OUTP   INN    tail   VEE  npn13G2
xm1     tail   VEE    VEE    VEE  sg13_hv_nmos w=1u l=1u
.ends pair
.subckt top A B Y VCC VEE
xfirst  A      B      p1     n1     VCC    VEE    pair
xsecond p1     n1     Y      ny     VCC    VEE    pair
.ends top
