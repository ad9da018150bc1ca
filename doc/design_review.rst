Design review
=============

Before any design work, the Balvane plan was given to reviewers who saw only
the requirements and the plan. They worked concrete cases through it, some with
short ngspice and tclsh runs on the kit's netlists, and reported only faults
they could show with a failing case. The plan was then fixed, and the fixes of
rows 1 to 12 are in the Balvane architecture. Later work that changes the
architecture gets the same review.

Rows 16 to 18 come from the review of the characterisation as first built,
by a reviewer who saw only the requirements, the plan and the characterisation
note. That reviewer ran short ngspice and Magic experiments on the kit's
netlists and layouts.

Row 19 comes from the review of what the first issue built, which
characterised the four other cells on the committed netlists and measured
their distance from the kit's tables.

Rows 20 to 24 come from the second round of review, of the revised budget,
scopes and decks, by one reviewer who saw only the requirements and the revised
plan and recomputed its arithmetic.

Rows 25 to 29 come from the review of the three-state characterisation of
ebufn_4, by one reviewer who saw only the requirements, the plan and the
characterisation note's section on three-state outputs, and who ran short
ngspice and OpenSTA experiments on the kit's Liberty and our netlist. Rows 30
and 31 were found by ``make three-state-full`` on the same work.

Rows 13 to 15 come from a second reading of the plan. They were found by
reading alone, before the parts they touch were built. Row 13 is now covered
by the playback tests and a fault, row 14 waits for the ebufn_4 macromodel
and row 15 for the stand-in, both on the pending list.

Rows 32 to 34 are the findings of the third round of review (of the plan for
the macromodel, drift and repair work) that the macromodels of buf_8 and
clkinv_8 cover. Rows 35 to 38 were found while building and playing back those
macromodels. Rows 39 to 44 come from the review of the changed macromodel
and playback notes by one reviewer who saw only the requirements, the plan and
those two notes, and who replayed the written subcircuits and netlists in
ngspice on loads of their own.

Rows 45 and 46 are the findings of the third round that the drift report
covers, and row 52 the one that the repairs of failed and interrupted runs
cover. Rows 47 to 51 come from the review of the drift note by one reviewer
who saw only the requirements, the plan and that note, and who ran the drift
command on copies of the built figures and on a patched copy of the
project.

Rows 53 to 61 come from the review of 2026-12-21, which ran CI on a clean
clone on a machine without TclX, ran the bench as a new user with thirty bad
inputs, and drew 40 single-operator mutants of lib/ and bin/balvane (seed
20261221) that were judged by ``make test``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 33 22

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - CI sample on 2 cores. The 21 timing groups and 34 group and state pairs
       needed 68 decks at tt, and 120 refinement checks per table made every
       deck 169 points long. Arcs alone came to about 125 core-minutes, against
       the 120 core-minutes that 2 cores give in 60 minutes.
     - high
     - All side states are simulated only at the four grid corners and the
       centre, and one state fills the rest where it is the slowest at all
       five. Grid refinement is a step of its own on the full scope, with
       committed index lists. The second round of review replaced one deck per
       cell and corner by decks of a few hundred points, and set the ci scope
       to five cells at tt with fa_1 in the full scope only.
     - Screening, the stop time after each point's own edge and decks of up to
       200 points are built. ``make`` of four cells at three corners on eight
       cores took 480 s against an ideal of 417 s, and 876 s with one deck per
       stage, cell and corner (runs A and B of 2026-12-20, characterisation
       report). The two-core CI times of the four cells at tt are in the same
       report. ebufn_4 is not built yet, so the ci scope is not complete.
   * - 2
     - Model-size sweep over m = 1 to 20 with tcllib's ``leastSquaresSVD`` on
       6,800 rows by 23 columns. One fit took 66 s to 80 s, which is about
       10 minutes per submodel for 7 submodels.
     - high
     - Normal equations with a Cholesky factor (the condition number of AᵀA
       stayed below 1.6e8) or a QR of our own. m runs from 1 to 10, as in
       Macromodeling via parametric identification of logic gates, Table I.
       k-means is capped at 30 iterations and warm-started, and fits are stored
       under a hash.
     - ``rbf-solve-hand``, ``rbf-cholesky-hand`` and ``rbf-solve-singular``.
       Fits of 28 s to 40 s a driver for both submodels, with m from 1 to 10
       (macromodel report).
   * - 3
     - Fault copies rebuilt too much. The ebufn_4 PMOS patch re-characterised
       ebufn_4 at three corners (about 25 core-minutes), and the interpolation
       patch, then in lib/mpilog.tcl, refitted every submodel.
     - high
     - Every fault has a narrow build (ebufn_4 at tt, buf_8 at ss, or a
       subcircuit rewrite from the stored fits). Interpolation moved to
       lib/interp.tcl.
     - signoff's faults check in CI. The macromodel faults rewrite the
       subcircuits from the stored models (``balvane models -rewrite 1``) and
       run one playback bench each. The ebufn_4 and corner-swap faults wait
       for the drift comparator.
   * - 4
     - The baseline was accepted from a full run while CI runs its sample. Keys
       of mux2_2, a21oi_1 and fa_1 at ss and ff then stood on one side only,
       ``make drift`` exited 1 on a clean copy, and a fault caught by drift
       proved nothing. A full-run baseline also took
       0.85 MB to 1.7 MB.
     - high
     - One baseline per scope, with the scope on its first line. Keys outside
       the scope are reported as not compared. Keys are matched by index value.
       Each table is one line, rounded to the drift resolution.
     - ``drift-clean``, ``drift-outside-scope``, ``drift-index-gained`` and
       ``drift-index-lost``; the ci baseline (baseline/ci.tsv) and, after
       ``make``, the full one are separate files.
   * - 5
     - Temperature interpolation weights exchanged, judged by playback at 20 C
       and 60 C. At 60 C, the midpoint of the 40 C to 80 C segment, the
       exchange has no effect. At 20 C the model behaves as at 30 C and moves
       buf_8's crossing by 0.5 ps, against the 2 ps bound.
     - medium
     - The fault is caught by a tcltest with unequal endpoints at 20 C on the
       10 C to 40 C segment. The playback rows at -10 C and 100 C also fail
       (3.4 ps and 3.9 ps on 250 ohm).
     - Interpolation part: the ``[[fault]]`` entry whose command is that
       tcltest. Not built yet.
   * - 6
     - buf_8 with "010" on the 50 ohm, 50 ps line ending in 1 pF, judged at the
       output pin. A driver of about 1 mA climbs in a rippled staircase that
       crosses 0.9 V three times (1.990 ns, 2.006 ns and 2.110 ns). A 3% change
       of load moves the first crossing by 129 ps, against a bound of 89 ps.
     - high
     - The line is judged at its 1 pF node, and the near end is reported as an
       RMS error only. An edge that crosses its 50% level more than once after
       leaving the 40% to 60% band, or whose settled levels are less than 1 mV
       apart, cannot be judged and fails.
     - ``playback-crossing-double``, ``playback-crossing-dip`` and
       ``playback-crossing-flat``.
   * - 7
     - ebufn_4 LOW to HIGH-Z on 200 ohm to VSS. Both states hold the pin
       between -18.5 mV and 1.1 mV and the current settles at 40 nA, so the
       2 by 2 weight system has rank 1 for four of the six transitions. In
       steady HIGH-Z, f3 is leakage only and w3 cannot be observed.
     - high
     - Transitions to and from HIGH-Z use loads in the kilohm range returned to
       VDD/3 and 2VDD/3. Where \|f3\| is below a floor, the solve is constrained
       to w3 = 1 - w_other. The condition number is checked at every sample,
       and the build fails above the limit.
     - Macromodel part: tcltest in which a planted singular pair of records
       fails the build, naming the transition and the time. Not built yet.
   * - 8
     - ebufn_4 three_state_disable with a resistor pull and a 10% move. Holding
       the driven level needs a pull of 7 kΩ or more, and at 225 fF the delay
       comes out at 220 ps to 612 ps, against the kit's load-independent 41 ps
       to 48 ps. signoff neither simulates disable arcs nor compares an
       output's capacitance.
     - high
     - Disable is measured on the driver's own current, with Z held by a
       source. The definition is settled against the kit's tt values and
       ``signoff run --only arcs`` before it is coded. The disable delay and
       the Z capacitance with the driver off each get a one-point second
       simulation.
     - Built with ebufn_4 (characterisation note, Three-state outputs). The
       definition was settled on the kit's tt slews and by
       ``signoff run --only arcs`` on ebufn_4, which simulates enable arcs
       and notes that it does not simulate disable arcs. Covered by
       ``staged-disable-hand`` (disable delays of a fake cell against the
       hand calculation), ``second-disable-delay`` (both edges at one grid
       point against a capacitor-held second simulation) and
       ``second-z-capacitance``, which misses: 8.17 fF against 9.15 fF from
       the admittance over the swing, a listed miss on the pending list.
   * - 9
     - Default corners on the combined library. buf_8's median against the kit
       is 15.3% at ss_100C_1v60 and 20.6% at ff_n40C_1v95, and the first plan
       dropped both corners for good while CI stayed green.
     - high
     - ss and ff carry ``unlike_kit`` with the measured reason, so their
       combined-library tables are written and held to signoff's arcs bound.
       A stand-in check runs buf_8 at ss and ff with the libs.tech/ngspice
       library (medians of 2.7% and 3.2%) and fails CI above 10%. Row 15 widens
       the stand-in to all six cells.
     - Corners part: the stand-in check in CI. Not built yet.
   * - 10
     - A failed ``tran`` inside a ``.control`` loop. ngspice prints the
       previous point's values again under the new index, exits with code 0,
       and writes its error to standard error only.
     - medium
     - Every point destroys the previous plot before its ``tran``. Standard
       error is kept and scanned together with standard output.
     - ``measure-second-tran-fails`` (a real ngspice deck whose second point's
       ``tran`` fails, so the whole deck must fail) and
       ``measure-stderr-error-exit-zero``, in tests/measure.test.
   * - 11
     - Per-cell libraries read together under the shipped library's name give
       OpenSTA warning 1140 (library already exists).
     - low
     - Every per-cell library gets a name of its own.
     - ``.ci/run``, through the liberty check of ``signoff run
       signoff/tt.toml``, which reads each per-cell Liberty file in OpenSTA with
       no warning. Built for buf_8 and clkinv_8 at tt_025C_1v80.
   * - 12
     - A corner that the kit does not ship (tt_n40C_1v80, for example) was
       refused, although the requirements expect such corners to run without a
       kit comparison.
     - low
     - Such a corner names a shipped corner for its header and grids
       (``-header``) and is reported plainly as not compared with the kit.
     - ``spec-header-corner`` in tests/spec.test.
   * - 13
     - Playback judges only crossing times, so a macromodel with the wrong
       drive strength or sense can pass. buf_8 on 50 ohm to VSS sources about
       1 mA, so its true HIGH level is about 50 mV. A model whose current is
       twice too large settles near 100 mV and crosses its own 50 mV when the
       netlist crosses 25 mV. Its timing error is near 0 ps while its level is
       100% off. With w1 and w2 exchanged the output is inverted, but it still
       has an edge near the same time.
     - high
     - The 50% level and the direction of every edge are taken from the
       transistor waveform and applied to the macromodel. A bounded row is
       added for the settled-level error, relative to the reference step.
     - ``playback-misses-limits``, ``playback-crossing-wrong-way`` and
       ``playback-judge-wrong-direction``, and the ``[[fault]]`` entry
       w1_w2_exchanged_buf_8, caught by spec row playback_buf_8_crossing.
   * - 14
     - ebufn_4 on the ideal line ending in 1 pF has HIGH-Z edges with no step.
       The line has no DC path, so HIGH to HIGH-Z stays at 1.8 V and LOW to
       HIGH-Z stays at 0 V. The rule that an edge with less than 1 mV between
       its settled levels cannot be judged and fails would then fail a perfect
       macromodel. Dropping those edges would leave the HIGH-Z hold unchecked,
       so an f3 with false leakage could ship.
     - high
     - Where the reference has no step, the held voltage is judged instead,
       with a bound on the macromodel's deviation from the transistor waveform
       through that bit. The crossing-time rule stays for edges with a step.
     - Playback part: tcltest of a bit with no step, in which a copy of the
       reference passes and a waveform that drifts just past the held-voltage
       bound fails. Not built yet.
   * - 15
     - Five of the six cells are never compared with the kit at ss and ff.
       ``unlike_kit`` removes signoff's kit comparison there and the stand-in
       runs on buf_8 only, so an ebufn_4 disable table that is wrong by a
       factor of 2 at ss (for example) passes every gate.
     - high
     - The stand-in runs for all six cells and every table kind, disable arcs
       included, at ss and ff in the full scope, with a median per cell. buf_8
       stays the CI sample.
     - Corners part: the full-scope stand-in over the six cells, with a tcltest
       in which one cell above 10% must fail although the pooled median passes,
       and buf_8's stand-in in CI. Not built yet.
   * - 16
     - The kit's seven by seven grids miss the bound between grid points. With
       bilinear interpolation, buf_8 A to X rise at tt gave 50.5 ps at a slew of
       3.387 ns and 0.5 fF where ngspice gave 63.9 ps, an error of 13.4 ps
       against a bound of 3.2 ps. clkinv_8, a21oi_1 and the ss and ff corners
       missed in the same way, always in the last slew interval, where the
       delay passes through zero. signoff's one point between grid points per
       table happened to fall elsewhere, so CI passed.
     - high
     - Grid refinement is built (``make refine``). Every interval middle and
       cell centre is simulated, and the middle of each interval whose error
       uses more than half the bound is added, for at most three rounds. The
       refined index values are committed under spec/grids and used by every
       run.
     - The last round of ``make refine`` over every interval middle and cell
       centre (reports, grid refinement), tests/refine.test, and signoff's arcs
       check between grid points in CI.
   * - 17
     - The charge for pin capacitance was taken over the whole run, which only
       depends on the two settled states. rise_capacitance therefore always
       equalled fall_capacitance, the fall value read 6% to 18% above the
       kit's, and a swapped edge could not be seen.
     - medium
     - The charge is taken over the input ramp only. buf_8 A now gives 7.28 fF
       rising and 6.45 fF falling against the kit's 7.34 fF and 6.68 fF.
       clkinv_8 A still reads 15.6% above the kit on its fall (21.78 fF against
       18.84 fF), which is within signoff's rough comparison but open (CI run
       on commit 3c126c1, reports, tt characterisation).
     - ``hand-capacitance-rise-fall`` (10 fF rising and 20 fF falling, in both
       orders) and ``hand-capacitance-10f`` in tests/hand.test.
   * - 18
     - The extracted netlists were not certain to be byte-identical between
       Magic sessions. Magic swaps capacitor terminals and reorders lines from
       one session to the next, and several nets have nodes of exactly equal
       weight. The fix of this case also found that Magic locks the layout it
       loads, so two sessions on one cell at the same time failed.
     - low
     - Every element has its terminals in name order and is sorted before any
       capacitance is summed or spread, and the spreading works in whole
       zeptofarads. Each session loads its own copy of the layout.
     - ``order-1`` to ``order-3``, ``slots-1``, ``slots-2``, ``canonical-1``
       and ``session-1`` in tests/extract.test, and the netlists'
       ``[[rebuilt]]`` entry in CI.
   * - 19
     - mux2_2, a21oi_1 and fa_1 on the Magic RC netlists at tt_025C_1v80, kit
       grids: signoff's kit median was 16.3% against its bound of 10%, every
       table slower than the kit, while the arcs check passed. The a21oi_1 cell reached
       its PMOS sources from VPWR through 615 ohm.
     - high
     - The network was worked by hand. The 615 ohm is one p-diffusion licon
       (585 ohm) with its li and mcon, which the kit's Parasitic Extraction
       Table puts on extraction. Only the diffusion strip between gate and
       contact was counted twice, since the model wrappers hold it in ``nrs``
       and ``nrd``, so the netlists now have the diffusion sheets at zero. The
       three cells still miss the kit median with the combined models (13.0%
       to 17.3%) and stand on the pending list with their measured errors.
       With the kit's libs.tech/ngspice models the same netlists give 5.5% to
       8.9%, so most of the rest lies in the model library (reports,
       extraction).
     - ``hand-1`` (VPWR of a21oi_1 against the hand calculation), ``hand-2``
       (every net keeps the C pass's capacitance), ``tech-1`` to ``tech-6``,
       ``startup-1``, ``startup-2`` and ``real-3`` (the same bytes from another
       folder) in tests/extract.test, and the variant runs of the extraction
       report.
   * - 20
     - CI runs signoff on a tt configuration that names all six cells, while
       the ci scope no longer characterises fa_1. The fa_1 library is missing,
       so every CI run fails.
     - high
     - signoff/tt.toml names exactly the cells of the ci scope, and
       signoff/full.toml names those of the full scope. fa_1 and its adder
       mapping stay in the full scope.
     - signoff/tt.toml names buf_8, clkinv_8, mux2_2 and a21oi_1, the built
       cells of the ci scope, in every CI run. The fa_1 issue adds fa_1 to
       the full scope.
   * - 21
     - The CI budget undercounted. The tt arcs were about 30 core-minutes at
       0.29 s to 0.40 s a point, a stop time at unchanged steps saves nothing,
       and the macromodel records and playback runs were about 30 more. The
       total of about 75 core-minutes came to 56 minutes on two cores with the
       measured 1.5 times spread of run times.
     - high
     - No saving is counted until it is measured. CI carries buf_8's
       temperature model and the other drivers at 40 C only. The slowest
       measured two-core CI run must stay within 40 minutes.
     - The budget section of the characterisation note, from the point costs
       of runs of 2026-12-20, and the two-core CI times of the
       characterisation report.
   * - 22
     - ebufn_4 disable points hold Z with a source away from the rail, so the
       output never comes within 1% of a rail and every disable deck would fail
       its settling check.
     - medium
     - Each kind of point has its own settling check: the output voltage for
       combinational and enable points, the driver current below 1% of its on
       value for disable points, whose stop time comes from the screening
       delays with a floor. Disable points go in decks of their own.
     - The output check is built (``deck-unsettled-band``,
       ``staged-settled``, ``staged-unsettled``), and the disable check with
       ebufn_4 (``deck-unsettled-disable``, ``deck-disable-stop``,
       ``staged-disable-stuck``, ``staged-disable-settle``).
   * - 23
     - The full-scope report counted as current after a change of model,
       option or code that touches no netlist, grid or template, so fa_1's
       Liberty would stand for a model it was not made with.
     - high
     - The full-scope report records the SHA-256 of every input its decks
       depend on, lib/ included. CI recomputes it and fails unless the pending
       list names the stale inputs.
     - Built with fa_1: ``make stale`` runs in CI, covered by ``stale.test``.
   * - 24
     - The drift baseline named its scope but not the scope's content, so a
       changed CI sample would read as drift, and the faults caught by drift
       would pass on an empty patch.
     - medium
     - The baseline's first line holds the scope's cells, corners and grid
       hash, and drift stops on a mismatch. Keys on one side only exit with 3.
       Each fault caught by drift must move its expected keys, and its narrow
       build without the patch must exit 0.
     - ``drift-baseline-other-scope``, ``drift-baseline-other-cells``,
       ``drift-baseline-other-grids``, ``drift-one-sided`` and
       ``drift-accept-cell-refused``; the ``corner_swap_ss_as_ff`` fault
       must report buf_8's cell_rise at ss_100C_1v60 all lower, and CI runs
       its narrow build and drift without the patch, which must exit 0.
   * - 25
     - signoff's reference check meets the kit's table at equal index, but our
       Z index holds our 8.17 fF and the kit's its 5.20 fF. A model that
       behaved exactly as the kit's would show a median error of 4.1% over
       the Z tables and 18.5% on the A to Z rise_transition, and a writer
       that offset the index by the kit's capacitance would score 0% while
       OpenSTA read A to Z 15% slow.
     - high
     - A third form of the library, indexed by the external load plus the
       kit's capacitance, is what signoff's reference check compares. The
       library as written keeps our own capacitance, which OpenSTA adds.
     - ``make held`` on ``build/kit``, where ebufn_4 misses at 10.6%, and
       ``staged-three-state-opensta``, in which OpenSTA's lookup on the
       written library of a fake three-state cell equals the external form
       at the same load.
   * - 26
     - The note's stop rule read as an absolute floor of 0.5 ns, which would
       stop a 1 to Z disable at ss_100C_1v60 (slew 0.282 ns) at 614 ps with
       its current still at 1.17% of its on value.
     - low
     - The stop is the ramp end plus the larger of 0.5 ns and three times the
       expected delay, as the deck builds it (990 ps for that point). The
       note now says so.
     - ``deck-disable-stop``, and the full scope at ss_100C_1v60, whose
       disable points all settled.
   * - 27
     - ebufn_4 is held out of every written library, so the merged libraries
       that CI maps and times hold no three-state pin, enable arc, disable
       arc or Z capacitance.
     - medium
     - Kept: the cell misses the kit median, and a missed arc may not stand
       on the pending list. Yosys maps and OpenSTA reads the held library of
       ebufn_4 in CI (``balvane map``, signoff's liberty check in
       ``make three-state``). Timed paths are not built.
     - Per-cell mapping in ``make map`` and ``make three-state`` in CI; the
       timed paths stand on the pending list.
   * - 28
     - OpenSTA adds a three-state output's rise_capacitance and
       fall_capacitance by edge, so per-edge values of 7.97 fF and 8.37 fF
       against one index offset of 8.17 fF would look cell_rise up 0.2 fF
       light.
     - low
     - Only ``capacitance`` is written on a three-state output.
     - ``staged-three-state-load``.
   * - 29
     - The plan's 7 kohm for a resistor pull that holds the driven level
       within 10% is wrong: 7 kohm to VSS lets the high level sag to 1.10 V.
       About 30 kohm is needed for the high level and 11 kohm for the low
       level.
     - low
     - The note gives the measured figures. The conclusion against a resistor
       pull stands.
     - None needed.
   * - 30
     - An enable from an operating point with the driver off gave 85.2 ps at
       ff_n40C_1v95 (falling, slew 10 ps, 2.83 fF) against 81.1 ps from
       signoff's arcs check, which turns the driver off 2 ns before the
       edge: 5.1% against a bound of 5%.
     - high
     - An enable point drives its level, turns the driver off and times the
       edge 1 ns later, which agrees with signoff's sequence within 1% (81.7
       ps). The note gives the delay against the time off.
     - ``make three-state-full`` (signoff's arcs check on the external form
       at three corners) and ``deck-point-enable``.
   * - 31
     - With the 1 ns prefix a fixed 1 mS pull left Z 0.14 V from the rail at
       390 fF at ss_100C_1v60, and the enable came out 18% fast.
     - high
     - The pull grows with the load so that its RC stays under a tenth of
       the time it is on, and an enable point fails unless Z lies within 1%
       of VDD of the other rail when its edge starts.
     - ``deck-point-enable``, ``deck-unsettled-enable`` and
       ``make three-state-full``.
   * - 32
     - The playback reference included signoff's header, fixed to the combined
       library, while records and fits follow the run spec. After a change of
       model include, buf_8's high level on 250 ohm moves from 229.1 mV to
       247.0 mV (7.8% against a level bound of 5%), so a perfect macromodel
       would fail.
     - medium
     - Under ``make`` playback takes the model file, options and temperature
       from the run spec, and the ``[[bench]]`` runs the same command with
       signoff's header and netlist.
     - On this commit both give the same figures (buf_8 crossing share 0.979,
       clkinv_8 0.561), as they must with one model file. In the model-include
       run of the drift work (reports, drift after a change of model include)
       buf_8's high level on 250 ohm moved from 229.07 mV to 247.03 mV, the
       macromodels fitted on that model file still pass playback, and 92% to
       121% of every macromodel move is the reference's.
   * - 33
     - The temperature fault patches the interpolation in lib/interp.tcl, which
       no shipped part calls, while the subcircuit would write its own
       ``temper`` expression.
     - medium
     - Every linear coefficient of the subcircuit is written by one procedure
       of lib/subckt.tcl, which the temperature model must route through the
       procedure of lib/interp.tcl that the fault patches.
     - Not built: the temperature model stands on the pending list with this
       rule in its reason.
   * - 34
     - The dilation rule, 1.5 times the median nearest-neighbour distance of
       the centres, is undefined at m = 1.
     - low
     - At m = 1 the dilation is the RMS distance of the regressors from the
       one centre.
     - ``rbf-dilation-one``.
   * - 35
     - Switching weights from 200 ohm returned to VSS and to VDD, as planned,
       hold the output near a rail in both records. On 50 ohm to VDD/2, where
       both output devices conduct, buf_8's rising edge crossed 4.48 ps late
       against a bound of 2.00 ps and its falling edge 7.51 ps late against
       4.59 ps, and clkinv_8 missed by 4.31 ps and 4.97 ps against 2.00 ps.
       Rail loads of 50, 100, 500 and 1000 ohm missed too.
     - high
     - The second reference load returns to VDD/2. The worst shares are then
       0.98 (buf_8, 50 ohm to VDD/2, rising) and 0.56 (clkinv_8). The return
       voltage was chosen after these playback runs, and no playback load is
       a reference load.
     - The playback spec rows in CI, and the table of reference loads in the
       macromodel note.
   * - 36
     - With the linear coefficients 1000 times too large, the clkinv_8
       macromodel on 50 ohm to VDD/2 ran for more than 11 minutes of a 12 ns
       playback, and ngspice's ``linearize`` pads a run that was cut short to
       its stop time, so a truncated waveform looks whole.
     - high
     - Every playback run stops after 100,000 accepted time points (normal
       runs take 12,000 to 27,000). A macromodel run that stops counts as
       missing each of its edges by the rest of the bit, and a netlist run that
       stops fails the command.
     - ``playback-stopped`` and the ``[[fault]]`` entry
       coefficients_scaled_1000 (buf_8 level error 3651%).
   * - 37
     - The macromodel on the line (no DC path) warned of a singular matrix at
       the operating point, because the weight sources are still at 0 in the
       first iteration and leave the output node with no conductance.
     - low
     - The subcircuit holds a 1 GOhm leak from the output to VGND (1.8 nA at
       VDD).
     - Playback on the line in CI, which scans ngspice's output for that
       warning.
   * - 38
     - The fit was first keyed on the printed output of its records, which
       carries the date of the run, so a fresh clone would have written a
       subcircuit with another fit name than the committed sample.
     - low
     - The fit key covers the parsed samples only.
     - ``[[rebuilt]]`` of samples/models in CI.
   * - 39
     - The 4 ns bit leaves the line's 1 pF unsettled: buf_8's rising edge ends
       at 1.450 V (81% of VDD), so both line edges are timed near 0.73 V. With
       a bit of 12 ns the line settles to 1.798 V, and buf_8's falling edge is
       103.9 ps early against a bound of 54.9 ps (share 1.89). clkinv_8 stays
       at 0.10 or less.
     - high
     - Not fixed. The playback keeps the 4 ns bit, whose levels are the
       reference's values at the end of each bit as the playback note defines
       them, and passes at 0.79. With m = 10 for every submodel the settled
       line gives 0.91, which points at buf_8's small LOW submodel (m = 3 by
       the size rule, 89 uA or 4.8% off at 1.13 V in its static current). The
       size rule is the specification's, so it was not changed after seeing
       playback.
     - Replays of the reviewer and of the m = 10 variant (2026-12-20), not in
       CI. Named in the closing note of this work.
   * - 40
     - Weights from loads returned to VSS and VDD/2 hold only while the output
       stays between about 0 V and 1.1 V. On loads that no playback uses,
       buf_8 misses on 250 ohm to VDD (share 1.32, level 7.45%), 1 pF and
       100 fF to VSS (1.34 and 1.49), and clkinv_8 on 250 ohm and 50 ohm to
       VDD (1.52 and 1.46) and 100 fF (1.26). The rail pair passes those and
       misses VDD/2, and a least-squares solve over three loads still misses
       50 ohm to VDD/2 (1.43 and 1.38). With m = 10 buf_8 passes 1 pF (0.86)
       and 50 ohm to VDD (0.90) but not 250 ohm to VDD (1.25) or 100 fF
       (1.33). Lighter resistive loads miss by more, and clkinv_8's model does
       not converge on 10 kohm to VSS.
     - high
     - Not fixed. No pair of two reference loads tried meets the bound on
       every load, so the two-piece model with weights from two loads holds
       only near the operating range of its reference loads. The playback
       set is the specification's.
     - Replays of the reviewer and of the m = 10 variant (2026-12-20), not in
       CI. Named in the closing note of this work.
   * - 41
     - ebufn_4 on the line with 4 ns bits: transitions into HIGH-Z leave steps
       of 2.0 mV to 14.4 mV, above the 1 mV floor, and the reference then
       crosses its 50% level again, so the command would always fail. On
       50 ohm to VDD/2 a data change during HIGH-Z gives a 0.0 mV step, which
       the rule fails as an unjudgeable edge.
     - medium
     - For the ebufn_4 macromodel: bits are classed by output state, every
       HIGH-Z bit is judged by its held voltage, and driven bits settle.
     - The ebufn_4 macromodel row of the pending list.
   * - 42
     - ngspice reports a run stopped at the limit of time points on standard
       error only, and the playback read standard output, so a stopped run
       was never seen. A buf_8 macromodel stopped at 8.86 ns of 12 ns was
       judged at shares of 0.06 and 0.05, because the padding of 0 V equals
       its LOW level.
     - medium
     - Both streams are read. A stopped macromodel run counts as missing
       every edge by the rest of its bit, which is a stand-in figure that
       fails the row and is named as a stop in the command's report, and a
       stopped netlist run fails the command.
     - ``playback-stopped-run`` (a real run past a limit of 2,000 points).
   * - 43
     - The condition-number limit of 1e4 cannot tell a poor weight solve. The
       chosen pair gives 3.6 to 4.1, and the rail pair, which misses playback
       by 2.24, gives 2.2 to 2.8. The exact solve pushes the submodels' error
       into the weights (steady LOW weights of 0.027 and 1.042).
     - low
     - Kept as a check against rank deficiency only, which is what the
       specification asks of it. A residual check on a third switching
       record is not built.
     - ``mpilog-weight-pair-condition`` and ``mpilog-transition-identical``.
       Named in the closing note of this work.
   * - 44
     - The subcircuit has no input pin, and its weights hold for a 50 ps input
       edge only. With a 300 ps input edge buf_8's delays on 100 fF move from
       185 ps and 174 ps to 232 ps and 241 ps, which the macromodel cannot
       follow (shares 4.1 and 6.6).
     - low
     - The header names the input edge beside the pattern and bit time. A
       model of the input slew is not part of the two-piece model.
     - The subcircuit header in samples/models.
   * - 45
     - A fault caught by drift ran ``make drift SCOPE=ci`` in signoff's copy,
       while the baseline's playback figures came only from signoff's own
       bench folder, which every run empties first. A clean copy exited 3 and
       the fault proved nothing, and a drift after ``make ci`` alone exited 3
       too.
     - high
     - ``make`` and ``make ci`` run playback themselves and write the figures
       drift reads under build/figures/SCOPE/. Drift has a narrow form over
       one cell and one corner, which is the command of each fault it
       catches, and CI's whole-scope drift runs after the build.
     - The ``corner_swap_ss_as_ff`` fault in signoff/tt.toml, and CI's
       ``make drift SCOPE=ci`` and narrow build and drift without the patch,
       each of which must exit 0.
   * - 46
     - Macromodel drift keys carried no temperature. When the temperature
       model plays buf_8 at -10, 40 and 100 C, three values would share a key
       and the last would win, or every baseline would be remade.
     - medium
     - Fit and playback keys hold their temperature from the first baseline,
       and a duplicate key in either file stops with its line number.
     - ``drift-temperatures``, ``drift-duplicate-file``,
       ``drift-duplicate-files`` and ``drift-duplicate-baseline``.
   * - 47
     - The figures keyed ebufn_4's Z tables on the written index, which adds
       Z's own measured capacitance. A change of 0.0002 fF in that
       capacitance, with every entry unchanged, left 1,568 entries on one
       side only (exit 3). The model-include run did the same to all 1,744 Z
       entries, so ebufn_4 never showed as moved.
     - high
     - A three-state output's tables are keyed on the external load, and its
       capacitance is a key of its own. The kit comparison takes the kit's
       index less the kit's capacitance.
     - ``figures-table-three-state-key`` and ``figures-kit-three-state``; the
       model-include run has no entry on one side only.
   * - 48
     - Figure files named only their grids. With the corner-swap patch applied
       and nothing rebuilt, the narrow drift exited 0 on the old figures. The
       Makefile's ``drift`` and ``accept`` ignored ``BUILD``, and
       ``make accept SCOPE=ci CORNER=...`` dropped CORNER and replaced the
       whole baseline.
     - medium
     - Every figure file carries the SHA-256 of its netlist and model-file
       closures, section, supply, temperature and options, and drift and
       accept stop when it differs from what the run spec gives now. Both
       targets pass ``BUILD``, and ``make accept`` refuses CORNER.
     - ``figures-files-inputs`` and ``figures-accept-corner``; a drift of the
       model-include figures against the default run spec stops with status
       2.
   * - 49
     - Playback edges were keyed by direction only. The ebufn_4 patterns
       have several rising and falling edges on every load, so their keys
       would repeat and every drift would stop.
     - medium
     - An edge is keyed by its bit and direction (``bit1_rise``).
     - ``figures-playback-two-rises``. The fit and playback files are
       required only of two-piece drivers, and the ebufn_4 macromodel row of
       the pending list says that its own files must be added.
   * - 50
     - ``make`` ended with the drift of the full scope, which had no
       baseline, so ``make`` and ``make signoff-full`` stopped with status 2.
       With a baseline, any move would stop ``make signoff-full`` before the
       sign-off could judge it.
     - medium
     - Under ``make`` the full-scope drift is a report, written to
       build/drift_full.md, and only a drift that cannot be made fails. The
       full baseline is accepted from the full-scope run.
     - The full-scope run of this work (reports, signoff_full).
   * - 51
     - The scope line and grid hash followed the order of spec/scopes.tcl.
       Swapping two cells of the ci line stopped drift with "other cells or
       corners", and only an accept, which compares nothing, would clear it.
     - low
     - Corners and cells are sorted before the scope line and the grid hash
       are made.
     - ``figures-sorted`` and ``figures-grid-hash``.
   * - 52
     - ``merge`` made to join exactly the scope's cells would fail every CI
       merge, because the ci scope at tt holds mux2_2 and a21oi_1 (and
       ebufn_4), which the pending list holds out into build/held, and so would
       ``make full`` at tt for fa_1.
     - high
     - ``balvane merge CORNER -scope S`` joins the scope's cells at that
       corner less those the pending list holds out, fails on any other
       missing cell, and names every other library of the folder that it
       leaves out, held or not of the scope.
     - ``flow-merge-scope``, ``flow-merge-missing`` and
       ``flow-merge-all-held``; the merge of ``make ci`` in CI and those of
       ``make signoff-full``.
   * - 53
     - On a machine without tclx8.4, .ci/run decided what to install with
       ``echo 'package require Tclx' | tclsh``. tclsh reading standard input
       exits 0 after an error, so nothing was installed and ``make test``
       failed with 14 unlisted failures.
     - high
     - Every Tcl package is checked by .ci/require.tcl, a script file, whose
       error exits 1, before the install step and again after it.
     - ``install-absent``, ``install-absent-later``, ``install-absent-first``
       and ``install-ci-uses-check``; .ci/run on a clean clone after
       ``apt-get remove tclx8.4`` (closing run of this repair).
   * - 54
     - ``options {reltol=1e-4 bogusopt=3}`` or a misspelt ``reltl=1e-5`` ran
       on ngspice's defaults without a word, so drift reported that nothing
       moved. A bad value (``reltol=abc``) removed buf_8's ss libraries and
       figures before ngspice failed.
     - high
     - The run spec reader takes only the names of the section Simulator
       Variables (.options) of the Ngspice User's Manual, each with the form
       of its value, and names file, line and option. ``characterise``,
       ``models`` and ``playback`` run one small deck with the options before
       they remove anything.
     - ``spec-options-misspelt``, ``spec-options-known``,
       ``spec-options-bad-value``, ``spec-options-limits``,
       ``deck-check-options-*`` and ``flow-options-checked-first``.
   * - 55
     - ``balvane playback -cell sky130_fd_sc_hd__buf_8`` rewrote
       build/models/playback.tsv with buf_8's rows only, and clkinv_8's rows
       were lost.
     - medium
     - A one-cell playback replaces that cell's rows and keeps the others.
     - ``playback-write-narrow-orders``, ``playback-write-narrow-again`` and
       ``models-run-playback-narrow``.
   * - 56
     - The near-end RMS was taken only for a load named ``line``, so a line
       load of another name stopped playback. A repeated edge in a pattern
       printed two figures of one name (``error_ps_r50_vss_rise``).
     - medium
     - The judged and near-end nodes come from the load's own entries, and
       edges are named by bit and direction (``bit1_rise``) as the drift keys
       are.
     - ``playback-figures-repeated-edge`` and ``models-run-playback`` (a line
       load named ``stub``).
   * - 57
     - Messages of a new user's run: no two-piece driver named no cell,
       playback doubled its prefix, a ``nan`` coefficient showed only
       ngspice's fatal line, missing models said only that a file does not
       exist, ``-workers 0`` exited 1 against the help's 2, ``-root`` was
       missing from help, a stray word read as an option without a value,
       and a baseline cut inside a number (170 for 1709) was read as a move.
     - medium
     - Each message names the cell, option or file. Every wrong command line
       exits 2. A baseline ends with its record count, and a cut file fails
       as garbled.
     - ``models-run-no-driver``, ``models-run-no-model``,
       ``models-run-command-messages``, ``mpilog-simulate-undefined-parameter``,
       ``command-count``, ``command-stray-word``, ``command-help-options``,
       ``flow-options-stray``, ``drift-end-cut``, ``drift-end-missing`` and
       ``drift-end-count``.
   * - 58
     - ``models`` and ``playback`` printed the number of decks to simulate
       and then nothing for up to 3.5 minutes.
     - low
     - Both print the progress line of ``characterise`` after every deck.
     - ``models-run-progress`` and ``models-run-playback-progress``.
   * - 59
     - ``BUILD`` did not reach ``ci``, ``models`` or ``playback``,
       ``FLAGS`` did not reach ``drift``, and there was no ``RUN``, so a user
       who changed the run spec could not do the job through make. ``make
       drift`` exited 2 for every status of drift.
     - medium
     - Every target that runs a scope takes ``BUILD``, ``RUN`` and
       ``FLAGS``, ``make drift`` prints drift's status as its last line, and
       the README gives the recipe of a changed option.
     - ``command-make-defaults``, ``command-make-variables``,
       ``command-make-folders``, ``command-make-signoff`` and
       ``command-make-drift-status``; the README's recipe, followed as
       written with ``reltol=1e-3`` (closing run of this repair).
   * - 60
     - The ci scope wrote buf_8's kit-grid libraries at ss and ff to the
       paths of the full scope's refined ones, so after ``make ci`` a
       ``make merge`` or ``signoff run signoff/full.toml`` took the wrong
       buf_8. A narrow drift stopped on a garbled figure file of another
       cell.
     - medium
     - A corner at which a scope keeps the kit's grids is written and merged
       under build/kit_grids/. A narrow drift reads only the figures it
       compares.
     - ``flow-scope-paths``, ``flow-failed-run-stale`` and
       ``figures-drift-narrow-garbled``.
   * - 61
     - Ten of the 40 mutants survived ``make test``: the two-piece driver
       filter negated, ``dict get`` arguments swapped in the models build,
       in ``playback::run`` and at the end of ``flow::characterise``, the
       bit time of ``subcircuit_pattern`` read as 1e+9, the liveness test
       before ``kill -KILL`` negated, the signoff folder and ``run`` swapped
       in playback, the unmatched-tables sentence of the kit histogram
       negated, ``split`` arguments swapped in the steps report, and the
       arc-type condition of the refinement report negated.
     - medium
     - Whole runs of ``characterise``, ``steps``, ``refine``, ``models`` and
       ``playback`` are driven on fake cells, and a stand-in for ngspice that
       ignores TERM is stopped by KILL. Each mutant was applied to a scratch
       copy and made a test fail.
     - ``flow-characterise-summary``, ``steps-run-report``,
       ``refine-run-report``, ``models-run-build``, ``models-run-playback``,
       ``models-run-signoff``, ``playback-subcircuit-pattern``,
       ``pool-sigterm-stubborn`` and ``figures-drift-kit-unmatched``.
