* pnp_05v5, one emitter of 3.4 x 3.4 um
.subckt pnp_3p40 e b c
XQ1 c b e sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends
