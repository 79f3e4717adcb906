* regulator supply rejection: vdd1 against a small signal on the input at {vdd} input and {iload} load
xdut vin vdd1 vdd2 vdd1 vin 0 ldo
vin vin 0 dc {vdd} ac 1
iload vdd1 0 {iload}

.control
* the operating point by a 6 ms transient from power-up (optran): a plain Newton start can land in a false state
* with vdd1 above vin, and the reference's start-up has no dc path
optran 0 0 0 10u 6m 0
op
let vdd1_op = v(vdd1)
print vdd1_op
ac dec 20 1k 10meg
meas ac gain_100k find vdb(vdd1) at=100k
meas ac gain_1m find vdb(vdd1) at=1meg
let psrr_100k_db = -gain_100k
let psrr_1m_db = -gain_1m
print psrr_100k_db psrr_1m_db
.endc
.end
