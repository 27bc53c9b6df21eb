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

The sign-off rows simulate the whole doubler with `doubler_half` extracted from its drawn layout
(capacitance only, `signoff run signoff/doubler.toml`) and the other blocks from their schematics with
estimated wire loads. The closed-loop figures below come from the clean-clone CI run of commit bf74691
(`.ci/run`), except the efficiency rows at typical, which come from single loop runs on the present layout
(`doc/notes/integration.md`). The block figures come from the block benches named in the last column, on the schematic.
The Python model is not built yet.

| Figure | Limit | Value | Condition | Source, run |
|---|---|---|---|---|
| Mean VOUT error against 1.75·VIN | ±3% | −0.024% (VOUT 2.0994 V) | typical, 50 uA, closed loop | extracted half, `loop`, CI |
| Efficiency, logic estimate included | at least 60% (72% stretch) | 62.0% (107.5 uW out, 169.2 uW in, 4.1 uW logic) | typical, 50 uA | extracted half, `signoff sim benches/records.toml loop --corner typical --at iload=50e-6 --at vdd=1.2` |
| Efficiency at 1.32 V | at least 60% | 60.8% (118.6 uW out, 190.5 uW in, 4.6 uW logic) | typical, 50 uA | extracted half, the same with `--at vdd=1.32` |
| Efficiency at slow_cold | at least 60% | 64.3% | slow_cold, 50 uA | extracted half, `loop`, CI |
| Peak-to-peak ripple over one limit cycle | at most 30 mV at 80 uA (15 mV stretch) | 6.7 mV (typical), 5.2 mV (slow_cold) | 80 uA | extracted half, `loop`, CI |
| Phase of half B from antiphase, mean | at most 18 degrees | 1.25 degrees (interleave error 1.25 degrees) | typical, 50 uA, 3 fF of skew on half B | extracted half, `loop`, CI |
| Synchronizer pull-in | within 18 degrees in 20 periods | 40 of 40 starts, every one within 4 periods | ten starts, skew on either half, typical and slow_cold | schematic, `make sync-record` (before the final resizing and the rebuilt phase inverter) |
| Ring frequency of one half at VCTR = 0 | at least 12 MHz | 18.1, 12.4, 24.3 MHz | typical, slow_cold, fast_hot | extracted half, `signoff run signoff/doubler_half.toml` |
| Ring floor with VCTR at VIN | below 56, 36, 91 kHz | 31.3, 13.8, 62.8 kHz | typical, slow_cold, fast_hot | schematic, `ring_floor` block bench |
| Collapse detector trip | below the lowest VOUT in lock | 1.641, 1.629, 1.651 V | typical, slow_cold, fast_hot | schematic, `collapse_detector` block bench |
| Comparator kickback at the crossings | at most 2 mV | 1.25 to 1.88 mV | four crossings | schematic, `make crossings-record` |
| Comparator offset, sigma | at most 4 mV | 3.28 mV (20 seeds) | typical | schematic, `signoff sim benches/blocks.toml sensing_offset --samples 20` |
| Layout of one half | | 999.2 by 252.1 um, DRC and LVS clean | | `signoff run signoff/doubler_half.toml` |

The loop and idle figures count the logic as 5.2 uW at a 3.75 MHz ring clock, scaled with the ring
frequency and VIN squared (`spice/logic_power.spice`), until OpenROAD's estimate replaces it. Rows not yet
met at every corner, and the parts not yet built, are listed with their reasons in `signoff/pending`.

## Closed-loop runs

The loop bench starts from a settled operating point: VOUT at 1.75·VIN, the halves in antiphase with half
B slowed by 3 fF on each latch node, VCTR at its lock point from `benches/lock_points.inc` (`make
lock-points`), and the logic preset at
single-unit steps with reset released (`benches/cosim/doubler_ctrl_settled_cosim.sv`, a bench-only
wrapper around the unchanged `doubler_ctrl`). The bench runs half a decision at a time and stops one
ring period after the fourth reversal, or after 20 decisions. The measurement opens its window at the
second reversal at single-unit steps and closes it at the fourth, which is one whole limit cycle. At
typical and 50 uA the cycle is one pull_down and about four pull_up decisions, because the pump's unit
is not symmetric. A run with no such window gives no figure, so its rows are missed.

A loop run on the extracted half costs about 35 CPU-seconds per simulated microsecond at typical, so the
cost of a run follows its simulated time. The table gives every loop case of the clean-clone CI run of
commit bf74691 (eight runs sharing the machine, all on the extracted half). A dash means that the run was
cut off at the bench's 16-minute time-out, and nan that it ended with no window of two reversals and one
whole limit cycle.

| Case | VOUT error | CPU-seconds | Simulated time |
|---|---|---|---|
| fast_hot, 20 uA | - | - | - |
| fast_hot, 50 uA | stopped with 'timestep too small' | - | - |
| fast_hot, 50 uA, 1.08 V | no window (nan) | 644 | 29.2 us |
| fast_hot, 50 uA, 1.32 V | stopped with 'timestep too small' | - | - |
| fast_hot, 80 uA | stopped with 'timestep too small' | 135 | 2.8 us |
| slow_cold, 20 uA | - | - | - |
| slow_cold, 50 uA | -0.013% | 838 | 25.5 us |
| slow_cold, 50 uA, 1.08 V | -0.013% | 846 | 25.5 us |
| slow_cold, 50 uA, 1.32 V | - | - | - |
| slow_cold, 80 uA | -0.013% | 558 | 13.7 us |
| typical, 20 uA | +0.023% | 767 | 32.4 us |
| typical, 20 uA, sample 1 | - | - | - |
| typical, 20 uA, sample 2 | +0.031% | 855 | 36.5 us |
| typical, 20 uA, sample 3 | -0.074% | 895 | 36.5 us |
| typical, 20 uA, sample 4 | - | - | - |
| typical, 20 uA, sample 5 | - | - | - |
| typical, 20 uA, sample 6 | - | - | - |
| typical, 50 uA | -0.024% | 711 | 20.3 us |
| typical, 50 uA, 1.08 V | -0.006% | 544 | 15.3 us |
| typical, 50 uA, 1.32 V | +0.001% | 712 | 20.5 us |
| typical, 80 uA | -0.009% | 485 | 10.6 us |
| typical, 80 uA, sample 1 | - | - | - |
| typical, 80 uA, sample 2 | -0.013% | 646 | 12.7 us |
| typical, 80 uA, sample 3 | -0.123% | 811 | 15.2 us |
| typical, 80 uA, sample 4 | - | - | - |
| typical, 80 uA, sample 5 | -0.324% | 827 | 16.2 us |
| typical, 80 uA, sample 6 | - | - | - |

In that run the fast_hot cases stopped with 'timestep too small' or started far from lock. At fast_hot
the loop bench and the lock-point search now take a 0.25 ns step, and with the new lock points at 1.32 V
the 50 and 80 uA runs lock (VOUT -0.0001% and -0.016%, efficiency 48.4% and 52.5%, 977 and 607 CPU-s,
not yet a CI run). The fast_hot point at 20 uA comes from two trials and has not been run in the
loop, and the search at 1.08 V did not converge (`doc/notes/integration.md`). Acquisition from reset,
the load step from no load, and a start with the halves in phase are make targets (`make acquire-record`,
`make step-record`, `make inphase-record`), not CI runs.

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

Records that no CI run makes are make targets. Each writes its table under `doc/records/`, naming the command and the commit it ran on, and keeps its run folders and logs under `build/`. A case that failed or stopped stays in its table as a failure.

| Target | What it records |
|---|---|
| `make -j2 blocks` | Every block bench at its corners, through `signoff sim benches/blocks.toml` (`blocks.md`) |
| `make sync-record` | Synchronizer pull-in from ten starts, skew on either half, typical and slow_cold (`sync_settle.md`) |
| `make step-record` | Load step from settled no load to 80 uA at slow_cold and fast_hot (`step.md`) |
| `make load-steps-record` | Load steps from 20 to 80 uA and back at typical (`load_steps.md`) |
| `make acquire-record` | Start-up and acquisition from reset, with peak VOUT, at the three corners (`acquire.md`) |
| `make inphase-record` | A closed-loop start with the halves in phase, typical and slow_cold (`inphase.md`) |
| `make crossings-record` | Block benches at the crossings of the specification's ranges (`build/records/crossings.md`) |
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
