* ostinato-doubler load step from no load to 80 uA

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2 iload=80u

* Settled no-load VCTR, below VIN by the drop that the ring needs to carry the ladder and the detector
* The typical drop is written here, and the control section moves it for the cold and hot corners.
.param vctr_drop=0.27
.param vctr_start={vdd-vctr_drop}

* Step a microsecond in, with a 10 ns edge
.param t_step=1u

* Supply behind the cell's 0.5 ohm, already settled
vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released from the start, because the logic starts settled
vreset reset_src 0 {vdd}
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler
.include skew.inc

* Load: 100 pF of cap_cmim and a transistor sink mirrored from a stepped reference
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref pwl(0 0 {t_step} 0 {t_step+10n} {iload})
rref nref 0 100meg
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Settled no-load state with VOUT on target and the halves in antiphase
.include ../build/states/antiphase.inc
.ic v(xdut.vctr)={vctr_start}

.options klu

.control
* Halve the step at fast_hot as the loop bench does
let max_step = 0.5n
if $temp < 0
  alterparam vctr_drop = 0.37
  reset
end
if $temp > 50
  alterparam vctr_drop = 0.22
  reset
  let max_step = 0.25n
end
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.vctr) v(xdut.fire) v(xdut.clk_a)

* Run 25 us past the step in one piece, because a run resumed after a stop has failed at the
* resumed point with 'timestep too small'
tran $&max_step 26u
let last = length(time) - 1
let now = time[last]
let now_us = now * 1e6
if now < 26u - 1n
  echo step: the transient stopped at $&now_us us
  let stopped_us = now_us
  print stopped_us
end

* Last crossing of either edge of the band after the lowest VOUT
let vin_now = v(vin)[last]
let lower = 0.97 * 1.75 * vin_now
let upper = 1.03 * 1.75 * vin_now
let vout_now = v(vout)[last]
meas tran t_low min_at v(vout) from=1u
let t_in = 0
meas tran t_in when v(vout)=$&lower cross=last from=$&t_low
let t_out = 0
meas tran t_out when v(vout)=$&upper cross=last from=$&t_low
let t_back = t_in
if t_out > t_in
  let t_back = t_out
end
let recovered = 0
if t_in > 0 & vout_now > lower & vout_now < upper
  let recovered = 1
end

* Droop, detector trip and release, and recovery
let half = v(vin)[0] / 2
meas tran vout_min min v(vout) from=1u
let target = 1.75 * v(vin)[length(time) - 1]
let droop_mv = (target - vout_min) * 1e3
let t_fire = 0
meas tran t_fire when v(xdut.fire)=$&half rise=1
meas tran fire_vout_v find v(vout) at=$&t_fire
let t_release = 0
meas tran t_release when v(xdut.fire)=$&half fall=1 from=$&t_fire
meas tran release_vout_v find v(vout) at=$&t_release
let fire_us = (t_fire - 1u) * 1e6
meas tran vctr_min min v(xdut.vctr) from=1u
meas tran vout_peak max v(vout) from=$&t_low
print target vout_min droop_mv fire_us fire_vout_v release_vout_v vctr_min vout_peak recovered
if recovered = 1
  let t_back_us = (t_back - 1u) * 1e6
  print t_back_us
else
  echo step: VOUT is not back within 3% of its target
end

* Record the cost of the run
let time_points = length(time)
let simulated_us = time[length(time) - 1] * 1e6
print time_points simulated_us
rusage time
.endc

.end
