# ostinato-doubler

ostinato-doubler is a clockless capacitive voltage doubler on IHP SG13G2 for the stimulator and recording
front end of a battery-powered neural-stimulation chip. It raises VIN (1.08 to 1.32 V) to VOUT = 1.75·VIN
for loads of 20 to 80 uA, with no clock input and no second supply. Two stacked self-oscillating cells,
each a five-stage ring of latched delay cells driving five 6 pF flying capacitors, are held in antiphase
by a synchronizer, so that their ten pump events a ring period interleave. A StrongARM comparator,
clocked from the ring, compares four-sevenths of VOUT with VIN, and the control logic steps the control
voltage VCTR, which sets the ring frequency and so the output impedance.

```
 VIN ──0.5 ohm── vin ─┬────────────────────────────────────────────────┐
                      │   doubler_half A              doubler_half B   │
                      │  ┌────────────────────┐      ┌────────────────────┐
            VCTR ─────┼─►│ 5 lower_stage      │      │ 5 lower_stage      │◄── VCTR
                      │  │ 5 upper_stage      │      │ 5 upper_stage      │
                      │  │ 5 cap_cmim fly 6 pF├─vout─┤ 5 cap_cmim fly 6 pF│
                      │  │ decap 20 pF        │      │ decap 20 pF        │
                      │  │ 5 phase_inverter ──┼─────►│ latch nodes        │  antiphase
                      │  │ latch nodes ◄──────┼──────┤ 5 phase_inverter   │  injection
                      │  └───────┬────────────┘      └────────────────────┘
                      │          │ ring node 0 (clk)
   rst_n ──► doubler_ctrl (SystemVerilog, VIN) ◄── level_down ◄── comparator (HV, on VOUT)
                │ pull_up, pull_down, step[2:0]        ▲ cmp_clk        ▲ VDIV    ▲ vin
                ▼                                      │                │
            vctr_pump (VIN) ── VCTR          level_up ─┘        ladder (7 rhigh, VOUT to 0)
```

## Results

Every figure below comes from the schematic netlists (leaf cells netlisted from xschem, with estimated
wire loads) simulated in ngspice with the kit's models. No layout is drawn yet, so there is no extracted
figure, and the Python model is not built yet. The sign-off rows come from `signoff run signoff/doubler.toml`
in CI on a clean clone (commit afbc514); the block figures come from the block benches named in the
last column, whose conditions are in the block pages.

| Figure | Limit | Value | Condition | Run |
|---|---|---|---|---|
| Mean VOUT error against 1.75·VIN | ±3% | +0.071% (VOUT 2.1014 V) | typical, 50 uA, closed loop | `loop` bench, CI |
| Efficiency, logic estimate included | at least 60% (72% stretch) | 70.7% (107.4 uW out, 147.9 uW in, 4.0 uW logic) | typical, 50 uA, closed loop | `loop` bench, CI |
| Peak-to-peak ripple over one limit cycle | at most 30 mV at 80 uA | 18.1 mV at 50 uA | typical, 50 uA, closed loop | `loop` bench, CI |
| Phase of half B from antiphase, mean | at most 18 degrees | 32.8 degrees (interleave error 32.8 degrees) | typical, 50 uA, from antiphase with 3 fF of skew | `loop` bench, CI |
| Ring frequency at lock | | 2.91 MHz, window opens 13.1 us in | typical, 50 uA, closed loop | `loop` bench, CI |
| Time for VOUT to reach 90% of 1.75·VIN | at most 20 us | 1.12 us, 1.36 us, 1.01 us | typical, slow_cold, fast_hot, 50 uA | `startup` bench, CI |
| No-load VIN current, logic estimate included | at most 30 uA | 12.9 uA, ring at 653 kHz, VOUT still climbing (2.317 V mean) | typical, 1.2 V, 27 C | `idle` bench, CI |
| Ring frequency at VCTR = 0 | at least 12 MHz | 17.1 MHz, 12.35 MHz, 21.6 MHz | typical, slow_cold, fast_hot | `benches/blocks/ring_frequency.sp` |
| Ring frequency with VCTR at VIN | below the no-load limit | 544 kHz, 738 kHz (both too high) | typical, fast_hot | `benches/blocks/ring_frequency.sp` |
| Comparator resolution at 1 mV | at most 100 ns | 21.5 ns | slow_cold | `benches/blocks/sensing_decisions.sp` |
| Comparator offset, sigma | at most 4 mV | 2.7 mV (20 seeds) | typical | `benches/blocks/sensing_offset.sp` |
| VCTR step per unit | 0.6 to 1.5 mV | 0.86 to 1.21 mV | typical | `benches/blocks/vctr_pump.sp` |

The loop and idle figures count the logic as 5.2 uW at a 3.75 MHz ring clock, scaled with the ring
frequency and VIN squared (`spice/logic_power.spice`), until OpenROAD's estimate replaces it. Rows not yet
met at every corner, and the parts not yet built, are listed with their reasons in `signoff/pending`.

## Closed-loop runs

The loop bench starts from a settled operating point: VOUT at 1.75·VIN, the halves in antiphase with half
B slowed by 3 fF on each latch node, VCTR near the corner's lock point, and the logic preset at
single-unit steps with reset released (`benches/cosim/doubler_ctrl_settled_cosim.sv`, a bench-only
wrapper around the unchanged `doubler_ctrl`). The bench runs half a decision at a time and stops one
ring period after the fourth reversal, or after 20 decisions. The measurement opens its window at the
second reversal at single-unit steps and closes it at the fourth, which is one whole limit cycle. At
typical and 50 uA the cycle is one pull_down and about four pull_up decisions, because the pump's unit
is not symmetric. A run with no such window gives no figure, so its rows are missed.

A time point costs about 7 ms with KLU and the 0.5 ns maximum step (more at slow_cold), so the cost of a
run follows its simulated time. The table gives every loop case of the last clean-clone CI run (commit
afbc514, eight runs sharing the machine). A dash means that the run was cut off at the bench's
12-minute time-out, and nan that it ended with no window of two reversals and one whole limit cycle.

| Case | VOUT error | CPU-seconds | Simulated time |
|---|---|---|---|
| typical, 50 uA | +0.071% | 423 | 22.7 us |
| typical, 50 uA, 1.08 V | nan | 364 | 29.2 us |
| typical, 50 uA, 1.32 V | stopped with 'timestep too small' | 356 | 5.4 us |
| typical, 80 uA | nan | 474 | 20.3 us |
| typical, 20 uA | - | - | - |
| slow_cold, 50 uA (and at 1.08 V) | nan, nan | 707, 702 | 29.2 us |
| slow_cold, 50 uA, 1.32 V | - | - | - |
| slow_cold, 80 uA | nan | 558 | 18.2 us |
| slow_cold, 20 uA | - | - | - |
| fast_hot, 50 uA (and at 1.32 V) | - | - | - |
| fast_hot, 50 uA, 1.08 V | nan | 331 | 29.2 us |
| fast_hot, 80 uA | stopped with 'timestep too small' | 429 | 6.1 us |
| fast_hot, 20 uA | - | - | - |
| typical, 80 uA, mismatch samples 1 to 6 | nan, +0.161%, nan, nan, -0.265%, -0.077% | 462 to 531 | 19.2 to 20.3 us |
| typical, 20 uA, mismatch samples 1 to 6 | sample 4 +0.028% (661 CPU-s, 54.7 us), the others - | | |

The whole CI run took 45 minutes: 2,145 s for the rows, 540 s for the planted fault, and the rest for
installing, building and the tests. `make loop` on the same commit reproduced the typical figures
exactly, with 2 reversals in the window.

Acquisition from reset (the binary search from 32 units) is not part of any CI run.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, Magic, netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3
with pip, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and 50 uA (about 7 CPU-minutes). It prints the bench's
progress every half decision, then the figures and the rows met or missed at this corner, and fails only
when the run gave no figures:

```
python3 -m pip install -r requirements.txt && make loop
```

Run every test (the measurement's known-answer cases, then `signoff run` on each configuration in `signoff/`:
`doubler_half.toml` checks the drawn half with DRC, LVS and its ring row, and `doubler.toml` runs every
row of the specification on the whole doubler with the extracted half):

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does the same from a clean clone and with an empty HOME.

Records that no CI run makes are make targets, each writing its table under `build/records/`:

| Target | What it records |
|---|---|
| `make blocks` | Every block bench at its corners, through `signoff sim benches/blocks.toml` |
| `make sync-record` | Synchronizer pull-in from ten starts, skew on either half, typical and slow_cold |
| `make step-record` | Load step from settled no load to 80 uA at slow_cold and fast_hot |
| `make crossings-record` | Block benches at the crossings of the specification's ranges |
| `make acquire-record` | Start-up and acquisition from reset, with peak VOUT |
| `make inphase-record` | A closed-loop start with the halves in phase |
| `make lock-points` | The loop bench's starting VCTR at every corner, VIN and load (`benches/lock_points.inc`) |
| `make layout`, `make layout-picture` | The drawn half from `layout/doubler_half.tcl`, and its picture |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted by `make` into `build/netlists/` |
| `spice/` | `doubler_half` and `doubler`, hand-written SPICE that instantiates the leaf cells, the logic's cosimulation model and its power estimate |
| `rtl/` | `doubler_ctrl` in SystemVerilog and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks of the sign-off rows (`loop`, `startup`, `idle`), the settled-logic cosimulation wrapper of the loop bench in `benches/cosim/`, and block benches in `benches/blocks/` |
| `ostinato/` | Measurement code that turns the loop and idle waveforms into figures |
| `tests/` | pytest cases of the measurement, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `layout/` | The Magic script that draws `doubler_half`, and the script that draws its picture |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The design review table, block pages and design notes |
