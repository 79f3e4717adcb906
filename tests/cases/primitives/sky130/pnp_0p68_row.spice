* pnp_05v5, a row of four emitters of 0.68 x 0.68 um in parallel
.subckt pnp_0p68_row e b c
XQ1 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ3 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ4 c b e sky130_fd_pr__pnp_05v5_W0p68L0p68
.ends
