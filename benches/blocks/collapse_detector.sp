* collapse_detector trip point and margin

.param vdd=1.2

vbattery battery 0 {vdd}
rbattery battery vin 0.5
vout vout 0 {1.75*vdd}
vmeter_out vout vout_cell 0

* VCTR held near the top of its range through a meter, to read the clearing current
vhold vctr 0 {0.9*vdd}

xdut vout_cell vctr vin 0 fire collapse_detector

.control
* Sweep VOUT from 0 to 2 VIN
* Keep the corner's VIN in the constants plot, because dc makes a new current plot
op
setplot const
let vin_now = op1.v(vin)
let target = 1.75 * vin_now
let stop = 2 * vin_now
dc vout 0 $&stop 2m
let half = vin_now / 2
meas dc trip_v find v(vout) when v(fire)=$&half cross=last

* Lowest VOUT that the rows allow in lock: 3% below target and 30 mV of ripple below that
let lock_low_v = 0.97 * target - 0.03
let margin_mv = (lock_low_v - trip_v) * 1e3
let trip_over_vin_v = trip_v - vin_now

* Bias from VOUT and leakage into VCTR in lock
meas dc bias_a find i(vmeter_out) at=$&target
meas dc clear_a find i(vhold) at=0
let bias_na = bias_a * 1e9
meas dc leak_a find i(vhold) at=$&target
let leak_pa = -leak_a * 1e12
let clear_ua = -clear_a * 1e6
print trip_v trip_over_vin_v lock_low_v margin_mv bias_na leak_pa clear_ua
.endc
.end
