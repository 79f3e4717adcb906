* input clamp: vin with 100 uA forced into the regulator's input, and the clamp's own current at {vdd} input
* forced: a rectifier that delivers 100 uA into its storage capacitor, the clamp joined to vin, no load
xforced forced vdd1f vdd2f vdd1f forced 0 ldo
iforced 0 forced pwl(0 0 1m 100u)
cforced forced 0 100p

* stepped: a running input held at {vdd} until 100 uA steps in at 3 ms with a 1 us edge, into 100 pF of storage
xstepped stepped vdd1t vdd2t vdd1t stepped 0 ldo
vhold held 0 {vdd}
shold held stepped release 0 hold
vrelease release 0 pwl(0 1 3m 1 3.001m 0)
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e13
istepped 0 stepped pwl(0 0 3m 0 3.001m 100u)
cstepped stepped 0 100p

* fed: vin from a source and the clamp's supply through its own meter, then a slow ramp to 5 V past the trip point
xfed fed vdd1s vdd2s vdd1s clamp 0 ldo
vfed fed 0 pwl(0 0 1u {vdd} 3m {vdd} 8m 5.0)
vclamp fed clamp 0

.option method=gear

.control
tran 2u 8m uic
meas tran vin_surge_v find v(forced) at=2.99m
meas tran vin_step_peak_v max v(stepped) from=3m to=8m
meas tran iclamp find i(vclamp) at=2.9m
let leakage_ua = iclamp * 1e6
print leakage_ua
* the comparator's flip, where the shunt's gate leaves vss, and the window's start at 0.2 uA
meas tran trip_v find v(fed) when v(xfed.xclamp.gate)=0.1 rise=1 from=3m
let iclamp_ua = i(vclamp) * 1e6
meas tran onset_v find v(fed) when iclamp_ua=0.2 rise=1 from=3m
print trip_v onset_v vin_surge_v vin_step_peak_v
.endc
.end
