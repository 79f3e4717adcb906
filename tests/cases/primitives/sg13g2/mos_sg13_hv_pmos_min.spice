* sg13_hv_pmos, 1 finger of w=0.3 l=0.4
.subckt mos_sg13_hv_pmos_min d g s b
XM1 d g s b sg13_hv_pmos w=0.3u l=0.4u ng=1
.ends
