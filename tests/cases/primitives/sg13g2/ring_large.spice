* sg13_hv_nmos inside the double guard ring, its body on the inner ring
.subckt ring_large d g s vss vdd
XM1 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
XM2 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
XM3 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
XM4 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
XM5 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
XM6 d g s vss sg13_hv_nmos w=5.0u l=2.0u ng=1
.ends
