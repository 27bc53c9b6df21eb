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
estimated wire loads. The closed-loop, idle and start-up figures below come from the clean-clone CI run of
commit 45648b8 (`.ci/run`, extracted half); the table under "Closed-loop runs" lists every loop case. The block figures come from the commands named
in the last column. The Python model is not built yet.

| Figure | Limit | Value | Condition | Source, run |
|---|---|---|---|---|
| Mean VOUT error against 1.75·VIN | ±3% | −0.001% (typical), −0.010% (slow_cold), −0.020% (fast_hot) | 50 uA, closed loop | extracted half, `loop` |
| Efficiency, logic estimate included | at least 60% (72% stretch) | 62.1% typical, 65.9% slow_cold, 55.7% fast_hot (missed) | 50 uA | extracted half, `loop` |
| Efficiency at the VIN ends | at least 60% | 63.1% and 60.8% (typical), 65.9% and 64.5% (slow_cold) at 1.08 and 1.32 V; fast_hot missed | 50 uA | extracted half, `loop` |
| Start-up to 90% of target | at most 20 us | 1.40, 2.30, 1.12 us | typical, slow_cold, fast_hot, 50 uA | extracted half, `startup` |
| Peak-to-peak ripple over one limit cycle | at most 30 mV at 80 uA (15 mV stretch) | 7.7 mV (typical), 5.5 mV (slow_cold); fast_hot stopped | 80 uA | extracted half, `loop` |
| Phase of half B from antiphase, mean | at most 18 degrees | 1.2 to 4.9 degrees wherever the loop locked (5.7 in one mismatch sample) | 3 fF of skew on half B | extracted half, `loop` |
| No-load input current, logic estimate included | at most 30 uA | 5.21 uA (ring floor 43.9 kHz, VOUT 2.078 V mean and falling 0.7 mV/us) | typical | extracted half, `idle` |
| Synchronizer pull-in | within 18 degrees in 20 periods | 20 of 20 starts at slow_cold; at typical 5 met and 15 stopped with 'timestep too small' | ten starts, skew on either half | schematic, `make sync-record`, before the phase inverter was rebuilt (`doc/records/sync_settle.md`) |
| Start with the halves in phase | within 18 degrees | 0.024 and 0.022 degrees after 4 and 5 periods | typical, slow_cold | extracted half, `make inphase-record`, before the phase inverter was rebuilt |
| Ring frequency of one half at VCTR = 0 | at least 12 MHz | 18.1, 12.4, 24.3 MHz | typical, slow_cold, fast_hot | extracted half, `signoff run signoff/doubler_half.toml` |
| Ring floor with VCTR at VIN | below 56, 36, 91 kHz | 37.2, 15.8, 78.8 kHz | typical, slow_cold, fast_hot | schematic, `make blocks` (`doc/records/blocks.md`) |
| Collapse detector trip | below the lowest VOUT in lock | 1.641, 1.629, 1.651 V | typical, slow_cold, fast_hot | schematic, `make blocks` |
| Comparator kickback at the crossings | at most 2 mV | 1.25 to 1.88 mV | four crossings | schematic, `make crossings-record` |
| Comparator offset, sigma | at most 4 mV | 3.28 mV (20 seeds) | typical | schematic, `signoff sim benches/blocks.toml sensing_offset --samples 20` |
| Layout of one half | | 999.2 by 252.1 um, DRC and LVS clean | | `signoff run signoff/doubler_half.toml` |

The loop and idle figures count the logic as 5.2 uW at a 3.75 MHz ring clock, scaled with the ring
frequency and VIN squared (`spice/logic_power.spice`), until OpenROAD's estimate replaces it. Rows not yet
met at every corner, the parts not yet built and the open findings of the design review
(`doc/design_review.rst`) are listed with their reasons in `signoff/pending`. Note in particular that
the loop does not reverse at the 0.1 ns reference setting of the solver (`doc/notes/integration.md`), that
the loop does not lock from reset at slow_cold, and that it does not recover within 20 us from a step from
80 to 20 uA (`doc/records/`).

## Closed-loop runs

The loop bench starts from a settled operating point: VOUT at 1.75·VIN, the halves in antiphase with half
B slowed by 3 fF on each latch node, VCTR at its lock point from `benches/lock_points.inc`, and the logic
preset at single-unit steps with reset released (`benches/cosim/doubler_ctrl_settled_cosim.sv`, a
bench-only wrapper around the unchanged `doubler_ctrl`). The bench runs half a decision at a time and
stops one ring period after the fourth reversal, after ten decisions with no reversal, or after 20
decisions. The measurement opens its window at the second reversal at single-unit steps and closes it at
the fourth, which is one whole limit cycle. A run with no such window gives no figure, so its rows are
missed. The step is 0.5 ns, and 0.25 ns at fast_hot, where a latch flip within one 0.5 ns step makes
Newton diverge.

`make lock-points-sweep` runs every case from the present table and writes the next one from the runs:
the mean VCTR of a locked run, or where an unlocked run was heading. A loop run on the extracted half costs
44 to 56 CPU-seconds per simulated microsecond at typical and 41 to 70 at fast_hot, with its 0.25 ns step,
in the CI run below, so the cost of a run follows its simulated time. The table gives every loop case of the clean-clone CI run of commit 45648b8 (`.ci/run`, extracted half,
eight runs sharing the machine). The loop, idle and start-up benches of that run took 24,075 CPU-seconds,
the rows 3,605 s of wall time, and the whole CI run 72 minutes, against the 240 CPU-minutes and 45
minutes planned (`signoff/pending`, closed_loop_cpu_time).

| Case | VOUT error | Efficiency | Ripple | Phase error (degrees) | CPU-seconds | Simulated time |
|---|---|---|---|---|---|---|
| slow_cold, 20 uA, 1.08 V | +0.004% | 64.6% | 9.1 mV | 1.2 | 1197 | 45.6 us |
| slow_cold, 50 uA, 1.08 V | -0.010% | 65.9% | 6.3 mV | 1.2 | 907 | 21.9 us |
| slow_cold, 80 uA, 1.08 V | -0.009% | 66.0% | 5.5 mV | 2.6 | 755 | 14.6 us |
| slow_cold, 50 uA, 1.32 V | -0.005% | 64.5% | 12.4 mV | 1.5 | 858 | 20.5 us |
| typical, 50 uA, 1.08 V | -0.021% | 63.1% | 7.5 mV | 1.5 | 942 | 21.1 us |
| typical, 20 uA, 1.2 V | -0.005% | 58.9% | 14.1 mV | 2.0 | 997 | 36.5 us |
| typical, 50 uA, 1.2 V | -0.001% | 62.1% | 9.9 mV | 2.7 | 608 | 13.8 us |
| typical, 80 uA, 1.2 V | -0.023% | 62.9% | 7.7 mV | 1.5 | 823 | 14.7 us |
| typical, 50 uA, 1.32 V | -0.006% | 60.8% | 13.1 mV | 2.7 | 902 | 20.5 us |
| typical, 20 uA, 1.2 V, sample 1 | no reversal in 10 decisions | | | | 1041 | 38.5 us |
| typical, 80 uA, 1.2 V, sample 1 | no reversal in 10 decisions | | | | 517 | 9.6 us |
| typical, 20 uA, 1.2 V, sample 2 | -0.119% | 59.0% | 15.9 mV | 5.7 | 1482 | 56.7 us |
| typical, 80 uA, 1.2 V, sample 2 | -0.090% | 62.9% | 8.4 mV | 2.9 | 805 | 16.2 us |
| typical, 20 uA, 1.2 V, sample 3 | +0.013% | 59.0% | 14.8 mV | 2.9 | 912 | 32.4 us |
| typical, 80 uA, 1.2 V, sample 3 | -0.018% | 62.9% | 7.0 mV | 1.8 | 513 | 10.6 us |
| typical, 20 uA, 1.2 V, sample 4 | no reversal in 10 decisions | | | | 1047 | 38.5 us |
| typical, 80 uA, 1.2 V, sample 4 | no reversal in 10 decisions | | | | 467 | 9.6 us |
| typical, 20 uA, 1.2 V, sample 5 | +0.119% | 58.8% | 13.0 mV | 1.9 | 1070 | 40.5 us |
| typical, 80 uA, 1.2 V, sample 5 | stopped with 'timestep too small' at 10.6 us | | | | 515 | 10.6 us |
| typical, 20 uA, 1.2 V, sample 6 | +0.355% | 58.7% | 15.2 mV | 2.9 | 1000 | 40.5 us |
| typical, 80 uA, 1.2 V, sample 6 | +0.333% | 62.7% | 8.7 mV | 1.8 | 562 | 11.6 us |
| fast_hot, 50 uA, 1.08 V | no reversal in 10 decisions | | | | 605 | 13.9 us |
| fast_hot, 20 uA, 1.32 V | +0.040% | 50.8% | 15.0 mV | 2.2 | 1476 | 35.6 us |
| fast_hot, 50 uA, 1.32 V | -0.020% | 55.7% | 12.6 mV | 4.9 | 769 | 13.4 us |
| fast_hot, 80 uA, 1.32 V | stopped with 'timestep too small' at 10.0 us | | | | 696 | 10.0 us |

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, Magic, netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3
with pip, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and 50 uA (528 CPU-seconds alone on a fresh clone of 25e0cac with
an empty HOME, 608 in the CI run of 45648b8 with eight runs sharing the machine, plus the build of the
netlists, the logic models and the layout). It prints the bench's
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
| `make lock-points-sweep` | The loop bench's starting VCTR at every corner, VIN and load (`benches/lock_points.inc`), from a closed-loop run of each case: the mean VCTR of a locked run, or where an unlocked run was heading |
| `make lock-points` | The same table from open-loop searches with the logic in reset (slower, 22 ring periods a trial) |
| `signoff sim benches/records.toml losses --corner typical` | The power train's input power split by supply path at a fixed VCTR |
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
