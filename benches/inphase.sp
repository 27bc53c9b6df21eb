* ostinato-doubler closed loop from a start with the halves in phase

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2 iload=50u periods=40

* Start VCTR at its lock point, as the loop bench does
.include lock_points.inc
.param corner_index=1
.param lock_vin_low={corner_index==0 ? lock0_vin_low : corner_index==1 ? lock1_vin_low : lock2_vin_low}
.param lock_vin_mid={corner_index==0 ? lock0_vin_mid : corner_index==1 ? lock1_vin_mid : lock2_vin_mid}
.param lock_vin_high={corner_index==0 ? lock0_vin_high : corner_index==1 ? lock1_vin_high : lock2_vin_high}
.param vctr_start={vdd < 1.2 ? lock_vin_low + (lock_vin_mid - lock_vin_low) * (vdd - 1.08) / 0.12
+ : lock_vin_mid + (lock_vin_high - lock_vin_mid) * (vdd - 1.2) / 0.12}

vsupply supply 0 {vdd}
rsource supply vin 0.5
vreset reset_src 0 {vdd}
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler
.include skew.inc

* Periods to run, read by the control section
vperiods period_count 0 {periods}

* Load as in the loop bench
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Both rings in the same state, VOUT on target
.include ../build/states/inphase.inc
.ic v(xdut.vctr)={vctr_start}

.options klu
.tran 0.5n 200u

.control
if $temp < 0
  alterparam corner_index = 0
  reset
end
if $temp > 50
  alterparam corner_index = 2
  reset
end
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.clk_a) v(xdut.clk_b)

* Run in chunks of 2 us until ring node 0 has risen the given number of times, or for at most 100 chunks
let count = @vperiods[dc] + 1
let t_next = 2u
stop when time > 2u
run
let chunk = 0
while chunk < 100
  let chunk = chunk + 1
  let half = v(vin)[length(time) - 1] / 2
  let t_last = 0
  meas tran t_last when v(xdut.clk_a)=$&half rise=$&count
  if t_last > 0
    break
  end
  let t_next = t_next + 2u
  delete all
  stop when time > $&t_next
  resume
  let t_end = time[length(time) - 1]
  if t_end < t_next - 1u
    echo inphase: the transient stopped short of its chunk
    break
  end
end

let time_points = length(time)
let simulated_us = time[length(time) - 1] * 1e6
print time_points simulated_us
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
let clk_b = v(xdut.clk_b)
wrdata inphase.dat vin vout clk_a clk_b
rusage time
.endc

.end
