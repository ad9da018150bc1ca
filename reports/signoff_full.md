# Sign-off of the full scope

`make signoff-full` was run on commit 3c126c1 on 2026-12-19 (its sources equal those of commit 4c0b2a5, which changed only reports). It characterised buf_8 and clkinv_8 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 on the refined grids of spec/grids (the tt decks came from the cache) in 7 min 45 s on eight cores, and ran `signoff run signoff/full.toml` whole. The last line was `SIGNOFF PASS full`.

| check | result |
|---|---|
| lock | 2 of 2 items passed |
| liberty | 30 of 30 items passed |
| reference | passed at tt_025C_1v80; ss_100C_1v60 and ff_n40C_1v95 were not compared (`unlike_kit`) |
| logic | 6 of 6 items passed |
| arcs | 54 of 54 items passed |
| spec, rebuilt, goals, faults | not applicable (no rows, views, goals or faults in this configuration) |

The ss and ff tables were held to signoff's arcs bound against its own ngspice runs, but they were not compared with the kit at all, because the kit-model stand-in check is not built. The other four cells are not characterised at any corner. Both stand on the pending list.
