* ostinato-doubler start-up from zero

.include ../spice/doubler.spice
.include ../spice/ctrl_cosim.spice

.param vdd=1.2 iload=50u

* Supply ramps from 0 in 1 us behind the cell's 0.5 ohm
vsupply supply 0 pwl(0 0 1u {vdd})
rsource supply vin 0.5

* Reset follows the supply, as a power-on reset would, and releases at 2 us
vreset reset_src 0 pwl(0 0 2u 0 2.001u {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler
.include skew.inc

* Load: 100 pF of cap_cmim and a transistor sink mirrored from {iload}
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Bench reference at 90% of the target, so that the run can end there
vtarget target 0 {0.9*1.75*vdd}
rtarget target 0 1meg

* A stress record saves every node and runs through the release of reset to stress_stop
.param stress=0 stress_stop=8u
.csparam stress={stress}
.csparam stress_stop={stress_stop}

.options klu
.tran 0.5n 21u

.control
if stress = 0
  save v(vout) v(vin) v(target)
end
op
let target = v(target)

* End the run once VOUT reaches 90% of its target, or at 21 us
if stress = 0
  stop when v(vout) > $&target
  tran 0.5n 21u
else
  tran 0.5n $&stress_stop
  set filetype=binary
  write stress.raw
end
let level = v(target)[0]
let t90 = 0
meas tran t90 when v(vout)=$&level rise=1
if t90 > 0
  let t90_us = t90 * 1e6
  print t90_us
else
  echo t90_us = nan
end

* Record the cost of the run
let time_points = length(time)
let simulated_us = time[length(time) - 1] * 1e6
print time_points simulated_us
rusage time
.endc

.end
