* reference alone: time from the end of a 10 ms ramp of the input to {vdd}, all nodes at 0 V, until vref stays within
* 0.97 to 1.03 V, the start of a reference whose kick capacitor may have charged on the way up
xdut vin 0 vref iref nbias ncas reference
vin vin 0 pwl(0 0 10m {vdd} 12m {vdd})
vout iref 0 1.0

.option method=gear

.control
tran 1u 12m uic
let inside = abs(v(vref) - 1.0) le 0.03
let index = length(time) - 1
while index > 0
  if inside[index] = 0
    break
  end
  let index = index - 1
end
let ramp_start_us = (time[index] - 10m) * 1e6
* a reference that is up before the ramp ends counts as 0
if ramp_start_us < 0
  let ramp_start_us = 0
end
let vref_final_v = v(vref)[length(v(vref)) - 1]
print ramp_start_us vref_final_v
.endc
.end
