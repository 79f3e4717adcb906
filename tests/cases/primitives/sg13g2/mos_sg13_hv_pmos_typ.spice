* sg13_hv_pmos, 2 fingers of w=2.0 l=1.0
.subckt mos_sg13_hv_pmos_typ d g s b
XM1 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
XM2 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
.ends
