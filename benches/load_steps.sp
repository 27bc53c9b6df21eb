* ostinato-doubler load steps from 20 to 80 uA and back

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2 iload_low=20u iload_high=80u

* Start VCTR at the lock point of the light load, as the loop bench does
.include lock_points.inc
.param corner_index=1
.param lock_vin_low={corner_index==0 ? lock0_vin_low : corner_index==1 ? lock1_vin_low : lock2_vin_low}
.param lock_vin_mid={corner_index==0 ? lock0_vin_mid : corner_index==1 ? lock1_vin_mid : lock2_vin_mid}
.param lock_vin_high={corner_index==0 ? lock0_vin_high : corner_index==1 ? lock1_vin_high : lock2_vin_high}
.param lock_load_low={corner_index==0 ? lock0_load_low : corner_index==1 ? lock1_load_low : lock2_load_low}
.param vctr_at_vin={vdd < 1.2 ? lock_vin_low + (lock_vin_mid - lock_vin_low) * (vdd - 1.08) / 0.12
+ : lock_vin_mid + (lock_vin_high - lock_vin_mid) * (vdd - 1.2) / 0.12}
.param vctr_start={vctr_at_vin + lock_load_low * ln(iload_low / 50u) / ln(0.4)}

* Step up a microsecond in and back down 20 us later, each with a 10 ns edge
.param t_up=1u t_down=21u t_end=41u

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
iref bench nref pwl(0 {iload_low} {t_up} {iload_low} {t_up+10n} {iload_high}
+ {t_down} {iload_high} {t_down+10n} {iload_low})
rref nref 0 100meg
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

.include ../build/states/antiphase.inc
.ic v(xdut.vctr)={vctr_start}

.options klu
.csparam t_end={t_end}
.tran 0.5n {t_end}

.control
* Pick the corner's lock points, and halve the step at fast_hot as the loop bench does
let max_step = 0.5n
if $temp < 0
  alterparam corner_index = 0
  reset
end
if $temp > 50
  alterparam corner_index = 2
  reset
  let max_step = 0.25n
end
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.vctr) v(xdut.fire) v(xdut.step0) v(xdut.step1) v(xdut.step2)

* Run in one piece, because a run resumed after a stop can fail at the resumed point
tran $&max_step $&t_end
let last = length(time) - 1
let now = time[last]
let now_us = now * 1e6
if now < 41u - 1n
  echo load_steps: the transient stopped at $&now_us us
  let stopped_us = now_us
  print stopped_us
end

* Band of 3% about the target
let vin_now = v(vin)[last]
let target = 1.75 * vin_now
let lower = 0.97 * target
let upper = 1.03 * target
let half = vin_now / 2

* Step up: lowest VOUT, and the last band crossing before the step down
meas tran t_low min_at v(vout) from=1u to=21u
meas tran vout_min min v(vout) from=1u to=21u
let droop_mv = (target - vout_min) * 1e3
let t_in = 0
meas tran t_in when v(vout)=$&lower cross=last from=$&t_low to=21u
let t_out = 0
meas tran t_out when v(vout)=$&upper cross=last from=$&t_low to=21u
meas tran vout_before_down find v(vout) at=20.99u
let up_back_us = -1
if vout_before_down > lower & vout_before_down < upper
  let up_back_us = 0
  if t_in > t_out
    let up_back_us = (t_in - 1u) * 1e6
  end
  if t_out > t_in
    let up_back_us = (t_out - 1u) * 1e6
  end
end

* Step down: highest VOUT, and the last band crossing before the end
meas tran t_high max_at v(vout) from=21u
meas tran vout_max max v(vout) from=21u
let rise_mv = (vout_max - target) * 1e3
let t_in = 0
meas tran t_in when v(vout)=$&lower cross=last from=$&t_high
let t_out = 0
meas tran t_out when v(vout)=$&upper cross=last from=$&t_high
let vout_end = v(vout)[last]
let down_back_us = -1
if vout_end > lower & vout_end < upper
  let down_back_us = 0
  if t_in > t_out
    let down_back_us = (t_in - 21u) * 1e6
  end
  if t_out > t_in
    let down_back_us = (t_out - 21u) * 1e6
  end
end

* Detector activity and the loop's range
meas tran fire_max max v(xdut.fire)
let detector_fired = 0
if fire_max > half
  let detector_fired = 1
end
meas tran vctr_min min v(xdut.vctr)
meas tran vctr_max max v(xdut.vctr)
print target vout_min droop_mv up_back_us vout_max rise_mv down_back_us detector_fired vctr_min vctr_max

* Record the cost of the run
let time_points = length(time)
let simulated_us = now_us
print time_points simulated_us
rusage time
.endc

.end
