# Synchronizer pull-in

Made by `make sync-record` at commit 5e5a80e, from the schematic of doubler_half with wire loads. Each case runs `signoff sim benches/blocks.toml sync_settle` at one corner, start and skewed half.

40 cases, 15 missed. A case is missed when half B lies more than 18 deg from antiphase after 20 periods, or when its run gave no figure. A run that stopped with 'timestep too small' after the edge of half A that closes its last period keeps its figures, and one that stopped earlier is a miss.

| Corner | Skewed half | Start (deg) | First period (deg) | Final phase (deg) | Error (deg) | Interleave error (deg) | Last period outside 18 deg | Ring (MHz) | Result |
|---|---|---|---|---|---|---|---|---|---|
| typical | A | 0 | none | none | none | none | none | none | MISSED, timestep too small at 7.39 us |
| typical | A | 36 | none | none | none | none | none | none | MISSED, timestep too small at 1.1 us |
| typical | A | 72 | none | none | none | none | none | none | MISSED, timestep too small at 3.71 us |
| typical | A | 108 | none | none | none | none | none | none | MISSED, timestep too small at 0.453 us |
| typical | A | 144 | 176.5 | 177.4 | 2.6 | 2.6 | 0 | 2.63 | met |
| typical | A | 180 | none | none | none | none | none | none | MISSED, timestep too small at 4.98 us |
| typical | A | 216 | none | none | none | none | none | none | MISSED, timestep too small at 1.44 us |
| typical | A | 252 | none | none | none | none | none | none | MISSED, timestep too small at 2.13 us |
| typical | A | 288 | none | none | none | none | none | none | MISSED, timestep too small at 7.15 us |
| typical | A | 324 | none | none | none | none | none | none | MISSED, timestep too small at 6.14 us |
| typical | B | 0 | 50.3 | 181.0 | 1.0 | 1.0 | 2 | 2.65 | met, timestep too small at 10.6 us |
| typical | B | 36 | 121.7 | 179.1 | 0.9 | 0.9 | 1 | 2.63 | met |
| typical | B | 72 | none | none | none | none | none | none | MISSED, timestep too small at 2.6 us |
| typical | B | 108 | none | none | none | none | none | none | MISSED, timestep too small at 2.29 us |
| typical | B | 144 | none | none | none | none | none | none | MISSED, timestep too small at 6.74 us |
| typical | B | 180 | 180.8 | 182.6 | 2.6 | 2.6 | 0 | 2.63 | met |
| typical | B | 216 | none | none | none | none | none | none | MISSED, timestep too small at 5.12 us |
| typical | B | 252 | 190.3 | 181.0 | 1.0 | 1.0 | 0 | 2.65 | met |
| typical | B | 288 | none | none | none | none | none | none | MISSED, timestep too small at 6.32 us |
| typical | B | 324 | none | none | none | none | none | none | MISSED, timestep too small at 1.29 us |
| slow_cold | A | 0 | 282.0 | 179.2 | 0.8 | 0.8 | 2 | 6.25 | met |
| slow_cold | A | 36 | 64.6 | 179.2 | 0.8 | 0.8 | 3 | 6.25 | met |
| slow_cold | A | 72 | 122.7 | 179.2 | 0.8 | 0.8 | 2 | 6.25 | met |
| slow_cold | A | 108 | 149.3 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | A | 144 | 171.5 | 179.3 | 0.7 | 0.7 | 0 | 6.25 | met |
| slow_cold | A | 180 | 179.3 | 179.1 | 0.9 | 0.9 | 0 | 6.25 | met |
| slow_cold | A | 216 | 180.7 | 179.2 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | A | 252 | 183.7 | 179.2 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | A | 288 | 199.6 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | A | 324 | 213.1 | 179.2 | 0.8 | 0.8 | 1 | 6.25 | met |
| slow_cold | B | 0 | 30.8 | 180.9 | 0.9 | 0.9 | 3 | 6.25 | met |
| slow_cold | B | 36 | 84.9 | 180.9 | 0.9 | 0.9 | 2 | 6.25 | met |
| slow_cold | B | 72 | 142.6 | 180.9 | 0.9 | 0.9 | 1 | 6.25 | met |
| slow_cold | B | 108 | 164.9 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 144 | 180.6 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 180 | 180.7 | 180.9 | 0.9 | 0.9 | 0 | 6.25 | met |
| slow_cold | B | 216 | 188.4 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 252 | 196.1 | 180.8 | 0.8 | 0.8 | 0 | 6.25 | met |
| slow_cold | B | 288 | 216.8 | 180.9 | 0.9 | 0.9 | 1 | 6.25 | met |
| slow_cold | B | 324 | 232.3 | 180.9 | 0.9 | 0.9 | 2 | 6.25 | met |

The runs were started at commit 014a472, whose cells and `benches/blocks/sync_settle.sp` are those of 5e5a80e. Every missed case stopped with 'timestep too small', 13 of them at node vin and 2 at the branch of `vcontrol`, before its 20 periods were complete. No case that ran its 20 periods missed the limit.
