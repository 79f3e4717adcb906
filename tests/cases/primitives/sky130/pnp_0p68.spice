* pnp_05v5, one emitter of 0.68 x 0.68 um
.subckt pnp_0p68 e b c
XQ1 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
