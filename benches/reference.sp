* reference alone: vref, the reference current and the supply current at {vdd}, and their shift from 2.4 to 1.5 V
xdut vin 0 vref iref nbias ncas reference
vin vin 0 pwl(0 0 1u 2.4 300u 2.4 301u 1.5 600u 1.5 601u {vdd})
vout iref 0 1.0

* a transient from power-up and not an operating point, since the start-up circuit has no dc path and the
* operating point may settle in the zero-current state
.option method=gear

.control
tran 100n 900u uic
meas tran vref_nominal find v(vref) at=299u
meas tran iref_nominal find i(vout) at=299u
meas tran vref_low find v(vref) at=599u
meas tran iref_low find i(vout) at=599u
meas tran vref_v find v(vref) at=899u
meas tran iout find i(vout) at=899u
meas tran iin find i(vin) at=899u
let iref_na = iout * 1e9
let iq_ua = (-iin - iout) * 1e6
let vref_line_pct = 100 * abs(vref_low - vref_nominal) / vref_nominal
let iref_line_pct = 100 * abs(iref_low - iref_nominal) / iref_nominal
print vref_v iref_na iq_ua vref_line_pct iref_line_pct
.endc
.end
