* a made-up nmos with no model card
.subckt made_up_nfet d g s b
mmain d g s b other_model l = 1 w = 1
.ends
