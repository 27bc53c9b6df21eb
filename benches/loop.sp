* ostinato-doubler closed loop from a settled operating point

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2 iload=50u

* Start VCTR at its lock point for the corner, VIN and load, from the generated table
* The control section sets corner_index from the temperature (0 slow_cold, 1 typical, 2 fast_hot).
.include lock_points.inc
.param corner_index=1
.param lock_vin_low={corner_index==0 ? lock0_vin_low : corner_index==1 ? lock1_vin_low : lock2_vin_low}
.param lock_vin_mid={corner_index==0 ? lock0_vin_mid : corner_index==1 ? lock1_vin_mid : lock2_vin_mid}
.param lock_vin_high={corner_index==0 ? lock0_vin_high : corner_index==1 ? lock1_vin_high : lock2_vin_high}
.param lock_load_low={corner_index==0 ? lock0_load_low : corner_index==1 ? lock1_load_low : lock2_load_low}
.param lock_load_high={corner_index==0 ? lock0_load_high : corner_index==1 ? lock1_load_high : lock2_load_high}
.param vctr_at_vin={vdd < 1.2 ? lock_vin_low + (lock_vin_mid - lock_vin_low) * (vdd - 1.08) / 0.12
+ : lock_vin_mid + (lock_vin_high - lock_vin_mid) * (vdd - 1.2) / 0.12}
.param vctr_start={vctr_at_vin + (iload < 50u ? lock_load_low * ln(iload / 50u) / ln(0.4)
+ : lock_load_high * ln(iload / 50u) / ln(1.6))}

* Ring frequency that carries the load at the fast switching limit, for chunks of half a decision
* The control section stops after 40 chunks, and the transient's end lies beyond them.
.param f_low={iload/(0.9*60p*0.25*vdd)}
.param tstop={41*2.5/f_low}
.csparam tstop={tstop}
vchunk chunk_length 0 {2.5/f_low}

* Supply behind the cell's 0.5 ohm, already settled
vsupply supply 0 {vdd}
rsource supply vin_meter 0.5
vmeter_in vin_meter vin 0

* Reset released from the start, because the logic starts settled
vreset reset_src 0 {vdd}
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

* Settled state with VOUT on target and the halves in antiphase
* Pull-in from far starts is shown by the synchronizer's own bench.
.include ../build/states/antiphase.inc
.ic v(vload)={1.75*vdd} v(xdut.vctr)={vctr_start}

.options klu
.tran 0.5n {tstop}

.control
* Pick the corner's lock points
let max_step = 0.5n
if $temp < 0
  alterparam corner_index = 0
  reset
end
if $temp > 50
  alterparam corner_index = 2
  reset

  * Halve the step at fast_hot
  * A latch flip there carries its whole edge, ring node and bottom plate within one 0.5 ns step, and
  * Newton can diverge on it (see doc/notes/integration.md).
  let max_step = 0.25n
end
set wr_singlescale
set wr_vecnames
save v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(xdut.clk_a) v(xdut.clk_b) v(xdut.pull_up) v(xdut.pull_down)
+ v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.vctr) v(chunk_length)

* Run half a decision at a time until the fourth reversal, which closes one whole limit cycle after
* the second, or for at most 40 chunks (20 decisions), so that a run costs no more periods than the measurement needs.
* Give up after 20 chunks (10 decisions) with no reversal at all: a start from the lock-point table reverses
* within about five decisions, so such a loop is not regulating.
stop when time > 100n
tran $&max_step $&tstop
let t_chunk = v(chunk_length)[0]
let t_next = 0
let chunk = 0
while chunk < 40
  let chunk = chunk + 1
  let half = v(vin)[0] / 2

  * Find the first pulse
  let t_up = 0
  meas tran t_up when v(xdut.pull_up)=$&half rise=1
  let t_down = 0
  meas tran t_down when v(xdut.pull_down)=$&half rise=1
  let t_turn = 0
  let turns = 0
  let going_up = 0
  if t_up > 0
    let t_turn = t_up
    let going_up = 1
  end
  if t_down > 0
    if t_up = 0 | t_down < t_up
      let t_turn = t_down
      let going_up = 0
    end
  end

  * Follow the reversals: each is the first pulse in the other direction after the last one
  while t_turn > 0 & turns < 4
    let t_found = 0
    if going_up = 1
      meas tran t_found when v(xdut.pull_down)=$&half rise=1 from=$&t_turn
    else
      meas tran t_found when v(xdut.pull_up)=$&half rise=1 from=$&t_turn
    end
    if t_found = 0
      break
    end
    let t_turn = t_found
    let turns = turns + 1
    let going_up = 1 - going_up
  end

  * Stop one ring period after the pulse of the fourth reversal
  let t_done = 0
  if turns = 4
    meas tran t_done when v(xdut.clk_a)=$&half rise=2 from=$&t_turn
  end
  let last = length(time) - 1
  let now_us = time[last] * 1e6
  let vctr_now = v(xdut.vctr)[last]
  let vout_now = v(vout)[last]
  echo loop: chunk $&chunk at $&now_us us, vout $&vout_now V, vctr $&vctr_now V, $&turns reversals
  if t_done > 0
    break
  end
  if chunk >= 20 & turns = 0
    echo loop: no reversal in 10 decisions, so the loop is not regulating
    break
  end
  let t_next = t_next + t_chunk
  delete all
  stop when time > $&t_next
  resume

  * Stop when the transient ended short of the chunk, because a resumed run that aborted starts over
  * A whole chunk ends at the first point past t_next, so any earlier end is a stop, even late in the chunk.
  let t_end = time[length(time) - 1]
  if t_end < t_next
    let end_us = t_end * 1e6
    echo loop: the transient stopped at $&end_us us, short of its chunk
    break
  end
end
echo loop: stopped after $&chunk chunks

* Record the cost of the run
let time_points = length(time)
let simulated_us = time[length(time) - 1] * 1e6
print time_points simulated_us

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
