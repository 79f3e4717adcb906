* sg13_hv_pmos inside the double guard ring
.subckt ring_typ d g s b vss vdd
XM1 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
XM2 d g s b sg13_hv_pmos w=2.0u l=1.0u ng=1
.ends
