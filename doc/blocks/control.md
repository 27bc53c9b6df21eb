# Control: doubler_ctrl and vctr_pump

The loop control has two parts. doubler_ctrl is synthesisable SystemVerilog on VIN that divides ring node 0 of half A by five, clocks the comparator and issues one pull_up or pull_down pulse per decision. vctr_pump turns each pulse into a fixed charge on the 2 pF hold capacitor that sets VCTR. A pull_up pulse raises VCTR, which slows the ring.

## doubler_ctrl

### Ports

| Port | Direction | Function |
|---|---|---|
| clk | input | ring node 0 of half A, through a kit buffer |
| rst_n | input | asynchronous reset from the SoC, active low |
| cmp_p | input | comparator output after level_down, high when VOUT is too high |
| cmp_n | input | comparator output after level_down, high when VOUT is too low |
| cmp_clk | output | comparator clock, high for one ring period in five |
| pull_up | output | one ring period long, raises VCTR |
| pull_down | output | one ring period long, lowers VCTR |
| step[2:0] | output | step code, 0 is 1 unit and 5 is 32 units |

### Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| reset_sync | 2 | 0 | reset release on the ring clock |
| phase | 3 | 0 | ring period count modulo five, codes 5 to 7 return to 0 |
| cmp_clk | 1 | 0 | output flop, set for phase 0 |
| pending | 1 | 0 | the last comparison resolved |
| last_up | 1 | 0 | direction of the last resolved decision |
| have_direction | 1 | 0 | a decision has been made since reset |
| step | 3 | 0 | step code |
| run | 4 | 0 | same-direction pulses at code 0, less one |
| pull_up, pull_down | 2 | 0 | output flops |

That is 18 flops. Every output comes straight from a flop, so the buffers downstream never see a glitch.

### Timing

rst_n is asserted asynchronously and released through two flops on the rising edge of clk. The count then runs 0 to 4, one step per rising edge. cmp_clk is high while the count is 0. At the edge that ends that period the comparator is sampled and the step code is updated. The pulse follows one period later, while the count is 2, so the step code is stable a full period before the pump acts on it. The next comparison starts two periods after the pulse ends, so the loop delay is one decision.

A comparison resolves when exactly one of cmp_p and cmp_n is high. When both are low or both are high, no pulse is issued and no state changes.

### Step rule

The first decision after reset uses code 5. A decision in the opposite direction to the previous one lowers the code by one, down to 0. After 16 decisions in one direction at code 0, the next decision in that direction uses code 5 again. A reversal at code 0 restarts the count of 16.

### Cosimulation

The logic runs in ngspice through d_cosim with a library that Verilator builds. vlnggen lists ports in its own order and names the library after the first source file that ends in `.v`. For this reason the wrapper `doubler_ctrl_cosim` has one input and one output vector, and it is passed to vlnggen through a `.v` link. Build the library from the repository root:

```
mkdir -p build/cosim
ln -sf ../../rtl/doubler_ctrl_cosim.sv build/cosim/doubler_ctrl_cosim.v
cd build/cosim && ngspice vlnggen -- -Wall --top-module doubler_ctrl_cosim \
  ../../rtl/doubler_ctrl.sv doubler_ctrl_cosim.v
```

This writes `build/cosim/doubler_ctrl_cosim.so`. The shim maps vector bits to instance pins MSB first:

```
Alogic [cmp_n_d cmp_p_d rst_n_d clk_d] [step2_d step1_d step0_d pull_down_d pull_up_d cmp_clk_d] ctrl_cosim
.model ctrl_cosim d_cosim simulation="build/cosim/doubler_ctrl_cosim.so"
.model ctrl_adc adc_bridge in_low={vin_nom/2} in_high={vin_nom/2} rise_delay=100p fall_delay=100p
.model ctrl_dac dac_bridge out_low=0 out_high={vin_nom} out_undef={vin_nom/2} t_rise=100p t_fall=100p
```

The path in `simulation` is relative to the working directory, so the decks are run from the repository root. The subcircuit `ctrl_logic` in `benches/blocks/ctrl_cosim.sp` contains the bridges, the d_cosim instance and a kit buffer (sg13g2_buf_1 on VIN) on every input and output. It can be copied into a parent subcircuit as it is. Note that one buffer is added to the path of clk, so cmp_clk and the pulses trail ring node 0 by two buffer delays.

### Settled start

The loop bench starts at the lock point, so replaying the binary search from reset would only cost time. It loads `build/cosim/doubler_ctrl_settled_cosim.so`, built from `benches/cosim/doubler_ctrl_settled_cosim.sv`, which wraps the same `doubler_ctrl` and presets its registers at time zero:

| Register | Preset | Reason |
|---|---|---|
| reset_sync | 2'b11 | reset released, so rst_n must be high from the start |
| phase | 4 | cmp_clk rises at the first ring edge, and the first decision samples a comparison clocked for a whole period |
| step | 0 | single-unit steps |
| run | 0 | no run of same-direction decisions |
| have_direction | 1 | the first decision is not taken as the first after reset |
| last_up | 0 | any value; the measurement counts reversals only between pulses it sees |
| pending | 0 | no pulse before the first clocked decision |

The benches choose the model by including `spice/ctrl_cosim.spice` (from reset) or `benches/ctrl_settled.spice` (settled), because `doubler` itself leaves the model `ctrl_cosim` to its bench.

### Power

`spice/logic_power.spice` sets `logic_power_w` to 5.2 uW at 1.2 V and 3.75 MHz. The figure is a conservative estimate from the typical Liberty, and its derivation is in the file. About 70% of it is the clock pin energy of the 18 flops.

## vctr_pump

```
.subckt vctr_pump pull_up pull_down step0 step1 step2 vctr vin vss
```

Each direction is a charge meter. A pulse kicks the bottom plate of a 65 fF cap_cmim by VIN, and the charge that returns through an hv diode is copied into VCTR by hv mirror legs. The step code sets the mirror ratio without a decoder, because 2^code = (1 + step0)(1 + 3 step1 + 15 step2) for the codes 0 to 5 (step1 and step2 are never high together). The diode has two 8-unit halves, and the source of one half sits on a step bit, so that half is off when step0 is high and the ratio doubles. The legs are 1, 3 and 15 units. The 1-unit leg is always on, and the sources of the other two sit on step1 and step2 (up) or on their inverses (down), so an idle leg has its source at the wrong rail and cannot conduct. The charge copied by a saturated leg does not depend on VCTR, so up and down steps stay close over the VCTR range.

The kick drivers have L = 1 um, which spreads the kick over several nanoseconds. With a fast edge the meter node peaks high enough to turn on an idle leg backwards (from its source line into VCTR). Note that the step inputs therefore carry the leg and diode currents (peaks of some tens of microamperes for a few nanoseconds), so they must be driven by kit buffers on VIN.

The hv legs with L = 1 um also isolate the hold capacitor between pulses. An lv device at zero gate voltage leaks about 3 nA at fast_hot, while the hv leg leaks well under 1 pA. Before each kick the reset of the meter node is released one gate delay earlier, and at the end of the pulse the reset returns first, so the return edge of the bottom plate moves no charge into VCTR.

VCTR has no path to VIN other than the off legs, so it powers up at 0 V (full ring speed). No collapse detector has been added yet, so there is no vout port.

The pump has 24 MOS devices (the previous version with a thermometer decoder and switched legs had 74), and the typical run of `benches/blocks/vctr_pump.sp` takes 20 s instead of 45 s.

### Ports

| Port | Direction | Function |
|---|---|---|
| pull_up | input | from a kit buffer on VIN, raises VCTR by one step |
| pull_down | input | from a kit buffer on VIN, lowers VCTR by one step |
| step0, step1, step2 | input | step code from doubler_ctrl |
| vctr | output | control voltage on the 2 pF hold capacitor |
| vin | supply | 1.08 to 1.32 V |
| vss | ground | |

### Results

All figures are from the schematic, with wire loads, from `benches/blocks/vctr_pump.sp` with 267 ns pulses through kit buffers. The fast_hot run is the same deck with mos_ff, cap_bcs, res_bcs, 1.32 V and 70 C. The limits are 0.6 to 1.5 mV per unit and a droop below 0.1 unit in 4 us at fast_hot.

| Corner | VCTR | Up, code 0 | Down, code 0 | Up, code 5 per unit | Down, code 5 per unit | Drift in 4 us at code 5 |
|---|---|---|---|---|---|---|
| typical | 0.2 V | 1.13 mV | 0.92 mV | 1.00 mV | 0.86 mV | 0.0003 unit |
| typical | 1.0 V | 1.04 mV | 1.21 mV | 0.96 mV | 1.10 mV | 0.0002 unit |
| fast_hot | 0.2 V | 1.72 mV | 1.34 mV | 1.54 mV | 1.34 mV | 0.013 unit |
| fast_hot | 1.0 V | 1.67 mV | 1.82 mV | 1.50 mV | 1.67 mV | 0.011 unit |

The same typical deck with step1 driven instead of step0 and step2 gives 1.12 mV up and 0.93 mV down per unit at code 2 and 0.2 V, and 1.08 mV up and 1.20 mV down at 1.0 V.

At power-up (VIN ramped from 0 to 1.2 V in 1 us, pulses and step bits held low, typical) VCTR stays below 1.5 mV for 5 us.

`benches/blocks/ctrl_cosim.sp` (typical, schematic of the kit buffers) drives doubler_ctrl through 30 decisions with a comparator pattern. Every pulse direction and step code matched the step rule, and the pulse areas gave 21 pull_up and 7 pull_down pulses, as expected. The run takes about 105 s.

### Known limits

- At fast_hot the unit reaches 1.82 mV, above 1.5 mV, because VIN, the diode threshold and the kick all move the same way. The slow_cold corner has not been run.
- Up and down differ by up to 1.28 to 1 (fast_hot, code 0, 0.2 V). The down legs lose charge at low VCTR, where their drain voltage is small, and the up legs at high VCTR.
- Codes 1, 3 and 4 have not been simulated on their own. They use the same diode halves and legs as codes 0, 2 and 5.
- The pulse width has only been tested at 267 ns. The charge of a mirror grows slowly with the pulse width, by about 15% from 130 to 800 ns in an early test of one leg.
- The logic estimate is five times the 1 uW budget. Gating the clock of the 13 flops that change only once per decision would remove most of it.

## Design notes

- vlnggen names its output after the first `.v` argument and ignores `.sv` files for this purpose, so with only `.sv` sources it wrote `.so` into the working directory. The wrapper is now passed through a `.v` link.
- In an ngspice `.control` block, `>` inside `let` is read as an output redirect. The bench uses `gt`.
- `compose ... values -1 -1` is parsed as arithmetic, which turned the expected direction list into nonsense and every decision into a mismatch. The directions are now coded 0, 1 and 2.
- The first pulse count included half a pulse after the last decision, because the run ended in the middle of it. The run now ends before the next pulse slot.
- The kit models need `psp103_nqs.osdi` as well as `psp103.osdi`. Without it every kit model printed an "Unknown model type" warning.
- A first pump sketch used lv devices on VCTR. At fast_hot an lv NMOS with its gate at 0 V leaks about 3 nA, which would droop VCTR by 6 mV in 4 us. The legs that touch VCTR are now hv with L = 1 um.
- In the first pump, the sources of unselected legs floated near VIN and dumped their charge into VCTR at each kick. The code 0 up step was 1.36 mV against 0.83 mV down (typical, VCTR at 0.2 V). An idle leg now has its source tied to its gate, and the two became 0.67 and 0.59 mV before the charge capacitors were resized.
- In the first version of the slim pump the kick drivers were minimum lv inverters. At fast_hot the down step at code 0 and 0.2 V was 0.87 mV against 1.96 mV up, because the fast kick raised the meter node enough to turn on the idle 15-unit leg from its source line into VCTR. The kick drivers now have L = 1 um, and the down step became 1.53 mV before the kick capacitors were reduced from 74 to 65 fF.

## Crossings

The logic between kit buffers was run with `ctrl_cosim.sp` at the crossings of the specification's ranges, which `doc/notes/crossings.md` defines. The bench has no kit passives, so the passive crossings change only the buffers' devices. Fast devices are taken at 70 C and 1.32 V, and slow devices at -20 C and 1.08 V. The bench takes its supply from the parameter `vin_nom`, not from `vdd`, so the added corners set `vin_nom` to their VIN and the make target passes `--at vin_nom=1.08` at slow_cold. Make the table with:

```
make crossings-record CROSSING_BENCHES=ctrl_cosim
```

| Crossing | VIN in the run | Decision mismatches out of 30 |
|---|---|---|
| slow_cold | 1.08 V | 0 |
| fast_hot_low_vin | 1.08 V | 0 |
| fast_hot_wcs_passives | 1.32 V | 0 |
| slow_cold_bcs_passives | 1.08 V | 0 |

The figures are from the schematic of the kit buffers with the RTL in d_cosim, at commit 7dc4293. Every decision matched the step rule at every crossing.

`vctr_pump.sp` was not run at the crossings. It is not on `benches/blocks.toml`, and it names the PDK's models and sets its own supply and temperature, so it cannot run through `signoff sim` as it is.
