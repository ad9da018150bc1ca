# Macromodels of buf_8 and clkinv_8

Two-piece output macromodels fitted at tt_025C_1v80 and 40 C with the combined model library and reltol=1e-4, and played back against the extracted netlists. The figures are those of `make ci` in the CI run on a clean clone of commit @COMMIT@ (2026-12-20, two cores, `taskset -c 0,1`). The MSE tables are build/models/summary.md and the playback table is build/models/playback.tsv of that run. doc/macromodels.rst and doc/playback.rst give the method.

## Model sizes and MSE

MSE in A^2 on the estimation record (seed 1) and the validation record (seed 2), 6,769 samples each. The chosen size is the smallest whose estimation MSE lies within 10% of the best.

| m | buf_8 f1 est. | buf_8 f1 val. | buf_8 f2 est. | buf_8 f2 val. | clkinv_8 f1 est. | clkinv_8 f1 val. | clkinv_8 f2 est. | clkinv_8 f2 val. |
|---|---|---|---|---|---|---|---|---|
@MSE@

| driver | f1 (HIGH) m | f2 (LOW) m | fit time, both submodels | worst condition number, up and down |
|---|---|---|---|---|
@SIZES@

The MSE levels off after m = 2 or 3, so the rule picks small models. The fast edges of the record leave a dynamic residual that dominates the MSE, while the static current of the small models can be a few percent off (buf_8's f2 by 89 uA, 4.8%, at 1.13 V).

## Playback

Pattern "010", 4 ns bits, 50 ps input edges, 1 ps step. A share is the crossing-time error over its bound, the larger of 2 ps and 5% of the reference delay, and the level error is in percent of the reference step (bound 5%). The worst edge of each driver and load is given.

| driver | load | delay, ps (rise, fall) | error, ps (rise, fall) | worst share | worst level error |
|---|---|---|---|---|---|
@PLAYBACK@

Both drivers meet both bounds on every load. The closest edge is buf_8's rising edge on 50 ohm to VDD/2, 1.96 ps late against 2.00 ps. clkinv_8's falling delays on the VSS loads are negative, because its output starts to fall before the 50 ps input ramp reaches 50%.

## Run times

| driver | netlist runs, s | macromodel runs, s | speed-up |
|---|---|---|---|
@TIMES@

Each figure sums ngspice's own elapsed time over the five playback runs of 12 ns, model loading included. The macromodel runs take the same 1 ps step as the netlist runs, and clkinv_8's larger submodels (m = 10 and 8) cost more per step than buf_8's.

## CI time

@CI@

## What was not met or not run

- The playback is not settled on the line: buf_8's rising edge ends its 4 ns bit at 81% of VDD. With bits long enough to settle, buf_8's falling edge on the line misses (share 1.89), and with m = 10 for every submodel it passes (0.91). Design review, row 39.
- Loads outside the playback set, returned to VDD or purely capacitive, miss with the chosen reference loads (shares up to 1.52). Design review, row 40.
- The temperature model, ebufn_4's three-piece model and the drift keys of these figures are not built and stand on the pending list.
