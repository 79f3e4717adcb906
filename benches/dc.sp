* regulator dc: vdd1, vdd2 and the quiescent current at {vdd} input and {iload} load
xdut vin vdd1 vdd2 vdd1 vin 0 ldo
vin vin 0 pwl(0 0 1u {vdd})
vload vdd1 load 0
iload load 0 pwl(0 0 1m 0 1.1m {iload})

* a transient from power-up and not an operating point, since the reference's start-up has no dc path and a plain
* operating point can settle in a false state
.option method=gear

.control
tran 5u 6m uic
meas tran vdd1_v find v(vdd1) at=5.99m
meas tran vdd1_early find v(vdd1) at=5m
meas tran vdd2_v find v(vdd2) at=5.99m
meas tran iin find i(vin) at=5.99m
meas tran iout find i(vload) at=5.99m
let iq_ua = (-iin - iout) * 1e6
let settle_mv = abs(vdd1_v - vdd1_early) * 1e3
print iq_ua settle_mv
.endc
.end
