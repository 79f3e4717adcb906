* reference alone: vin stepped to {vdd} with every node at 0 V and settled, then taken to {dip_v} in 1 us and held there for {dip_time} s, and returned to {vdd} in {edge_time} s; the time from the start of the return, and from vin regaining 1.5 V on it, until vref stays within 0.97 to 1.03 V
xdut vin 0 vref iref nbias ncas reference
vin vin 0 pwl(0 0 1u {vdd} 400u {vdd} 401u {dip_v} {401u + dip_time} {dip_v} {401u + dip_time + edge_time} {vdd})
vout iref 0 1.0

* marks the start of the return for the measure
vmark mark 0 pwl(0 0 {401u + dip_time} 0 {401.001u + dip_time} 1)

.option method=gear
.tran 10u {dip_time + edge_time + 1.4m} 0 10u uic

.control
save vin vref mark
run
meas tran t_return when v(mark)=0.5 rise=1
meas tran t_range when v(vin)=1.499 rise=last
meas tran vref_settled_v find v(vref) at=399u
let distance = abs(v(vref) - 1.0)
let vref_final_v = v(vref)[length(v(vref)) - 1]
if distance[length(distance) - 1] gt 0.03
  let t_settled = time[length(time) - 1]
else
  meas tran t_settled when distance=0.03 cross=last
end
let brownout_us = (t_settled - t_return) * 1e6
let range_us = (t_settled - t_range) * 1e6
if brownout_us < 0
  let brownout_us = 0
end
if range_us < 0
  let range_us = 0
end
print brownout_us range_us vref_settled_v vref_final_v
.endc
.end
