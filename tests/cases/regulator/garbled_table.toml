# a device table cut short, for the schematic generator to refuse
kit = "sky130"
[pass]
device = "pfet_g5v0d10v5"
w = 10.0
l = 
