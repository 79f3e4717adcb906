* sg13_lv_nmos, 2 fingers of w=1.0 l=0.5
.subckt mos_sg13_lv_nmos_typ d g s b
XM1 d g s b sg13_lv_nmos w=1.0u l=0.5u ng=1
XM2 d g s b sg13_lv_nmos w=1.0u l=0.5u ng=1
.ends
