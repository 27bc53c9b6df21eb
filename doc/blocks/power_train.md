# Power train

Each `doubler_half` is a five-stage ring of latched delay cells (`lower_stage`) on VIN. Ring node k drives a tapered inverter chain onto the bottom plate of flying capacitor k (6 pF cap_cmim), and `upper_stage` k ties top plate k to VIN while that bottom plate is low and to VOUT while it is high. A `phase_inverter` on every ring node kicks the matching latch node of the other half through a 10 fF DC-block capacitor, which pulls the two halves into antiphase. Each half carries 20 pF of decap on vout.

## Lower stage

The latch node `lat` is charged by a long-channel PMOS (1.2/4 um) whose gate is VCTR, in series with a PMOS switch on the supply side that the previous ring node opens. The switch sits on the supply side so that the node between the two devices starts low, and no charge is shared into `lat` when charging begins. A narrow PMOS (0.15/30 um) with its gate at vss runs in parallel with the starve device and keeps the ring running with VCTR at VIN. An 84 fF cap_cmim on `lat` sets the delay. When `lat` crosses the threshold of the small sense inverter, a weak keeper snaps it to VIN, which gives a sharp edge. The reset NMOS pulls `lat` low as soon as the previous node rises, so only the rising edge of each stage is starved.

The bottom-plate driver is two inverters (2/4 um, then 8/16 um). Break-before-make uses the previous ring node `in` as the early signal and a sense inverter on the bottom plate:

| Signal | Logic | Effect |
|---|---|---|
| ndrv | in AND NOT bot | NMOS switch on only after the bottom plate has fallen, off one starved delay before it rises |
| pdrv | NOT (NOT in AND bot) | PMOS switch on only after the bottom plate has risen, off as soon as `in` rises, four gates before the bottom plate falls |

## Upper stage

The NMOS switch (hv, 16/0.45 um) has its source at VIN and bulk at vss. Its gate `gn` swings from VIN to about 2·VIN through a 200 fF bootstrap capacitor, and a cross-coupled hv NMOS pair clamps the low level to VIN. The PMOS switch (hv, 20/0.45 um) has its gate `gp` swing from VOUT down to about VOUT − VIN through a 250 fF capacitor, with a cross-coupled hv PMOS pair clamping the high level to VOUT. Two small hv PMOS tie the switch's n-well to whichever of top plate and VOUT is higher.

## Ports

| Cell | Ports (in order) |
|---|---|
| lower_stage | in vctr out lat bot ndrv ndrvb pdrv pdrvb vin vss |
| upper_stage | top ndrv ndrvb pdrv pdrvb vin vout vss |
| phase_inverter | in out vin vss |
| doubler_half | vin vout vctr vss clk sync_in0..4 sync_out0..4 |

In `doubler_half`, `clk` is ring node 0, `sync_in<k>` is the latch node of stage k, and `sync_out<k>` is the DC-blocked output of this half's phase inverter k. Tie each half's `sync_out<k>` to the other half's `sync_in<k>`.

## Running the benches

The leaf netlists that `make` writes have their `.subckt` line commented out, so the benches include subcircuit copies from `build/work/power_train/cells/`. Make them with:

```
make netlists
for c in lower_stage upper_stage phase_inverter; do
  sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$/d' \
    build/netlists/$c.spice > build/work/power_train/cells/$c.spice
done
```

Every bench sets `abstol=1e-10 vntol=1e-5`. With the default abstol, runs stopped with "timestep too small" at node vin.

## Results

All figures are from the schematic.

| Figure | Value | Deck, corner |
|---|---|---|
| Ring frequency at VCTR = 0.4, 0.5, 0.55, 0.6 V | 7.28, 4.95, 3.91, 3.00 MHz | scratch copy of `ring_frequency.sp` (0.5 pF bottom-plate load), typical |
| VCTR for 3.75 MHz | 0.56 V | same, interpolated |
| d ln f / d VCTR, 3 to 5 MHz | 4.7 to 5.3 per V | same |
| Full speed at VCTR = 0 | 11.6 MHz (starve W 1 um, before it was widened to 1.2 um) | same, slow_cold |
| NMOS switch on-resistance (Vsb = VIN) | 1.40 kohm | `upper_stage_switch.sp`, slow_cold |
| PMOS switch on-resistance | 1.20 kohm | `upper_stage_switch.sp`, slow_cold |
| Forward charge per event | 1.72 pC | `upper_stage_switch.sp`, slow_cold, 7.5 MHz |
| Reverse charge from VOUT per event | 9.9 fC (0.57%) | `upper_stage_switch.sp`, slow_cold |
| Reverse charge into VIN per event | 8.4 fC | `upper_stage_switch.sp`, slow_cold |
| Two halves, VCTR = 0.6 V, 50 uA: VOUT, phase | 2.148 V (still rising), 205 degrees | short copy of `power_train_open_loop.sp` (3 us), typical |
| CPU time per ring period, two halves | 24.7 s | same |

The efficiency printed by that short run (51%) counted the load's 50 uA reference current, which then came from vin. The reference now has its own supply, and the run has not been repeated.

## Design notes

- The starve switch first sat between the starve device and `lat`, so the node between them rested at VIN and dumped its charge into `lat` at every start of charging. The ring ran at a frequency that VCTR barely set. The switch was moved to the supply side.
- The first floor device (0.3/80 um) put about 100 fF of gate capacitance on `lat` and held full speed at typical to 11.6 MHz. It was replaced by a 0.15/30 um device.
- Drawn at minimum width (0.5 um), the bootstrap clamp pairs took many cycles to pull a switch gate back to its level after a wrong start. The NMOS gate then sat near 2·VIN while off and returned top-plate charge to VIN. The clamps were widened to 1.5 um.
- A version that took the break-before-make signals from `lat` instead of `in` stopped with "timestep too small" at every regeneration of `lat`, so it was dropped.
- With ngspice's default abstol, a capacitor on vin, or two halves with a load, stopped the run with "timestep too small" at node vin. `abstol=1e-10 vntol=1e-5` cures it.
- The ring only keeps time with a maximum step of 1 ns. At 5 ns the latch regeneration was placed late and the period came out 25% short.
