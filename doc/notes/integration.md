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

A closed-loop run must reach lock and then measure eight decisions, about 75 ring periods from reset. The first cut of the power train cost 25 CPU-seconds per ring period for two halves alone, almost all of it in PSP model evaluation. Leaner lower stages (19 instead of 27 devices) and `trtol=40` brought two halves to 8.4 s per period (frequency within 0.45% and VOUT within 0.02% of a run with the default trtol of 7). The whole doubler costs about 23 s per period at typical, of which vctr_pump takes about a quarter and the logic with its kit buffers about a tenth.

With the slimmer vctr_pump (24 instead of 74 devices) and `trtol=100`, the whole doubler costs 13 to 16 s per period at typical. The loop then needed 117 periods to lock and measure eight decisions at typical and 50 uA, because each of the binary search's five reversals has taken about three decisions, and the run cost 32 CPU-minutes.

Not fixed yet: a closed-loop run still costs more than the architecture's 8 CPU-minutes. The sign-off configuration cuts every bench at those 8 minutes, so CI stays short and the loop rows stand in `signoff/pending`, and `make loop` runs the typical case whole through `benches/records.toml`.

## Synchronizer pull-in

The loop bench starts half B 108 degrees from antiphase, with 3 fF more on each of its latch nodes. In `benches/blocks/sync_settle.sp` the halves did not pull in: half B stayed between 265 and 290 degrees behind half A for 39 ring periods with the 10 fF DC-block capacitors, and for 32 periods with 40 fF (a scratch copy of the cell, typical, trtol=40). A kick from the other half moves a latch node only while that node is on its starved ramp. From this start the kicks land while the latch nodes are held by their reset device or keeper, so the halves lock at the wrong phase.

In the closed loop at typical and 50 uA (`make loop`), from the same start, half B was still 32.8 degrees from antiphase after lock, 117 periods later, so it does pull in, but too slowly.

Not fixed yet: the synchronizer must inject where the other half's ramp is, or be stronger over the whole period. The antiphase and ripple rows stand in `signoff/pending`.

## Resampled waveforms padded with zeros

The loop and idle benches end their transient early, once the measurement has what it needs. They first resampled the waveforms with `linearize`, which fills the time grid up to the stop time of the `.tran` line. The idle run therefore wrote zeros after its last real point, and the measurement read a false clock edge and a negative input current, which the row then took as met.

Fix: the benches write ngspice's own time points, and the measurement drops repeated time points and refuses a window whose mean input current is not positive.

## Time steps longer than 0.5 ns

Runs of two halves with a maximum step of 1 or 2 ns stopped with "timestep too small" at vin, and a 2 ns limit also moved the ring frequency by 5%. A `.tran` line sets the maximum step to its print step unless it gives one, so the benches keep a print step of 0.5 ns. With `trtol=100` the ring frequency of two halves is within 0.2% and VOUT within 0.02% of a run with the default trtol of 7 (two halves, typical, 2 us, scratch copies of the loop bench's circuit).

## Closed loop started at the typical lock point at slow_cold

A slow_cold loop run started with VCTR at the typical lock point (0.63 V), where the slow ring is far too weak for 50 uA. VOUT fell to 1.0 V within 8 us, below what the comparator and level_up need on their VOUT supply, and no decision resolved afterwards. This is the collapse that the collapse detector must prevent on silicon.

Fix in the bench: the loop bench's control section moves the starting VCTR to the cold or hot corner's own lock point (0.30 V or 0.75 V), picked by the run's temperature. The detector itself is not built yet and stands in `signoff/pending`.

## Idle window not settled

The idle bench starts with VOUT at 1.75 VIN and VCTR at 0.95 VIN, and measures three whole ring periods after one period of settling. In the CI run VOUT was still climbing (2.32 V mean in the window, ring at 653 kHz), because with no load the ring still pumps faster than the ladder drains, and the loop has not yet pushed VCTR to its top. The 12.9 uA figure therefore also counts the charging of the output capacitance, so it lies above the settled no-load current.

Not fixed yet: a settled idle state needs a run long enough for the loop to reach its top, or a start at the state it settles in. The item stands in `signoff/pending`.
