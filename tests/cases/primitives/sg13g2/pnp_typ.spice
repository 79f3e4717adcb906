* pnpMPA, one emitter of w=0.7 l=2.0
.subckt pnp_typ e b c
XQ1 c b e pnpMPA a=1.4p p=5.4u
.ends
