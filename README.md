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

RESULTS_TABLE

## Set-up and use

The project needs the tools of the `chip` machine image: ngspice 45 with XSPICE and d_cosim, xschem,
Verilator, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with pip, and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the closed loop at the typical corner and 50 uA, and print its figures:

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
