* pnpMPA, one emitter of w=2.0 l=10.0
.subckt pnp_large e b c
XQ1 c b e pnpMPA a=20p p=24u
.ends
