* ostinato-doubler closed loop from a settled operating point

.include ../spice/doubler.spice
.include ctrl_settled.spice

.param vdd=1.2 iload=50u

* Start VCTR at its lock point for the corner, VIN and load, from the generated table, or vctr_offset off it
.include lock_start.inc
.param vctr_offset=0
.param start_offset={vctr_offset}
.param vctr_start={vctr_at_vin + start_offset + (iload < 50u ? lock_load_low * ln(iload / 50u) / ln(0.4)
+ : lock_load_high * ln(iload / 50u) / ln(1.6))}

* Ring frequency that carries the load at the fast switching limit, for chunks of half a decision
* The control section stops after four chunks a decision of the run, and the transient's end lies beyond them.
.param f_low={iload/(0.9*60p*0.25*vdd)}
.include loop_window.inc
.param tstop={(4 * (settle_decisions + window_decisions + 1) + 1) * 2.5/f_low}
.csparam tstop={tstop}
.csparam window_decisions={window_decisions}
.csparam settle_decisions={settle_decisions}

* A stress record saves every node and writes them as a rawfile
.param stress=0
.csparam stress={stress}

* A record at another maximum step sets step_override in seconds
.param step_override=0
.csparam step_override={step_override}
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

.include skew.inc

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
if step_override > 0
  let max_step = step_override
end
set wr_singlescale
set wr_vecnames

* A stress record saves every node
if stress = 0
  save v(vin) i(vmeter_in) v(vout) i(vmeter_out) v(xdut.clk_a) v(xdut.clk_b) v(xdut.pull_up) v(xdut.pull_down)
  + v(xdut.step0) v(xdut.step1) v(xdut.step2) v(xdut.vctr) v(chunk_length)
end

* Run half a decision at a time until the window closes. The window is fixed before the run: it opens at the
* ring edge after the pulse of decision settle_decisions, or at the first ring edge when that is 0, and lasts
* window_decisions decisions. A run that has not reached its end by four chunks a decision stops, and its
* measurement finds no window.
stop when time > 100n
tran $&max_step $&tstop
let t_chunk = v(chunk_length)[0]
let window_edges = 5 * window_decisions + 2
let chunk_limit = 4 * (settle_decisions + window_decisions + 1)
let t_next = 0
let chunk = 0
while chunk < chunk_limit
  let chunk = chunk + 1
  let half = v(vin)[0] / 2

  * Count the pulses up to the one that opens the window
  let pulses = 0
  let t_open = 0
  let t_from = 0
  while pulses < settle_decisions
    let t_up = 0
    meas tran t_up when v(xdut.pull_up)=$&half rise=1 from=$&t_from
    let t_down = 0
    meas tran t_down when v(xdut.pull_down)=$&half rise=1 from=$&t_from
    let t_pulse = t_up
    if t_down > 0
      if t_up = 0 | t_down < t_up
        let t_pulse = t_down
      end
    end
    if t_pulse = 0
      break
    end
    let pulses = pulses + 1
    let t_open = t_pulse
    let t_from = t_pulse + 1e-9
  end

  * Stop once the ring edge that closes the window has passed
  let t_done = 0
  if pulses = settle_decisions
    meas tran t_done when v(xdut.clk_a)=$&half rise=$&window_edges from=$&t_open
  end
  let last = length(time) - 1
  let now_us = time[last] * 1e6
  let vctr_now = v(xdut.vctr)[last]
  let vout_now = v(vout)[last]
  echo loop: chunk $&chunk at $&now_us us, vout $&vout_now V, vctr $&vctr_now V
  if t_done > 0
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

if stress > 0
  set filetype=binary
  write stress.raw
end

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
