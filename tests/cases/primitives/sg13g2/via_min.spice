* sg13_hv_nmos with its drain carried up to TopMetal2 and its gate to Metal2
.subckt via_min d g s b
XM1 d g s b sg13_hv_nmos w=0.42u l=0.5u ng=1
.ends
