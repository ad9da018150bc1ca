Mapping and longest paths
=========================

Every merged library that the bench writes must be usable by synthesis and
timing. ``balvane map CORNER`` maps small behavioural designs onto
``build/lib/balvane_CORNER.lib`` with Yosys, and every per-cell library of
that corner onto a one-cell design of its own function. OpenSTA then reads
each library with its mapped netlist and reports the longest path.

Designs
-------

The designs are our own inputs under ``tests/cases/map``.

.. list-table::
   :header-rows: 1

   * - Design
     - Cells it needs
     - Run by
   * - sampled
     - mux2_2 select into an a21oi_1 gate, buf_8 on an output that copies
       the gate, ebufn_4 driving the gate onto an output while ``te_b`` is
       low, clkinv_8 on its own input
     - CI at tt, ``make signoff-full`` at every corner
   * - drivers
     - clkinv_8 into buf_8
     - CI at tt, ``make signoff-full`` at every corner
   * - adder
     - the sampled cells beside a two-bit ripple adder of two fa_1
     - ``make signoff-full`` at every corner

The one-cell design of a per-cell library is written from the function of
its output pins, so a cell held out of the merged library by the pending list
is still mapped on its own. A three-state output drives ``1'bz`` while its
``three_state`` expression is true, so the design of ebufn_4 reads
``assign Z = TE_B ? 1'bz : A;``.

Route
-----

ABC cannot map these libraries. With Yosys 0.69, ``abc -liberty`` on the
merged tt library of buf_8 and clkinv_8 stops with "Library with only 2 cell
classes cannot be used", and on a library of our tt buf_8, clkinv_8, mux2_2
and a21oi_1 it aborts on an assertion in ``Nf_ManCutMatch`` (runs of
2026-12-20). The mapping therefore uses Yosys's own passes and reads every
function from the written Liberty:

#. The front end (``synth/map.ys``) runs ``proc``, ``tribuf``, ``flatten``,
   ``opt``, ``techmap`` and ``extract_fa``, which leaves fine gates,
   ``$_TBUF_`` tri-state buffers and ``$fa`` full adders.
#. Each ``$_TBUF_`` is then mapped onto a three-state cell, with a
   ``$_NOT_`` on every input whose sense differs, and ``opt_expr`` removes
   each pair of inverters that this makes. The ``$_TBUF_`` enable is active
   high and TE_B of ebufn_4 is active low, so ``te_b ? 1'bz : a`` puts
   ``te_b`` straight on TE_B, also when several drivers share it, and
   ``en ? a : 1'bz`` puts an inverter on ``en``.
#. The front end ends with ``insbuf``, which places a ``$_BUF_`` on an output
   that copies another port.
#. Cells of two or more gates are found by ``extract`` against the modules
   that ``read_liberty`` (without ``-lib``) builds from the library's
   functions. One-gate cells are left out of that pass, because a buffer's
   function has no gate and matches anywhere.
#. ``$_NOT_``, ``$_BUF_``, ``$_MUX_``, ``$fa`` and the other one-gate types
   go through a techmap file. This file and the one of the second step are
   written by ``lib/map.tcl``, which compares truth tables under every order
   of the cell's pins. An output compares as z while its ``three_state``
   expression is true, and only the inputs of a tri-state buffer may be
   inverted. Of several cells with one function, the one with the fewest
   inverters is taken, then the one of least area.

The mapper never restructures logic. A cell of two gates or more is found
only when the design has the same gate structure as the function in the
Liberty, so ``~(a & b) & ~c`` is not taken as an a21oi. A gate that is left
over fails the mapping, and the design is then mapped onto the functions of
spec/cells.tcl to name the cell that the library lacks, for example
``balvane_tt_025C_1v80 lacks sky130_fd_sc_hd__mux2_2, which the design needs
for $_MUX_``.

Checks
------

A mapping passes only when all of these hold:

- The mapped netlist, read back by Yosys, holds only cells of the library,
  and no output is wired straight to another port or to a constant. Yosys
  writes a left-over ``$_BUF_`` as a plain ``assign``, which OpenSTA accepts
  silently, so a library without a buffer would otherwise pass.
- A SAT proof (``synth/equivalence.ys``) finds the mapped netlist equal to
  the design.
- OpenSTA (``sta/longest_path.tcl``) reads the library and the netlist with
  no line that holds "warning" or "error", and reports a path. Every input
  is driven at the largest of the smallest slew indices of the library's
  tables, and every output carries the largest input pin capacitance of the
  library. A virtual clock with input and output delays of zero makes every
  path a timed one.

Yosys ``sat`` has no z value, so before the miter every tri-state buffer of
the design and of the netlist is split in the same way into two outputs: its
value while enabled (``A & E``) and its enable (``E``), named after the
output port that it drives. Two drivers of an output then prove equal exactly
when their enables are equal and their values are equal while enabled, which
is what the output shows. A netlist that drives a value while the design
drives z, or the reverse, therefore fails on the enable output. An output
that has a tri-state buffer on one side only gets an enable port on that
side alone, and the miter stops on the missing port. The proof also fails
when a tri-state buffer drives anything but an output port, shares its net
with another driver, or is read by a cell, because z would then reach logic
that SAT cannot model. ``tests/map.test`` plants netlists with the enable
inverted, the data inverted and the enable widened, and a value on either
side against z on the other.

``read_verilog`` warns on every z constant that its tri-state support is
limited. That notice, and the warning count that it alone makes up, is the
only Yosys warning that a mapping accepts.

A missing tool, a non-zero exit, a time-out of 300 s, a report with no path
or one that cannot be parsed fails the mapping. A failure fails
``balvane map`` unless signoff/pending holds ``balvane:missed:map/DESIGN/CORNER``
with a reason that names every missing cell. Such a row holds only a library
that lacks cells, never another cause of failure, and a row whose mapping
passes is an error.

The longest path that OpenSTA reports is compared once with a hand sum in
``tests/map.test``. On the committed tt samples, the drivers design starts on
a rising input, so clkinv_8 and buf_8 both fall. The sum of their cell_fall
values, interpolated at the same slews and loads (buf_8's input
fall_capacitance plus the set load on the inverter), is 0.1695677 ns against
OpenSTA's 0.169568 ns. The same sum on the rising edges gives 0.143588 ns,
15% short, and the test fails on a swapped edge and on a factor of 2.

Results
-------

ebufn_4 is characterised at every corner but held out of every merged
library (its kit median at tt and signoff's reading of its load index), so
the sampled and adder designs, which need it for their ``e`` output, fail at
every corner naming it, and the pending list holds them. Its own held
library maps onto its three-state function at every corner. On the test
library of ``tests/map.test`` the sampled design maps, and its longest path
runs from s to e through mux2_2, a21oi_1 and ebufn_4.

At tt the merged library holds buf_8 and clkinv_8 only, because mux2_2,
a21oi_1 and fa_1 are held out by their kit medians. ``make signoff-full`` on
the working tree of 4f8f182 mapped the drivers design and every per-cell
library, held ones included, at every corner:

.. list-table::
   :header-rows: 1

   * - Design
     - Corner
     - Longest path
     - Delay (ns)
   * - drivers
     - tt_025C_1v80
     - a to z
     - 0.170
   * - drivers
     - ss_100C_1v60
     - a to z
     - 0.253
   * - drivers
     - ff_n40C_1v95
     - a to z
     - 0.133

Before the ``e`` output was added, the sampled design mapped at ss (s to y,
1.848 ns) and ff (s to y, 0.903 ns), and the adder at ss (p[0] to sum[1],
1.996 ns) and ff (0.903 ns), on the libraries of the full-scope run on
20a7afe.

These delays are OpenSTA's, on the stated input slew and output load. Only
the drivers path at tt was compared with a hand sum (in the test above). No
path is yet compared with an ngspice run of the extracted netlists, which is
the timed-paths check of the plan and stands on the pending list.
