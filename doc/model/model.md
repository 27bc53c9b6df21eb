# Behavioural model

The model in `ostinato/model.py` follows the doubler ring period by ring period and decision by decision. Its plant is the pair of extracted halves with their ladder and collapse detector, described by an output impedance, a charge returned each period, the ring frequency against VCTR and the input power by loss. Its loop is the comparator with its offset and noise, doubler_ctrl's step rule, the pump's step per unit at each code, and the detector. Every parameter comes from block simulations that the model bench makes at the corner it runs at, on the extracted doubler_half, so the model tracks the circuit and is never fitted to the closed-loop run it is compared with.

## Equations

| Group | Equation | Parameters, from the model bench |
|---|---|---|
| Slow switching limit | R_SSL = 1 / (C_fly f), every flying capacitor cycling once a ring period | C_fly, the ten cap_cmim of the extracted halves at the corner |
| Output impedance | R_out = sqrt(R_SSL² + R_FSL²) = 1 / (k C_fly f) | R_FSL, the best fit to the power-train currents |
| Pump current | I_pump = (2 VIN − VOUT) / R_out − f (C_rev (VOUT − VIN) + Q_rev) | C_rev and Q_rev, least squares at each R_FSL |
| Ring | ln f linear in VCTR between the measured points, and beyond them with the end slopes | power-train runs with VOUT on target |
| Conduction loss | I_pump (2 VIN − VOUT) | |
| Wiring loss | f · 10 Σ C_node (s VIN)², with s = 0.75 for top plates and 1 for every other node | C_node per stage and node kind, from the extracted netlist |
| Device, crowbar and static loss | f E_device + P_crowbar | least squares over the power-train runs, on what remains of P_in after 2 VIN I_pump and the wiring loss |
| Ladder and detector | VOUT / R_ladder + I_detector, drawn through the doubler | metered in the power-train runs and the detector's sweep |
| Comparator and level shifters | E_decision f / 5 | sensing run |
| Logic | P_logic (f / 3.75 MHz) (VIN / 1.2 V)² | `spice/logic_power.spice`, as the loop bench reads it |
| Efficiency | VOUT I_load / (VOUT I_load + all losses), at the lowest f that carries the load at 1.75 VIN | |
| Ripple | I_load (36° + e) / (360° f C_out) for an interleave error e up to 36°, where the events of the halves coincide | |
| Output | C_out dVOUT/dt = I_pump − VOUT / R_ladder − I_detector − I_load, solved exactly over each step | C_out = 100 pF of load and the 40 pF decap, both at the corner |
| Decision | every five ring periods: compare VOUT + offset + noise with 1.75 VIN at the end of the first, pulse the pump in the third by ±2^code u(code) | u(code) up and down from the pump run, offset from the sensing run, noise estimate from .noise |
| Collapse detector | VOUT below V_trip clears VCTR and holds the logic in reset | V_trip from the detector's sweep |

The power-train runs show k within 1% of 1 at 50 uA at every corner, because each charge transfer settles well within its half period. The split of the returned charge into C_rev and Q_rev is a fit and carries no physical meaning on its own. Only their sum at the working VOUT sets the current.

## Model bench

`benches/model/bench.py` is the command bench `model`. It writes its own decks into its run folder, includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in each, runs ngspice on one thread a deck, and writes `params.json`. It runs the closed-loop deck `benches/loop.sp` as it stands beside the block runs, measures it with `ostinato.measure loop`, and prints the model's efficiency minus the transistors' as `eta_gap_pts`. With `--blocks-only` it stops after the parameter file, which is how you take the parameters at slow_cold and fast_hot.

| Deck | What it simulates | Bound | CPU at typical (s) |
|---|---|---|---|
| capacitors | AC current of each cap_cmim size of the half at 1 MHz | one point | below 1 |
| train0 to train3 | both extracted halves with ladder, idle pump and detector, VOUT held at 1.75 VIN through an rsil resistor and VCTR through an rhigh resistor, supply paths metered as in `benches/losses.py`, at VCTR = 0, lock − 0.2 V, lock and lock + 0.12 V, where lock is the loop bench's starting VCTR at 50 uA from `benches/lock_points.inc` | 3.4 ring periods of a guessed frequency, rerun once longer if fewer than three edges came | 72, 120, 64, 108 |
| hold | the same at the lock point with VOUT held at 1.65 VIN | as above | 97 |
| pump | vctr_pump behind kit buffers, one pull_up and one pull_down at each code 0 to 5, pulses one ring period long, from the lock point | 24.5 us | 17 |
| sensing | ladder, level_up, comparator and level_down on a 24 mV ramp of VDIV − VIN over 49 decisions, supplies metered | 31.4 us | 30 |
| noise | the comparator with its clock high, the latch started at its balanced point, `.noise` from 1 kHz to half the ring frequency | one sweep | below 1 |
| detector | DC sweep of VOUT from 0 to 2 VIN | one sweep | below 1 |
| loop | `benches/loop.sp` at 50 uA | the deck's own count of chunks | 1,235 |

Run it at typical with

```
signoff sim signoff/doubler.toml model --corner typical --samples 0
```

## Agreement with the transistors

| Figure | typical, 50 uA | Source |
|---|---|---|
| Model efficiency | 63.00% | model, parameters from the extracted half |
| Transistor efficiency | 62.84% | extracted half, `benches/loop.sp` |
| eta_gap_pts | +0.15 points | |
| Ring frequency, model and transistors | 2.90 and 2.96 MHz | |

Both efficiencies include the logic estimate of `spice/logic_power.spice`. The figures come from one run of the model bench at typical, which took 1,760 CPU-seconds of ngspice, 1,235 of them in the loop deck, on a machine shared with other runs. The specification allows 3 points.

## Results

The tables and plots of efficiency, losses, ripple against phase error, open-loop VOUT against ring frequency, the limit cycle and the lock transients are in [results.md](results.md). The present results.md was made by `make model-record` on the cells of 784a93f (10 pF hold, 330 fF meters), which runs the model bench's block simulations (`signoff sim benches/records.toml model_blocks --corner CORNER`) at the three corners and then the model. Regenerate them from the parameter files of the three corners with

```
python3 -m ostinato.model --params TYPICAL.json SLOW_COLD.json FAST_HOT.json --out doc/model
```

Add `--grid` to print the step rule's grid of counts, and `--unit-scale N` to study a pump unit N times the measured one (or a hold capacitance N times smaller).

## Step rule

The step rule runs with RUN_FIRST = 5 and RUN_NEXT = 4, chosen on the model. RUN_FIRST must exceed the longest one-way run at lock, which is 3 at slow_cold at every load (4 at 80 uA when RUN_FIRST is 4), because the unit there is half the typical one and comparator noise lengthens the runs. RUN_NEXT must exceed the runs of 2 to 3 that the coarse search makes at codes 4 and 5 with one decision of loop delay, or the search hunts between those codes.

No pair meets the 20 us recovery with the present unit and codes 0 to 5. After a release from 80 to 20 uA, VCTR must rise by about 220 mV, well over a hundred units, and a decision at 20 uA takes about 4 us, so the release takes 37 to 46 us with the unit of the 10 pF hold. With the unit of the earlier 2 pF hold (0.5 to 1.8 mV), a coarse window of ±3% that forces code 5 brought every load event back within 24.7 us, and start-ups within 25.1 us of the start of the ramp, with the single-unit cycle kept. The figures are in results.md.

## Limits

- The power-train runs last three to four ring periods from a settled antiphase state with VOUT held. At slow_cold they put the open-loop VOUT on the rising side up to full speed (2.080 V at 50 uA), so the model does not reproduce the acquisition from power-up that stalls 4.3% low at full speed on the transistors.
- The detector acts at its static trip at once. The transistor detector fires lower in a fast collapse, because its sink needs about a microsecond to pull `sense` down.
- The ring frequency scales with VIN during a VIN ramp, and beyond the highest measured VCTR it follows the last measured slope, so the no-load state is an extrapolation.
- The pump unit is that of the pump alone. In the closed loop at typical a pulse moves VCTR by about 0.9 of it (1.17 mV against 1.31 mV, drift bench), because the starve gates add about 0.8 pF to the 10 pF hold; the model does not include that.
- The ripple takes each pump event as instantaneous and is an upper bound.
- The comparator's energy is taken at the sensing run's decision period of 0.6 us and scaled with the decision rate, static part included.
- The pump's energy per pulse is not included. Its idle draw from VIN is part of the power-train runs.
- The crowbar and static term is what a least-squares fit leaves over four or five power-train points, and at slow_cold it comes out at −1.2 uW, within the error of the fit.
