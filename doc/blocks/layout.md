# Layout of doubler_half

`layout/doubler_half.tcl` draws `doubler_half` in Magic with the kit's device generators and its own wires. It writes the leaf cells `lower_stage`, `upper_stage` and `phase_inverter` first and then places them, five of each, in the half. The ports are arranged for a top level that places the half twice, the second copy mirrored about a horizontal axis, so that the two halves face each other across their bottom edges.

![doubler_half](layout.png)

The picture comes from `make layout-picture` (KLayout in batch, kit colours).

## Floorplan

The half is 999.2 um wide and 252.1 um high. Stages stand in five columns of 199.8 um. From the bottom up, a column holds:

1. The lower stage, with its PMOS and NMOS rows and the 84 fF timing capacitor above them. Its PMOS row begins with Mfloor (thick oxide, 0.3/160 um), which sets the column's width. The stage is placed mirrored, so Mfloor runs to the column's right and the rest of the stage, with its pins, stands at the column's left under the phase inverter and the upper stage.
2. A bus of horizontal Metal3 tracks that every leaf reaches on Metal4. Over the bus, at the column's left, stand the two 5 fF DC blocks that kick latch node k of the other half.
3. The phase inverter, the flying capacitor's bottom-plate lane and the upper stage with its four bootstrap capacitors.
4. The 6 pF flying capacitor (63.2 um square), its top plate dropped straight onto the upper stage's `top` pin.
5. The output decaps (four 5 pF plates, 57.7 um square), fed by VOUT and vss lanes in the gaps between the columns.

The stages are placed in the folded order 0, 4, 1, 3, 2 from left to right, so no ring node spans more than two columns.

Inside a leaf cell every device comes from the kit's generator. Each terminal leaves its device on Metal2 and lands on a Metal3 track of a channel beside its row: gates and body taps on the outer side, drains and sources on the inner side. Nets that appear in more than one channel, and every port, are joined by a vertical Metal4 link. Capacitor plates are brought down to Metal4 below the plate (the bottom plate through a Metal5 tab, the top plate through a TopMetal1 tab and TopVia1) and dropped onto the nearest track of their net. Thick-oxide devices get a well and tap of their own, 2 um from the thin-oxide devices beside them.

The bus holds, from the bottom up, the `sync_out` track, vss, vin, VOUT, VCTR, the five ring nodes, `bot`, `ndrv`, `pdrv` and the five phase drive tracks. The ring node tracks and the phase drive tracks stand 1.5 um apart, because neighbours of either kind switch at different times, so their coupling loads both. The phase inverter contains the half-slot ramp, its sense inverter and keeper, and the buffer onto `drive`. Its output `drive` runs along its own bus track to the DC blocks in columns k+1 and k+3, where each block's top plate drops onto that column's short `sync_out` track. The `sync_out` nets are the other half's latch nodes, so they are kept short and lowest in the bus, shielded by vss, and the long wire is on the driven side.

## Ports

| Port | Layer | Where |
|---|---|---|
| vin, vss, vout | Metal3, 1 um | Bus tracks across the whole width, labelled at the left end |
| vctr | Metal3 | Bus track across the whole width |
| clk | Metal4 | Bottom edge, in the column of stage 0 |
| sync_in0..4 | Metal4 | Bottom edge, on the latch pin of lower stage k |
| sync_out0..4 | Metal4 | Bottom edge, in the column of stage k, from the DC blocks of phases k-1 and k+2 |

Because the mirrored half faces this one across the bottom edge, `sync_out<k>` of one half lies opposite `sync_in<k>` of the other, since a mirror about a horizontal axis keeps every column in place. The supplies and VCTR can be reached from either side.

## Matching

The five stages of each kind are one cell placed five times, so their devices, timing capacitors, ramp capacitors and internal wiring are identical. The ramp capacitor Cramp is a cap_cmim like the latch node's Ctime, and the ramp takes the tracks nearest the rows of the phase inverter. Every column holds the same pair of DC blocks at the same place. Every ring node gets the same lane to the bottom edge, although only `clk` is a port, with a vss lane between it and the column's `sync_out` lane, and every ring node's bus track, like every phase drive track, is made as long as the longest of its kind. The last column repeats, inside the bus, the decap lanes of the other columns. The latch node and the sense inverter's output `latb` take the tracks nearest the rows, the latch node's tracks keep 1.5 um from their neighbours, and the devices on these two nets stand side by side. The Metal4 links of `lat` and `latb` have the vss link between them. Mfloor is placed first in the PMOS row with its latch-side terminal next to the rest of the stage, and the NMOS row and the Metal4 links start after it.

The extracted wiring capacitance per node, from `signoff extract signoff/doubler_half.toml` (extracted layout, capacitance only, summed over every coupling of the net):

| Node | Stage 0 | Stages 1 to 4 | Estimate in the schematic |
|---|---|---|---|
| Ring node (clk, ring1..4) | 96.0 fF | 94.4 to 96.8 fF | 8 fF |
| Latch node (sync_in) | 12.4 fF | 12.4 fF | 2 fF |
| Sense output (latb) | 7.8 fF | 7.8 fF | none |
| Bottom plate (bot), with the flying capacitor's plate | 119.8 fF | 119.4 to 120.1 fF | 45 fF |
| ndrv, pdrv | 40.8, 43.5 fF | 40.8 to 41.0, 43.4 to 43.7 fF | 3, 3 fF |
| Phase inverter ramp | 9.4 fF | 9.4 fF | 1 fF |
| Phase inverter snap, snapb | 17.7, 21.0 fF | 17.7, 21.0 fF | none |
| Phase inverter drive | 65.9 fF | 68.2 to 69.7 fF | 14 fF |
| sync_out, with one plate edge of each DC block | 9.1 fF | 9.1 fF | 2 fF |

The ramp node's wiring adds 9.4 fF to the 19.4 fF of Cramp's plate. About 54 fF of each bottom plate's wiring is the flying capacitor's Metal5 plate over the substrate.

Note that Magic's extraction adds capacitance around each MIM capacitor. A lone 7.5 um cap_cmim, extracted in Magic with `ext2spice cthresh 0`, gives 0.71 fF between its plates and 1.0 fF from its top plate to the substrate besides the device itself. The kit's cap_cmim model has a perimeter term of its own, so part of this may be counted twice.

## Changing the sizes

The device sizes are tables at the top of the script, one per leaf cell (`lower_devices`, `upper_devices`, `phase_devices` and the matching `*_caps`). A row gives name, model, total width, length, fingers and the drain, gate, source and body nets, and the cell is drawn from the table alone. To widen XMstarve or change the length of XMfloor, you edit its row. The DC blocks are drawn by `doubler_half` itself at `block_size`, and the phases that feed each column are set in its loop over the stages. Magic's cap_cmim generator refuses plates under 2 um by default, so the script lowers its minimum to draw the 1.84 um blocks at their size.

## Building and checking

```
make layout                                   # build/layout/*.gds and build/lvs/doubler_half.spice
signoff extract signoff/doubler_half.toml     # LVS and build/extracted/doubler_half.spice, in seconds
signoff run signoff/doubler_half.toml         # DRC, LVS, extraction, the ring row and the planted fault
```

`make layout` also prints Magic's own DRC count for each cell. The LVS schematic `build/lvs/doubler_half.spice` is the half and its leaf cells without the estimated wire loads (the `cparasitic` elements and `xfly_bottom*`).

## Results

From `signoff run signoff/doubler_half.toml` on the layout of this commit:

| Check | Result |
|---|---|
| DRC, kit KLayout deck (one thread, density and antenna rules not run) | no violation |
| LVS, Magic and netgen | match |
| Area | 252,435 um² (doubler_half.area_um2) |
| Wiring capacitance | 2,982 fF (doubler_half.wiring_fF) |
| Planted fault `flying_plates_swapped` | caught by LVS |

The row `ring_full_speed` (ring frequency of one half at VCTR = 0, at least 12 MHz) from `benches/blocks/half_ring_frequency.sp`, which runs one half from a settled state into its own decap and a 52.5 kohm load. Each latch node carries the other half's two DC blocks and 9.1 fF for the other half's `sync_out` wiring, the extracted figure of this layout.

| Corner | Extracted layout |
|---|---|
| typical | 17.88 MHz |
| slow_cold | 12.27 MHz |
| fast_hot | 23.91 MHz |

The sense inverter was halved in width to cut its crowbar current, which took the ring from 13.59 to 12.43 MHz at slow_cold (`doc/notes/integration.md`, attempt 8). The shield lanes beside the `sync_out` lanes then took it to 12.27 MHz, through the 2.3 fF they add to the other half's wiring on each latch node.

The schematic of these cells was not run through this bench. You run it with `signoff sim signoff/doubler_half.toml half_ring --corner CORNER --schematic`.

## Design notes

**Full-width synchronizer tracks.** The first floorplan ran every port, the latch nodes included, across the whole width of the bus. The extracted ring then ran at 8.9 MHz at typical. Scratch copies of the bench, run on the schematic at slow_cold with `signoff sim ... --schematic`, showed why: 25 fF added to each latch node slowed the ring from 13.4 to 11.6 MHz, while 60 fF on each ring node cost only 2%. Fix: the synchronizer ports leave by the bottom edge in their own column, the stages are folded, and the latch tracks are short and spaced.

**Latch wiring across Mfloor.** With the link column at the cell's left edge, the tracks of the lower stage crossed the 30 um of Mfloor. Fix: Mfloor goes first in the PMOS row, and the links and the NMOS row start after it. The latch node fell from 25.6 to 13.7 fF and the extracted ring rose from 9.67 to 11.10 MHz at slow_cold.

**Sense output.** A scratch copy of the bench with 13 fF added to each `latb` slowed the schematic from 13.38 to 12.12 MHz at slow_cold, so `latb` weighs as much as the latch node, since the sense inverter is small. Fix: `latb` and the latch node take the tracks nearest each row, and their devices stand together. `latb` fell from 13.4 to 7.6 fF, the latch node to 11.4 fF, and the ring rose to 11.61 MHz at slow_cold.

**Gate vias on narrow devices.** The generator's via on the gate contact came within 0.21 um of the drain and source vias on devices 0.3 um wide (V1.b, M2.b). Fix: the devices are generated with `viagate 0`, and the script lifts each gate via 0.45 um clear of the contact.

**Mfloor's contacts.** At 0.15 um wide, as it was in the first cells, the generator draws dog-bone drain and source pads whose Metal1 is below the minimum area (M1.d) and 0.13 um from a gate contact that runs the whole 30 um length (M1.b). Fix: `polycov 50` keeps the gate contact to the middle half, and the script widens small pads away from the gate.

**Via4 under a MIM.** A Via4 on the bottom plate's Metal5 margin must keep 0.81 um from the MIM (MIM.i). Fix: the bottom plate is reached through a Metal5 tab below the plate.

**Slow ring with the thick-oxide Mfloor.** With Mfloor at 0.3/125 um (thick oxide) and the half-slot phase inverter, the extracted ring ran at 10.76 MHz at slow_cold, against 12.41 MHz on the schematic without wire loads, so the layout alone could not reach 12 MHz. The runs were `signoff sim signoff/doubler_half.toml half_ring --corner slow_cold`, with `--schematic` for the second. Fix, step by step on the extracted layout at slow_cold: XMstarve widened by a tenth to 1.32 um (11.37 MHz), the vss link placed between the Metal4 links of `lat` and `latb`, which cut their coupling from 2.74 to 0.56 fF (11.53 MHz), and XMsense_n widened from 0.3 to 0.6 um, which lowers the sense threshold and speeds the fall of `latb` (12.00 MHz at 0.45 um, 12.32 MHz at 0.6 um). The bench then gained the other half's `sync_out` wiring on each latch node, which the full doubler adds, and the ring fell to 11.91 MHz. XMsense_n at 0.7 um brought it back to 12.06 MHz (12.20 MHz at 0.8 um). The phase inverter follows both, with Mstarve at 0.66 um and Mphase_n at twice XMsense_n. `signoff sim benches/blocks.toml sync_settle --corner typical --at start=0 --at skew_half=1` (schematic, limit 18 degrees) gave a final phase error of 6.30 degrees with the sizes of commit 5846496, 5.01 degrees with XMsense_n at 0.6 um and 4.58 degrees at 0.7 um. With `--at start=4` it gave 4.99 degrees at 0.6 um, but at 0.7 um ngspice stopped at 3.77 us with a time step too small on `vin`, so that case has no figure (at 0.8 um the `start=0` case stopped the same way).

**DC blocks in the other half's latch wiring.** Inside the phase inverter, the DC blocks would have put a `sync_out` track across three columns on each of the other half's latch nodes. Fix: the blocks stand over the bus in the column of the latch node they kick, and the long wire is the phase drive, which no latch sees.

**Ring node beside the other half's latch lane.** In each column the Metal4 lane that takes `sync_out<k>` (the other half's latch node k) to the bottom edge ran 1.8 um from the lane of this half's ring node k, with 1.72 fF between them on the extraction. Ring node k rises as latch k of this half crosses its sense threshold. With the halves in phase, each rise therefore kicked the other half's latch k up by about 17 mV just before it tripped, which advances a late half onto an early one, and the pair stayed in phase against a mismatch of 0.2%. The start-up of the row antiphase_from_power_up (80 uA, 1 fF on latch node 0 of half B) locked 29.3 us after the ramp began at typical and 42.0 us at slow_cold with the halves 179.0 degrees from antiphase, and 16.2 and 9.7 mV of ripple (`signoff sim benches/records.toml acquire` with the row's settings and 60 decisions, on the layout of b254bc3). Open loop at typical, 80 uA and VCTR = 0.496 V, from an in-phase start with 1 fF on latch node 0 of half B, the extracted halves stayed 1.1 to 1.2 degrees apart for 46 ring periods, where the schematic reached antiphase within four. Fix: a vss lane between the two lanes in every column. The coupling fell to 0.10 fF, and from the same start the extracted pair reached antiphase within about 1.5 us at typical, slow_cold and fast_hot (skew on half A or B at typical), and at 20 uA at typical. These open-loop runs were copies of `benches/blocks/power_train_from_reset.sp` with the in-phase state of `benches/settled_state.py` and VCTR held through 100 kohm and 10 pF, not committed. Of this half's switching nodes, only the two drive lines that feed a column's DC blocks (0.3 fF each, beside the blocks' 5 fF) and ring node k (0.10 fF) now couple more than 0.03 fF into its `sync_out` net (`signoff run signoff/doubler_half.toml`, extracted netlist).

**Long wires on the switching nodes.** With Mfloor first in the PMOS row, the lower stage's pins stood 160 um to the right of the upper stage and the phase inverter, so the `bot`, `ndrv` and `pdrv` tracks crossed the column, and neighbouring phase drive tracks, 0.6 um apart and up to 800 um long, coupled 42 fF into each other. On the extracted half this wiring cost about 18 uW at typical and 50 uA (`doc/notes/integration.md`). Fix: the lower stage is placed mirrored, which puts its pins under the upper stage without moving a device inside it, and the drive tracks stand 1.5 um apart. `ndrv` and `pdrv` fell from 62 to 41 and 44 fF, `bot` from 133 to 119 fF, the ring nodes from 102 to 93 fF and the drive lines from 108 to 68 fF. Ring tracks 3 um apart were tried and gave nothing, because the Metal4 drops that cross the bus grow with it.

**Remaining.** Mfloor is 160 um long and lies in the lower stage's PMOS row, so each column is 199.8 um wide where the rest of the stage needs about 90 um, and the ring and drive tracks span two to four such columns. Standing the floor devices in rows of their own below the lower stages, two columns to a row, would bring the pitch to about 90 um and halve those tracks. The latch ports and the other half's `sync_out` lanes would then grow by the height of the rows. On the cells before the phase inverter was rebuilt, 15 of the 20 typical `sync_settle` cases of `make sync-record` stopped with 'timestep too small', mostly at node vin, before their 20th period, and every slow_cold case met the limit (`doc/records/sync_settle.md`); the rebuilt phase inverter has not been recorded yet. The supply wiring in the leaf cells is 0.3 um Metal3 and Metal4, which has not been checked against the drivers' current peaks.
