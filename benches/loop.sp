* ostinato-doubler closed loop from a settled operating point

.include ../spice/doubler.spice

.param vdd=1.2 iload=50u
* Start VCTR near its lock point; the run is capped at 220 ring periods
* The typical lock point is written here, and the control section moves it for the cold and hot corners.
.param vctr_base=0.63
.param vctr_start={vctr_base-0.15*ln(iload/50u)}
.param f_low={iload/(0.9*60p*0.25*vdd)}
.param tstop={220/f_low}

* Supply behind the cell's 0.5 ohm, already settled
vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released at once, with a real edge
vreset reset_src 0 pwl(0 0 20n 0 21n {vdd})
rreset reset_src rst_n 1k

xdut vin vout 0 rst_n doubler

* Load: 100 pF of cap_cmim and a transistor sink mirrored from {iload}
vmeter_out vout vload 0
xcload vload 0 cap_cmim w=258e-6 l=258e-6
vbench bench 0 3.3
iref bench nref {iload}
xmref nref nref 0 0 sg13_hv_nmos w=10u l=2u ng=2
xmsink vload nref 0 0 sg13_hv_nmos w=10u l=2u ng=2

* Half B is slowed by a fixed 3 fF on each latch node, about three sigma of ring mismatch between halves
xskew0 xdut.latch_b0 0 cparasitic C=3f
xskew1 xdut.latch_b1 0 cparasitic C=3f
xskew2 xdut.latch_b2 0 cparasitic C=3f
xskew3 xdut.latch_b3 0 cparasitic C=3f
xskew4 xdut.latch_b4 0 cparasitic C=3f

* Settled state with VOUT on target and half B 108 degrees from antiphase, so the synchronizer must pull it in
.include ../build/states/offset.inc
.ic v(vload)={1.75*vdd} v(xdut.vctr)={vctr_start}

.tran 0.5n {tstop}

.control
* Start near the lock point of the cold (slow) or hot (fast) corner, since a start at the typical
* point leaves the slow ring too weak for the load, and VOUT then falls below the comparator's supply
if $temp < 0
  alterparam vctr_base = 0.30
  reset
end
if $temp > 50
  alterparam vctr_base = 0.75
  reset
end
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(xdut.clk_a) v(xdut.clk_b) v(xdut.pull_up) v(xdut.pull_down)
+ v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.vctr) v(xdut.cmp_p) v(xdut.cmp_n) v(xdut.vdiv)

* Run in chunks of 2 us until 42 ring periods have passed since the first single-unit decision,
* or until 220 ring periods in all, so that a run costs no more periods than the measurement needs
let t_next = 2u
stop when time > 2u
run
let chunk = 0
while chunk < 400
  let chunk = chunk + 1
  let half = v(vin)[0] / 2
  let unit_pulse = ((v(xdut.pull_up) gt half) | (v(xdut.pull_down) gt half)) & (v(xdut.step0) lt half) & (v(xdut.step1) lt half) & (v(xdut.step2) lt half)
  let t_unit = 0
  meas tran t_unit when unit_pulse=0.5 rise=1
  let t_done = 0
  if t_unit > 0
    meas tran t_done when v(xdut.clk_a)=$&half rise=42 from=$&t_unit
  end
  let t_cap = 0
  meas tran t_cap when v(xdut.clk_a)=$&half rise=220
  let last = length(time) - 1
  let now_us = time[last] * 1e6
  let vctr_now = v(xdut.vctr)[last]
  let vout_now = v(vout)[last]
  echo loop: chunk $&chunk at $&now_us us, vctr $&vctr_now V, vout $&vout_now V
  wrdata progress.dat v(xdut.vctr) v(vout) v(xdut.vdiv) v(xdut.pull_up) v(xdut.pull_down) v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.cmp_p) v(xdut.cmp_n)
  if t_done > 0 | t_cap > 0
    break
  end
  let t_next = t_next + 2u
  delete all
  stop when time > $&t_next
  resume
end
echo loop: stopped after $&chunk chunks

* Take energies on ngspice's own time points and write them as they are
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
wrdata loop.dat vin ein vout eout clk_a clk_b pull_up pull_down step0 step1 step2 vctr
rusage time
.endc

.end
