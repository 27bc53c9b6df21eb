* ostinato-doubler VCTR at the lock point, by secant search on the settled VOUT

.include ../spice/doubler.spice
.include ../spice/ctrl_cosim.spice

.param vdd=1.2 iload=50u
.param vctr_trial=0.633

* Ring frequency that carries the load at the fast switching limit; the run is 22 of its periods long, so that
* a ring down to 0.6 of it still completes the 12 periods measured
.param f_low={iload/(0.9*60p*0.25*vdd)}
.param tstop={22/f_low}
.csparam tstop={tstop}

vsupply supply 0 {vdd}
rsource supply vin 0.5

* Reset held, so the pump stays idle and VCTR holds its trial value
vreset rst_n 0 0

xdut vin vout 0 rst_n doubler
.include skew.inc

* Load as in the loop bench
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Settled state with VOUT on target and the halves in antiphase
.include ../build/states/antiphase.inc
.ic v(vout)={1.75*vdd} v(xdut.vctr)={vctr_trial}

.options klu
.tran 0.5n {tstop}

.control
* Halve the step at fast_hot, where a latch flip within one 0.5 ns step can stop the run
let max_step = 0.5n
if $temp > 50
  let max_step = 0.25n
end
let half = 0
let trial = 0
let error = 0
let t_first = 0
let t_last = 0
let vout_mean = 0
save v(vin) v(vout) v(xdut.clk_a) v(xdut.vctr) v(xdut.fire)

* Settle VOUT at one trial VCTR and average it over ring periods 8 to 12, four trials in all
* VOUT settles with a time constant of about 2.6 ring periods (140 pF against the pump's 1/(k Cfly f)),
* so after 8 periods it is within 5% of its settled value for that VCTR.
let load = @iref[dc]
let count = 4
let trials = vector(count)
let errors = vector(count)
let bracketed = 0
let low = 0
let error_low = 0
let high = 0
let error_high = 0
let index = 0
while index < count
  * Start from a rough point of the corner and step 50 mV towards the target
  if index = 0
    let trial = 0.60 - 0.15 * ln(load / 50e-6)
    if $temp < 0
      let trial = 0.40 - 0.15 * ln(load / 50e-6)
    end
    if $temp > 50
      let trial = 0.72 - 0.15 * ln(load / 50e-6)
    end
  end
  if index = 1
    let trial = trials[0] - 0.05
    if errors[0] > 0
      let trial = trials[0] + 0.05
    end
  end

  * Then interpolate inside the bracket, or extrapolate by at most 100 mV until there is one
  if index > 1
    if bracketed = 1
      * Halve the bracket while one end is a stalled ring, whose error is no measure
      let trial = low - error_low * (high - low) / (error_high - error_low)
      if error_high < -0.4
        let trial = (low + high) / 2
      end
    else
      let rise = errors[index - 1] - errors[index - 2]
      let jump = 0.1
      if errors[index - 1] < 0
        let jump = -0.1
      end
      if rise ne 0
        let jump = -errors[index - 1] * (trials[index - 1] - trials[index - 2]) / rise
      end
      if jump > 0.1
        let jump = 0.1
      end
      if jump < -0.1
        let jump = -0.1
      end
      let trial = trials[index - 1] + jump
    end
  end
  if trial < 0
    let trial = 0
  end

  alterparam vctr_trial = $&trial
  reset
  tran $&max_step $&tstop
  let half = v(vin)[0] / 2
  let target = 1.75 * v(vin)[length(time) - 1]
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(xdut.clk_a)=$&half rise=8
  meas tran t_last when v(xdut.clk_a)=$&half rise=12

  * Count a ring too slow for 12 periods in the run as VOUT 0.5 V low, so the search moves on
  let error = -0.5
  if t_last > 0
    meas tran vout_mean avg v(vout) from=$&t_first to=$&t_last
    let error = vout_mean - target
  end

  * Reject a trial in which the collapse detector fired, because it cleared VCTR and the periods after it
  * ran at full speed: the ring was too slow at this VCTR, so it counts as VOUT 0.5 V low
  let fire_peak = vecmax(v(xdut.fire))
  if fire_peak > half
    echo lock_point: the collapse detector fired at vctr $&trial V, so the trial is rejected
    let error = -0.5
  end
  let trials[index] = trial
  let errors[index] = error
  let error_mv = error * 1e3
  echo lock_point: vctr $&trial V settles VOUT $&error_mv mV from target
  destroy all

  * Keep the bracket: VOUT high means the ring is too fast, so the lock point lies at a higher VCTR
  if bracketed = 1
    if error > 0
      let low = trial
      let error_low = error
    else
      let high = trial
      let error_high = error
    end
  end
  if bracketed = 0 & index > 0
    if errors[index - 1] * error < 0
      let bracketed = 1
      let low = trials[index - 1]
      let error_low = errors[index - 1]
      let high = trial
      let error_high = error
      if error > 0
        let low = trial
        let error_low = error
        let high = trials[index - 1]
        let error_high = errors[index - 1]
      end
    end
  end
  let index = index + 1
end

* Interpolate once more between the last two trials, or inside the bracket
let last = count - 1
let before = count - 2
let vctr_lock = trials[last] - errors[last] * (trials[last] - trials[before]) / (errors[last] - errors[before])
if bracketed = 1
  let vctr_lock = low - error_low * (high - low) / (error_high - error_low)
  if error_high < -0.4
    let vctr_lock = (low + high) / 2
  end
end
let vout_error_mv = errors[last] * 1e3
print vctr_lock vout_error_mv bracketed
rusage time
.endc

.end
