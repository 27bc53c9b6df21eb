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
(capacitance only, `signoff run signoff/doubler.toml` and `signoff/doubler_power_up.toml`) and the other
blocks from their schematics with estimated wire loads. The closed-loop, idle, start-up and power-up figures
below come from the clean-clone CI run of commit 3a2e0de (`.ci/run`, extracted half), and the table under
"Closed-loop runs" lists every loop case.
The model's figures come from the `model` bench of the same run and from `doc/model/results.md`. The block
figures come from the commands named in the last column. `doc/datasheet.md` collects them by block.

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
| Logic bench and reset test failures | 0 | 0 | | RTL, `logic` |
| Routed logic: violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0, at least 0 | 0, 10.88 ns, 0.090 ns | | routed design, `flow` |
| Logic power at 3.75 MHz and 1.2 V | 1.5 uW in the architecture | 1.44 uW | typical Liberty | routed design, `make flow` at a00b9a0 |
| Acquisition from power-up, 50 uA | lock, 90% within 20 us at slow_cold | 90% within 1.0 to 10.2 us in every case; locked 40 to 48 us after the ramp began with the 1 us ramp at every corner and the 10 us ramp at typical; no lock within 50 decisions with the 10 us ramp at slow_cold and fast_hot (missed), and slow_cold locked at 58.9 us when run again with 70 decisions | 1 us and 10 us VIN ramps, three corners | extracted half, `make acquire-record` at 782f4ad, and the 70-decision run with `--at decisions=70` at 6666dd6 (`doc/records/acquire.md`) |
| Recovery within 3% on transistors | at most 20 us | 11.2, 12.0, 15.6 us after a step from 20 to 80 uA; 11.7 us (slow_cold) and 9.0 us (fast_hot) after a step from no load to 80 uA; not within 20 us after the release from 80 to 20 uA at any corner (missed) | typical, slow_cold, fast_hot | extracted half, `make load-steps-record` at c2f8e58 and `make step-record` at 3db94c9+ (`doc/records/`) |
| Ring frequency of one half at VCTR = 0 | at least 12 MHz | 17.9, 12.3, 23.9 MHz | typical, slow_cold, fast_hot | extracted half, `signoff run signoff/doubler_half.toml` |
| Ring floor with VCTR at VIN | below 56, 36, 91 kHz | 37.7, 16.0, 80.3 kHz | typical, slow_cold, fast_hot | schematic, `make blocks` at d3d8afe (`doc/records/blocks.md`) |
| Collapse detector trip | below the lowest VOUT in lock | 1.641, 1.629, 1.651 V | typical, slow_cold, fast_hot | schematic, `make blocks` |
| Comparator offset, sigma | at most 4 mV | 3.28 mV (20 seeds) | typical | schematic, `signoff sim benches/blocks.toml sensing_offset --samples 20` |
| Comparator noise at VOUT | | 0.37, 0.50, 0.32 mV rms, estimate from .noise | typical, slow_cold, fast_hot | schematic, `model` bench |
| Layout of one half | | 999.2 by 252.1 um, DRC and LVS clean | | `signoff run signoff/doubler_half.toml` |

The loop and idle figures count the logic as OpenROAD's estimate of the routed doubler_ctrl, 1.44 uW at a
3.75 MHz ring clock and 1.2 V (`spice/logic_power.spice`, from `make flow`), scaled with the ring frequency
and VIN squared. Rows not yet met at every corner, the parts not yet built and the open findings of the
design review (`doc/design_review.rst`) are listed with their reasons in `signoff/pending`. Note in
particular that the loop now locks in its five-decision window at every corner and load (10 pF hold since
commit 33aa39b, so that one pump unit outweighs VCTR's drift; `doc/notes/integration.md`), and that the
release from 80 to 20 uA cannot come back within 20 us with the present pump unit, step codes and decision
spacing (the model gives 37 to 46 us, and no transistor record did). On the model a coarse window of two more
comparators and a decision every three ring periods during a search bring it within 16.5 us
(`doc/model/release.md`), but they are not built. From power-up the upper stage's PMOS switch once started
with its gate 1.1 V low and never turned off, which stalled the acquisition at slow_cold and typical. Its clamp
capacitor Cboot_pb is now 6 by 6 um, and every acquisition from power-up now regulates, four of six within
the record's 50 decisions (`doc/records/acquire.md`).

## Closed-loop runs

The loop bench starts from a settled operating point: VOUT at 1.75·VIN, the halves in antiphase with half
B slowed by 3 fF on each latch node (`benches/skew.inc`), VCTR at its lock point from
`benches/lock_points.inc`, and the logic preset at single-unit steps with reset released
(`benches/cosim/doubler_ctrl_settled_cosim.sv`, a bench-only wrapper around the unchanged `doubler_ctrl`).
The measurement window is fixed before the run in `benches/loop_window.inc`: it opens at the first ring
edge and lasts five decisions, one limit cycle at lock as the model predicts it and two decisions more. The
bench runs half a decision at a time and stops once the window has closed, so every case costs five
decisions. Inside the window it counts the reversals, the longest one-way run, the largest step code and
the span of VCTR's decision means. The step is 0.5 ns, and 0.25 ns at fast_hot, where a latch flip within
one 0.5 ns step makes Newton diverge.

The table gives every loop case of the clean-clone CI run of commit 3a2e0de (`.ci/run`, extracted half).
The analysis time is what ngspice reports for each run, which follows the wall clock. In that run the two
start-ups to lock of `signoff/doubler_power_up.toml` (5,065 s at typical and 4,810 s at slow_cold) ran
beside the loop cases, which `make signoff` starts at a lower priority, so the loop cases shared about six
cores. The typical 50 uA case took 1,194 s, where `make loop` alone on a clean clone of ee2bf23 took 590 s
of CPU (8.9 us simulated in both). The whole run took 93.4 minutes and 659 CPU-minutes of user time
(39,561 s, `/usr/bin/time`), against the 45 minutes and 240 CPU-minutes planned (`signoff/pending`,
closed_loop_cpu_time).

| Case | VOUT error | Efficiency | Ripple | Reversals | Longest run | Top code | Phase error (degrees) | Analysis time (s) | Simulated time |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold, 20 uA, 1.08 V | -0.007% | 65.6% | 13.6 mV | 3 | 2 | 0 | 1.8 | 1658 | 21.9 us |
| slow_cold, 50 uA, 1.08 V | +0.008% | 66.8% | 7.8 mV | 2 | 2 | 0 | 1.5 | 1171 | 9.5 us |
| slow_cold, 50 uA, 1.32 V | +0.001% | 65.4% | 15.5 mV | 3 | 2 | 0 | 1.8 | 1405 | 11.6 us |
| slow_cold, 80 uA, 1.08 V | -0.007% | 66.9% | 5.2 mV | 2 | 2 | 0 | 2.2 | 930 | 5.9 us |
| typical, 20 uA, 1.2 V | +0.005% | 59.8% | 17.4 mV | 2 | 2 | 0 | 2.3 | 1751 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 1 | -0.125% | 59.9% | 25.8 mV | 0 | 5 | 1 | 4.5 | 1754 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 2 | -0.044% | 59.7% | 17.8 mV | 2 | 2 | 0 | 1.4 | 1687 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 3 | -0.039% | 59.9% | 18.6 mV | 2 | 3 | 0 | 2.4 | 1657 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 4 | -0.175% | 59.9% | 28.9 mV | 0 | 5 | 1 | 3.1 | 1646 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 5 | +0.085% | 59.7% | 14.9 mV | 3 | 2 | 0 | 1.8 | 1609 | 22.3 us |
| typical, 20 uA, 1.2 V, sample 6 | +0.360% | 59.5% | 16.1 mV | 4 | 1 | 0 | 2.9 | 1609 | 22.3 us |
| typical, 50 uA, 1.08 V | -0.007% | 64.1% | 8.7 mV | 3 | 2 | 0 | 1.8 | 1101 | 8.0 us |
| typical, 50 uA, 1.2 V | +0.034% | 62.9% | 12.1 mV | 2 | 2 | 0 | 1.9 | 1194 | 8.9 us |
| typical, 50 uA, 1.32 V | -0.014% | 61.6% | 16.4 mV | 2 | 2 | 0 | 2.5 | 1298 | 9.8 us |
| typical, 80 uA, 1.2 V | -0.007% | 63.8% | 9.1 mV | 2 | 2 | 0 | 2.0 | 979 | 5.6 us |
| typical, 80 uA, 1.2 V, sample 1 | +0.012% | 63.8% | 10.9 mV | 0 | 5 | 1 | 3.1 | 814 | 5.6 us |
| typical, 80 uA, 1.2 V, sample 2 | -0.048% | 63.8% | 11.0 mV | 1 | 3 | 0 | 3.2 | 928 | 6.1 us |
| typical, 80 uA, 1.2 V, sample 3 | -0.074% | 63.8% | 10.2 mV | 1 | 4 | 0 | 2.3 | 813 | 5.6 us |
| typical, 80 uA, 1.2 V, sample 4 | -0.032% | 63.8% | 12.7 mV | 0 | 5 | 1 | 5.1 | 941 | 6.1 us |
| typical, 80 uA, 1.2 V, sample 5 | +0.071% | 63.7% | 8.8 mV | 2 | 2 | 0 | 2.0 | 855 | 5.6 us |
| typical, 80 uA, 1.2 V, sample 6 | +0.314% | 63.5% | 13.1 mV | 2 | 2 | 0 | 1.7 | 764 | 5.6 us |
| fast_hot, 20 uA, 1.32 V | +0.081% | 51.4% | 16.7 mV | 4 | 1 | 0 | 2.8 | 2457 | 22.3 us |
| fast_hot, 50 uA, 1.08 V | -0.050% | 59.6% | 11.2 mV | 2 | 3 | 0 | 1.8 | 1229 | 7.3 us |
| fast_hot, 50 uA, 1.32 V | -0.004% | 56.5% | 16.5 mV | 2 | 2 | 0 | 4.1 | 1489 | 8.9 us |
| fast_hot, 80 uA, 1.32 V | -0.009% | 58.1% | 12.7 mV | 2 | 2 | 0 | 2.0 | 1121 | 5.6 us |

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`), Magic, netgen, KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`),
Python 3 with pip, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner, 1.2 V and 50 uA (about 10 minutes and 590 s of CPU on a clean clone of ee2bf23 with the machine otherwise idle, after the build of the netlists, the logic models and the layout). It prints the bench's progress every
half decision, then the figures and the rows that this run covers, and fails only when the run gave no
figures:

```
python3 -m pip install -r requirements.txt && make loop
```

Run every test (the known-answer cases of the measurement, the model, the flow's report reader and the
stress measurement, then `signoff run` on each configuration in `signoff/`: `doubler_power_up.toml` runs
the start-up from power-up to lock at typical and slow_cold with half B slowed by 0.2%, `doubler_half.toml` checks
the drawn half with DRC, LVS and its ring row, and `doubler.toml` runs every row of the specification on
the whole doubler with the extracted half, the model, the logic bench and the flow, and the planted
faults):

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does the same from a clean clone and with an empty HOME. The clean-clone run of 3a2e0de took 93.4 minutes on 8 cores and 659 CPU-minutes, of which the two start-ups to lock took about 85 minutes each.

## Records

Records that no CI run makes are make targets. Each writes its table under `doc/records/`, naming the
command and the commit it ran on, and keeps its run folders and logs under `build/`. A case that failed or
stopped stays in its table as a failure.

| Target | What it records |
|---|---|
| `make load-steps-record` | Load steps from 20 to 80 uA and back at the three corners (`load_steps.md`) |
| `make step-record` | Load step from settled no load to 80 uA at slow_cold and fast_hot (`step.md`) |
| `make acquire-record` | Start-up and acquisition from reset at 50 uA with 1 us and 10 us VIN ramps at the three corners, with peak VOUT and time to lock (`acquire.md`) |
| `make offset-starts-record` | Closed-loop runs at 50 uA started 20 mV either side of each corner's lock point (`offset_starts.md`) |
| `make reference-record` | The closed loop at typical, 50 uA at the solver's reference setting, trtol=1 and a 0.1 ns step (`reference.md`) |
| `make stress-record` | The worst voltage across any pair of terminals of every sg13_lv device over a start-up and a loop run at fast_hot and slow_cold (`stress.md`) |
| `make model-record` | The model's block parameters at the three corners, and its tables and plots (`doc/model/results.md`) |
| `make -j2 blocks` | Every block bench at its corners, through `signoff sim benches/blocks.toml` (`blocks.md`) |
| `make sync-record` | Synchronizer pull-in from ten starts, skew on either half, typical and slow_cold (`sync_settle.md`) |
| `make inphase-record` | A closed-loop start with the halves in phase and half B slowed by 1 fF on latch node 0, typical and slow_cold (`inphase.md`) |
| `make crossings-record` | Block benches at the crossings of the specification's ranges (`build/records/crossings.md`) |
| `make lock-points-sweep` | The loop bench's starting VCTR at every corner, VIN and load (`benches/lock_points.inc`), from a closed-loop run of each case: the start of a run whose window reversed at least twice, else its mean VCTR |
| `make logic`, `make flow` | The logic bench and reset test; the OpenROAD flow of doubler_ctrl, which rewrites `spice/logic_power.spice` |
| `signoff sim benches/records.toml drift --corner CORNER` | VCTR's drift with no pulse and the unit in the closed loop, with the logic against a fixed comparator pattern; `benches/reference.toml` runs it at the reference setting (doc/notes/integration.md) |
| `signoff sim benches/records.toml power_train_from_reset --corner CORNER --at vc=VCTR` | The two extracted halves open loop at a fixed VCTR from a supply ramped from 0, which shows the power-up state of the upper stage (doc/notes/integration.md) |
| `python3 benches/lock_points.py benches/lock_points.inc --case CORNER,VIN,LOAD` | The lock point of one case searched again with the pump idle, keeping every other point of the table |
| `signoff sim benches/records.toml losses --corner typical` | The power train's input power split by supply path at a fixed VCTR |
| `make layout`, `make layout-picture` | The drawn half from `layout/doubler_half.tcl`, and its picture |

## Control logic

doubler_ctrl (`rtl/doubler_ctrl.sv`) divides ring node 0 of half A by five, clocks the comparator and
issues one pull_up or pull_down pulse a decision. Its step code starts at 32 units after reset, falls by
one at each reversal, and rises by one after five one-way decisions at one unit or four at larger steps,
counts chosen on the model. The flops that change once a decision are clocked through the kit's clock gate.
`benches/logic/run_logic.py` runs a Verilator bench against an independent reference model with random and
directed comparator sequences, and a reset test in Icarus that fails on any unknown output, and prints
their failures (the `logic` bench). `flow/run.py` takes doubler_ctrl through the kit's stock OpenROAD flow
at the slow and fast corners with a 5% derate (the `flow` bench), and `make flow` rewrites the power
estimate in `spice/logic_power.spice`, which the loop and idle benches read. The `flow` bench fails when
that file no longer holds the estimate of the present RTL. Its figures are in the table of results above.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted by `make` into `build/netlists/` |
| `spice/` | `doubler_half` and `doubler`, hand-written SPICE that instantiates the leaf cells, the logic's cosimulation model and its generated power estimate |
| `rtl/` | `doubler_ctrl` in SystemVerilog and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks of the sign-off rows (`loop`, `startup`, `idle`) and of the records, the model bench in `benches/model/`, the logic bench in `benches/logic/`, the settled-logic cosimulation wrapper in `benches/cosim/`, and block benches in `benches/blocks/` |
| `flow/` | The OpenROAD flow script of doubler_ctrl with its configuration and constraints |
| `ostinato/` | The behavioural model, and the measurements that turn loop, idle and stress waveforms into figures |
| `tests/` | pytest cases, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `layout/` | The Magic script that draws `doubler_half`, and the script that draws its picture |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `doc/` | The datasheet, the design review table, the model's pages, block pages, records and design notes |
