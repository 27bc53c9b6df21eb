# ostinato-doubler datasheet

ostinato-doubler is a clockless capacitive voltage doubler on IHP SG13G2. It raises a battery rail VIN of 1.08 to 1.32 V to VOUT = 1.75·VIN for the stimulator and recording front end of a neural-stimulation chip, at loads of 20 to 80 uA, with no clock input, no second supply and no start-up circuit. Two stacked self-oscillating cells, each a five-stage ring of current-starved latched delay cells driving five 6 pF flying capacitors, run in antiphase, so that their ten pump events a ring period interleave. A StrongARM comparator, clocked from the ring, compares four-sevenths of VOUT with VIN once every five ring periods, and the control logic steps the control voltage VCTR through a switched-capacitor pump. VCTR sets the ring frequency and so the output impedance.

Every figure below names its source: the Python model (`ostinato/model.py`), the schematic with estimated wire loads, or the extracted layout of `doubler_half` (capacitance only) with the other blocks from their schematics. Figures marked as missed do not meet the specification yet and stand in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vin | supply | 1.08 to 1.32 V | battery rail |
| vout | supply out | 1.75·VIN | regulated output, 20 to 80 uA, with 100 pF of cap_cmim at the load |
| vss | ground | 0 V | substrate and ground |
| rst_n | input, VIN domain | 0 or VIN | logic reset, low until the SoC's power-on reset releases it |

## Operating conditions

| Condition | Value |
|---|---|
| VIN | 1.08 to 1.32 V, fed through 0.5 ohm with a 1 us ramp |
| Load | transistor sink of 20 to 80 uA in parallel with 100 pF of cap_cmim |
| Temperature | -20 to 70 C |
| Corners | typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors, capacitors and HBT at wcs), fast_hot (ff, 1.32 V, 70 C, bcs) |

## Characteristics

Unless a row names another run, the closed-loop, start-up, power-up and idle figures come from the clean-clone CI run of commit 3a2e0de (`.ci/run`), where `doubler_half` is extracted from its layout and the other blocks are simulated from their schematics with estimated wire loads. The loop bench measures over a window of five decisions from a settled start, with half B slowed by 3 fF on each latch node so that the halves start in antiphase. The power-up row starts both halves from 0 V with half B slowed by only 0.2%, so that they start nearly in phase.

| Figure | Limit | Value | Condition | Source, run |
|---|---|---|---|---|
| Mean VOUT error against 1.75·VIN | ±3% | +0.034% (typical), +0.008% (slow_cold), -0.004% (fast_hot) | 50 uA, closed loop | extracted half, `loop` |
| Mean VOUT error, 20 and 80 uA | ±3% | -0.009% to +0.081% at the three corners | 20 and 80 uA | extracted half, `loop` |
| Mean VOUT error over mismatch | ±3% | -0.175% to +0.360% in 12 samples | six seeds, 20 and 80 uA, typical | extracted half, `loop` |
| Efficiency, logic estimate included | at least 60% (72% stretch) | 62.9% typical, 66.8% slow_cold, 56.5% fast_hot (missed) | 50 uA | extracted half, `loop` |
| Efficiency at the VIN ends | at least 60% | 64.1% (typical) and 59.6% (fast_hot, missed) at 1.08 V; 61.6% (typical) and 65.4% (slow_cold) at 1.32 V | 50 uA | extracted half, `loop` |
| Peak-to-peak ripple over the window | at most 30 mV at 80 uA (15 mV stretch) | 9.1 mV (typical), 5.2 mV (slow_cold), 12.7 mV (fast_hot) | 80 uA, half B slowed by 3 fF on each latch node (about 2.8%) | extracted half, `loop` |
| Reversals in the five-decision window | at least 2 | 2 to 4 at every corner with runs of at most three (met); 0 to 4 over the mismatch samples | 20 and 80 uA | extracted half, `loop` |
| Phase of half B from antiphase, mean | at most 18 degrees | 1.4 to 5.1 degrees | 20 and 80 uA, half B slowed by 3 fF on each latch node (about 2.8%) | extracted half, `loop` |
| Phase of half B from antiphase after a start-up to lock | at most 18 degrees | 2.6 degrees (typical), 2.7 degrees (slow_cold); locked 33.4 and 34.0 us after the ramp began, with 6.9 and 4.2 mV of ripple over the five decisions after the lock | 1 us VIN ramp from 0 V, 80 uA, half B slowed by 1 fF on latch node 0 alone (about 0.2%) | extracted half, `acquire` in `signoff/doubler_power_up.toml` |
| Start-up to 90% of target | at most 20 us | 1.18, 1.83, 1.03 us | typical, slow_cold, fast_hot, 50 uA | extracted half, `startup` |
| No-load input current, logic estimate included | at most 30 uA | 5.35 uA (ring floor 43.8 kHz, VOUT 2.086 V) | typical | extracted half, `idle` |
| Model efficiency minus transistors | ±3 points | +0.28 points (transistors 62.91%) | typical, 50 uA | model and extracted half, `model` |
| Model efficiency at 50 uA | | 63.0%, 67.0%, 56.7% | typical, slow_cold, fast_hot | model, `doc/model/results.md` |
| Model recovery within 3% | at most 20 us | 12 to 21 us for start-ups from the ramp's start, 8 to 12 us for steps up, 37 to 46 us for the release from 80 to 20 uA and for a pulse train (missed); at most 16.5 us for every transient with a coarse window and a three-period spacing, not built | three corners | model, `doc/model/results.md` and `doc/model/release.md` |
| Recovery within 3% on transistors | at most 20 us | 11.2, 12.0, 15.6 us after a step from 20 to 80 uA; 11.7 us (slow_cold) and 9.0 us (fast_hot) after a step from no load to 80 uA; not within 20 us after the release from 80 to 20 uA at any corner (missed) | typical, slow_cold, fast_hot | extracted half, `make load-steps-record` at c2f8e58 and `make step-record` at 3db94c9+ (`doc/records/`) |
| Acquisition from power-up, 50 uA | lock, 90% within 20 us at slow_cold | 90% within 1.0 to 10.2 us in every case; locked 40 to 48 us after the ramp began with the 1 us ramp at every corner and the 10 us ramp at typical; no lock within 50 decisions with the 10 us ramp at slow_cold and fast_hot (missed), and slow_cold locked at 58.9 us when run again with 70 decisions | 1 us and 10 us VIN ramps, three corners | extracted half, `make acquire-record` at 782f4ad, and the 70-decision run with `--at decisions=70` at 6666dd6 (`doc/records/acquire.md`) |
| Ring frequency of one half at VCTR = 0 | at least 12 MHz | 17.9, 12.3, 23.9 MHz | typical, slow_cold, fast_hot | extracted half, `signoff run signoff/doubler_half.toml` |
| Ring floor with VCTR at VIN | below 56, 36, 91 kHz | 37.7, 16.0, 80.3 kHz | typical, slow_cold, fast_hot | schematic, `make blocks` at d3d8afe (`doc/records/blocks.md`) |
| Collapse detector trip | below the lowest VOUT in lock | 1.641, 1.629, 1.651 V | typical, slow_cold, fast_hot | schematic, `make blocks` |
| Comparator offset, sigma | at most 4 mV | 3.28 mV (20 seeds) | typical | schematic, `signoff sim benches/blocks.toml sensing_offset --samples 20` |
| Comparator noise at VOUT | | 0.37, 0.50, 0.32 mV rms, estimate from .noise | typical, slow_cold, fast_hot | schematic, `model` bench |
| Layout of one half | | 999.2 by 252.1 um, DRC and LVS clean | | `signoff run signoff/doubler_half.toml` |

## Model

The model follows the doubler ring period by ring period and decision by decision, with every parameter taken by the `model` bench from block simulations on the extracted half at its corner. It is compared with the transistors on the efficiency at typical and 50 uA (`model_agreement`). `doc/model/model.md` gives its equations and `doc/model/results.md` its tables.

![Efficiency against load, model](model/efficiency.png)

![Ripple against phase error, model](model/ripple.png)

![A train of 80 uA pulses on a 20 uA background, model](model/pulse_train.png)

## Control logic

doubler_ctrl is synthesisable SystemVerilog on VIN (`rtl/doubler_ctrl.sv`). It divides ring node 0 of half A by five, clocks the comparator, and issues one pull_up or pull_down pulse of one ring period for each resolved comparison. The step code starts at 32 units after reset, falls by one at each reversal, and rises by one after five one-way decisions at one unit or four at larger steps. `doc/blocks/control.md` describes its ports, registers and timing.

| Figure | Limit | Value | Condition | Source, run |
|---|---|---|---|---|
| Logic bench and reset test failures | 0 | 0 | | RTL, `logic` |
| Routed logic: violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0, at least 0 | 0, 10.88 ns, 0.090 ns | | routed design, `flow` |
| Logic power at 3.75 MHz and 1.2 V | 1.5 uW in the architecture | 1.44 uW | typical Liberty | routed design, `make flow` at a00b9a0 |

## Layout

One drawn `doubler_half` (Magic, `layout/doubler_half.tcl`) holds five stages with their flying capacitors, 20 pF of output decap and its half of the synchronizer. It measures 999.2 by 252.1 um and is DRC and LVS clean (`signoff run signoff/doubler_half.toml`). The doubler uses it twice. In every column a vss lane runs between the lane that carries the other half's latch node and this half's ring node, so that the pair does not lock in phase (`blocks/layout.md`).

![doubler_half](blocks/layout.png)
