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

Not fixed yet: a symmetric pump unit would shorten the cycle and the window. It is listed under the pump's unit in `signoff/pending`.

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

## Closed loop started at the typical lock point at slow_cold

A slow_cold loop run started with VCTR at the typical lock point (0.63 V), where the slow ring is far too weak for 50 uA. VOUT fell to 1.0 V within 8 us, below what the comparator and level_up need on their VOUT supply, and no decision resolved afterwards. This is the collapse that the collapse detector must prevent on silicon.

Fix in the bench: the loop bench's control section moves the starting VCTR to the cold or hot corner's own lock point (0.30 V or 0.75 V), picked by the run's temperature. The detector itself is not built yet and stands in `signoff/pending`.

## Idle window not settled

The idle bench starts with VOUT at 1.75 VIN and VCTR at 0.95 VIN, and measures three whole ring periods after one period of settling. In the CI run VOUT was still climbing (2.32 V mean in the window, ring at 653 kHz), because with no load the ring still pumps faster than the ladder drains, and the loop has not yet pushed VCTR to its top. The 12.9 uA figure therefore also counts the charging of the output capacitance, so it lies above the settled no-load current.

Not fixed yet: a settled idle state needs a run long enough for the loop to reach its top, or a start at the state it settles in. The item stands in `signoff/pending`.

## Loop runs that stop with 'timestep too small'

In the CI run of commit afbc514 two loop cases stopped with "timestep too small, cause unrecorded" even at the 0.5 ns step: typical at 1.32 V and 50 uA (at 6.8 us) and fast_hot at 80 uA (at 6.1 us). The cause is the latch flip described under the longer steps above, which the 0.5 ns step does not always avoid. The bench's chunk loop then resumes a simulation that has already aborted, and ngspice starts the transient again, so such a run spends its CPU time to no use before it ends with no figure.

Fix: the chunk loops of the loop, acquisition and in-phase benches now stop as soon as a chunk ends short of its stop time, and print the time at which the transient stopped. The step failure itself is not cured, so such a case still gives no figure.

## Starting VCTR at every corner, VIN and load

The loop bench started slow_cold and fast_hot at fixed points (0.30 V and 0.75 V) and every VIN at its corner's point, so those runs never reached two reversals within 20 decisions. One unit is about 1 mV of VCTR, so a start must lie within a few millivolts of the lock point.

Fix: `benches/lock_point.sp` holds the logic in reset (the pump idle), settles VOUT for eight ring periods at a trial VCTR, averages it over the next four, and brackets the VCTR at which it sits on target (five trials). `make lock-points` runs it at the thirteen corner, VIN and load cases of the loop rows and writes `benches/lock_points.inc`, which the loop bench reads. The closed loop settles below that idle point: at typical and 50 uA on the schematic the idle point was 0.6369 V and the loop's mean VCTR 0.6310 V, because the limit cycle's pulses and VCTR's droop between them lower the mean. The table therefore moves every point by 3.9 mV, the start that opened the window soonest at typical (13.1 us). At slow_cold and 50 uA on the schematic that start (0.4393 V) opened the window at 13.1 us too, with VOUT +0.03%, efficiency 74.2% and ripple 13.1 mV (`signoff sim benches/records.toml loop --corner slow_cold --at iload=50e-6 --at vdd=1.08`, before the half was drawn).

The extracted half runs slower at the same VCTR than the schematic, so the table must be made again on the extracted core whenever the half changes: a typical run started at the schematic's point was still 15 mV above lock after 13 decisions.

## Initial conditions on the extracted half

The extracted doubler_half is flat, and nets inside its stage cells carry names such as `xlower0_latb`. ngspice warns about an `.ic` on a node that does not exist when the value is a number, but stops with ".ic syntax error" when the value is an expression such as `{1*vdd}`, so one state file cannot name both the schematic's and the extraction's nets. `benches/settled_state.py` writes the extraction's names, because every deck that includes its states simulates the drawn half.

## Lock points on the extracted half

`make lock-points` on the extracted half (the table now in `benches/lock_points.inc`) put the typical, 50 uA start at 0.5885 V, and the loop opened its window at 11.1 us (`make loop`, 648 CPU-s for 20.25 us). The searches are slow: each trial runs 22 ring periods at the fast switching limit, and a case at 20 uA takes about 8 minutes a trial. The table was therefore taken with `--harvest` from the trials logged before the searches were stopped. The slow_cold and typical cases at their own VIN had converged to within 1 mV of VOUT (20 uA within about 8 mV). The VIN ends and every fast_hot case had not: at fast_hot several trials stopped with 'timestep too small' and count as stalled rings, so the fast_hot entries are not lock points, and the 80 uA entry even lies above the 50 uA one.

## Efficiency on the extracted half

The same typical run gave 58.2% efficiency (107.4 uW out, 180.2 uW in), against 70.7% for the schematic of the first circuit. The drawn half carries more than the schematic's wire estimates: 129 fF on each bottom plate against 40 fF, 95 fF on each ring node, and 76 to 97 fF on each phase inverter's drive net against 14 fF, and the 160 um floor device doubles the width of each stage column. This is the first attempt at the efficiency rows on the extracted core. The next steps are the floor device stood upright or under the bus, which brings the columns and ring nodes back, and shorter drive nets.

## Acquisition from reset stalls at full speed at slow_cold

`make acquire-record` at slow_cold and 50 uA, on the extracted half at commit 014a472, reached 90% of target 2.35 us after the supply ramp began, but never locked. VCTR powers up at 0, and every decision found VOUT low and issued a pull_down (56 pull_down pulses, no pull_up), so VCTR stayed below 10 mV and the ring at full speed (12.6 MHz, halves within 0.1 degree of antiphase). VOUT settled at 1.823 V, 3.5% below its 1.89 V target, for the whole 25 us of the run. The loop bench, started at the slow_cold lock point (VCTR 0.40 V, about a quarter of the frequency), holds VOUT on target at the same corner and load, so on the extracted half VOUT most likely falls again as the ring speeds up towards full speed. From reset the loop starts on the wrong side of that maximum, where a pull_down lowers VOUT further, and it cannot leave.

Not fixed yet. The frequency at which VOUT peaks at slow_cold must be found with the open-loop bench on the extracted half, and either the full speed must stay below it (a floor on VCTR once the detector lets go, or a weaker starve device), or the losses that make VOUT fall at high frequency (the extracted bottom-plate and drive-net loads) must come down.

## Load steps from 20 to 80 uA and back

`make load-steps-record` at typical on the extracted half (commit 494a97c) starts locked at 20 uA. The step to 80 uA pulled VOUT 496 mV down to 1.604 V, below the detector's trip, and the restarted search brought VOUT back within 3% in 14.5 us. The step back to 20 uA raised VOUT to 2.300 V (+9.5%), and 20 us later it was still more than 3% high. The most likely cause is the step rule. By the time the load falls, the logic has reached single-unit steps with the ring fast, so it needs many decisions at one unit, each about 4 us at 20 uA, before the step returns to 32 units. The run did not record the step code, so this is not shown yet.

Not fixed yet. The step down needs the search to re-arm sooner than after 16 decisions in one direction, or a larger step for an error as large as this one.
