# Sensing

The sensing path tells the loop whether VOUT is above or below 1.75·VIN. An rhigh ladder divides VOUT by 7/4 to VDIV, and a StrongARM comparator on VOUT compares VDIV with VIN once a decision. The comparator clock comes from the VIN-domain logic through `level_up`, and the two comparator outputs return to the VIN domain through `level_down`.

When you assert the VIN-domain clock, the comparator leaves reset and exactly one of the two outputs goes high. `outp` high means VDIV is above VIN, so VOUT is too high. While the clock is low, both outputs are low.

```
 vout ─┬─ ladder ── vdiv ─────────────► inp ┐
       │                                    ├ comparator ─ outp, outn ─► level_down ─► logic (VIN)
       │        vin ──── 514k replica ─► gn ┘      ▲ clk
       └───────────────── level_up ◄── clock (0/VIN)
```

## Ports

| Cell | Port order | Domain | Notes |
|---|---|---|---|
| `ladder` | `vout vdiv vss` | VOUT | VDIV = 4/7·VOUT |
| `comparator` | `clk inp inn outp outn vout vss` | VOUT | `clk`, `outp` and `outn` swing 0 to VOUT. Connect `inp` to VDIV and `inn` to VIN |
| `level_up` | `in out vin vout vss` | VIN to VOUT | non-inverting |
| `level_down` | `inp inn outp outn vin vss` | VOUT to VIN | two non-inverting channels |

## Design

### Ladder

The ladder is seven equal rhigh units (0.8 um by 168 um, about 300 kohm at typical), and VDIV is taken four units above vss. Every unit is the same device, so the ratio does not depend on the sheet resistance corner. The 0.8 um width comes from the matching budget of the ladder ratio. The ladder draws 0.95 uA at typical. Seen from VDIV its source resistance is 3R parallel 4R, about 514 kohm at typical and 760 kohm at slow_cold.

### Comparator

The comparator is a StrongARM latch built from sg13_hv devices on VOUT, with an NMOS input pair so that it keeps working when VOUT droops to VIN.

The kickback of the input pair is the main design problem. When the clock rises, the tail node falls by several hundred millivolts and pulls the input gates through Cgs. On a 514 kohm node with the filter capacitance that the loop can afford (tau below 120 ns), this common-mode kick is 80 to 160 mV, and no input pair that meets the offset target can make it small. The comparator therefore gives its VIN input the same source impedance as VDIV. Inside the cell, `inn` reaches the M2 gate (net `gn`) through a replica of the ladder's Thevenin resistance, three rhigh units in parallel with four, and both gates carry the same cap_cmim and the same wire load. The kick then lands on both inputs equally and is mostly common mode. Note that the replica assumes the ladder drives `inp` directly. If a wire or a filter is added on VDIV, the same must be added on `gn`.

The `gn` wire load is 5 fF, because it mirrors both the 2 fF of `inp` inside the comparator and the 3 fF vdiv wire in `ladder`. The P and Q nodes have no reset devices. They precharge through the latch NMOS to about one threshold below VOUT, which saves energy and clock load.

| Device | Size (W/L, um) | Reason |
|---|---|---|
| M0 tail | 0.3/3 | weak, so the tail swings less and the kick stays small |
| M1, M2 input pair | 2.5/5 | 12.5 um2 each for about 2.8 mV of pair sigma |
| M3, M4 latch NMOS | 1/1 | long for matching |
| M5, M6 latch PMOS | 1/1 | long for matching |
| M7, M8 reset | 0.3/0.4 | minimum, to keep the clock load small |
| M9 to M12 output inverters | 0.3/1 | small and long, to limit crowbar current while the latch nodes fall slowly |
| C1, C2 | cap_cmim 6.5 by 6.5 | about 65 fF each, so the kickback stays below 2 mV at the cold crossings and the VDIV time constant below 120 ns |
| R1 to R7 | rhigh 0.8/168 | ladder units, 3 parallel 4 gives the ladder's source resistance |

### Level shifters

`level_up` is a cross-coupled shifter. An sg13_lv inverter on VIN makes the complement of the clock, two sg13_hv NMOS (1/0.45) pull down against weak sg13_hv PMOS (0.3/1), and an sg13_hv inverter on VOUT drives the comparator clock. The NMOS must overcome the PMOS with only 1.08 V on their gates at slow_cold.

`level_down` uses, for each channel, an inverter on VIN whose devices are sg13_hv because its gate sees VOUT, followed by an sg13_lv inverter on VIN that restores the polarity. Neither cell draws static current.

## Testbenches

The benches are plain ngspice decks in `benches/blocks/`.

| Deck | What it does |
|---|---|
| `sensing_decisions.sp` | ladder fed from a VOUT source (1 ohm, 100 pF of cap_cmim), VIN through 0.5 ohm, clock from a pulse through `sg13g2_buf_1`, comparator with `level_up` and `level_down`, outputs loaded by `sg13g2_buf_1`. Six decisions at +1, −1, +1, −1, +20 and −20 mV of VDIV − VIN, clock high for 250 ns every 1.25 us. It prints the ladder current, the VDIV time constant (.ac with the comparator in reset), and for every decision the sign, the resolution time, the energy and the kickback |
| `sensing_offset.sp` | the same chain with the mismatch model sections. VDIV − VIN ramps from −12 to +12 mV over 49 decisions (0.5 mV a decision) and the deck prints the trip point as `offset_mv` |

The definitions used in the results are the following:
- Resolution time runs from the VIN-domain clock at the buffer output (VIN/2) to the first `level_down` output crossing VIN/2.
- Comparator energy is the charge from VOUT into the comparator's `vout` pin over one whole clock period, times VOUT. The `level_up` figure is its VOUT pin over the same period.
- The common-mode kick is the largest drop of VDIV during the clock-high phase.
- The differential kick is the largest change of `inp` − `gn` from the clock edge until the latch nodes have split by 50 mV, which is where the decision is made. After that point the regeneration kicks the inputs apart, but the decision is already taken.
- The residual is VDIV − 4/7·VOUT just before the next clock edge.

Every deck runs through `signoff sim benches/blocks.toml BENCH --corner CORNER`, which supplies the models, the corner and the cells (`make blocks` runs them all). The results table below comes from the present cell, and the Crossings section gives the figures at the crossings.

## Results

All figures are from the schematic with estimated wire loads and the present cell (filter capacitors of 6.5 by 6.5 um), from `make -j2 blocks`, which runs `signoff sim benches/blocks.toml sensing_decisions --corner CORNER --samples 0` (`doc/records/blocks.md`).

| Figure | typical | slow_cold | fast_hot | Limit |
|---|---|---|---|---|
| Wrong decisions out of 6 | 0 | 0 | 0 | 0 |
| Resolution time at 1 mV, ns | 15.8 | 20.6 | 14.1 | 100 at slow_cold |
| Comparator energy a decision, pJ | 0.27 | 0.18 | 0.40 | 0.5 |
| `level_up` energy a decision, pJ | 0.14 | 0.11 | 0.17 | |
| `level_down` energy a decision (VIN), pJ | 0.020 | 0.015 | 0.039 | |
| Differential kick at 1 mV until the decision, mV | 1.64 | 1.74 | 1.30 | 2 |
| Common-mode kick on VDIV, mV | 116 | 80 | 150 | |
| Residual at the next decision, mV | 0.02 | 0.06 | 0.02 | |
| VDIV time constant, ns | 75 | 109 | 48 | 120 |
| Ladder current, uA | 0.95 | 0.61 | 1.53 | |
| Ladder ratio error, % | −0.0008 | −0.0010 | −0.0006 | |

The input-referred offset from `sensing_offset.sp` at typical with mismatch (seeds 1 to 20, schematic) has a mean of 0.0 mV and a sigma of 2.7 mV (limit 4 mV), with samples from −5.5 to +4.1 mV. The step of 0.5 mV a decision adds about 0.15 mV rms of quantization.

At a deep droop (VOUT = VIN = 1.08 V, slow_cold) every decision is correctly `outn`, in at most 41 ns. The deck prints `wrong_decisions = 3` there, because it counts against the alternating signs of the normal run. The crossings give six correct decisions as well:

| Figure | fast_hot at 1.08 V | slow_cold at 1.32 V |
|---|---|---|
| Resolution time at 1 mV, ns | 19.0 | 13.5 |
| Comparator energy a decision, pJ | 0.23 | 0.31 |
| Differential kick at 1 mV until the decision, mV | 1.27 | 1.42 |
| VDIV time constant, ns | 40 | 87 |

The energy of the comparator, `level_up` and `level_down` together is 0.42 pJ a decision at typical, about 0.3 uW at the 750 kHz decision rate of 50 uA.

## Design notes

- **Systematic offset from an unequal wire load.** The first cut decided wrongly at −1 mV at typical. The ladder's 3 fF vdiv wire made the `inp` node larger than the replica node `gn`, so the 120 mV common-mode kick of the strong first tail (2/0.45 um) split unequally and left about 2 mV of differential kick at the decision. The fix was to give `gn` the mirrored wire load (5 fF), and to make the tail weak so that the tail swing and the kick fall.
- **Energy above 0.5 pJ at fast_hot.** With a very weak tail (0.3/8 um) the comparator took 0.82 pJ at fast_hot. The latch nodes fell slowly in common mode, and the output inverters (0.5/0.45 and 1/0.4 um) conducted crowbar current for the whole time. The fix was a tail of 0.3/3 um, output inverters of 0.3/1 um, minimum reset devices and no reset on P and Q, which gave 0.40 pJ.
- **VDIV time constant above the limit at slow_cold.** With 8 by 8 um filter capacitors the .ac time constant was 135 ns at slow_cold, against 120 ns. The ladder's own distributed capacitance adds to the filter, and at slow_cold the rhigh units are about 440 kohm. The fix was 5 by 5 um capacitors (88 ns). The common-mode kick grew from about 100 to 129 mV at typical, and the differential kick from 0.9 to 1.4 mV.

## Known limits

- The common-mode kick on VDIV (89 to 162 mV) is far above 2 mV. The loop sees only the differential part at the decision instant, which meets 2 mV, and the kick has decayed to below 0.05 mV by the next decision. A preamplifier or a sampled input would be needed to make the raw kick small.
- The differential kick depends on the capacitance of `inp` and `gn` matching to about 1%. A layout that adds wire on one side only will shift the offset, so extraction must check both nets.
- The offset was estimated from 20 samples at typical only.
- The P and Q nodes precharge to one threshold below VOUT, so the latch NMOS conducts from the first instant of a decision. This makes the latch mismatch count more in the offset than in a fully reset StrongARM.

## Crossings

The sensing chain was run with `sensing_decisions.sp` at the crossings of the specification's ranges, which `doc/notes/crossings.md` defines. Slow devices with bcs passives are taken at -20 C and 1.08 V, where the comparator is slow and the smaller filter capacitors take the largest kick. Fast devices with wcs passives are taken at 70 C and 1.32 V, where the comparator's energy is highest. Make the table with:

```
make crossings-record CROSSING_BENCHES=sensing_decisions
```

All figures are from the schematic with estimated wire loads. The first-bench rows come from the decks of commit 3f8b1e2, the mended bench with 5 um capacitors from commit c84fe77, and the rows with 6.5 um capacitors, the current cell (C1 and C2 of 6.5 by 6.5 um, about 65 fF each), from commit 7dc4293.

| Crossing | Bench and cell | Wrong decisions | Resolution at 1 mV, ns | Comparator energy, pJ | Differential kick, mV | VDIV time constant, ns | Ladder current, uA |
|---|---|---|---|---|---|---|---|
| slow_cold | first bench, 5 um caps | void | void | void | void | void | void |
| slow_cold_bcs_passives | first bench, 5 um caps | void | void | void | void | void | void |
| fast_hot_low_vin | first bench, 5 um caps | 0 | 18.9 | 0.24 | 1.83 | 40 | 1.25 |
| fast_hot_wcs_passives | first bench, 5 um caps | 0 | 14.5 | 0.40 | 1.26 | 71 | 0.92 |
| slow_cold | mended bench, 5 um caps | 0 | 21.1 | 0.18 | **2.15** | 88 | 0.61 |
| fast_hot_low_vin | mended bench, 5 um caps | 0 | 19.0 | 0.24 | 1.97 | 40 | 1.25 |
| fast_hot_wcs_passives | mended bench, 5 um caps | 0 | 14.7 | 0.41 | 1.41 | 71 | 0.92 |
| slow_cold_bcs_passives | mended bench, 5 um caps | 0 | 20.4 | 0.18 | **2.24** | 49 | 1.02 |
| slow_cold | mended bench, 6.5 um caps | 0 | 20.6 | 0.18 | 1.74 | 109 | 0.61 |
| fast_hot_low_vin | mended bench, 6.5 um caps | 0 | 18.7 | 0.23 | 1.54 | 48 | 1.25 |
| fast_hot_wcs_passives | mended bench, 6.5 um caps | 0 | 14.3 | 0.40 | 1.25 | 88 | 0.92 |
| slow_cold_bcs_passives | mended bench, 6.5 um caps | 0 | 20.0 | 0.18 | 1.88 | 59 | 1.02 |
| Limit | | 0 | 100 | 0.5 | 2 | 120 | |

The first bench gave no figures at -20 C, because its operating point diverged under KLU. With that fixed and the step held to 0.1 ns, the differential kick came out at 2.15 mV at slow_cold and 2.24 mV at slow_cold_bcs_passives, above 2 mV. The 0.5 ns step had sampled past its peak. Larger filter capacitors brought the kick under 2 mV at every crossing and left the VDIV time constant at 109 ns at slow_cold. The causes and the runs are in `doc/notes/crossings.md`.

The same bench and cell at the specification's other corners (`signoff sim benches/blocks.toml sensing_decisions --corner typical`, and `fast_hot`) gave these figures, which replace the kick and time constant of the Results table above for the current cell:

| Corner | Resolution at 1 mV, ns | Comparator energy, pJ | Differential kick, mV | VDIV time constant, ns |
|---|---|---|---|---|
| typical | 15.8 | 0.27 | 1.64 | 75 |
| fast_hot | 14.1 | 0.40 | 1.30 | 48 |

The larger capacitors do not move the offset. `signoff sim benches/blocks.toml sensing_offset --corner typical --samples 20` gave a sigma of 3.28 mV (samples from -6.14 to +6.84 mV) with the 6.5 um capacitors and 3.32 mV (-6.32 to +6.65 mV) with the 5 um ones, on signoff's mismatch seeds 1 to 20. These seeds give a larger sigma than the 2.7 mV above, which came from other seeds, and both stay under 4 mV.
