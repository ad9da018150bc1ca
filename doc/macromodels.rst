Macromodels
===========

Each plain driver (buf_8 and clkinv_8) gets the two-piece output model of
Macromodeling via parametric identification of logic gates, section III-B:

   i(k) = w1(k) f1(x(k)) + w2(k) f2(x(k)),   x(k) = [v(k), v(k-1)]

f1 holds the output in its HIGH state and f2 in its LOW state, i is the current
out of the output pin and Ts is 5 ps. The model is fitted at the macromodel
corner and temperature of the run spec (``macromodel -corner tt_025C_1v80
-temp 40``) with the run spec's model file and options. Playback validates
the models on its own loads alone, at the fit temperature and with the pattern
"010" at 4 ns bits. Elsewhere they can fail. Light resistive loads, small
capacitors and a line into a small capacitor miss the crossing bound, buf_8's
model misses at 25 C on 50 ohm to VDD/2, and clkinv_8's model does not converge
on 10 kohm to VSS. ebufn_4's three-piece model and the temperature model are
not built yet and stand on the pending list.

``balvane models`` (``make models``, and part of ``make`` and ``make ci``)
writes build/models/CELL.sp and keeps the fit and weights in
build/models/CELL/model.tcl. ``balvane models -rewrite 1`` writes the
subcircuits again from the stored models without a simulation. The command
models every driver of the scope at the macromodel corner that has one input
and one output without an enable. A ``-cell`` or ``-corner`` that leaves none
fails, naming the cell or corner and the drivers that the scope holds there.
While the records run, the progress line of ``balvane characterise`` follows
every deck, naming the driver and the record, with the decks done, the time
since the start and an estimate of the rest.

Estimation records
------------------

The output pin is forced by a PWL source while the input holds the state. The
waveform has 300 levels drawn uniformly from -0.4 V to VDD + 0.4 V, edges of
5 ps to 60 ps and holds of 10 ps to 150 ps, about 34 ns in all. Seed 1 gives
the estimation record and seed 2 the validation record, from a Park and Miller
generator of our own so that a seed draws the same waveform on any host. The
run takes a 1 ps step, and ``linearize`` resamples voltage and current at Ts.
Four records per driver (two states, two seeds) go through the deck cache.

RBF submodels
-------------

Each submodel is a sum of m Gaussians exp(-|x - c|^2 / (2 b^2)) plus an
affine term in 1, v(k) and v(k-1).

- Centres are placed by k-means on the estimation regressors, seed 1, at most
  30 passes. Size m starts from the centres of m - 1, and the new centre is
  drawn with a probability that grows with the squared distance to the placed
  ones.
- One dilation b serves every Gaussian: 1.5 times the median distance from a
  centre to its nearest neighbour, and at m = 1 the RMS distance of the
  regressors from the centre.
- The linear coefficients solve the normal equations through a Cholesky factor
  of the Jacobi-scaled Gram matrix. A pivot below 1e-12 of its diagonal fails
  the fit as singular.
- m runs from 1 to 10 (Table I of the paper), and the chosen m is the smallest
  whose estimation MSE is within 10% of the best. The MSE of the validation
  record is reported beside it.

A fit is stored under a SHA-256 of its four records, the settings above and
lib/rbf.tcl, so a change to the writer or the weights never fits again.

The estimation MSE levels off from m = 2 or 3 (reports, macromodels), so the
rule picks small models, and their static current can be several percent off.
Against the settled holds of its estimation record, buf_8's LOW submodel
(m = 3) is 89 uA, or 4.8%, off at 1.13 V, which shows on slow edges such as a
settled line (design review, row 39). We have not measured which part of the
record sets the level of the MSE. Fitting to the mean current over each sample
interval instead of the sampled current did not lower it.

Switching weights
-----------------

The input runs "010" at a bit time of 2 ns with 50 ps edges, once on each of
two reference loads of 200 ohm, returned to VSS and to VDD/2. At every sample
from 10 ps before an input edge to 1 ns after it, the 2 by 2 system

   [f1(xa) f2(xa); f1(xb) f2(xb)] [w1 w2]' = [ia ib]'

is solved. The build fails, naming the transition and the time, where the
Frobenius condition number of the system exceeds 1e4. A weight sequence for a
bit pattern starts with the first pair of the first transition and places each
transition's pairs at the start of its bit.

The plan returned the second reference load to VDD. With loads at the rails
only, the weights extrapolate badly to the middle of the supply, where both
output devices conduct. We measured this on buf_8 and clkinv_8 at tt and 40 C
(playback of 2026-12-20, runs below).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Reference loads
     - worst share, VSS loads
     - worst share, VDD/2 loads
     - worst share, line
   * - 200 ohm to VSS and to VDD (buf_8)
     - 0.16
     - 2.24
     - 0.31
   * - 200 ohm to VSS and to VDD (clkinv_8)
     - 0.03
     - 2.49
     - 0.06
   * - 200 ohm to VSS and to VDD/2 (buf_8)
     - 0.29
     - 0.98
     - 0.79
   * - 200 ohm to VSS and to VDD/2 (clkinv_8)
     - 0.35
     - 0.56
     - 0.08

A share is the crossing-time error over its bound, so 1 is the limit. The
rail pair also missed with 50, 100, 500 and 1000 ohm, and a pair at VDD/2 alone
(100 and 400 ohm) passed the VDD/2 loads but left the VSS loads unjudgeable.
The VSS and VDD/2 pair was chosen after these playback runs, so the playback
loads did guide the choice of return voltage, though no playback load is a
reference load. buf_8's rising edge on 50 ohm to VDD/2 passes with 2% to spare.

Subcircuit
----------

The writer (lib/subckt.tcl) emits one subcircuit per driver,
``CELL_mpilog OUT VGND``. The output current is one B source into the output
node. The delayed voltage comes from a line of 50 ohm and delay Ts, driven
through 50 ohm by a buffer of gain 2 and matched at its far end. The weights
are PWL sources for the bit pattern and bit time of playback. A 1 GOhm leak
from the output to VGND lets the operating point converge on a load with no
DC path, because the weight sources start at 0 in the first iteration. The
writer fails on a value that is not a finite number, because ngspice reads
``nan`` or ``inf`` in the B source as an undefined parameter. Every
linear coefficient is written by one procedure, which the temperature model
will route through the interpolation of lib/interp.tcl. The header names the
corner, temperature, model file, options, m of each submodel, Ts, the
reference loads and the stored fit. samples/models/ holds the subcircuits of
the tt run, and ``[[rebuilt]]`` holds them equal to the built ones.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Build in the copy
     - Caught by
   * - w1 and w2 exchanged in the writer
     - ``balvane models -cell sky130_fd_sc_hd__buf_8 -rewrite 1``
     - spec row playback_buf_8_crossing
   * - linear coefficients written 1000 times too large
     - ``balvane models -rewrite 1``
     - spec row playback_buf_8_level
