# Sign-off of the full scope

`make signoff-full` was run on commit c5b3e96 on 2026-12-20, in a fresh clone on six cores (`taskset -c 2-7`, six workers), while CI ran on the other two. It characterised buf_8, clkinv_8, mux2_2 and a21oi_1 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 on the refined grids of spec/grids (11,124 points in 71 decks), and ran `signoff run signoff/full.toml` whole. The whole target took 618 s. The last line was `SIGNOFF OPEN full`: the only open items are the tt libraries of mux2_2 and a21oi_1, which the pending list holds out because they miss the kit median (reports, characterisation at tt_025C_1v80). The kit median of the tt library was 4.1%.

| check | result |
|---|---|
| lock | not applicable, because a clone outside the project folder has no lock beside it |
| liberty | 42 of 44 items passed; the two open items are mux2_2 and a21oi_1 missing from the tt library |
| reference | passed at tt_025C_1v80; ss_100C_1v60 and ff_n40C_1v95 were not compared (`unlike_kit`) |
| logic | 10 of 10 items passed |
| arcs | 178 of 178 items passed |
| spec, rebuilt, goals, faults | not applicable (no rows, views, goals or faults in this configuration) |

The ss and ff tables were held to signoff's arcs bound against its own ngspice runs, but they were not compared with the kit, because the kit-model stand-in check is not built. ebufn_4 and fa_1 are not characterised at any corner. Both stand on the pending list.
