# Design notes: crossings

The specification's corners pair slow devices with cold and low VIN, and fast devices with hot and high VIN. Before the corners count as closed, each block's shortest bench is run once at the crossings of those ranges. These runs are not part of CI.

## Crossings

`benches/crossings.toml` includes the locked limits file and adds three corners. The locked slow_cold corner is itself the crossing of slow devices, -20 C and 1.08 V, so it is run under its own name.

| Crossing | Devices | VIN | Temperature | Resistors, capacitors and HBT |
|---|---|---|---|---|
| slow_cold | ss | 1.08 V | -20 C | wcs |
| fast_hot_low_vin | ff | 1.08 V | 70 C | bcs |
| fast_hot_wcs_passives | ff | 1.32 V | 70 C | wcs |
| slow_cold_bcs_passives | ss | 1.08 V | -20 C | bcs |

For the passive crossings, every block that was run is worst with fast devices at 70 C and 1.32 V, and with slow devices at -20 C and 1.08 V. The block pages give the reason for each block in their Crossings sections.

The added corners also set the parameter `vin_nom` to their VIN, because `ctrl_cosim.sp` takes its supply from it.

## Running the crossings

```
make crossings-record
make crossings-record CROSSING_BENCHES="sensing_decisions ctrl_cosim"
make crossings-record CROSSING_CORNERS=slow_cold
```

The target runs each bench of `CROSSING_BENCHES` at each corner of `CROSSING_CORNERS` through `signoff sim benches/crossings.toml`, two runs at once, each in its own folder `build/records/crossings/BENCH.CORNER/`. It then writes `build/records/crossings.md` from every run folder present, including runs that failed. A run that signoff voids for an ngspice error is marked void in the table and its figures are left out, except the ring's points. The benches are `ring_frequency`, `sensing_decisions`, `upper_stage_switch`, `ctrl_cosim` and `sync_settle`, the same decks as in `benches/blocks.toml`. A whole run of the first four takes about 8 minutes.

`vctr_pump.sp` and `sync_settle.sp` do not run through `signoff sim` yet, because they name the PDK's models and set their own supply and temperature or include scratch copies of the cells. `sync_settle` is in the target for when its deck does. The pump is not.

## Failures

### Sensing bench void at -20 C

`sensing_decisions.sp` gave no figures at slow_cold and slow_cold_bcs_passives. The operating point diverged, gmin and source stepping failed, and KLU reported a singular matrix at the inner nodes of rhigh resistors (`xcmp.xr3`, `xladder.xr6`, `xladder.xr7`). The same deck with Sparse 1.3 found the operating point after dynamic gmin stepping. The 70 C crossings ran. `signoff sim benches/blocks.toml sensing_decisions --corner slow_cold`, which `make blocks` runs, was void in the same way with the deck of commit e929ff2, and runs with the mended deck.

Fix: `.options rshunt=1e12` in the deck, which ties every node to ground through 1e12 ohm. KLU stays, and the ladder current moves by less than 0.01%.

### Differential kick under-sampled

At slow_cold, with the 0.5 ns step, the differential kick of the first decision read 1.33, 1.89 and 2.03 mV with KLU and a shunt of 1e15 ohm, with Sparse 1.3 and no shunt, and with KLU and a shunt of 1e12 ohm. The other ±1 mV decisions read 1.59 to 1.65 mV in all three. The deck's `tran 0.5n` step sampled the kick's peak at a few points only. A reference with trtol=1 and a 0.1 ns maximum step gave 2.05 to 2.15 mV with KLU and with Sparse alike, and the deck's own trtol=100 with a 0.1 ns maximum step gave the same, 2.02 to 2.15 mV.

Fix: the deck runs `tran 0.1n 9.6u 0 0.1n`. A run takes about 45 s instead of 9 s.

### Differential kick above 2 mV at the cold crossings

With the step fixed, the kick at 1 mV until the decision was 2.15 mV at slow_cold and 2.24 mV at slow_cold_bcs_passives, against 2 mV. The kick is largest where the comparator is slowest and the filter capacitors are smallest. A narrower input pair of the same area (1.8/7 um) still gave 2.10 mV at slow_cold, so the coupling is not mainly through the pair's overlap capacitance.

Fix: C1 and C2 of the comparator go from 5 by 5 um to 6.5 by 6.5 um cap_cmim (about 40 to 65 fF). The kick is now 1.74 mV at slow_cold and 1.88 mV at slow_cold_bcs_passives, and the VDIV time constant rises from 88 to 109 ns at slow_cold, against 120 ns. The resolution time and energy barely move. The full figures are in the Crossings section of `doc/blocks/sensing.md`.

### Ring frequency void at every crossing

`ring_frequency.sp` stopped with "timestep too small" at node vin in 3 to 11 of its 11 points at every crossing, so signoff voids every run. At slow_cold the operating point failed too, and the floor point then ran at VCTR = 1 V instead of VIN. These are the ring's known convergence failure at vin and its floor above the no-load limit, on the cells before their rework. The ring is not changed here. The figures are in the Crossings section of `doc/blocks/power_train.md`.

## Run on the present cells

`make crossings-record` ran again at commit d3d8afe, on the cells with the 10 pF hold (the runs marked d3d8afe+ differ from it only in a new deck of `benches/blocks.toml` that no crossing runs). The sensing chain met its budgets at all four crossings: no wrong decision, resolution within 20.6 ns, at most 0.40 pJ a decision, a kick of at most 1.88 mV and a VDIV time constant of at most 108.6 ns. The upper stage ran at all four (on-resistance 474 to 1700 ohm, reverse charge 0.53 to 0.79%), and `ctrl_cosim` made no decision that differed from the comparator at any of them. `ring_frequency` stopped with 'timestep too small' at fast_hot_low_vin, fast_hot_wcs_passives and slow_cold_bcs_passives and ran past its time-out at slow_cold, and `sync_settle` stopped with 'timestep too small' at all four, so both are void there. The pump and the collapse detector are not run at the crossings.
