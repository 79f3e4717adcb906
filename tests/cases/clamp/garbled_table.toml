[shunt
device = "nfet_g5v0d10v5"
