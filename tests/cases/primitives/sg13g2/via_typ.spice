* sg13_hv_pmos with its drain carried up to TopMetal2 and its gate to Metal2
.subckt via_typ d g s b
XM1 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
XM2 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
.ends
