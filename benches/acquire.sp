* ostinato-doubler start-up and acquisition from reset

.include ../spice/doubler.spice
.include ../spice/ctrl_cosim.spice

.param vdd=1.2 iload=50u decisions=50 ramp=1u

* Supply ramps from 0 in {ramp} behind the cell's 0.5 ohm
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released 1 us after the ramp ends, as a power-on reset would
.param t_reset={ramp + 1u}
vreset reset_src 0 pwl(0 0 {t_reset} 0 {t_reset + 1n} {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler
.include skew.inc

* Most decisions to run, and the window after the lock, read by the control section
.include loop_window.inc
vdecisions decision_count 0 {decisions}
vwindow window_count 0 {window_decisions}

* Load as in the loop bench
vmeter_out vout vload 0
xcload vload 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vload nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

.options klu
.tran 0.5n 1m

.control
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(xdut.clk_a) v(xdut.clk_b) v(xdut.pull_up) v(xdut.pull_down)
+ v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.vctr)

* Run in chunks of 2.5 us, with the step halved at fast_hot as in the loop bench, until the window after the
* lock has closed, or until ring node 0 has risen five times for each decision, or for at most 200 chunks
* The lock is the second reversal at single-unit steps, as the measurement finds it, and the window needs
* five ring periods a decision after it, with two periods to spare.
let periods = 5 * @vdecisions[dc]
let window_edges = 5 * @vwindow[dc] + 2
let t_next = 2.5u
let t_last = 0
let max_step = 0.5n
if $temp > 50
  let max_step = 0.25n
end
stop when time > 2.5u
tran $&max_step 1m
let chunk = 0
while chunk < 200
  let chunk = chunk + 1
  let half = v(vin)[length(time) - 1] / 2
  let t_last = 0
  meas tran t_last when v(xdut.clk_a)=$&half rise=$&periods
  let last = length(time) - 1
  let now_us = time[last] * 1e6
  let vout_now = v(vout)[last]
  let vctr_now = v(xdut.vctr)[last]
  echo acquire: chunk $&chunk at $&now_us us, vout $&vout_now V, vctr $&vctr_now V
  if t_last > 0
    break
  end

  * List the starts of the pull_up and pull_down pulses
  let ups = vector(400)
  let downs = vector(400)
  let up_count = 0
  let down_count = 0
  while up_count < 400
    let number = up_count + 1
    let t_edge = -1
    meas tran t_edge when v(xdut.pull_up)=$&half rise=$&number
    if t_edge < 0
      break
    end
    let ups[up_count] = t_edge
    let up_count = up_count + 1
  end
  while down_count < 400
    let number = down_count + 1
    let t_edge = -1
    meas tran t_edge when v(xdut.pull_down)=$&half rise=$&number
    if t_edge < 0
      break
    end
    let downs[down_count] = t_edge
    let down_count = down_count + 1
  end

  * Walk the pulses in time order to the second reversal whose later pulse has step code 0
  let up_index = 0
  let down_index = 0
  let direction_before = 0
  let turns = 0
  let t_lock = 0
  while up_index + down_index < up_count + down_count
    let take_up = 0
    if down_index >= down_count
      let take_up = 1
    else
      if up_index < up_count
        if ups[up_index] < downs[down_index]
          let take_up = 1
        end
      end
    end
    if take_up > 0
      let direction = 1
      let t_pulse = ups[up_index]
      let up_index = up_index + 1
    else
      let direction = -1
      let t_pulse = downs[down_index]
      let down_index = down_index + 1
    end
    if direction_before <> 0
      if direction <> direction_before
        let t_code = t_pulse
        let t_fall = -1
        if direction > 0
          meas tran t_fall when v(xdut.pull_up)=$&half fall=1 from=$&t_pulse
        else
          meas tran t_fall when v(xdut.pull_down)=$&half fall=1 from=$&t_pulse
        end
        if t_fall > 0
          let t_code = (t_pulse + t_fall) / 2
        end
        let code = 0
        meas tran bit0 find v(xdut.step0) at=$&t_code
        meas tran bit1 find v(xdut.step1) at=$&t_code
        meas tran bit2 find v(xdut.step2) at=$&t_code
        if bit0 > half
          let code = code + 1
        end
        if bit1 > half
          let code = code + 2
        end
        if bit2 > half
          let code = code + 4
        end
        if code = 0
          let turns = turns + 1
          if turns >= 2
            let t_lock = t_pulse
            break
          end
        end
      end
    end
    let direction_before = direction
  end

  * Stop once the window after the lock has closed
  if t_lock > 0
    let t_window = 0
    meas tran t_window when v(xdut.clk_a)=$&half rise=$&window_edges from=$&t_lock
    if t_window > 0
      let lock_us = t_lock * 1e6
      echo acquire: locked at $&lock_us us, and the window after it has closed
      break
    end
  end

  let t_next = t_next + 2.5u
  delete all
  stop when time > $&t_next
  resume
  let t_end = time[length(time) - 1]
  if t_end < t_next - 1.25u
    let end_us = t_end * 1e6
    echo acquire: the transient stopped at $&end_us us, short of its chunk
    break
  end
end

* Record the start-up figures and the cost of the run
let target = 1.75 * v(vin)[length(time) - 1]
let level = 0.9 * target
let t90 = 0
meas tran t90 when v(vout)=$&level rise=1
let t90_us = t90 * 1e6
meas tran vout_peak max v(vout)
let time_points = length(time)
let simulated_us = time[length(time) - 1] * 1e6
print t90_us vout_peak time_points simulated_us

* Write the waveforms for the loop measurement, which finds the lock
let ein = integ(v(vin) * i(vmeter_in))
let eout = integ(v(vout) * i(vmeter_out))
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
let clk_b = v(xdut.clk_b)
let pull_up = v(xdut.pull_up)
let pull_down = v(xdut.pull_down)
let step0 = v(xdut.step0)
let step1 = v(xdut.step1)
let step2 = v(xdut.step2)
let vctr = v(xdut.vctr)
wrdata acquire.dat vin ein vout eout clk_a clk_b pull_up pull_down step0 step1 step2 vctr
rusage time
.endc

.end
