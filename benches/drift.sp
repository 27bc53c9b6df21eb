* ostinato-doubler VCTR drift: the logic and the pump on both running halves, against a fixed comparator pattern
* The pattern (benches/cosim/doubler_ctrl_pattern_cosim.sv) gives three decisions with no answer, so VCTR moves
* only by what else charges the hold node, then single-unit pulses up and down in turn. Run it at the rows'
* solver setting and at the reference setting and compare the drift a decision with the unit.

.include ../spice/doubler.spice
.include ctrl_pattern.spice

.param vdd=1.2 iload=50u

* Start VCTR at the corner's lock point at its VIN and 50 uA, from the loop bench's table
.include lock_start.inc
.param vctr_start={vctr_at_vin}

* Three decisions with no answer and six pulses, each decision five ring periods, and one decision to spare
* at the ring frequency that carries the load at the fast switching limit
.param decisions=9
.param f_low={iload/(0.9*60p*0.25*vdd)}
.param tstop={(decisions + 1) * 5 / f_low}
.csparam tstop={tstop}

* A run at another maximum step sets step_override in seconds
.param step_override=0
.csparam step_override={step_override}

* Supply behind the cell's 0.5 ohm, already settled
vsupply supply 0 {vdd}
rsource supply vin 0.5

* Reset released from the start, because the logic starts settled
vreset reset_src 0 {vdd}
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler

* Load: 100 pF of cap_cmim and a transistor sink mirrored from {iload}
xcload vout 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vout nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

.include skew.inc

* Settled state with VOUT on target and the halves in antiphase
.include ../build/states/antiphase.inc
.ic v(vout)={1.75*vdd} v(xdut.vctr)={vctr_start}

.options klu

.control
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
if step_override > 0
  let max_step = step_override
end
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(xdut.clk_a) v(xdut.pull_up) v(xdut.pull_down) v(xdut.vctr)
tran $&max_step $&tstop
let simulated_us = time[length(time) - 1] * 1e6
print simulated_us
let vin = v(vin)
let vout = v(vout)
let clk_a = v(xdut.clk_a)
let pull_up = v(xdut.pull_up)
let pull_down = v(xdut.pull_down)
let vctr = v(xdut.vctr)
wrdata drift.dat vin vout clk_a pull_up pull_down vctr
rusage time
.endc

.end
