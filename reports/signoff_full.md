# Sign-off of the full scope

`make signoff-full FLAGS="-workers 6"` was run on commit 139cee8 on 2026-12-20, in the working folder on six cores (`taskset -c 2-7`), with the cache of the full-scope run on 20a7afe (reports, characterisation at tt_025C_1v80). It characterised buf_8, clkinv_8, mux2_2, a21oi_1 and fa_1 at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 on the refined grids of spec/grids (18,352 points in 108 decks, every deck from the cache), ran `signoff run signoff/full.toml` whole, mapped the sampled, adder and driver designs at every corner, and wrote the input hashes of reports/signoff_full_inputs.md. The whole target took 148 s. Runs of the same target on 2bc406a and 6eb113c, before the last changes to the mapping and option code, gave the same verdict, items and paths. The last line of signoff was `SIGNOFF OPEN full`: the only open items are the tt libraries of mux2_2, a21oi_1 and fa_1, which the pending list holds out because they miss the kit median. The kit median of the written tt library (buf_8 and clkinv_8) was 4.1%.

| check | result |
|---|---|
| lock | 2 of 2 items passed |
| liberty | 48 of 51 items passed; the three open items are mux2_2, a21oi_1 and fa_1 missing from the tt library |
| rebuilt | 5 of 5 items passed, the tt samples of buf_8 and clkinv_8 and the held tt samples of mux2_2, a21oi_1 and fa_1 among them |
| reference | passed at tt_025C_1v80; ss_100C_1v60 and ff_n40C_1v95 were not compared (`unlike_kit`) |
| logic | 14 of 14 items passed |
| arcs | 328 of 328 items passed, fa_1 at ss_100C_1v60 and ff_n40C_1v95 included |
| spec, goals, faults | not applicable (no rows, goals or faults in this configuration) |

The held tt libraries were not simulated by logic and arcs, because they are not in the tt library. Their kit medians come from `make held-full` (reports, characterisation at tt_025C_1v80).

The ss and ff tables were held to signoff's arcs bound against its own ngspice runs, but they were not compared with the kit, because the kit-model stand-in check is not built. ebufn_4 is not characterised at any corner and stands on the pending list.

## Mapping

Every per-cell library at every corner, held ones included, mapped onto its own function. The designs mapped as follows:

| design | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| sampled | fails, lacks mux2_2 and a21oi_1 (pending) | s to y, 1.848 ns | s to y, 0.903 ns |
| adder | fails, lacks mux2_2, a21oi_1 and fa_1 (pending) | p[0] to sum[1], 1.996 ns | s to y, 0.903 ns |
| drivers | a to z, 0.170 ns | a to z, 0.253 ns | a to z, 0.133 ns |

## `make full CELL=...` on two cores

| command | commit | wall time | ngspice core time | conditions |
|---|---|---|---|---|
| `make full CELL=sky130_fd_sc_hd__buf_8 BUILD=build_two FLAGS="-workers 2"` | fbac239 | 831 s (2,136 points) | 1,577 s | empty cache, `taskset -c 6,7`, `make refine CELL=sky130_fd_sc_hd__fa_1` on the other six cores |
| `make full CELL=sky130_fd_sc_hd__fa_1 BUILD=build_two FLAGS="-workers 2"` | 20a7afe | 2,946 s (7,228 points) | 5,801 s | empty cache, `taskset -c 0,1`, the full-scope run, `make held-full` and `make refine` on the other six cores |

The buf_8 run's merge step read build/ instead of its own folder and stopped, and the three merges were then run by hand on build_two in under 0.1 s each. `BUILD=` now passes the folder to both steps. Both two-core runs wrote libraries byte-identical to those of the six-core runs and to the committed samples.
