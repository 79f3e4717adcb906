* pnpMPA, one emitter of w=0.3 l=0.68
.subckt pnp_min e b c
XQ1 c b e pnpMPA a=0.204p p=1.96u
.ends
