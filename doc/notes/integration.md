# Design notes: whole doubler

Failures met while the blocks were put together into the closed loop, each with its cause and fix.

## Operating point of the whole doubler

The first closed-loop run stopped before its first timestep. Every node of the operating point was NaN, and gmin and source stepping both failed. The ten rings have no DC solution that Newton finds, and initial conditions on the five latch nodes of each half were not enough, because the bootstrapped gate nodes and the n-well of each upper stage float between capacitors and off devices.

Fix: `benches/settled_state.py` writes an initial condition for every switching node of both halves (ring, latch, bottom and top plates, switch drives, bootstrapped gates and wells) from a ring state of each half, with VOUT on target. `make` writes the two states that the benches use into `build/states/`.

## XSPICE cuts the truncation tolerance

With the logic cosimulated, ngspice printed "Reducing trtol to 1 for xspice 'A' devices", and the closed loop took about 1.7 times as many timepoints as the same circuit without A devices. The A devices here only pass edges to and from the bridges, whose rise and fall times are set, so the analog timestep control needs no extra margin.

Fix: the option `xtrtol` sets the truncation tolerance that applies when A devices are present. The sign-off configuration gives it the same value as `trtol`.

## Convergence at vin

Runs with two halves and a load stopped with "timestep too small" at node vin with ngspice's default abstol and vntol. The node carries the drivers' current spikes through the 0.5 ohm source resistance.

Fix: `abstol=1e-10 vntol=1e-5` in the sign-off configuration's options.

## CPU time of the closed loop

A closed-loop run must reach lock and then measure whole limit cycles. The first cut of the power train cost 25 CPU-seconds per ring period for two halves alone, almost all of it in PSP model evaluation. Leaner lower stages (19 instead of 27 devices), a slimmer vctr_pump (24 instead of 74 devices) and `trtol=100` brought the whole doubler to about 2,400 time points per simulated microsecond at 6.5 to 7 ms each with KLU, about 17 CPU-seconds per microsecond. The maximum step of 0.5 ns sets the number of points, so the cost of a run follows its simulated time, and a 20 uA run costs about 2.5 times as much per ring period as a 50 uA run.

The loop then needed 117 periods (32 CPU-minutes) to lock and measure eight decisions at typical and 50 uA, because the logic started from reset and replayed the binary search from 32 units, although VCTR started at the lock point.

Fix: the loop bench loads a bench-only cosimulation wrapper (`benches/cosim/doubler_ctrl_settled_cosim.sv`) that presets doubler_ctrl's registers at single-unit steps with reset released, nothing pending and the counter one period before cmp_clk rises, so the first decision samples a comparison that was clocked for a whole period. The product RTL is unchanged. The bench uses KLU, runs in chunks of half a decision, and stops one period after the sixth reversal, at most 14 decisions in. The measurement opens its window at the second reversal at single-unit steps and closes it at the sixth, which is two whole limit cycles.

## Limit cycle of five decisions

At typical and 50 uA the loop's limit cycle is about five decisions long, not the two to four of the plan, so two whole cycles take about ten decisions (17 us). A pull_up pulse raises VCTR by about 0.6 mV net while a pull_down pulse lowers it by about 1.0 mV (the pump's unit is not symmetric), and VCTR carries about 5 mV peak-to-peak of ring-frequency ripple from the starve devices' gates. The loop therefore needs more pull_up than pull_down pulses in each cycle.

On the extracted half at typical and 50 uA (`make loop`, the run of bf74691's tree), VCTR averaged over each interval between pulses moves +0.75 mV for a pull_up and -0.59 mV for a pull_down, and the cycle has two or three decisions each way. The larger asymmetry quoted before (0.35 and 1.35 mV) was read from single samples of VCTR, which carries about 7 mV peak-to-peak of ripple at the ring's event rate, so it measured the phase of the ripple rather than the pump. The unit in the loop is smaller than the pump's alone (1.15 and 1.13 mV at the lock point), which fits the extra gate capacitance of the extracted starve devices on VCTR; that cause was not traced further.

## Synchronizer pull-in

The loop bench first started half B 108 degrees from antiphase, with 3 fF more on each of its latch nodes. In `benches/blocks/sync_settle.sp` the halves did not pull in: half B stayed between 265 and 290 degrees behind half A for 39 ring periods with the 10 fF DC-block capacitors, and for 32 periods with 40 fF (a scratch copy of the cell, typical, trtol=40). That start also cost the loop bench about three decisions, because VOUT fell by 60 mV while the halves moved.

The loop bench now starts in antiphase with the same 3 fF of skew, and pull-in from far starts is left to the synchronizer's own bench. In the closed loop at typical and 50 uA half B still ends 32.8 degrees from antiphase, where the pump events of the halves nearly coincide (interleave error 32.8 degrees). The coupling has no restoring force within 36 degrees of antiphase, because every kick lands in the middle of a ramp of the other half.

Fix: each phase inverter now kicks the other half at mid-slot, where a target ramp starts in antiphase, into two latch nodes, so the coupling has a single stable point at 180 degrees (see the synchronizer in `doc/blocks/power_train.md`). From ten starts 36 degrees apart, with the skew on either half, half B ends within 2 degrees of antiphase after 20 periods at typical and slow_cold (`make sync-record`, schematic). The settled state of the loop bench also starts half B half way up a ramp, 180 degrees behind half A, where it used to start 216 degrees behind.

## Resampled waveforms padded with zeros

The loop and idle benches end their transient early, once the measurement has what it needs. They first resampled the waveforms with `linearize`, which fills the time grid up to the stop time of the `.tran` line. The idle run therefore wrote zeros after its last real point, and the measurement read a false clock edge and a negative input current, which the row then took as met.

Fix: the benches write ngspice's own time points, and the measurement drops repeated time points and refuses a window whose mean input current is not positive.

## Time steps longer than 0.5 ns

Runs with a maximum step of 1 or 2 ns stop with "timestep too small". The failing step is one in which a lower_stage latch flips: `lat` crosses the threshold of the sense inverter (Msense_p and Msense_n), or `in` resets `lat` against Mkeep. Newton's iterates of `lat`, `latb` and the ring node then cycle without settling, and the next stage's `nand1` stack node, which has no capacitance of its own, follows slowly. The PSP model as compiled for OSDI has no limiting, so after tens of iterations an update moves nodes by hundreds of volts and every node becomes NaN. A shorter retry starts from that failed iterate rather than from the last accepted point, so every retry fails too. The node that ngspice names (vin_meter, or "cause unrecorded" with XSPICE devices) is only the first node that its convergence check reads.

This was found with voltage probes that add nothing to the matrix (Verilog-A, compiled with OpenVAF) on every node of one half and of one stage with its upper stage and flying capacitor. Neither 2 fF on `latb`, 1 fF on the stack nodes, `maxord=1`, `pivrel=0.1` nor `rshunt` made a 2 ns step safe, and the solver is not the cause (Sparse stopped at 3.16 us, KLU at 0.17 us).

The 0.5 ns step is also not exact. Against a 0.1 ns, trtol=1 run of the whole doubler (typical, 50 uA, six ring periods) it gives the ring frequency 0.56% low, mean VOUT 0.039% low and efficiency 0.21 points high. The error follows the step, not trtol: 0.2 ns with trtol=1 is 0.36% low. Mean VOUT and efficiency are well inside what the rows need, so the benches keep the 0.5 ns step.

## Tolerance and step of the closed-loop decks

With reltol=1e-4 a loop run on the extracted half spent most of its time in Newton iterations that did not converge: in 2 us at typical there were 22,651 iterations for 5,252 accepted and 898 rejected time points, and PSP evaluation took 89% of the CPU time. With reltol=1e-3 the same 2 us took 2 rejected points and 40% less CPU.

Each setting was run for 4 us from the loop bench's settled state on the extracted half and compared with a 0.1 ns, trtol=1, reltol=1e-4 reference over the same window (1.0 to 3.9 us). Copies of the loop deck were run by hand for this, with the same netlist and models.

| Setting | Corner | Mean VOUT | Input power | Ring edge after 11 periods | CPU for 4 us |
|---|---|---|---|---|---|
| 0.5 ns, reltol=1e-4 | typical | -0.071% | -0.36% | +22 ns | 139 s |
| 0.5 ns, reltol=1e-3 | typical | -0.045% | +0.65% | +13 ns | 101 s |
| 1 ns, reltol=1e-3 | typical | +0.041% | +0.66% | -15 ns | 83 s |
| 1 ns, reltol=1e-3 | slow_cold | +0.100% | +0.69% | -33 ns | 70 s |
| 2 ns, reltol=1e-3, looser abstol and vntol | typical | stopped at 1.9 us | | | |

The closed loop corrects the ring's frequency through VCTR, so a ring error below 1% moves the lock point and not VOUT. Every setting with reltol=1e-3 reads the input power about 0.7% high, which makes the efficiency about 0.4 points pessimistic.

The 1 ns step did not hold in whole runs: the idle bench stopped with 'timestep too small' at 76 us, and the loop bench 5 ns after its first resumed chunk. An attempt to end the loop run in one piece, with a bench-only reversal monitor as a second d_cosim instance, crashed ngspice at the first time point ("Duplicate value 1 in cm_irreversible()", then a segmentation fault), with the monitor built for Verilator and for Icarus alike, because ngspice places only one d_cosim instance correctly. The monitor was dropped.

With reltol=1e-3 and the 0.5 ns step, the whole loop run at typical and 50 uA took 40,799 time points for 20.25 us, against 52,966 before, and gave VOUT -0.001% and efficiency 57.7%, against -0.024% and 58.2% (`signoff sim benches/records.toml loop --corner typical --at iload=50e-6 --at vdd=1.2`, extracted half). The same setting at slow_cold and 50 uA never reversed: every one of ten decisions was a pull_up, yet VCTR fell from 0.4004 to 0.3949 V and VOUT rose to 0.9% above target, where the run at reltol=1e-4 in CI had locked within 12 decisions. The pump's unit at slow_cold (about 0.4 mV up at 0.4 V) is small enough that a solver error of a few tenths of a millivolt a decision on VCTR decides whether the loop regulates.

VCTR's drift depends on the setting when the logic runs, and not when it is held in reset. Over 3 us with the logic in reset, VCTR drifted +0.04 to +0.07 mV/us in every setting, including a 0.25 ns, trtol=1 run with abstol=1e-13. With the logic running, the 0.1 ns reference fell about 0.24 mV each ring period between pulses at typical, where the 0.5 ns, reltol=1e-4 run stayed flat, and a pull_up raised it 0.2 mV against 0.5 mV. The pump alone gives the same unit at a 1 ns and a 0.05 ns step (1.1306 and 1.1327 mV up at 0.2 V, typical), so the difference lies in the loop's context and is not traced yet.

The whole closed loop was then run at the reference setting (0.1 ns, trtol=1, reltol=1e-4), typical, 50 uA, from the bench's settled state for 20.5 us (2,814 CPU-seconds, a copy of the run deck of the extracted half before the phase inverter was rebuilt). It never reversed: all 13 decisions were pull_ups, yet the ring-period mean of VCTR fell 0.44 mV a decision (0.5863 to 0.5811 V) and VOUT rose from 2.1030 to 2.1118 V (+0.56%). Each pull_up raised VCTR by about 0.25 mV, and VCTR then fell about 0.24 mV each ring period until the next. At the rows' setting the same run reversed at its fifth decision and locked. If the reference is right, the loop does not regulate at typical, because VCTR loses more charge between pulses than a single-unit pull_up gives it. The cause of that loss has not been found, and a pump unit two to three times larger, or a VCTR that does not lose charge while the logic runs, is the design change it points to.

The rows therefore keep reltol=1e-4 and the 0.5 ns step, which the CI runs have been made with. The loop's VCTR integration is not shown to be independent of the solver setting, and this stands in `signoff/pending` (loop_vctr_numerics).

## Closed loop started at the typical lock point at slow_cold

A slow_cold loop run started with VCTR at the typical lock point (0.63 V), where the slow ring is far too weak for 50 uA. VOUT fell to 1.0 V within 8 us, below what the comparator and level_up need on their VOUT supply, and no decision resolved afterwards. This is the collapse that the collapse detector must prevent on silicon.

Fix in the bench: the loop bench's control section moves the starting VCTR to the cold or hot corner's own lock point (0.30 V or 0.75 V), picked by the run's temperature. The detector itself is not built yet and stands in `signoff/pending`.

## Idle window not settled

The idle bench starts with VOUT at 1.75 VIN and VCTR at 0.95 VIN, and measures three whole ring periods after one period of settling. In the CI run VOUT was still climbing (2.32 V mean in the window, ring at 653 kHz), because with no load the ring still pumps faster than the ladder drains, and the loop has not yet pushed VCTR to its top. The 12.9 uA figure therefore also counts the charging of the output capacitance, so it lies above the settled no-load current.

Fix: the idle bench starts from the no-load state with the logic preset and VCTR 0.27 V below VIN, runs in one piece, and measures the last two whole ring periods (`--periods 2`). Its stop time comes from a floor of 40 kHz, below the extracted half's 43.9 to 44.7 kHz at typical, because three periods at the schematic's floor had left the extracted run with two. On the cells of 1992c88 it gave 5.21 uA with the ring at 43.9 kHz (`signoff sim benches/records.toml idle --corner typical`, extracted half, 818 CPU-seconds for 57.5 us). VOUT still fell from 2.100 to 2.059 V over the run, so the start is not quite the settled no-load state. Before the phase inverter was rebuilt the same bench gave 29.8 uA at reltol=1e-3, because the inverters that sense slow ramps drew crowbar current for most of each slow period.

## Loop runs that stop with 'timestep too small'

In the CI run of commit afbc514 two loop cases stopped with "timestep too small, cause unrecorded" even at the 0.5 ns step: typical at 1.32 V and 50 uA (at 6.8 us) and fast_hot at 80 uA (at 6.1 us). The cause is the latch flip described under the longer steps above, which the 0.5 ns step does not always avoid. The bench's chunk loop then resumes a simulation that has already aborted, and ngspice starts the transient again, so such a run spends its CPU time to no use before it ends with no figure.

Fix: the chunk loops of the loop, acquisition and in-phase benches now stop as soon as a chunk ends short of its stop time, and print the time at which the transient stopped. The step failure itself is not cured by this, so such a case still gives no figure. At fast_hot a shorter step now avoids it (next section).

## Planted comparator fault cut off by the time-out

In the CI run of bf74691 the planted fault `comparator_inputs_swapped` was not caught. With the inputs swapped the loop pushes VCTR the wrong way one unit a decision, and VOUT drifts only about 1% in 16 decisions before the search restarts at 32 units, so the run went on to the bench's cap of 20 decisions and was cut off by the 16-minute time-out. A run that cannot finish gives no value, which counts as not caught.

Fix: the loop bench ends a run after ten decisions (20 chunks) with no reversal at all, and the measurement then gives no figure, so the row fails. A start from the lock-point table reverses within about five decisions. The fault now fails function_typical in 548 to 628 CPU-seconds (`signoff run signoff/doubler.toml --only faults`, and the CI run of 45648b8). The rule also ends correct runs that start too far from lock: in that CI run mismatch samples 1 and 4 gave no reversal in ten decisions from the nominal lock point, and they stand in `signoff/pending` as misses.

## Latch flips within one step at fast_hot

At fast_hot the loop bench stopped with "timestep too small, cause unrecorded" at 2.796 us at 80 uA and at 9.361 us at 50 uA (1.32 V), at the same time in every rerun, and some lock-point trials stopped the same way.

The failing step is a latch flip in lower stage 4 of half A. It was found by rerunning the 80 uA deck with a Verilog-A probe (OpenVAF, no contributions, so nothing is added to the matrix) on each of the 252 nets of the doubler and of the cells one level down, which prints every Newton iterate. The rerun stopped at the same time. At the last accepted point (2.79613 us) `lat` (latch_a4) was at 0.504 V and `latb` at 0.832 V. In the next 0.5 ns step the whole edge falls inside the step. By the fourth iterate `lat` was at 0.62 V, `latb` at 0.41 V, ring4 at 0.90 V and bot4 at 0.99 V, and stage 0 had started to reset its own latch. The next update moved bot4 and top4 together by +178 V, the boot nodes of upper stage 4 and ndrv0 by about 110 V, `latb` by +24 V and `lat` by -7.7 V. Every node was NaN at the 23rd iterate, and the retries at shorter steps start from that iterate, so they fail down to a step of 6.25e-22 s.

The update has the shape of the latch's regenerative pair (Mkeep against Msense_p and Msense_n) and of the edge that it drives through Mring and Mdrv into bot4 and the flying capacitor. At ff and 70 C that pair regenerates, and ring4 and bot4 switch, within one 0.5 ns step, and the PSP model compiled for OSDI has no voltage limiting to hold back such an update. No typical or slow_cold loop case of the CI run of bf74691 stopped this way. Nothing in the trace points at a marginal circuit. The stage-0 latch reset against its keeper and the `nand1` stack nodes followed the update rather than led it. Resumed from 2.784 us with 30 fF more on `latb`, or with 1 pF more on bot4, the same step converged. No device was resized, because a slower `latb` or a weaker keeper would slow every edge of the ring only to suit the simulator.

The bench's chunk check also let this stop through. It took a chunk as whole when the transient ended in its second half, so the 50 uA run resumed after 9.36 us, and ngspice started the transient again from zero.

Fix: at fast_hot the loop bench and the lock-point search run with a maximum step of 0.25 ns (`max_step` in their control sections), and the other corners keep 0.5 ns, so their results do not change. The chunk check now ends the run on any stop before the chunk's end. The step was checked against a 0.1 ns, trtol=1 run of the same deck, fast_hot, 50 uA, 1.32 V, over 2 us (seven ring periods, VCTR starting at 0.714 V). These are copies of the run deck written by `signoff sim benches/records.toml loop --corner fast_hot --at iload=50e-6 --at vdd=1.32`, with only the step, the method and the end changed, on the extracted half.

| Setting | Ring (MHz) | Mean VOUT (V) | Input power (uW) | Time points | CPU (s) |
|---|---|---|---|---|---|
| gear, 0.1 ns, trtol=1 (reference) | 4.3350 | 2.38140 | 275.04 | 31,898 | 459 |
| gear, 0.5 ns, trtol=100 | 4.3390 (+0.09%) | 2.38186 | 274.92 | 5,875 | 97 |
| gear, 0.25 ns, trtol=100 | 4.3272 (-0.18%) | 2.38135 | 275.05 | 9,564 | 167 |
| trap, 0.5 ns, trtol=100 | 4.3919 (+1.31%) | 2.38366 | 283.36 | 4,600 | 79 |

The trapezoidal rule at 0.5 ns also carried the 80 uA loop past the stop, to the end of its 40 chunks (22.3 us, 903 CPU-s), but its ring runs 1.3% fast and draws 3% more input power, so it is not used. With `trtol=7` the 80 uA run had not reached 0.56 us when the same run at 0.25 ns passed 1.1 us, and gear of order 1 (`maxord=1`) stopped at its first resume ("trouble with node xdut.latch_b3").

The fast_hot lock points at 1.32 V were then searched again at the new step (`benches/lock_points.py --corners fast_hot`, one search a case, cut short and written with `--harvest`). At 50 uA the trials gave VOUT +84.3 mV at 0.720 V, +23.4 mV at 0.770 V and -6.1 mV at 0.789 V, so the point is 0.785 V. At 80 uA they gave +53.3 mV at 0.650 V and -1.8 mV at 0.700 V, so the point is 0.698 V. The old table's 50 uA start (0.641 V) had left VOUT about 140 mV high in CI. At 20 uA two trials (+85.4 mV at 0.857 V, -14.6 mV at 0.907 V) put the point at 0.900 V, which no loop run has tried yet. At 1.08 V the search did not converge. Trials at 0.720 and 0.723 V gave -26.6 and +23.0 mV, and those at 0.670 and 0.696 V gave fewer than 12 ring periods within the run, so the search ended at the middle of its bracket (0.710 V). Its first trial ran eight periods in 5.6 us and the next four in 0.32 us, so the ring changed speed within the run, and that case needs its own trace. With these starts the loop ran to the end of its window at both loads, on the extracted half (`signoff sim benches/records.toml loop --corner fast_hot --samples 0 --at iload=50e-6 --at vdd=1.32`, and the same at 80 uA). A typical run at 50 uA and 1.2 V, which keeps the 0.5 ns step, gave the CI run's figures of bf74691 to the last digit.

| Case | VOUT error | Efficiency | Ripple | Reversals | Lock time | Time points | Simulated | CPU |
|---|---|---|---|---|---|---|---|---|
| fast_hot, 50 uA, 1.32 V | -0.0001% | 48.4% | 12.5 mV | 2 | 10.8 us | 89,180 | 19.6 us | 977 s |
| fast_hot, 80 uA, 1.32 V | -0.016% | 52.5% | 9.2 mV | 2 | 5.8 us | 46,174 | 9.5 us | 607 s |
| typical, 50 uA, 1.2 V | -0.024% | 58.2% | 9.5 mV | 2 | 11.1 us | 52,966 | 20.3 us | 775 s |

The 0.25 ns step costs about 1.7 times the CPU of the 0.5 ns step (the check above). The fast_hot run at 50 uA took 977 CPU-s, just above the loop bench's 16-minute time-out in `signoff/doubler.toml`, so on a loaded CI machine that row can still end with no value.

## Starting VCTR at every corner, VIN and load

The loop bench started slow_cold and fast_hot at fixed points (0.30 V and 0.75 V) and every VIN at its corner's point, so those runs never reached two reversals within 20 decisions. One unit is about 1 mV of VCTR, so a start must lie within a few millivolts of the lock point.

Fix: `benches/lock_point.sp` holds the logic in reset (the pump idle), settles VOUT for eight ring periods at a trial VCTR, averages it over the next four, and brackets the VCTR at which it sits on target (five trials). `make lock-points` runs it at the thirteen corner, VIN and load cases of the loop rows and writes `benches/lock_points.inc`, which the loop bench reads. The closed loop settles below that idle point: at typical and 50 uA on the schematic the idle point was 0.6369 V and the loop's mean VCTR 0.6310 V, because the limit cycle's pulses and VCTR's droop between them lower the mean. The table therefore moves every point by 3.9 mV, the start that opened the window soonest at typical (13.1 us). At slow_cold and 50 uA on the schematic that start (0.4393 V) opened the window at 13.1 us too, with VOUT +0.03%, efficiency 74.2% and ripple 13.1 mV (`signoff sim benches/records.toml loop --corner slow_cold --at iload=50e-6 --at vdd=1.08`, before the half was drawn).

The extracted half runs slower at the same VCTR than the schematic, so the table must be made again on the extracted core whenever the half changes: a typical run started at the schematic's point was still 15 mV above lock after 13 decisions.

## Initial conditions on the extracted half

The extracted doubler_half is flat, and nets inside its stage cells carry names such as `xlower0_latb`. ngspice warns about an `.ic` on a node that does not exist when the value is a number, but stops with ".ic syntax error" when the value is an expression such as `{1*vdd}`, so one state file cannot name both the schematic's and the extraction's nets. `benches/settled_state.py` writes the extraction's names, because every deck that includes its states simulates the drawn half.

## Lock points on the extracted half

`make lock-points` on the extracted half (the table now in `benches/lock_points.inc`) put the typical, 50 uA start at 0.5885 V, and the loop opened its window at 11.1 us (`make loop`, 648 CPU-s for 20.25 us). The searches are slow: each trial runs 22 ring periods at the fast switching limit, and a case at 20 uA takes about 8 minutes a trial. The table was therefore taken with `--harvest` from the trials logged before the searches were stopped. The slow_cold and typical cases at their own VIN had converged to within 1 mV of VOUT (20 uA within about 8 mV). The VIN ends and every fast_hot case had not: at fast_hot several trials stopped with 'timestep too small' and count as stalled rings, so the fast_hot entries are not lock points, and the 80 uA entry even lies above the 50 uA one. The fast_hot entries at 1.32 V, 50 and 80 uA, were later searched again at a 0.25 ns step (see "Latch flips within one step at fast_hot").

## Lock points from closed-loop runs

A start must lie within a few millivolts of the lock point, because one unit moves VCTR by less than a millivolt, and at slow_cold the net move of a pull_up is 0.2 to 0.4 mV. The open-loop search of `make lock-points` also does not see the closed loop's own shift. `make lock-points-sweep` therefore runs the loop bench at each of the thirteen cases from the present table and writes the next table from the runs: the mean VCTR over the window of a locked run, for a run that reversed but stopped before its window the mean VCTR over its second half, and for a run that walked one way without a reversal the VCTR at which a straight line through its ring-period means of VOUT and VCTR meets the target (or its last mean). A run that gives nothing keeps the table's point.

On the cells of 1992c88 two rounds were run. The first, from the table of the earlier cells with the 1.08 V points moved by hand to where the efficiency runs had walked, locked five of nine typical and slow_cold cases and two of four fast_hot cases. Its estimates for the others let the second round lock four of the five cases it ran. The present table comes from `python3 benches/lock_points.py benches/lock_points.inc --from-loop build/lock_sweep build/lock_sweep_fh build/lock_sweep2`. The runs are listed in the README.

## Loop runs at 80 uA stop at slow_cold

On the cells of 1992c88 the slow_cold run at 80 uA stopped with 'timestep too small' at 11.39 us after three reversals, at the 0.5 ns step, where the run on the earlier cells had locked in CI. It has the signature of the latch-flip failure of fast_hot (see "Latch flips within one step at fast_hot"), but its node was not traced, and the 0.25 ns step was not tried there. The fast_hot run at 80 uA stopped at 10.02 us even at the 0.25 ns step.

## Efficiency on the extracted half

The typical loop run at 50 uA gave 58.2% on the first drawn half (107.4 uW out, 180.2 uW in, 4.1 uW of logic, CI of bf74691), and 60.5% at 1.08 V and 55.3% at 1.32 V. An ideal doubler would take about 125 uW for the load and the ladder.

### Loss breakdown

The `losses` bench (`benches/losses.py`) runs the two halves, the ladder, the idle pump and the collapse detector open loop, with VCTR held where VOUT settles on target, and gives every device that draws from vin its own meter. It reads the half that signoff supplies (the extraction), or with `--at estimated=1` the schematic with its estimated wire loads. It averages over ring periods 3 to 7 and also prints each node's wiring capacitance and its CV²f over ten stages.

```
signoff sim benches/records.toml losses --corner typical --samples 0
signoff sim benches/records.toml losses --corner typical --samples 0 --at estimated=1 --at vctr=0.615
```

Note that the comparator, the level shifters and the logic are not in this bench, so its input power is about 2 uW below the loop's. With the meters in place, KLU's operating point on the extraction sometimes fails (singular matrix). The bench then runs again with Sparse 1.3, and after a 'timestep too small' with a 0.4 ns step, and says so in its log. The first drawn half at 1.2 V and attempt 3 at 1.32 V ran with Sparse 1.3, and every other run with KLU. The table compares the first drawn half with its schematic at typical and 1.2 V, each at its own lock point (0.5924 V extracted, 0.615 V schematic).

| Supply path | What it feeds | Schematic (uW) | Extracted (uW) |
|---|---|---|---|
| Bottom-plate drivers | pumped charge and the bottom plate with its wiring | 67.4 | 71.6 |
| Top-plate NMOS switches | pumped charge into the top plates | 62.3 | 62.4 |
| Phase inverters | the drive line, and crowbar current while the starved ramp passes the threshold | 11.2 | 14.1 |
| Phase ramps | the half-slot ramp | 1.5 | 1.8 |
| Ring inverters | ring nodes, with the drivers' gates | 4.5 | 7.6 |
| NOR and NAND gates | ndrv and pdrv, with the bootstrap capacitors | 3.4 | 10.0 |
| Keepers and starve branches | lat, with Ctime and Mfloor's channel | 6.6 | 7.5 |
| Sense inverters | latb, and crowbar current on the starved ramp | 4.4 | 4.6 |
| Floor devices, clamps, pump, detector | | 0.2 | 0.1 |
| Total from vin | | 161.2 | 179.5 |
| Load (VOUT) | | 107.6 (2.105 V) | 107.3 (2.100 V) |
| Efficiency without the logic | | 66.8% | 59.8% |
| Ring frequency | | 2.995 MHz | 2.968 MHz |

Against the ideal 124.9 uW (51.1 uA of load and 1 uA of ladder at twice VIN), the extracted half loses 54.6 uW in the power train. The pump path (drivers and switches) takes 9.1 uW of it, mostly the bottom plate (133 fF of wiring, 5.7 uW). The phase inverters take 15.9 uW, of which the drive line's wiring is 4.6 uW and the rest is mostly crowbar current, because a full-size inverter senses a ramp that takes tens of nanoseconds to cross its threshold. The latch nodes and sense inverters take 12.0 uW, which the schematic shares: lat switches about 170 fF, half of it Ctime and much of the rest the channel of the 48 um² Mfloor, and the sense inverter sees the same slow ramp. The ring nodes take 7.6 uW and the NOR and NAND gates 10.0 uW. The extraction adds 18.3 uW at the same ring frequency: 4.2 uW on the bottom plates, 6.6 uW on ndrv and pdrv (62 fF each against 3 fF), 3.2 uW on the ring nodes (102 fF against 8 fF), 2.9 uW on the phase drive lines (108 fF against 14 fF), 0.3 uW on their ramps and 0.9 uW on the latch nodes. The floor device itself draws 0.1 uW, but its 160 um length makes each column about 200 um wide, and that width sets the length of every bus track. The logic's estimate adds 4.1 uW.

### Attempts

Each attempt was screened with the `losses` bench at 0.5924 V, and the ones marked with a loop figure were then run closed loop with `signoff sim benches/records.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2 --out build/eff/attemptN`. Every change is kept in the attempts that follow it. The loop starts from `benches/lock_points.inc` unchanged, because the lock point moved by less than 2 mV.

| Attempt | Change | Losses bench: in, out, efficiency without logic | Closed loop at 1.2 V |
|---|---|---|---|
| 1 | First drawn half (commit 5e5a80e) | 179.5 uW, 107.3 uW, 59.8% | 58.2% (CI of bf74691) |
| 2 | Keeper on the phase inverter's ramp, gated by drive | 176.9 uW, 107.0 uW, 60.5% | 58.7% (178.8 uW in, 107.4 uW out, 4.1 uW logic) |
| 3 | Lower stage mirrored, so its pins stand under the upper stage, and phase drive tracks 1.5 um apart | 172.0 uW, 107.1 uW, 62.3% | 60.5% (173.4 uW in, 107.5 uW out, 4.1 uW logic) |
| 4 | Phase inverter rebuilt as the delay cell's sense inverter and keeper, with a two-inverter buffer onto drive, Cramp 3.8 um | 170.1 uW, 106.6 uW, 62.7% | not run |
| 5 | Sense inverter of the phase inverter at a quarter of the strength (0.3/0.72 and 0.42/0.72 um), Cramp 3.6 um | 170.0 uW, 106.6 uW, 62.7% | not run |
| 6 | Phase inverter's keeper fed through Mcharge, so Mreset never fights it | 168.2 uW, 106.6 uW, 63.4% | not run |
| 7 | Lower stage's keeper fed through Mcharge in the same way | 168.2 uW, 106.8 uW, 63.5% | 61.7% (170.1 uW in, 107.4 uW out, 4.1 uW logic) |
| 8 | Sense inverter of the lower stage at half its width (0.25/0.3 and 0.35/0.3 um) | 187.5 uW, 117.7 uW, 62.8% at 1.32 V, against 190.2 uW, 118.0 uW, 62.1% for attempt 7 | 62.0% (169.2 uW in, 107.5 uW out, 4.1 uW logic) |

Attempt 2 cut the phase inverter's crowbar by only 2 uW, because the keeper's gate is the heavily loaded drive line, which falls slowly, and the keeper then fought Mreset at every reset. Attempt 3 took ndrv and pdrv from 62 to 41 fF, the bottom plate from 133 to 119 fF, the ring nodes from 102 to 93 fF and the drive lines from 108 to 68 fF, where the coupling between neighbouring drive tracks had been 42 fF. Wider spacing of the ring tracks (3 um) did not help, because the Metal4 drops that cross the bus then grow. Attempt 4 alone gained 0.7 uW, and attempt 5 moved power from the sense inverter into the keeper, whose fight with Mreset lasts longer behind a weaker sense inverter. Attempt 6 removed that fight, and the phase inverters now take 9.5 uW against 15.9 uW. Attempt 7 saved 0.9 uW on the latch nodes and ran the ring 1% faster at the same VCTR. Attempt 8 was screened at 1.32 V, where the sense inverters' crowbar current is largest: they fell from 6.9 to 4.0 uW, while the ring inverters, behind the slower `latb`, rose from 8.6 to 9.2 uW.

The closed loop of attempt 7 at typical, 1.2 V and 50 uA (`--out build/eff/attempt7`) gave 61.7% with VOUT 0.030% below target, 10.5 mV of ripple, half B 1.7 degrees from antiphase (3.5 degrees at most), the ring at 2.968 MHz and a mean VCTR of 0.5867 V. It ran 17.0 us in 927 CPU-seconds. The loops of attempts 2 and 3 gave ripple of 8.8 and 8.7 mV and phase errors of 1.7 and 1.5 degrees. At 1.32 V (`--at vdd=1.32 --out build/eff/attempt7_132`) it gave 60.2% (192.5 uW in, 118.6 uW out and 4.6 uW of logic), with VOUT 0.015% above target, 12.7 mV of ripple, half B 1.1 degrees from antiphase (3.6 degrees at most) and the ring at 2.718 MHz. It opened its window at 15.8 us and ran 24.1 us in 1417 CPU-seconds. `signoff run signoff/doubler_half.toml` on attempt 7 passed DRC, LVS and the planted fault, with the ring at full speed at 19.49, 13.59 and 25.79 MHz (typical, slow_cold, fast_hot), where the first drawn half gave 19.4, 13.5 and 25.7 MHz.

The loops of attempt 8 gave 62.0% at 1.2 V (`--out build/eff/attempt8`, VOUT 0.008% below target, 9.7 mV of ripple, half B 2.3 degrees from antiphase and 3.5 degrees at most, mean VCTR 0.5859 V, 13.8 us in 637 CPU-seconds) and 60.8% at 1.32 V (`--out build/eff/attempt8_132`, 190.5 uW in, 118.6 uW out, 4.6 uW of logic, VOUT 0.005% below target, 11.4 mV of ripple, 1.6 degrees from antiphase and 5.4 degrees at most, 15.1 us in 719 CPU-seconds). The narrower sense inverter costs ring speed: `signoff run signoff/doubler_half.toml` gave 18.12, 12.43 and 24.28 MHz (typical, slow_cold, fast_hot), which leaves 3.6% above the 12 MHz row at slow_cold, where attempt 7 left 13%. Attempt 8 is the present design.

At 1.32 V the `losses` bench (`--at vdd=1.32`, VCTR 0.7177 V) gave 196.3 uW in and 118.3 uW out on attempt 3 (60.3% without logic) and 190.2 uW in and 118.0 uW out on attempt 7 (62.1%). The sense inverters of the ring take 6.9 uW there against 4.4 uW at 1.2 V, because their crowbar current grows with VIN while the ring slows.

Two more loops of attempt 8 gave no figure. At typical and 1.08 V (`--at vdd=1.08 --out build/eff/attempt8_108`) VCTR fell from its start of 0.4645 V to 0.441 V in 40 chunks (28.4 us, 1227 CPU-seconds) with one reversal, and at slow_cold and 1.08 V (`--corner slow_cold --at vdd=1.08 --out build/eff/attempt8_sc`) it moved from 0.4034 V to 0.3975 V with one reversal, VOUT reaching target only in the last chunks. The changed cells move the lock points at 1.08 V, so `make lock-points` must be run again before these cases can give a figure.

### What is left

The efficiency rows are met at typical with 2.0 points to spare at 1.2 V and 0.8 points at 1.32 V, in one loop run each. The loops at 1.08 V and at slow_cold gave no figure on these cells, because their lock points have moved, and fast_hot, where the crowbar currents are largest, was not run and gave no loop figure before either. The losses bench on attempt 7 at 1.2 V leaves the pump path (about 8 uW, of which the bottom plate's wiring is 5 uW), the latch nodes (6.5 uW), the sense inverters (4.4 uW before attempt 8), the ring nodes (7.1 uW with 93 fF of wiring each), ndrv and pdrv (7.7 uW) and the phase inverters (9.5 uW). The columns are still about 200 um wide because Mfloor lies in the lower stage's PMOS row. Standing it in rows of its own below the lower stages, two columns to a row, would bring the pitch to about 90 um and halve the ring and drive tracks, which is worth about 4 uW. Mfloor's channel also adds to the latch node's capacitance, which a floor device of smaller area would cut.

## Acquisition from reset stalls at full speed at slow_cold

`make acquire-record` at slow_cold and 50 uA, on the extracted half at commit 014a472, reached 90% of target 2.35 us after the supply ramp began, but never locked. VCTR powers up at 0, and every decision found VOUT low and issued a pull_down (56 pull_down pulses, no pull_up), so VCTR stayed below 10 mV and the ring at full speed (12.6 MHz, halves within 0.1 degree of antiphase). VOUT settled at 1.823 V, 3.5% below its 1.89 V target, for the whole 25 us of the run. The loop bench, started at the slow_cold lock point (VCTR 0.40 V, about a quarter of the frequency), holds VOUT on target at the same corner and load, so on the extracted half VOUT most likely falls again as the ring speeds up towards full speed. From reset the loop starts on the wrong side of that maximum, where a pull_down lowers VOUT further, and it cannot leave.

The open-loop power train shows where the stall lies. The deck `benches/blocks/power_train_from_reset.sp` runs both extracted halves with the loop bench's skew on half B, VCTR held through 10 kohm, 50 uA, and the supply ramped from 0 in 1 us. It was run with `signoff sim --corner CORNER --samples 0 --at vc=VCTR` through a configuration with the cell, library and solver options of `benches/records.toml`, where the bench now stands (`signoff sim benches/records.toml power_train_from_reset`); VOUT is its mean from 5.5 to 6.5 us. At slow_cold VOUT rises with the ring's speed all the way to full speed, but from power-up it never reaches its 1.89 V target:

| VCTR (V) | Ring (MHz) | VOUT at 6 us (V) |
|---|---|---|
| 0.3 | 4.87 | 1.695 |
| 0.2 | 7.08 | 1.746 |
| 0.1 | 9.38 | 1.780 |
| 0 | 12.52 | 1.817 |

So VOUT has no peak below full speed, and a limit on full speed would not help. A copy of the deck, not kept, that starts from the loop bench's initial conditions with VIN already up, and saves the upper stage's nodes of stage 0 of half A, gives 2.073 V at VCTR = 0 and 1.887 V at VCTR = 0.4 V, so from power-up the power train settles in a second, worse state. At VCTR = 0 that state draws 767 uA from VIN against 218 uA for the settled one. The node that differs is the gate of the upper stage's PMOS switch: settled, gp swings from 0.87 to 2.00 V, and from power-up it swings from -0.23 to 0.91 V, about 1.1 V lower, with VOUT at 1.82 V. The switch then never turns off, and charge flows back from VOUT through it. gp's high level is restored only through the cross-coupled clamp pair to VOUT, and from power-up gpb falls only to 1.26 V, less than a threshold below VOUT, so the clamp hardly conducts and gp keeps the low level that the bootstrap capacitor gave it at power-up. On the schematic the same run from power-up reaches 2.085 V at slow_cold (`signoff sim benches/blocks.toml power_train_from_reset --corner slow_cold --samples 0`), so the extracted gate and drive-net capacitances make the difference. At typical the extracted power train from power-up reaches 2.020 V at full speed against a 2.100 V target, which is the typical acquisition's stall too. At fast_hot it reaches 2.585 V, above target, and the fast_hot acquisition regulates.

Two fixes were tried on hand-edited copies of the extracted netlist of that run, not kept, each run once from power-up at slow_cold with VCTR at 0. A 10 Mohm resistor from each gp to VOUT gave 2.010 V at 6 us, gp swinging from 0.98 to 2.21 V and 229 uA from VIN. Cboot_pb at 6 by 6 um in place of 4 by 4 um gave 2.009 V, gp from 1.07 to 2.22 V and 230 uA, with gpb falling to 1.21 V. Both leave the power-up state and were still rising at the end of the run, against 2.073 V for the settled start. The resistor would have to be far larger to leave the bootstrap alone at the ring floor, where a half period lasts about 30 us, so the larger Cboot_pb is the fix to draw.

Fix: Cboot_pb is drawn at 6 by 6 um (about 55 fF) since commit 782f4ad, DRC and LVS clean (`signoff run signoff/doubler_half.toml`). From power-up at full speed the extracted halves now reach 2.009 V at slow_cold (6 us, still rising), 2.338 V at typical and 2.585 V at fast_hot (`power_train_from_reset` at each corner, run folders `build/records/from_reset_cboot6/CORNER`), against 1.817, 2.020 and 2.585 V before. The settled operating point hardly moved: closed-loop runs at slow_cold and 1.08 V from the old lock points gave mean VCTR 0.3043, 0.3956 and 0.5114 V at 80, 50 and 20 uA, within 0.2 mV of the table, and the typical loop at 50 uA gave 0.5863 V against 0.5859 V, with VOUT, ripple and reversals as before and the input power 0.16% higher. The lock-point table was therefore kept. From power-up at slow_cold with the 1 us ramp the loop now reaches 90% at 1.80 us, peaks at 1.995 V and locks 48.2 us after the start of the ramp (`doc/records/acquire.md`).

## Load steps from 20 to 80 uA and back

`make load-steps-record` at typical on the extracted half (commit 494a97c) starts locked at 20 uA. The step to 80 uA pulled VOUT 496 mV down to 1.604 V, below the detector's trip, and the restarted search brought VOUT back within 3% in 14.5 us. The step back to 20 uA raised VOUT to 2.300 V (+9.5%), and 20 us later it was still more than 3% high. The most likely cause is the step rule. By the time the load falls, the logic has reached single-unit steps with the ring fast, so it needs many decisions at one unit, each about 4 us at 20 uA, before the step returns to 32 units. The run did not record the step code, so this is not shown yet.

Not fixed yet. The step down needs the search to re-arm sooner than after 16 decisions in one direction, or a larger step for an error as large as this one.

Since then the search re-arms at every code (RUN_FIRST 5, RUN_NEXT 4), which brings the steps up back within 3% in 9 to 16 us on transistors, but the release still takes 35 to 46 us on the model, because VCTR must climb about 220 mV while the decisions slow to about 4 us each. A model study with the parameters of the drawn half of 782f4ad (`doc/model/release.md`) tried 28 rules. Faster re-arming, larger jumps, halving at a reversal, codes above 5 and a shorter decision spacing alone each hunt or stay above 20 us. A coarse window at 3.5% either side of target that forces code 5, a cap at code 2 inside it, RUN_NEXT 6 and a decision every three ring periods while the code is above 0 bring every transient back within 16.5 us at the three corners and keep the single-unit limit cycle at lock. It needs two window comparators on ladder taps with an offset sigma of about 0.1 to 0.15% of VOUT (the present comparator spreads about 0.8% at three sigma), and a pump that keeps its unit at a pulse every three periods. Neither is built, so the release stays listed (collapse_recovery).

## Thin-oxide reset devices in the pump

At fast_hot and 1.32 V the kick that returns through CU when pull_up ends lifts nu to about 1.6 V while the reset PMOS XMUR has its gate at 0, and the kick through CD takes nd about 0.2 V below ground while XMDR has its gate at VIN. Both were sg13_lv devices, so each saw 1.5 to 1.6 V between drain and gate for about a nanosecond at every pulse, above the 1.32 V rating. Both are now sg13_hv at the thick oxide's minimum length (0.3/0.45 um). The pump's unit at typical did not change (1.132 mV up and 0.924 mV down at the low VCTR end, against 1.131 and 0.922 before; `signoff sim benches/blocks.toml vctr_pump --corner typical`). `make stress-record` prints the worst voltage across any pair of terminals of every sg13_lv device over a start-up and a loop run at fast_hot and slow_cold (`doc/records/stress.md`).

## Lock-point trials in which the detector fired

The open-loop lock-point search holds the logic in reset and sets VCTR only by an initial condition, with the collapse detector live. At fast_hot, 1.08 V and 50 uA a trial at 0.720 V let VOUT fall below the trip, the detector cleared VCTR, and the periods after it ran at full speed, so two trials 3 mV apart read -26.6 and +23.0 mV and the table took 0.670 V where the ring needs about 0.55 V. A trial in which `fire` rose is now rejected and counted as VOUT far low, so that the search moves to a faster ring.

## Measurement window of the closed loop

The window opened at the ring edge after the second reversal at single-unit steps and closed after the fourth, and loop_lock counted the reversals inside it, which are by construction the third and fourth. Every run that gave a window reported 2 reversals against a minimum of 2, and a loop that walked off after its fourth reversal was never simulated further. The window is now fixed before the run in `benches/loop_window.inc`: it opens at the first ring edge, because the bench starts settled by initial conditions and the logic's preset, and lasts five decisions, one whole limit cycle at lock as the model predicts it (three decisions, 2.6 to 3.1 on average over the corners and loads) and two decisions more. The bench also prints the longest one-way run, the largest step code and the span of VCTR's decision means in the window. A run that never locks now gives figures that miss their rows, where before it gave none. Because the window no longer waits for reversals, a run costs the same five decisions wherever it starts.

## Skew in every deck that runs both halves

A simulator keeps two identical halves that start from identical states exactly symmetric, so the acquisition deck without skew ran the halves exactly in phase for 22 us at slow_cold. The loop bench's 3 fF on each latch node of half B is now in `benches/skew.inc`, and every deck that runs both halves includes it (loop, startup, idle, acquire, step, load steps, in-phase start and the lock-point search).

## The transistor loop runs one way longer than the model

In the CI run of commit 8c35a1f most loop cases show zero or one reversal in their five-decision window, with one-way runs of four or five decisions that raise the step code to 1 (typical, 50 uA: one reversal and a run of four; typical, 80 uA: no reversal and a run of five). The model, with the pump's unit from the pump alone and no drift of VCTR, predicts a limit cycle of three decisions with runs of at most two at typical and three at slow_cold. The difference is the drift that VCTR shows in the closed loop (a pull_up moved VCTR about 0.35 mV net and a pull_down about 1.35 mV at typical in the CI run of 45648b8, against a pump unit of about 1.1 mV), which lengthens the runs in one direction, and the start from the lock-point table, which is only as good as the run it came from. loop_lock now misses where it used to pass by construction. The fix is the one the pump needs anyway: find the drift and size the unit and the hold capacitance so that one unit is at least ten times what remains (loop_vctr_numerics).

## fast_hot at 1.08 V starts far from its lock point

In the same run the case at fast_hot, 1.08 V and 50 uA starts at VCTR = 0.663 V, the table's point taken from a lock-point trial in which the detector had fired. The ring then runs at 1.6 MHz, VOUT falls from 1.874 V to 1.575 V within 1.5 us and stays there, and in five decisions the loop moves VCTR by 19 mV, one or two units at a time. The case reports 60.3% efficiency with VOUT 15.5% low, so its efficiency_vin_low figure comes from a state that does not regulate. The table must be taken again from closed-loop runs of the present cells (`make lock-points-sweep`), and the loop must re-arm faster than one unit a decision for the first five decisions.

## Planted comparator fault no longer caught

With the loop window fixed at five decisions from the first ring edge of a settled start, the planted fault comparator_inputs_swapped is no longer caught by function_typical (CI of 8c35a1f): the loop runs the wrong way, but in five decisions VCTR moves by a few units and the mean VOUT by a few millivolts. The old window waited for two reversals, which a loop running the wrong way never gives, so the run found no window and missed its rows. loop_lock would catch the fault, with no reversal in the window, but it is pending itself. The fault stays in `signoff/doubler.toml` and is listed in `signoff/pending`. A second fault in the same part of the circuit, detector_supplies_swapped (the collapse detector watching VIN instead of VOUT), clears VCTR at once and holds the logic in reset, and the typical loop case then reads VOUT 9.98% high (run of the loop bench on a patched copy of 8c35a1f). That run also showed that a window without any pulse made the measurement fail on its largest step code, which is now nan in that case.

## VCTR's drift traced, and the hold capacitor enlarged

`benches/drift.sp` runs both halves, the pump and the logic, with the comparator's answers taken from a fixed pattern in the cosimulation wrapper (`benches/cosim/doubler_ctrl_pattern_cosim.sv`): three decisions with no answer, so that no pulse is issued, then single-unit pulses up and down in turn. `python3 -m ostinato.measure drift` takes VCTR's mean over each whole ring period, so that the ring's ripple averages out, and prints the drift a decision from the periods before the first pulse, the net step across each pulse and the ratio of the unit to the drift. Runs: `signoff sim benches/records.toml drift --corner CORNER --samples 0`, and `signoff sim benches/reference.toml drift --corner typical --samples 0 --at step_override=1e-10` for the reference setting (0.1 ns, trtol=1), extracted half.

On the cells of f6c6bc7 (2 pF hold, 65 fF meters), typical, 1.2 V, 50 uA:

| Setting | Drift with no pulse (mV a decision) | Up step (mV) | Down step (mV) | Unit (mV) | VCTR ripple (mV p-p) |
|---|---|---|---|---|---|
| rows (0.5 ns, trtol=100) | +0.09 | +0.76 | -0.67 | 0.72 | 12.7 |
| reference (0.1 ns, trtol=1) | -0.46 | +0.64 | -0.89 | 0.77 | 14.2 |

So the drift is there with no pulse at all: at the reference VCTR falls steadily by about 0.1 mV every ring period, about 0.8 nA out of the hold node, while the logic counts and no pulse is issued. It is not in the pump's pulses, whose unit is the same at both settings. Its size depends on the solver setting and even changes sign, so it is not a leakage that the models hold: it is the error with which the solver integrates the charge that the ring's edges push into the starve gates every period (the ripple of 13 to 14 mV p-p on VCTR). One half alone with VCTR on a 20 pF capacitor gave -0.14 nA at the rows' setting and -0.26 nA at a 0.1 ns step, typical, and -0.12 nA at fast_hot (a copy of `benches/blocks/half_ring_frequency.sp` with the capacitor in place of the source, not committed). The unit in the closed loop was also only 0.72 mV against 1.15 mV from the pump alone, because the 20 starve gates add about 0.8 pF to the 2 pF hold.

Fix: the hold capacitor is now 10 pF and the two meter capacitors 330 fF, five times each, so that the unit keeps its size in millivolts while any current into the hold node moves VCTR five times less, and the ring's ripple on VCTR and the starve gates' share of the hold capacitance fall by the same factor. The diodes and legs keep their sizes, because the kick drivers still set the peak current; the kick now lasts longer, well within the pulse. The collapse detector's clear device is five times wider (10/1 um) so that it still empties the hold within a microsecond. On the new cells, rows' setting:

| Corner | Drift with no pulse (mV a decision) | Drift over the up-down pairs (mV a decision) | Unit (mV) | Unit / drift | VCTR ripple (mV p-p) |
|---|---|---|---|---|---|
| typical | +0.025 | +0.034 | 1.17 | 46 | 3.5 |
| slow_cold | +0.005 | +0.026 | 0.69 | 147 | 3.1 |
| fast_hot | +0.049 | +0.007 | 1.63 | 33 | 3.8 |
| typical, reference (0.1 ns, trtol=1) | -0.158 | -0.038 | 1.16 | 7.4 | 3.9 |

Each corner starts at its own lock point at its own VIN (1.08 V at slow_cold, 1.32 V at fast_hot), from the loop bench's table through `benches/lock_start.inc`. At the reference the drift fell from -0.46 to -0.16 mV a decision, by the ratio of the hold capacitances with the starve gates (about 2.8 to 10.8 pF), but the unit is still only 7.4 times it, against the ten times wanted; over the up-down pairs, where the start's settling is over, it is 30 times.

The closed loop at the reference (`make reference-record`, doc/records/reference.md) then gave VOUT -0.040%, efficiency 62.62% and ripple 13.8 mV, against -0.042%, 62.80% and 14.3 mV at the rows' setting, so the figures agree within 0.2 points, but it reversed once in its five-decision window with a run of three, where the rows' setting reversed twice with runs of two. Where the drift comes from in the solver is not found; it stays in `signoff/pending` (loop_vctr_numerics).

The pump alone at the typical lock point (0.586 V, 344 ns pulses) gives 1.31 mV up and 1.29 mV down at code 0, against 1.148 and 1.127 mV before (`signoff sim benches/blocks.toml vctr_pump --corner typical --at vctr_low=0.586 --at vctr_high=0.586 --at tring=344e-9`). With VCTR at 1.0 V, only 80 to 200 mV below VIN, the up step at slow_cold is now -1.21 mV (0.09 mV before): the deeper kick of the larger meter turns the idle up legs on backwards when their drain has almost no room left. That point lies outside the operating range: the highest VCTR in use at slow_cold is the no-load point, 0.37 V below VIN, where the up step is 0.75 mV (VCTR = 0.75 and 0.85 V at VIN = 1.2 V).

The typical loop at 50 uA on the new cells reversed twice in its five-decision window with runs of at most two and the code at 0 (VOUT -0.042%, efficiency 62.8%, ripple 14.3 mV; `signoff sim signoff/doubler.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2`, commit 33aa39b's cells), where the CI run of 8c35a1f had one reversal and a run of four.

## fast_hot, 1.08 V lock point searched again

`python3 benches/lock_points.py benches/lock_points.inc --harvest --case fast_hot,1.08,50e-6`, after `signoff sim benches/records.toml lock_point --corner fast_hot --samples 0 --at iload=5e-05 --at vdd=1.08`, wrote 0.527 V in place of 0.670 V. The trial at 0.72 V fired the detector and was rejected. Trials at 0.570 and 0.554 V left VOUT 69.3 and 40.6 mV low, and the search ended without a bracket, so its 0.531 V is a straight line through those two trials, moved by -3.9 mV. The closed loop started there held VOUT 0.145% low with a mean VCTR of 0.526 V (CI of 10d4759), which confirms the point. The open-loop deck `benches/blocks/power_train_from_reset.sp` averages VOUT over fixed 1 us windows, about 12 ring periods at full speed and not whole periods, so its VOUT figures carry an error of a few millivolts. It adds its skew capacitors itself, because `benches/skew.inc` names the nodes of the doubler's instance.

## Block decks that stopped with 'timestep too small'

ring_frequency stopped with 'timestep too small' at typical and fast_hot, and sync_settle in 29 of its 40 cases, with the step held at 0.5 ns, and power_train_open_loop at typical with a 1 ns step. Newton failed where the flip of a latch or of a phase inverter fell inside one step. The three decks now hold the step at 0.2 ns, except at ring_frequency's floor point, where the half-slot ramps never reach their threshold and 0.5 ns is kept. ring_frequency also runs each point in chunks until ring node 0 has risen six times, and prints no figure when a point gives none. Single schematic runs (`signoff sim benches/blocks.toml BENCH --corner CORNER --samples 0`) then gave ring_frequency at typical (20.98 MHz at full speed, 37.6 kHz floor) and fast_hot (27.9 MHz, 80.3 kHz) and power_train_open_loop at typical (2.154 V, 71.7%, halves 178.1 degrees apart). ring_frequency at slow_cold ran past its 30-minute time-out, and the sync record was not run to its end with the new step (block_benches, sync_record_final_sizes).

## Lock points moved by the shield lanes

The vss lanes between each column's `sync_out` and ring node lanes (`doc/blocks/layout.md`, design notes) took away the 1.72 fF through which a ring node's fall kicked the other half's latch down in the middle of its ramp. In antiphase at typical, 80 uA and VCTR = 0.496 V the pair then ran at 4.76 MHz with VOUT at 2.105 V, against 4.71 MHz and 2.102 V before (open-loop copies of `benches/blocks/power_train_from_reset.sp`, not committed). The typical 80 uA loop case, started on the old table, reversed only once in its window with a run of four. Fix: `python3 benches/lock_points.py benches/lock_points.inc --jobs 3 --sweep build/lock_sweep_sync` (what `make lock-points-sweep` runs) took the thirteen loop cases on the new layout and wrote the table from their mean VCTR. The points moved by -1.3 to +1.9 mV. Started there, the six loop_lock cases (20 and 80 uA at each corner, `signoff sim signoff/doubler.toml loop --corner CORNER --samples 0 --at iload=20e-6,80e-6 --at vdd=VIN`, `build/lock_check`) reversed two to four times in their windows, except slow_cold and fast_hot at 80 uA, which reversed once with runs of four and three. The window of five decisions holds about one limit cycle, so its count of reversals depends on where in the cycle the loop starts, and the mean of a window that saw one reversal can be such a start again: slow_cold at 80 uA walked up four units from the mean of its own earlier run, with VOUT still 0.01% high at the end. `benches/lock_points.py --from-loop` therefore takes, where one exists, the start of a run that reversed at least twice in its window, and the mean otherwise. slow_cold at 80 uA started 1.5 mV higher (`--at vctr_offset=0.0015`) reversed twice with runs of two, and fast_hot at 80 uA reversed twice from the table's earlier point in the sweep, so the table (`--from-loop build/lock_sweep_sync build/lock_check`) holds those starts.

## Sign-off past two hours with the start-ups to lock

With the row antiphase_from_power_up in `signoff/doubler.toml`, CI did not finish its run of b7f81b0 within its two hours. signoff starts a configuration's cases in the order of its rows, with the locked rows first, so the two start-ups to lock, about 90 CPU-minutes each, began only after the 25 loop cases. Fix: the row and its bench stand in `signoff/doubler_power_up.toml`, which `make signoff` runs beside the other configurations from the start, and the other configurations run under nice so that the start-ups keep a core each. The clean-clone run of ee2bf23, before nice, took 101.4 minutes, and that of 3a2e0de, with nice, 93.4 minutes, in which the start-ups ended after 85 minutes and the doubler's loop cases, on the cores left to them, set the length of the run.
