* reference alone with planted leaks that oppose its start, in the bench and never in the cell: 100 pA from vin into the mirror gate, 100 pA out of nbias and out of ncas; vin ramped from 0 V to {vdd} in {ramp_time} s with every node at 0 V, and the time from vin first reaching 1.5 V until vref stays within 0.97 to 1.03 V
xdut vin 0 vref iref nbias ncas reference
vin vin 0 pwl(0 0 {ramp_time} {vdd})
vout iref 0 1.0
ileak_gate vin xdut.pg 100p
ileak_bias nbias 0 100p
ileak_cascode ncas 0 100p

.option method=gear
.tran 10u {ramp_time + 1m} 0 10u uic

.control
save vin vref
run
meas tran t_input when v(vin)=1.5 rise=1
let distance = abs(v(vref) - 1.0)
let vref_final_v = v(vref)[length(v(vref)) - 1]
if distance[length(distance) - 1] gt 0.03
  let leak_start_us = (time[length(time) - 1] - t_input) * 1e6
else
  meas tran t_settled when distance=0.03 cross=last
  let leak_start_us = (t_settled - t_input) * 1e6
end
if leak_start_us < 0
  let leak_start_us = 0
end
print leak_start_us vref_final_v
.endc
.end
