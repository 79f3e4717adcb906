* regulator loop gain at {vdd} input and {iload} load, opened at the sense port by a voltage injected in series
* between vdd1 and sense; the gate of the input pair loads sense, so T = -v(vdd1) / v(sense)
xdut vin vdd1 vdd2 sense vin 0 ldo
vin vin 0 dc {vdd}
iload vdd1 0 {iload}
vinj sense vdd1 dc 0 ac 1

.control
* the operating point by a 6 ms transient from power-up, as in the ac bench
optran 0 0 0 10u 6m 0
op
let vdd1_op = v(vdd1)
print vdd1_op
ac dec 50 10 100meg
let loop = -v(vdd1) / v(sense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=10
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg when loop_db=0 fall=1
let phase_margin_deg = 180 + phase_deg
let ugf_khz = ugf_hz / 1e3
print phase_margin_deg ugf_khz
.endc
.end
