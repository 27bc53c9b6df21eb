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
figure, and the Python model is not built yet. The start-up and no-load rows come from the sign-off run
of CI. The closed-loop rows come from `make loop`, which runs the same loop bench through `signoff sim`
on `benches/records.toml`, that is `signoff/doubler.toml` with room for whole runs.

| Figure | Limit | Value | Condition | Run |
|---|---|---|---|---|
| Time for VOUT to reach 90% of 1.75·VIN | at most 20 us | 1.12 us, 1.36 us, 1.01 us | typical, slow_cold, fast_hot, 50 uA | `startup` bench in `signoff run signoff/doubler.toml` |
| No-load VIN current, logic estimate included | at most 30 uA | 12.9 uA (12.2 uA analog), ring at 653 kHz, VOUT still climbing | typical, 1.2 V, 27 C | `idle` bench in `signoff run signoff/doubler.toml` |
| Mean VOUT error against 1.75·VIN | ±3% | +0.11% (VOUT 2.102 V) | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Efficiency, logic estimate included | at least 60% (72% stretch) | 70.7% (107.4 uW out, 147.9 uW in, 4.0 uW logic) | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Peak-to-peak ripple over the window | at most 30 mV at 80 uA | 20.0 mV at 50 uA | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Reversals in the window of eight decisions | at least 2 | 2 | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Phase of half B from antiphase, mean | at most 18 degrees | 32.8 degrees (from a 108-degree start, 3 fF skew) | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Ring frequency at lock | | 2.92 MHz, lock after 25.4 us | typical, 50 uA, closed loop | `loop` bench (`make loop`) |
| Ring frequency at VCTR = 0 | at least 12 MHz | 17.1 MHz, 12.35 MHz, 21.6 MHz | typical, slow_cold, fast_hot | `benches/blocks/ring_frequency.sp` |
| Ring frequency with VCTR at VIN | 50 to 500 kHz | 544 kHz, 738 kHz (both above the plan) | typical, fast_hot | `benches/blocks/ring_frequency.sp` |
| Comparator resolution at 1 mV | at most 100 ns | 21.5 ns | slow_cold | `benches/blocks/sensing_decisions.sp` |
| Comparator offset, sigma | at most 4 mV | 2.7 mV (20 seeds) | typical | `benches/blocks/sensing_offset.sp` |
| VCTR step per unit | 0.6 to 1.5 mV | 0.86 to 1.21 mV | typical | `benches/blocks/vctr_pump.sp` |

The first eight rows are the sign-off benches; the rest are block benches whose results and conditions are
in the block pages. The no-load current counts the logic as 5.2 uW at a 3.75 MHz ring clock, scaled with
the ring frequency and VIN squared (`spice/logic_power.spice`), until OpenROAD's estimate replaces it.

A closed-loop run costs 13 to 16 CPU-seconds per ring period. The binary search needs five reversals to
reach single-unit steps, and each reversal has taken about three decisions because VOUT answers a step
more slowly than one decision, so lock and eight measured decisions took 117 ring periods and 32
CPU-minutes in the run above, against a budget of 8. In
`signoff/doubler.toml` every bench is cut off at that budget of 8 minutes, so the loop rows are not
measured in CI and stand in `signoff/pending`. `make loop` runs the closed loop at typical without the
cut-off. The blocks' own figures are in `doc/blocks/`, and the failures met on the way, with their causes
and fixes, are in `doc/notes/`.

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and 50 uA, and print its figures (about 32 CPU-minutes):

```
python3 -m pip install -r requirements.txt && make loop
```

Run every test (the measurement's known-answer cases, then `signoff run` on each configuration in `signoff/`):

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` does the same from a clean clone and with an empty HOME.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells as xschem schematics, netlisted by `make` into `build/netlists/` |
| `spice/` | `doubler_half` and `doubler`, hand-written SPICE that instantiates the leaf cells, and the logic's cosimulation wrapper |
| `rtl/` | `doubler_ctrl` in SystemVerilog and its one-vector wrapper for d_cosim |
| `benches/` | ngspice decks of the sign-off rows (`loop`, `startup`, `idle`) and block benches in `benches/blocks/` |
| `ostinato/` | Measurement code that turns the loop and idle waveforms into figures |
| `tests/` | pytest cases of the measurement, with their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | The design review table, block pages and design notes |
