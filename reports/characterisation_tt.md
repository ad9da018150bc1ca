# Characterisation of buf_8 and clkinv_8 at tt_025C_1v80

The figures below come from two runs of `.ci/run` on commit 79238c3, each in a fresh clone with an empty HOME, on 2026-12-19. The first run was pinned to two cores (`taskset -c 0,1`), the second had the machine's eight cores. Both ended in `SIGNOFF PASS tt`.

## Kit comparison

The medians are errors of our tables against the shipped tt_025C_1v80 tables at the 49 kit grid points of each table. They were printed by `tclsh bin/balvane kit-medians build/signoff/tt/models/reference.tt_025C_1v80.csv` from the reference table of the eight-core run. signoff gave 3.4% as the median over all 392 entries (`kit_median_error_tt_025C_1v80_extracted_pct`), against its bound of 10%.

| cell | table | entries | median error |
|---|---|---|---|
| sky130_fd_sc_hd__buf_8 | cell_fall | 49 | 3.6% |
| sky130_fd_sc_hd__buf_8 | cell_rise | 49 | 4.5% |
| sky130_fd_sc_hd__buf_8 | fall_transition | 49 | 8.2% |
| sky130_fd_sc_hd__buf_8 | rise_transition | 49 | 4.9% |
| sky130_fd_sc_hd__clkinv_8 | cell_fall | 49 | 2.8% |
| sky130_fd_sc_hd__clkinv_8 | cell_rise | 49 | 1.7% |
| sky130_fd_sc_hd__clkinv_8 | fall_transition | 49 | 1.9% |
| sky130_fd_sc_hd__clkinv_8 | rise_transition | 49 | 1.3% |

The buf_8 fall_transition table is the furthest from the kit. Its median is within the bound, but with 1.8% of margin.

## Simulation count

| item | count |
|---|---|
| decks (one per cell and corner) | 2 |
| timing points (2 cells, 2 tables, 49 grid points) | 196 |
| capacitance points (1 input, rise and fall, 2 cells) | 4 |
| ngspice points in all | 200 |

One buf_8 deck took 32.8 s on one thread, of which about 6.5 s is the model load and the first point, so a point costs about 0.27 s. The two decks together take about 1.1 core-minutes.

## CI wall time

| machine | `.ci/run` wall time |
|---|---|
| two cores (`taskset -c 0,1`) | 87 s |
| eight cores | 95 s |

The ci scope has only two decks, so more than two cores cannot help, and the two runs differ by noise from other work on the machine. Separate runs of the parts on the same machine took about 8 s for `make test`, 33 s for the longer deck, 6 s for hashing the model closure into the cache key and 4 s for the fresh extraction of six cells. The rest of the time goes to `signoff run` and the Liberty steps, which were not timed on their own.

## Against the budget

The plan budgets 23 core-minutes for the tt arcs of all six cells (2,188 points, about 0.63 s a point) and 1 core-minute for six model loads. The two cells built so far need 1.1 core-minutes for 200 points, model loads included, so a point costs less than half of the budgeted figure. The plan expects the whole CI to take about 57 core-minutes, or about 30 minutes on two cores. What is built now takes under 2 minutes on two cores. The other cells, corners and the macromodels are not built, so most of the budget is not yet tested.
