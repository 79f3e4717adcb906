* two bins of a made-up nmos that meet at l = 1 um
.subckt made_up_nfet d g s b
.param l = 1 w = 1
mmain d g s b made_up_model l = {l} w = {w}
.model made_up_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-4 version = 4.5
.model made_up_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 2E-5 wmin = 4.2E-7
+ wmax = 1E-4 version = 4.5
.ends
