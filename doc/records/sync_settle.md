# Synchronizer pull-in

Made by `make sync-record` at commit d3d8afe, from the schematic of doubler_half with wire loads. Each case runs `signoff sim benches/blocks.toml sync_settle` at one corner, start and skewed half.

40 cases, 29 missed. A case is missed when half B lies more than 18 deg from antiphase after 20 periods, or when its run gave no figure. A run that stopped with 'timestep too small' after the edge of half A that closes its last period keeps its figures, and one that stopped earlier is a miss.

| Corner | Skewed half | Start (deg) | First period (deg) | Final phase (deg) | Error (deg) | Interleave error (deg) | Last period outside 18 deg | Ring (MHz) | Result |
|---|---|---|---|---|---|---|---|---|---|
| typical | A | 0 | none | none | none | none | none | none | MISSED, timestep too small at 0.69 us |
| typical | A | 36 | none | none | none | none | none | none | MISSED, timestep too small at 5.78 us |
| typical | A | 72 | none | none | none | none | none | none | MISSED, timestep too small at 2.99 us |
| typical | A | 108 | none | none | none | none | none | none | MISSED, timestep too small at 0.397 us |
| typical | A | 144 | none | none | none | none | none | none | MISSED, timestep too small at 1.24 us |
| typical | A | 180 | none | none | none | none | none | none | MISSED, timestep too small at 0.798 us |
| typical | A | 216 | none | none | none | none | none | none | MISSED, timestep too small at 3.47 us |
| typical | A | 252 | none | none | none | none | none | none | MISSED, timestep too small at 1.91 us |
| typical | A | 288 | none | none | none | none | none | none | MISSED, timestep too small at 5.03 us |
| typical | A | 324 | 200.6 | 178.7 | 1.3 | 1.3 | 1 | 2.70 | met |
| typical | B | 0 | none | none | none | none | none | none | MISSED, timestep too small at 0.0472 us |
| typical | B | 36 | none | none | none | none | none | none | MISSED, timestep too small at 2.22 us |
| typical | B | 72 | none | none | none | none | none | none | MISSED, timestep too small at 2.73 us |
| typical | B | 108 | none | none | none | none | none | none | MISSED, timestep too small at 0.112 us |
| typical | B | 144 | none | none | none | none | none | none | MISSED, timestep too small at 4.22 us |
| typical | B | 180 | none | none | none | none | none | none | MISSED, timestep too small at 4.34 us |
| typical | B | 216 | none | none | none | none | none | none | MISSED, timestep too small at 0.122 us |
| typical | B | 252 | none | none | none | none | none | none | MISSED, timestep too small at 0.531 us |
| typical | B | 288 | none | none | none | none | none | none | MISSED, timestep too small at 0.208 us |
| typical | B | 324 | none | none | none | none | none | none | MISSED, timestep too small at 0.371 us |
| slow_cold | A | 0 | 281.9 | 177.9 | 2.1 | 2.1 | 2 | 6.04 | met |
| slow_cold | A | 36 | none | none | none | none | none | none | MISSED, timestep too small at 0.348 us |
| slow_cold | A | 72 | 120.5 | 178.1 | 1.9 | 1.9 | 2 | 6.04 | met |
| slow_cold | A | 108 | 145.2 | 176.9 | 3.1 | 3.1 | 1 | 6.04 | met |
| slow_cold | A | 144 | 170.8 | 177.8 | 2.2 | 2.2 | 0 | 6.04 | met |
| slow_cold | A | 180 | none | none | none | none | none | none | MISSED, timestep too small at 0.24 us |
| slow_cold | A | 216 | 177.7 | 178.6 | 1.4 | 1.4 | 0 | 6.04 | met |
| slow_cold | A | 252 | none | none | none | none | none | none | MISSED, timestep too small at 0.524 us |
| slow_cold | A | 288 | none | none | none | none | none | none | MISSED, timestep too small at 0.0556 us |
| slow_cold | A | 324 | 215.1 | 175.4 | 4.6 | 4.6 | 1 | 6.04 | met |
| slow_cold | B | 0 | 32.5 | 182.7 | 2.7 | 2.7 | 3 | 6.07 | met |
| slow_cold | B | 36 | none | none | none | none | none | none | MISSED, timestep too small at 0.143 us |
| slow_cold | B | 72 | none | none | none | none | none | none | MISSED, timestep too small at 0.0556 us |
| slow_cold | B | 108 | none | none | none | none | none | none | MISSED, timestep too small at 0.638 us |
| slow_cold | B | 144 | 181.5 | 183.1 | 3.1 | 3.1 | 0 | 6.00 | met |
| slow_cold | B | 180 | none | none | none | none | none | none | MISSED, timestep too small at 0.0574 us |
| slow_cold | B | 216 | 189.5 | 182.5 | 2.5 | 2.5 | 0 | 5.96 | met, timestep too small at 3.75 us |
| slow_cold | B | 252 | none | none | none | none | none | none | MISSED, timestep too small at 3.09 us |
| slow_cold | B | 288 | none | none | none | none | none | none | MISSED, timestep too small at 0.237 us |
| slow_cold | B | 324 | 238.0 | 182.4 | 2.4 | 2.4 | 2 | 6.08 | met |
