Corners and model libraries
===========================

The six cells are characterised at the three default corners in the full
scope, which ``make`` runs and ``make signoff-full`` judges outside CI
(reports, sign-off of the full scope). The ci scope carries buf_8 at
ss_100C_1v60 and ff_n40C_1v95 on the kit's grids, so that the drift report of
every CI run holds a corner to catch a swap. The kit-model stand-in check is
not built yet. This note sets the rules it will be built to, including the
fix of case 15 of the design review.

Default corners
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - Corner
     - Model section
     - VDD
     - Temperature
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C
   * - ff_n40C_1v95
     - ff
     - 1.95 V
     - -40 C

All three are simulated with the combined model library
(libs.tech/combined/sky130.lib.spice). We keep it as the default because it is
the user's default and the library that signoff re-simulates with. A corner
that the kit does not ship takes its header and grids from a named shipped
corner (``-header``) and is reported as not compared with the kit.

Shift of the shipped ss and ff tables
-------------------------------------

The shipped ss and ff tables do not follow the combined library. The Balvane
architecture (section Corners and model libraries) records a probe of buf_8
cell_rise on the 49 kit grid points (RC netlist, run of 2026-12-19) with these
median errors against the shipped tables. The drift report repeats the
comparison on every run of the ci scope. In the run of 2026-12-21 (doc,
drift report) buf_8 on the kit's grids came out at 13.0% over its four tables
at ss_100C_1v60 (ours faster) and 20.5% at ff_n40C_1v95 (ours
slower), and with the libs.tech/ngspice library at 4.7% and 5.3%. At tt its
refined tables give 4.1% on the kit's points.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Combined library
     - libs.tech/ngspice library
   * - tt_025C_1v80
     - 3.2%
     - not run
   * - tt_100C_1v80
     - 2.5%
     - not run
   * - ss_100C_1v60
     - 15.3% (ours faster)
     - 2.7%
   * - ss_n40C_1v60
     - 16.8%
     - not run
   * - ff_n40C_1v95
     - 20.6% (ours slower)
     - 3.2%
   * - ff_100C_1v95
     - 29.7%
     - not run

The shipped ss and ff tables were therefore made with the older
libs.tech/ngspice corners, and the combined ss and ff corners are shifted from
them (towards tt at both default corners).

The ss and ff corners carry signoff's ``unlike_kit`` key, with the measured
shift as its reason. With that key, signoff no longer compares
the corner's tables with the kit. The corner is not dropped, because its
combined-library tables are still written and held to signoff's arcs bound
against signoff's own ngspice runs.

Kit-model stand-in
------------------

The stand-in puts back the kit comparison that ``unlike_kit`` removes. A second
run spec (spec/kit_models.tcl) characterises the cells at ss_100C_1v60 and
ff_n40C_1v95 with the libs.tech/ngspice library, given by ``-model FILE`` on
each corner, and compares the tables with the shipped ones on the kit's grid
points.

- The full scope covers all six cells and every table kind (cell_rise,
  cell_fall, rise_transition and fall_transition), with the three_state_enable
  and three_state_disable arcs of ebufn_4 included.
- The median error is taken per cell and corner, and must be at most 10%, the
  specification's bound for extracted netlists.
- CI runs buf_8 at both corners as its sample.

The median is kept per cell because a median pooled over the six cells hides
a single bad table. An ebufn_4 disable table wrong by a factor of 2 at ss, for
example, would pass a pooled median and every other gate.

A cell that misses is left out of that corner's written library and stands on
the pending list by name (``balvane:missed:cell/CELL/CORNER``) with its
measured median, so the check passes on what is written. A row that holds the
stand-in check itself as missed fails CI. A corner whose combined-library
tables miss signoff's arcs bound is handled the same way.

The full-scope stand-in costs about as much as two more corners of arc work,
which at about 23 core-minutes per corner adds about 46 core-minutes to the
full scope. In CI it stays at the 2 x 98 points of buf_8.
