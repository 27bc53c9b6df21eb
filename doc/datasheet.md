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

RESULTS_TABLE

## Model

The model follows the doubler ring period by ring period and decision by decision, with every parameter taken by the `model` bench from block simulations on the extracted half at its corner. It is compared with the transistors on the efficiency at typical and 50 uA (`model_agreement`). `doc/model/model.md` gives its equations and `doc/model/results.md` its tables.

![Efficiency against load, model](model/efficiency.png)

![Ripple against phase error, model](model/ripple.png)

![A train of 80 uA pulses on a 20 uA background, model](model/pulse_train.png)

## Control logic

doubler_ctrl is synthesisable SystemVerilog on VIN (`rtl/doubler_ctrl.sv`). It divides ring node 0 of half A by five, clocks the comparator, and issues one pull_up or pull_down pulse of one ring period for each resolved comparison. The step code starts at 32 units after reset, falls by one at each reversal, and rises by one after five one-way decisions at one unit or four at larger steps. `doc/blocks/control.md` describes its ports, registers and timing.

LOGIC_TABLE

## Layout

One drawn `doubler_half` (Magic, `layout/doubler_half.tcl`) holds five stages with their flying capacitors, 20 pF of output decap and its half of the synchronizer. It measures 999.2 by 252.1 um and is DRC and LVS clean (`signoff run signoff/doubler_half.toml`). The doubler uses it twice.

![doubler_half](blocks/layout.png)
