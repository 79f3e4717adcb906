* sg13_hv_nmos inside the double guard ring, its body on the inner ring
.subckt ring_min d g s vss vdd
XM1 d g s vss sg13_hv_nmos w=0.42u l=0.5u ng=1
.ends
