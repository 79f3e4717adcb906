v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -60 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 -110 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vin dir=inout}
T {vin} -75 -56 0 0 0.2 0.2 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vss dir=inout}
T {vss} -75 -36 0 0 0.2 0.2 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vref dir=inout}
T {vref} -75 -16 0 0 0.2 0.2 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=nbias dir=inout}
T {nbias} -75 4 0 0 0.2 0.2 {}
