# Power train

Each `doubler_half` is a five-stage ring of latched delay cells (`lower_stage`) on VIN. Ring node k drives a tapered inverter chain onto the bottom plate of flying capacitor k (6 pF cap_cmim), and `upper_stage` k ties top plate k to VIN while that bottom plate is low and to VOUT while it is high. A `phase_inverter` for every stage kicks two latch nodes of the other half through 5 fF DC-block capacitors, which pulls the two halves into antiphase. Each half carries 20 pF of decap on vout.

## Lower stage

The latch node `lat` is charged by a long-channel PMOS (1.32/4 um) whose gate is VCTR, in series with a PMOS switch on the supply side that the previous ring node opens. The switch sits on the supply side so that the node between the two devices starts low, and no charge is shared into `lat` when charging begins. A narrow thick-oxide PMOS (0.3/160 um, Mfloor) with its gate at vss runs in parallel with the starve device and keeps the ring running with VCTR at VIN. An 84 fF cap_cmim on `lat` sets the delay. When `lat` crosses the threshold of the small sense inverter, a weak keeper snaps it to VIN, which gives a sharp edge. The keeper is fed through the supply-side switch, so it turns off as soon as the previous node rises and the reset NMOS pulls `lat` low without a fight. Only the rising edge of each stage is starved.

The ring inverter (4/2 um) drives the ring node `out` and, with no predriver, the bottom-plate driver (16/8 um). The bottom plate is therefore the inverse of `out` and follows the stage input `in`: it rises three gates after `in` rises and falls one starved delay after `in` falls. Break-before-make takes `in` as the early signal and reads the bottom plate directly. Each gate drives its bootstrap capacitor with no buffer:

| Signal | Logic | Effect |
|---|---|---|
| ndrv | NOR(in, bot) | NMOS switch on only after the bottom plate has fallen, off as soon as `in` rises, two gates before the bottom plate rises |
| pdrv | NAND(in, bot) | PMOS switch on only after the bottom plate has risen, off as soon as `in` falls, one starved delay before the bottom plate falls |

The clamp capacitors of the upper stage (its `ndrvb` and `pdrvb` inputs) are driven from the bottom plate, which is close enough to the complement of both drives. In the gaps where both switches are off, both clamp gates sit at their rail and the switch gate floats at its off level.

## Upper stage

The NMOS switch (hv, 16/0.45 um) has its source at VIN and bulk at vss. Its gate `gn` swings from VIN to about 2·VIN through a 200 fF bootstrap capacitor, and a cross-coupled hv NMOS pair clamps the low level to VIN. The PMOS switch (hv, 20/0.45 um) has its gate `gp` swing from VOUT down to about VOUT − VIN through a 250 fF capacitor, with a cross-coupled hv PMOS pair clamping the high level to VOUT. Two small hv PMOS tie the switch's n-well to whichever of top plate and VOUT is higher.

The clamp pair's own capacitors are smaller: 25 fF (4 by 4 um) on `gnb` and about 55 fF (6 by 6 um) on `gpb`. The PMOS clamp needs the larger one to start. From power-up `gp` takes the low level that its bootstrap capacitor gives it, and only the clamp restores the high level, so `gpb` must fall a threshold below VOUT. With 25 fF on the extracted half it fell only to 1.26 V at slow_cold, and the switch never turned off.

## Synchronizer

A slot is a fifth of the ring period, the time one latch node takes to ramp. Stage k of a half ramps for one slot from the fall of ring node k−1, is high for two slots and is held in reset for two, and stage k+1 starts its ramp three slots after stage k. In antiphase the other half lags by 2.5 slots.

Each half has five phase inverters. Phase inverter k has a ramp of its own that ring node k−1 starts and resets, exactly as it does the latch of stage k. Its starve PMOS, under VCTR, is half as wide as the delay cell's and charges about a quarter of the latch node's capacitance, so the ramp reaches the sense threshold half way through the slot. The ramp is sensed by a copy of the sense inverter at half its strength (the same ratio at 2.4 times the length and 1.2 times the width), which keeps the threshold of the delay cell on every corner, so its output `snap` falls close to mid-slot wherever the starve device carries most of the latch current. A keeper like the delay cell's, fed through the ramp's own charge switch, then snaps the ramp up, and two small inverters buffer `snap` onto `drive`. The falling edge of `drive` kicks latch nodes k+1 and k+3 of the other half through two 5 fF cap_cmim DC blocks, which sit at the far end of the wire so that the latch nodes carry no long wire. `drive` rises again when ring node k−1 rises and resets the ramp, three slots after the ramp started.

In antiphase, latch k+1 of the other half starts its ramp at the falling edge. If that half is early, the kick lands on a latch that is already ramping, pulls it down by about 55 mV and delays it by about a tenth of a slot. If it is late, the latch is still held by its reset device, which absorbs the kick. The kicks go both ways, so the restoring force changes sign at 180 degrees. The only dead band is the error of the kick's timing: with the falling edge at a share θ of the slot, the halves can rest anywhere between 144 + 72·θ and 216 − 72·θ degrees, and θ is measured below. The block into latch k+1 alone leaves two gaps, from 72 to 105 degrees and from 255 to 288 degrees, where no edge of either half lands on a ramp. A skewed pair drifts to the edge of such a gap and is held there by a rising edge, at 72 degrees with half A slower or 288 degrees with half B slower, where the pump events of the halves coincide. The block into latch k+3 lands one slot earlier in the target's cycle, pushes the offsets from 33 to 105 degrees (and 255 to 327) towards 180, and closes both gaps. The rising edges land on target ramps only at lags from 216 to 360 degrees, where they advance the target, which is again towards 180 degrees.

### Kick map

The table gives, for each lag of half B behind half A in quarter-slot steps, how far the kicks move that lag in one ring period. A positive figure means half B falls further behind. It comes from hand analysis with a linear ramp: each kick that lands on a ramping latch moves it by 5 fF × VIN over the latch node's capacitance (about 110 fF), a tenth of a slot or 7.2 degrees, so one DC block's five kicks a period move the lag by 36 degrees. A kick on a latch held in reset or high does nothing. The falling edge is taken at θ = 0.46 of a slot, from `ring_frequency.sp`. The 3 fF skew slows the half that carries it by 2.8%, 10 degrees a period.

| Lag (deg) | Lag (slots) | A's kicks on B | B's kicks on A | Both | Both, A slowed | Both, B slowed |
|---|---|---|---|---|---|---|
| 0 | 0.00 | -36 | +36 | 0 | -10 | +10 |
| 18 | 0.25 | 0 | +36 | +36 | +26 | +46 |
| 36 | 0.50 | +36 | +36 | +72 | +62 | +82 |
| 54 | 0.75 | +36 | +36 | +72 | +62 | +82 |
| 72 | 1.00 | +36 | +36 | +72 | +62 | +82 |
| 90 | 1.25 | +36 | +36 | +72 | +62 | +82 |
| 108 | 1.50 | +36 | +36 | +72 | +62 | +82 |
| 126 | 1.75 | +36 | +36 | +72 | +62 | +82 |
| 144 | 2.00 | +36 | 0 | +36 | +26 | +46 |
| 162 | 2.25 | +36 | 0 | +36 | +26 | +46 |
| 180 | 2.50 | 0 | 0 | 0 | -10 | +10 |
| 198 | 2.75 | 0 | -36 | -36 | -46 | -26 |
| 216 | 3.00 | 0 | -36 | -36 | -46 | -26 |
| 234 | 3.25 | -36 | -36 | -72 | -82 | -62 |
| 252 | 3.50 | -36 | -36 | -72 | -82 | -62 |
| 270 | 3.75 | -36 | -36 | -72 | -82 | -62 |
| 288 | 4.00 | -36 | -36 | -72 | -82 | -62 |
| 306 | 4.25 | -36 | -36 | -72 | -82 | -62 |
| 324 | 4.50 | -36 | -36 | -72 | -82 | -62 |
| 342 | 4.75 | -36 | 0 | -36 | -46 | -26 |

Every lag except 0 and 180 degrees is pushed towards 180 by at least 26 degrees a period with the skew on either half, against 10 degrees of skew. At 0 degrees the rising edges of both halves' drive lines land where each other's target ramps start, and the half that leads is advanced further, so in phase is unstable.

### In phase

The map takes quarter-slot steps, so it cannot show what happens within a gate delay of in phase, where a ring node of one half switches as the same latch of the other half crosses its threshold. Any coupling from ring node k of one half into latch node k of the other then kicks a late latch just before it trips, which pulls the halves together. The drawn half therefore keeps a vss lane between the lanes of these two nets, and their coupling is 0.10 fF (`layout.md`).

With half B slowed by 1 fF on latch node 0 alone, the closed loop started with both halves in the same state reaches antiphase after 5 ring periods at typical and 7 at slow_cold, and ends 1.2 and 1.6 degrees from it (50 uA, `make inphase-record` at 7ee9429, extracted half, `doc/records/inphase.md`). The row antiphase_from_power_up runs the start-up from a 1 us VIN ramp to lock at 80 uA with the same skew. It locked 33.4 us after the ramp began at typical and 34.0 us at slow_cold, with half B 2.6 and 2.7 degrees from antiphase and 6.9 and 4.2 mV of ripple over the five decisions after the lock (`signoff/doubler_power_up.toml` in the clean-clone CI run of 3a2e0de, extracted half).

Open loop at full speed (VCTR = 0), from an in-phase start, slow_cold left in phase with 0.2 fF on latch node 0 of half B (0.04%), the phase growing by about 1.5 times a period, and reached antiphase within 2.7 us. At typical the same start with 1 fF ended 52.5 degrees from in phase and stayed there for 1.3 us, to the end of the run, where the pump events of the halves are 16 degrees from coinciding. The loop slows the ring from full speed within a few microseconds of start-up, and at the lock points the map restores every lag towards 180 degrees. These runs were copies of `benches/blocks/power_train_from_reset.sp` with the in-phase state of `benches/settled_state.py`, not committed.

![Kick map](sync_map.png)

The lines in the plot are the hand analysis. The points are the phase steps from one period to the next in the 40 runs of `make sync-record` at commit 54672cc (schematic, before the final sizes), drawn by `python3 benches/sync_record.py build/signoff/sync_record build/records/sync_settle.md --plot doc/blocks/sync_map.png`. The runs pull in so fast that few points lie far from 180 degrees, and those lie a little below the hand figures, which take the whole of each kick as delay.

### Pull-in

The pull-in table and the ring sweep below were made with the earlier phase inverter, whose doubled sense inverter drove `drive` directly. The present one senses the ramp at the same threshold and carries the same ramp load, so the kick should land at the same share of the slot, but the ring sweep has not been run on it, and `make sync-record` ran on the earlier phase inverter only (`doc/records/sync_settle.md`).

`benches/blocks/sync_settle.sp` runs two halves with their load (100 pF and a 50 uA sink) at the loop bench's starting VCTR for the corner (0.633 V typical, 0.30 V slow_cold, where the pair runs at 2.63 and 6.25 MHz with the earlier phase inverter), with 3 fF more on every latch node of one half. `start` (0 to 9) puts half B 36·start degrees behind half A, each half a quarter slot off an edge, and `skew_half` puts the skew on half A (0) or half B (1). The bench counts 20 periods of half A and prints the phase of half B in each, the final phase error from 180 degrees, the interleave error (the distance of the phase modulo 72 degrees from 36), and the last period outside 18 degrees. You run one case with:

```
signoff sim benches/blocks.toml sync_settle --corner typical --at start=3 --at skew_half=1
```

`make sync-record` runs all 40 cases and writes `doc/records/sync_settle.md`. A case passes when half B lies within 18 degrees of antiphase in the 20th period. A case that gives no figure stays in the table as a miss. The table below was made by that command at commit 5e5a80e, from the schematic, with the final cell sizes (XMstarve 1.32 um, XMsense_n 0.7 um, phase inverter Mstarve 0.66 um and Mphase_n 1.4 um). The first-period column is the phase in the first whole period of half A, after the first kicks have acted, so it already differs from the start.

| Corner | Skewed half | Start (deg) | First period (deg) | Final phase (deg) | Error (deg) | Interleave error (deg) | Last period outside 18 deg | Ring (MHz) | Result |
|---|---|---|---|---|---|---|---|---|---|
| typical | A | 0 | none | none | none | none | none | none | MISSED, timestep too small at 7.39 us |
| typical | A | 36 | none | none | none | none | none | none | MISSED, timestep too small at 1.1 us |
| typical | A | 72 | none | none | none | none | none | none | MISSED, timestep too small at 3.71 us |
| typical | A | 108 | none | none | none | none | none | none | MISSED, timestep too small at 0.453 us |
| typical | A | 144 | 176.5 | 177.4 | 2.6 | 2.6 | 0 | 2.63 | met |
| typical | A | 180 | none | none | none | none | none | none | MISSED, timestep too small at 4.98 us |
| typical | A | 216 | none | none | none | none | none | none | MISSED, timestep too small at 1.44 us |
| typical | A | 252 | none | none | none | none | none | none | MISSED, timestep too small at 2.13 us |
| typical | A | 288 | none | none | none | none | none | none | MISSED, timestep too small at 7.15 us |
| typical | A | 324 | none | none | none | none | none | none | MISSED, timestep too small at 6.14 us |
| typical | B | 0 | 50.3 | 181.0 | 1.0 | 1.0 | 2 | 2.65 | met, timestep too small at 10.6 us |
| typical | B | 36 | 121.7 | 179.1 | 0.9 | 0.9 | 1 | 2.63 | met |
| typical | B | 72 | none | none | none | none | none | none | MISSED, timestep too small at 2.6 us |
| typical | B | 108 | none | none | none | none | none | none | MISSED, timestep too small at 2.29 us |
| typical | B | 144 | none | none | none | none | none | none | MISSED, timestep too small at 6.74 us |
| typical | B | 180 | 180.8 | 182.6 | 2.6 | 2.6 | 0 | 2.63 | met |
| typical | B | 216 | none | none | none | none | none | none | MISSED, timestep too small at 5.12 us |
| typical | B | 252 | 190.3 | 181.0 | 1.0 | 1.0 | 0 | 2.65 | met |
| typical | B | 288 | none | none | none | none | none | none | MISSED, timestep too small at 6.32 us |
| typical | B | 324 | none | none | none | none | none | none | MISSED, timestep too small at 1.29 us |
| slow_cold | A | 0 | 282.0 | 179.2 | 0.8 | 0.8 | 2 | 6.25 | met |
| slow_cold | A | 36 | 64.6 | 179.2 | 0.8 | 0.8 | 3 | 6.25 | met |
| slow_cold | A | 72 | 122.7 | 179.2 | 0.8 | 0.8 | 2 | 6.25 | met |
| slow_cold | A | 108 | 149.3 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | A | 144 | 171.5 | 179.3 | 0.7 | 0.7 | 0 | 6.25 | met |
| slow_cold | A | 180 | 179.3 | 179.1 | 0.9 | 0.9 | 0 | 6.25 | met |
| slow_cold | A | 216 | 180.7 | 179.2 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | A | 252 | 183.7 | 179.2 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | A | 288 | 199.6 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | A | 324 | 213.1 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | B | 0 | 30.8 | 180.9 | 0.9 | 0.9 | 3 | 6.25 | met |
| slow_cold | B | 36 | 84.9 | 180.9 | 0.9 | 0.9 | 2 | 6.25 | met |
| slow_cold | B | 72 | 142.6 | 180.9 | 0.9 | 0.9 | 1 | 6.25 | met |
| slow_cold | B | 108 | 164.9 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 144 | 180.6 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 180 | 180.7 | 180.9 | 0.9 | 0.9 | 0 | 6.25 | met |
| slow_cold | B | 216 | 188.4 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 252 | 196.1 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 288 | 216.8 | 180.9 | 0.9 | 0.9 | 1 | 6.25 | met |
| slow_cold | B | 324 | 232.3 | 180.9 | 0.9 | 0.9 | 2 | 6.25 | met |

The runs were started at commit 014a472, whose cells and `benches/blocks/sync_settle.sp` are those of 5e5a80e. Every missed case stopped with 'timestep too small', 13 of them at node vin and 2 at the branch of `vcontrol`, before its 20 periods were complete. No case that ran its 20 periods missed the limit.

At slow_cold every start pulled in, half B ending 0.7 to 0.9 degrees from antiphase at 6.25 MHz, within three periods. At typical only 5 of the 20 runs reached their 20th period, and those ended 0.9 to 2.6 degrees from antiphase. The other 15 stopped with 'timestep too small' between 0.45 and 7.4 us, 13 of them at node vin and 2 at the branch of the VCTR source, so they are counted as misses. Every run that gave figures met the limit, so the misses are solver stops, not a failure of the coupling. The cause of the stops is not traced yet. The last full record (commit 54672cc) had no such stop, and since then the floor device has moved its source to vin and XMstarve, XMsense_n and the phase inverter have been widened.

### Ring speed and kick timing

`benches/blocks/ring_frequency.sp` runs one ring with its five phase inverters, which kick 100 fF stand-ins for the other half's latch nodes. The other half's five phase inverters, held still, load this ring's latch nodes through their DC blocks, which is the whole load that the coupling puts on a latch node (two 5 fF blocks and two 1 fF stubs, and no gate). Every point runs with a 0.5 ns maximum step under the block configuration's options (trtol=100), and every point gave a figure at all three corners. The kick column is the fall of phase inverter 0's output in slots after ring node 4 falls, which is θ above, and −1 means that the half-slot ramp did not reach the threshold before its reset. The figures come from the schematic, by `signoff sim benches/blocks.toml ring_frequency --corner typical` and `--corner slow_cold` at commit d2d7842, and `--corner fast_hot` at commit c9ad388.

| VCTR (V) | typical (MHz) | kick (slot) | slow_cold (MHz) | kick (slot) | fast_hot (MHz) | kick (slot) |
|---|---|---|---|---|---|---|
| 0 | 18.00 | 0.468 | 12.98 | 0.446 | 22.96 | 0.481 |
| 0.2 | 12.77 | 0.472 | 7.91 | 0.455 | 17.92 | 0.482 |
| 0.3 | 10.09 | 0.477 | 5.50 | 0.464 | 15.25 | 0.486 |
| 0.4 | 7.52 | 0.482 | 3.37 | 0.480 | 12.53 | 0.491 |
| 0.5 | 5.16 | 0.492 | 1.71 | 0.536 | 9.89 | 0.496 |
| 0.55 | 4.09 | 0.502 | 1.13 | 0.625 | 8.60 | 0.498 |
| 0.6 | 3.14 | 0.518 | 0.740 | 0.873 | 7.36 | 0.504 |
| 0.65 | 2.33 | 0.549 | 0.519 | 1.805 | 6.17 | 0.510 |
| 0.7 | 1.67 | 0.614 | 0.432 | −1 | 5.06 | 0.519 |
| 0.8 | 0.851 | 1.159 | 0.408 | −1 | 3.14 | 0.559 |
| VIN | 0.568 | −1 | 0.408 | −1 | 0.751 | −1 |

Full speed at slow_cold is 12.98 MHz with the new coupling, above the 12 MHz that start-up needs, so `XMstarve` keeps its width. A latch node now carries two 5 fF blocks and 2 fF of stub, where it carried a 10 fF block and 10 fF of wire, and the phase inverter puts no gate on it. The steepest d ln f / d VCTR between 2 and 8.5 MHz is 6.0 per V at typical, 4.9 per V at slow_cold and 4.8 per V at fast_hot, and the floor (VCTR = VIN) is 568 kHz at typical, 408 kHz at slow_cold and 751 kHz at fast_hot.

The kick stays between 0.45 and 0.56 of a slot from full speed down to about 2.3 MHz at typical, 1.7 MHz at slow_cold and 3.1 MHz at fast_hot, which covers the 50 and 80 uA lock points. The 20 uA lock point at fast_hot (about 1.25 MHz, below 0.8 V) was not swept and is the case most at risk. Below that it comes later, because the delay cell's floor device (`XMfloor`) adds a share to the latch current that grows as the starve device turns off, and the half-slot ramp has no floor device. At 0.61 of a slot (typical, 1.67 MHz) the halves can rest within 8 degrees of antiphase, and beyond 0.75 of a slot the band would pass 18 degrees. Near the floor the ramp does not trip at all and the halves run free, which matters only with no load. A floor device of its own at half of `XMfloor`'s current would put twice that device's gate area on a node a quarter the size of `lat`, so the half-slot ramp relies on the much lower floor current that the no-load limit needs anyway.

### Closed loop

One closed-loop run was made from the settled state with the new coupling: `signoff sim benches/records.toml loop --corner typical --samples 0 --at iload=50e-6 --at vdd=1.2` (schematic, commit d2d7842, 630 CPU-seconds for 32.4 us). Half B stayed between 179.9 and 182.1 degrees behind half A in all 80 periods of the run, 180.8 degrees over the last ten, so the interleave error stayed below 2.1 degrees (read from the run's `loop.dat` at the mid-rail crossings of `clk_a` and `clk_b`). The loop itself found no lock within its 40 chunks, so the bench printed no figures. At the bench's starting VCTR of 0.633 V the pair now runs at 2.42 MHz, where the first circuit locked at 2.92 MHz, because the first coupling's kicks advanced every ramp they hit while the new ones only hold back the faster half. VOUT therefore started 3% low, and at single-unit steps the logic had moved VCTR only to 0.623 V (2.58 MHz) after 20 decisions. The starting VCTR of the loop bench must move to the new lock point, about 0.60 V at typical by extrapolation, and the cold and hot points with it.

### Design notes

- The first synchronizer drove each phase inverter from ring node k into latch node k of the other half. Every ring-node edge falls at a whole slot, and in antiphase every target ramp starts half way between, so each kick landed in the middle of a ramp and advanced it by the same amount wherever it landed. The coupling had no restoring force within 36 degrees of antiphase, and the halves drifted to where the kicks hit ramp boundaries, which is where the pump events coincide. Started 108 degrees short of antiphase with 3 fF of skew, half B stayed between 280 and 288 degrees for seven periods at typical, and the closed loop ended 32.8 degrees from antiphase. Fix: the mid-slot kick described above.
- The phase inverter first sensed its ramp with the sense inverter doubled in width, which also drove the drive line, and had no keeper. The starved ramp takes tens of nanoseconds to pass the threshold, and the inverter conducted from vin to vss all that time. On the extracted half at typical, 50 uA, the phase inverters drew 15.9 uW, more than a tenth of the doubler's input, of which the drive lines' wiring was 4.6 uW (`signoff sim benches/records.toml losses --corner typical`). A keeper on the ramp gated by `drive` saved only 2 uW, because `drive` falls slowly under its load and the keeper then fought the reset device. Fix: a sense inverter at a quarter of the first one's strength, a keeper gated by the lightly loaded `snap` and fed through the charge switch, and a buffer onto `drive`. The phase inverters now draw 9.5 uW, with 3.9 uW of it in the drive lines (`doc/notes/integration.md`, attempts 2 to 6).
- The delay cell's sense inverter (0.5/0.3 and 0.7/0.3 um) conducts from vin to vss while the starved latch ramp passes its threshold. On the extracted half at typical and 1.32 V the ten of them drew 6.9 uW, against 4.4 uW at 1.2 V. Fix: both widths halved, with the ratio and so the threshold kept (4.0 uW at 1.32 V). The ring at full speed fell from 13.59 to 12.43 MHz at slow_cold on the extraction, still above the 12 MHz that start-up needs.
- A kick at mid-slot needs an edge at half the sense threshold when it is taken from the latch node. `benches/blocks/phase_threshold.sp` shows that no inverter gets there in SG13G2. A strong NMOS (1/0.13 um) against a weak long PMOS (0.15/2 um) switches at 0.402, 0.454 and 0.341 V against the sense inverter's 0.532, 0.504 and 0.565 V (typical, slow_cold, fast_hot), 76%, 90% and 60% of it, because its threshold follows the NMOS threshold and the sense threshold does not. At 90% the kick comes at about 0.85 of a slot, and the halves could rest anywhere within 25 degrees of antiphase. Fix: the phase inverter times its own half-slot ramp from the same ring node and senses it with a copy of the sense inverter, whose threshold matches within 1% on all three corners.
- At fast_hot the `op` that `ring_frequency.sp` used to read VIN found no operating point (gmin and source stepping failed, then 'timestep too small' at vin), so every point of that run printed 0 MHz. The bench now reads VIN from a 1 ns transient, which starts from the initial conditions.
- A version of `sync_settle.sp` that ran its transient in chunks of 1 us with `stop when` and `resume` stopped with "timestep too small" at node vin 0.75 ns after the first chunk, every time, and at the same distance after a chunk of 0.7 us. The same deck run once to its stop time finished. The bench therefore runs once to a stop time that leaves 21 periods with a quarter to spare, and still counts the periods it measures.

## Ports

| Cell | Ports (in order) |
|---|---|
| lower_stage | in vctr out lat bot ndrv pdrv vin vss |
| upper_stage | top ndrv ndrvb pdrv pdrvb vin vout vss |
| phase_inverter | in vctr out_next out_third vin vss |
| doubler_half | vin vout vctr vss clk sync_in0..4 sync_out0..4 |

The lower stage has lost its `ndrvb` and `pdrvb` ports. In `doubler_half`, `bot<k>` feeds both of them on upper stage k, so the nets `ndrvb<k>` and `pdrvb<k>` no longer exist, nor do `outb` and `bsense` inside the lower stage. `clk` is ring node 0, `sync_in<k>` is the latch node of stage k, and `sync_out<k>` carries the DC-blocked kicks meant for latch node k of the other half (from this half's phase inverters k−1 and k−3). Tie each half's `sync_out<k>` to the other half's `sync_in<k>`.

## Running the benches

Every block bench runs through `signoff sim` on `benches/blocks.toml`, which supplies the kit's models, the corner and the leaf netlists that `make netlists` writes. Run one bench at one corner with, for example:

```
signoff sim benches/blocks.toml ring_frequency --corner slow_cold
```

`make blocks` runs every block bench at its corners and keeps each log under `build/records/blocks/`.

## Simulator settings

The benches take signoff's options (`method=gear reltol=1e-4 abstol=1e-10 vntol=1e-5 trtol=100 xtrtol=100`), KLU, and a maximum step of 0.5 ns, which is what the two-half decks need to converge. With the default abstol, runs stopped with "timestep too small" at node vin.

## Results

All figures in this table are from the schematic of the first circuit, except the upper stage's rows, which `make -j2 blocks` took on the present cell (`doc/records/blocks.md`). Decks named `power_speed/...` were copies of the benches, made before the benches ran through `signoff sim`; the figures of the revised ring and synchronizer are in their own sections.

| Figure | Value | Deck, corner |
|---|---|---|
| Ring frequency at VCTR = 0, 0.4, 0.5, 0.55, 0.6 V | 17.1, 7.10, 4.86, 3.85, 2.96 MHz | `power_speed/rp_tt_*.sp` (ring of `ring_frequency.sp`, one run a point), typical |
| d ln f / d VCTR, 3 to 7 MHz | 3.8 to 5.3 per V | same |
| Full speed at VCTR = 0 | 12.35 MHz | `power_speed/rp_sc_0.sp`, slow_cold |
| NMOS switch on-resistance (Vsb = VIN) | 1.40 kohm | `upper_stage_switch.sp` by `make -j2 blocks` on the present cell, slow_cold |
| PMOS switch on-resistance | 1.21 kohm | same |
| Forward charge per event | 1.71 pC | same, 7.5 MHz |
| Reverse charge from VOUT per event | 11.0 fC (0.65%) | same |
| Reverse charge into VIN per event | 3.8 fC | same |
| Two halves, VCTR = 0.56 V: ring frequency, VOUT | 4.45 MHz, 2.161 V | `power_speed/new_tr40.sp` (1.5 us), typical |
| CPU time per ring period, two halves | 8.4 s (25.5 s before the change, `speed/h_base1u.sp`) | same |
| Ring frequency at VCTR = 0, 0.3, 0.5, 0.6, 0.7 V | 17.07, 9.54, 4.85, 2.95, 1.57 MHz | `power_records/rf_tt.sp` (`ring_frequency.sp`, six points), typical, schematic |
| Floor frequency, VCTR = VIN = 1.2 V | 544 kHz, above the 500 kHz limit | same |
| Steepest d ln f / d VCTR, 2 to 8.5 MHz | 4.96 per V | same |
| Ring frequency at VCTR = 0, 0.3, 0.5, 0.6 V | 21.56, 14.36, 9.30, 6.90 MHz | `power_records/rf_fh.sp`, fast_hot, schematic |
| Ring frequency at VCTR = 0.7 V | none, the run stopped at 0.17 us | same |
| Floor frequency, VCTR = VIN = 1.32 V | 738 kHz, above the 500 kHz limit | same |
| Ring frequency at VCTR = 0, 0.3, 0.5 V | 12.35, 5.19, 1.61 MHz | `power_records/rf_sc.sp`, slow_cold, schematic |
| Ring frequency at VCTR = 0.6 and 0.7 V | below about 1 MHz (fewer than six rising edges in 6 us) | same |
| Floor frequency, VCTR = VIN = 1.08 V | none, the run stopped at 7.7 us | same |
| Open loop, 80 uA, VCTR = 0.49 V: VOUT, VOUT/VIN | 2.172 V, 1.810 | `power_records/ol_80u_tr40.sp` (`power_train_open_loop.sp`, ring periods 12 to 22), typical, schematic |
| Same run: efficiency, ripple | 73.8% (177 uW out of 240 uW), 9.2 mV | same |
| Same run: ring frequency, phase of half B | 6.08 MHz, 208 degrees | same |

The open-loop run at 50 uA and VCTR = 0.59 V (`power_speed/ol/ol_tt_50u.sp`, a copy of `power_train_open_loop.sp`) stopped with "timestep too small" at node vin after 1.96 us, before its measurement window. Efficiency, ripple and phase for the new stage have not been measured yet.

The ring sweep counts three periods a point from the third rising edge of ring node 0. The floor point runs with a 20 ns maximum step, which is less than 1% of its period. Every two-half run stopped with "timestep too small" at node vin. The 80 uA open-loop run stopped at 4.27 us, after its measurement window (1.84 to 3.49 us), and that window starts about four output time constants after the start. The other runs stopped before a window could close, so the table holds no 50 uA efficiency, no settled phase, no pull-in time and no trtol=7 comparison yet.

## Design notes

- The starve switch first sat between the starve device and `lat`, so the node between them rested at VIN and dumped its charge into `lat` at every start of charging. The ring ran at a frequency that VCTR barely set. The switch was moved to the supply side.
- The first floor device (0.3/80 um) put about 100 fF of gate capacitance on `lat` and held full speed at typical to 11.6 MHz. It was replaced by a 0.15/30 um device.
- Drawn at minimum width (0.5 um), the bootstrap clamp pairs took many cycles to pull a switch gate back to its level after a wrong start. The NMOS gate then sat near 2·VIN while off and returned top-plate charge to VIN. The clamps were widened to 1.5 um.
- A version that took the break-before-make signals from `lat` instead of `in` stopped with "timestep too small" at every regeneration of `lat`, so it was dropped.
- With ngspice's default abstol, a capacitor on vin, or two halves with a load, stopped the run with "timestep too small" at node vin. `abstol=1e-10 vntol=1e-5` cures it.
- The ring only keeps time with a maximum step of 1 ns. At 5 ns the latch regeneration was placed late and the period came out 25% short.
- The first ring-frequency sweep with the new stage stopped after its first point. In the bench's control loop, `let freqs[i]` fails once `tran` has made a new current plot, so the copies used for the results run one deck per VCTR point instead.
- A copy of the old open-loop deck at VCTR = 0.56 V stopped with "timestep too small" at node vin after 82 ns, where the same deck at 0.6 V had run. Convergence at vin is marginal with reltol=1e-4, so a failed run should be retried at a nearby VCTR before anything else is changed.
- The bottom-plate driver, the NOR and NAND gates and the ring inverter were six separate gates in series per pump event, and each edge cost tens of sub-30 ps timesteps. Taking the driver input from the ring node, dropping the bottom-plate sense inverter and the gate buffers, and driving the clamp capacitors from the bottom plate cut the lower stage from 27 to 19 MOS. On its own this gave 1.7 times less CPU time per ring period, and trtol=40 gave the rest.
- The same vin convergence failure stopped the 50 uA open-loop run of the new stage at VCTR = 0.59 V after 1.96 us. It is not yet fixed. A stiffer vin (a decap in the bench) or a retry at a nearby VCTR should be tried first.
- The floor device (0.15/30 um PMOS with its gate at vss) sets a floor of 544 kHz at typical and 738 kHz at fast_hot, so the ring never slows to the 500 kHz limit at VCTR = VIN. The floor current must drop by at least a third at fast_hot, for example with a longer device, while the slow_cold floor stays above 50 kHz. That floor is not yet known.
- The vin convergence failure is not confined to the two-half benches. The single ring of `ring_frequency.sp` stopped with "timestep too small" at node vin at fast_hot, VCTR = 0.7 V (0.17 us), and at slow_cold, VCTR = VIN (7.7 us). Each VCTR point must be checked for an aborted run before its frequency is trusted, because a failed `meas` leaves no new value.
- A bench decap of 100 pF cap_cmim on vin did not cure the failure. It made it come earlier, at 0.60 us instead of 0.90 us for the in-phase start of `sync_settle.sp` and at 0.69 us instead of 1.96 us for the 50 uA open-loop run at VCTR = 0.59 V. The decap is therefore not kept in the benches.
- The sweep loop of `ring_frequency.sp` now keeps its vectors in the constants plot (`setplot const` after `op`), so every point is measured and printed in one run.

## Crossings

The upper stage and the ring were run with their shortest benches at the crossings of the specification's ranges, which `doc/notes/crossings.md` defines. Make the table with:

```
make crossings-record CROSSING_BENCHES="upper_stage_switch ring_frequency"
```

All figures are from the schematic with estimated wire loads, from commit 7dc4293, whose power-train cells are those of e929ff2.

### Upper stage

Slow devices with bcs passives are taken at -20 C and 1.08 V, where the bootstrap capacitors are smallest and the NMOS switch has the least overdrive. Fast devices with wcs passives are taken at 70 C and 1.32 V, where VOUT is highest and the fastest switches drive the heaviest plates, which is where reverse charge would grow.

| Crossing | NMOS on-resistance, ohm | PMOS on-resistance, ohm | Reverse charge from VOUT | Forward charge per event, pC |
|---|---|---|---|---|
| slow_cold | 1401 | 1209 | 0.64% | 1.70 |
| fast_hot_low_vin | 887 | 977 | 0.65% | 1.43 |
| fast_hot_wcs_passives | 473 | 685 | 0.53% | 2.14 |
| slow_cold_bcs_passives | 1700 | 1293 | 0.78% | 1.39 |

Every run completed. This page sets no number for the switch, so nothing was mended. The highest on-resistance, 1.70 kohm with slow devices and bcs passives, gives a time constant of about 9 ns with the flying capacitor at bcs, against a half period of 67 ns in the bench.

### Ring

These figures are of the lower stage and phase inverter before the change of the ring floor and synchronizer. Fast devices with wcs passives are taken at 70 C and 1.32 V, where the devices hold the floor high while the wcs resistors lower the ladder current that sets the no-load limit. Slow devices with bcs passives are taken at -20 C and 1.08 V, where full speed is lowest.

Each entry is the ring frequency in MHz. "stop" marks a point whose run stopped with "timestep too small" before its sixth rising edge, and "slow" a point with fewer than six rising edges in its run (1.5 us below 0.45 V, 6 us up to 0.8 V).

| VCTR | slow_cold | fast_hot_low_vin | fast_hot_wcs_passives | slow_cold_bcs_passives |
|---|---|---|---|---|
| 0 V | 12.44 | 17.06 | 19.47 | 14.19 |
| 0.2 V | 7.51 | 11.91 | 14.99 | stop |
| 0.3 V | 5.20 | 9.19 | stop | 6.06 |
| 0.4 V | slow | stop | 10.35 | 3.72 |
| 0.5 V | 1.61 | 4.40 | 8.08 | 1.90 |
| 0.55 V | stop | 3.41 | 6.99 | stop |
| 0.6 V | stop | 2.55 | stop | stop |
| 0.65 V | slow | 1.83 | 4.99 | slow |
| 0.7 V | slow | 1.29 | stop | slow |
| 0.8 V | slow | slow | stop | slow |
| VIN (floor) | stop, at 1 V | stop | stop | 0.458 |
| Timestep stops in the run | 4 | 3 | 11 | 4 |

signoff voids every one of these runs, because each has at least one "timestep too small" stop at node vin, the convergence failure described under Design notes. Some points stopped after their sixth rising edge and still gave a frequency. At slow_cold the operating point itself failed, so the bench's floor point ran at VCTR = 1 V instead of VIN. The bench's 1.5 us run at 0.4 V is also too short for slow_cold. Full speed stays above 12 MHz at every crossing. The one floor figure, 458 kHz with slow devices and bcs passives, is far above the 36 kHz no-load limit at slow_cold, as the floor is at every corner. The ring is not changed here, because its floor and the synchronizer are being reworked.

### Synchronizer

`sync_settle.sp` is part of `make crossings-record`, but it was not run at the crossings. The deck still names the PDK's models and includes scratch copies of the cells, so it does not run through `signoff sim` yet.
