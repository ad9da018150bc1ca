# Macromodels of buf_8 and clkinv_8

Two-piece output macromodels fitted at tt_025C_1v80 and 40 C with the combined model library and reltol=1e-4, and played back against the extracted netlists. The figures are those of `make ci` in the CI run on a clean clone of commit cd6c8b4 (2026-12-20, two cores, `taskset -c 0,1`). The MSE tables are build/models/summary.md and the playback table is build/models/playback.tsv of that run. doc/macromodels.rst and doc/playback.rst give the method.

## Model sizes and MSE

MSE in A^2 on the estimation record (seed 1) and the validation record (seed 2), 6,769 samples each. The chosen size, marked with an asterisk, is the smallest whose estimation MSE lies within 10% of the best.

| m | buf_8 f1 est. | buf_8 f1 val. | buf_8 f2 est. | buf_8 f2 val. | clkinv_8 f1 est. | clkinv_8 f1 val. | clkinv_8 f2 est. | clkinv_8 f2 val. |
|---|---|---|---|---|---|---|---|---|
| 1 | 6.41e-09 | 6.99e-09 | 2.18e-08 | 2.29e-08 | 1.02e-08 | 1.16e-08 | 9.7e-09 | 1.12e-08 |
| 2 | 3.33e-09 | 4.1e-09 | 1.21e-08 | 1.41e-08 | 4.79e-09 | 6.49e-09 | 3.89e-09 | 5.57e-09 |
| 3 | 3.33e-09 | 4.11e-09 | 1.12e-08* | 1.27e-08 | 4.76e-09 | 6.43e-09 | 3.57e-09 | 5.15e-09 |
| 4 | 3.38e-09 | 4.04e-09 | 1.06e-08 | 1.24e-08 | 4.77e-09 | 6.2e-09 | 3.18e-09 | 4.66e-09 |
| 5 | 2.93e-09* | 4.38e-09 | 1.06e-08 | 1.2e-08 | 4.48e-09 | 6.74e-09 | 3.18e-09 | 4.61e-09 |
| 6 | 3.02e-09 | 4.45e-09 | 1.08e-08 | 1.24e-08 | 4.54e-09 | 6.84e-09 | 3.18e-09 | 4.58e-09 |
| 7 | 2.86e-09 | 4.47e-09 | 1.06e-08 | 1.19e-08 | 4.43e-09 | 6.87e-09 | 3.3e-09 | 4.74e-09 |
| 8 | 2.9e-09 | 4.5e-09 | 1.06e-08 | 1.17e-08 | 4.46e-09 | 6.98e-09 | 2.87e-09* | 4.08e-09 |
| 9 | 2.86e-09 | 4.49e-09 | 1.06e-08 | 1.18e-08 | 4.57e-09 | 7.03e-09 | 2.95e-09 | 4.28e-09 |
| 10 | 2.78e-09 | 4.41e-09 | 1.05e-08 | 1.17e-08 | 3.44e-09* | 5.94e-09 | 2.7e-09 | 3.95e-09 |

| driver | f1 (HIGH) m | f2 (LOW) m | fit time, both submodels | worst condition number, up and down |
|---|---|---|---|---|
| buf_8 | 5 | 3 | 28.1 s | 3.80 and 3.97 |
| clkinv_8 | 10 | 8 | 30.0 s | 4.13 and 4.12 |

The MSE levels off after m = 2 or 3, so the rule picks small models, whose static current can be a few percent off. Against the settled holds of its estimation record, buf_8's f2 is 89 uA, or 4.8%, off at 1.13 V (a check run on the working tree after 48589f7).

## Playback

Pattern "010", 4 ns bits, 50 ps input edges, 1 ps step. A share is the crossing-time error over its bound, the larger of 2 ps and 5% of the reference delay, and the level error is in percent of the reference step (bound 5%). Both edges of each driver and load are given, with the worse share and level error of the two.

| driver | load | delay, ps (rise, fall) | error, ps (rise, fall) | worst share | worst level error |
|---|---|---|---|---|---|
| buf_8 | 50 ohm to VSS | 62.9, 49.2 | 0.90, 0.48 | 0.29 | 1.30% |
| buf_8 | 250 ohm to VSS | 64.7, 51.6 | -0.21, -0.12 | 0.06 | 0.33% |
| buf_8 | 50 ohm to VDD/2 | 37.3, 91.7 | 1.96, 1.97 | 0.98 | 2.40% |
| buf_8 | 250 ohm to VDD/2 | 42.2, 90.8 | -0.41, -0.63 | 0.20 | 0.13% |
| buf_8 | line into 1 pF | 1709.0, 946.2 | -2.38, -37.18 | 0.79 | 0.52% |
| clkinv_8 | 50 ohm to VSS | 19.3, -8.2 | 0.70, 0.58 | 0.35 | 0.65% |
| clkinv_8 | 250 ohm to VSS | 20.7, -6.1 | -0.23, -0.11 | 0.11 | 0.02% |
| clkinv_8 | 50 ohm to VDD/2 | 8.5, 5.0 | 1.12, 0.84 | 0.56 | 0.26% |
| clkinv_8 | 250 ohm to VDD/2 | 9.9, 7.1 | -0.40, -0.28 | 0.20 | 0.16% |
| clkinv_8 | line into 1 pF | 1321.8, 1368.4 | 0.03, -5.42 | 0.08 | 0.18% |

Both drivers meet both bounds on every load. The closest edge is buf_8's rising edge on 50 ohm to VDD/2, 1.96 ps late against 2.00 ps. clkinv_8's falling delays on the VSS loads are negative, because its output starts to fall before the 50 ps input ramp reaches 50%.

## Run times

| driver | netlist runs, s | macromodel runs, s | speed-up |
|---|---|---|---|
| buf_8 | 62.5 | 5.8 | 10.9 |
| clkinv_8 | 63.6 | 10.7 | 5.9 |

Each figure sums ngspice's own elapsed time over the five playback runs of 12 ns, model loading included. The macromodel runs take the same 1 ps step as the netlist runs, and clkinv_8's larger submodels (m = 10 and 8) cost more per step than buf_8's.

## CI time

`.ci/run` on a clean clone of cd6c8b4 with an empty HOME took 883 s on two cores (`taskset -c 0,1`, the other six cores idle), against 552 s to 610 s before this work. The fits took 28.1 s (buf_8) and 30.0 s (clkinv_8) of it. CI now simulates the 12 records, the 20 playback runs under `make ci`, the 20 runs of signoff's two benches, and one bench again for each macromodel fault. An earlier run on 48589f7, with experiments on the remaining cores, took 1,116 s. Its sign-off failed on subcircuit samples copied before a change to lib/rbf.tcl, and it stopped at the stale full-scope inputs, the last step. Both stay well within the 45 minutes we aim at.

## What was not met or not run

- The playback is not settled on the line: buf_8's rising edge ends its 4 ns bit at 81% of VDD. With bits long enough to settle, buf_8's falling edge on the line misses (share 1.89), and with m = 10 for every submodel it passes (0.91). Design review, row 39.
- Loads off the playback set miss with the chosen reference loads: loads returned to VDD, capacitors, resistors of 500 ohm and more, and a line into 100 fF. The shares of design review row 40 (up to 1.52) are those of the loads tried there, and lighter loads miss by more. clkinv_8's model does not converge on 10 kohm to VSS, and buf_8's model misses at 25 C on 50 ohm to VDD/2.
- The temperature model, ebufn_4's three-piece model and the drift keys of these figures are not built and stand on the pending list.
