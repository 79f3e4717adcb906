* sg13_hv_nmos, 6 fingers of w=5.0 l=2.0
.subckt mos_sg13_hv_nmos_large d g s b
XM1 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
XM2 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
XM3 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
XM4 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
XM5 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
XM6 d g s b sg13_hv_nmos w=5.0u l=2.0u ng=1
.ends
