* sg13_lv_pmos, 1 finger of w=0.3 l=0.13
.subckt mos_sg13_lv_pmos_min d g s b
XM1 d g s b sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends
