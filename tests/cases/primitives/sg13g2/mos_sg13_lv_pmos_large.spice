* sg13_lv_pmos, 8 fingers of w=3.0 l=0.13
.subckt mos_sg13_lv_pmos_large d g s b
XM1 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM2 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM3 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM4 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM5 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM6 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM7 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
XM8 d g s b sg13_lv_pmos w=3.0u l=0.13u ng=1
.ends
