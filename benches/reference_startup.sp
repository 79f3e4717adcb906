* reference alone: time from a 1 us step of the input to {vdd}, all nodes at 0 V, until vref stays within 1 % of its
* final value, and the peak of vref on the way
xdut vin 0 vref iref nbias ncas reference
vin vin 0 pwl(0 0 1u {vdd})
vout iref 0 1.0

.option method=gear

.control
tran 50n 200u uic
let final = v(vref)[length(v(vref)) - 1]
let outside = abs(v(vref) - final) gt 0.01 * final
let index = length(time) - 1
while index > 0
  if outside[index] > 0
    break
  end
  let index = index - 1
end
let startup_us = time[index] * 1e6
let vref_final_v = final
meas tran vref_peak_v max v(vref)
print startup_us vref_final_v vref_peak_v
.endc
.end
