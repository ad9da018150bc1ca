# Balvane

Balvane is a regression bench for sky130 hd standard cells. It re-extracts each cell from the kit's layout with Magic (resistance and capacitance), simulates it in ngspice at every corner of a run spec, and writes one NLDM Liberty file per cell and corner. The bench is written in Tcl. It will also build behavioural macromodels of the output drivers and a drift report against the last accepted run. Those parts are not built yet and stand on the pending list.

## Set-up

On a machine with the tools below, two commands do all the set-up:

```
make         # characterise the default run spec (spec/run.tcl, scope full) into build/lib/
make test    # run the tests; the last line reads "N passed, N failed"
```

| tool | used for |
|---|---|
| tclsh 8.6 with tcllib (tcltest, and sha256 for the tests) | the bench itself |
| sha256sum (coreutils) | cache keys |
| ngspice | every electrical number |
| Magic with the sky130A kit in `$PDK_ROOT` | extraction (`make netlists`) |
| OpenSTA (`sta`) and Yosys | reading the Liberty files |
| `signoff` | the project's sign-off |

`signoff` is the sign-off command installed on the machine. The project configures it in signoff/tt.toml and runs it whole with `signoff run signoff/tt.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands on the pending list.

## Inputs

| file | content |
|---|---|
| spec/run.tcl | model file, simulator options, corners, drift thresholds |
| spec/cells.tcl | the six cells with their Liberty functions; drivers are marked |
| spec/scopes.tcl | the corners and cells of each scope (`ci`, `full`) |
| netlists/CELL.spice | RC netlists extracted by `make netlists` (generated, committed), with the source and drain diffusion sheets at zero because the device models hold them |
| spec/grids/CORNER/CELL.tcl | refined index values written by `make refine` (generated, committed) |

The spec files are Tcl scripts read in a safe interpreter. An unknown command, a missing model file, or a corner with neither a shipped hd Liberty nor `-header` stops the run with the file and line.

## Outputs

| file | content |
|---|---|
| build/lib/CORNER/CELL.lib | one library per cell and corner |
| build/held/CORNER/CELL.lib | a cell and corner that the pending list holds out of the library, written but neither merged nor signed off |
| build/external/CORNER/CELL.lib, build/kit/CORNER/CELL.lib | a cell with a three-state output, its tables indexed by the external load for signoff's arcs check, and by the external load plus the kit's pin capacitance for its reference check |
| build/lib/balvane_CORNER.lib | the cell libraries of a corner, joined by `balvane merge` |
| samples/CELL.lib | the tt libraries, committed by `make samples` (generated) |
| samples/held/CELL.lib | the tt libraries that the pending list holds out, committed by `make samples-held` after the full scope (generated), which `[[rebuilt]]` holds steady in signoff/tt.toml (ebufn_4, mux2_2 and a21oi_1) and signoff/full.toml (all four) |
| reports/time_steps.md | time-step errors and point costs of the step rules, written by `make steps` (generated) |
| build/map/CORNER/ | mapped netlists, Yosys and OpenSTA logs and the summary of `balvane map CORNER` |
| reports/signoff_full_inputs.md | SHA-256 of every input of the full-scope decks, written by `make signoff-full` (generated) |

Thresholds, units, derate, operating conditions, supply voltages, table templates and the driver waveform are copied from the header of the shipped hd Liberty of the corner. Every table starts from the index values of the shipped table. `make refine` adds index values where bilinear interpolation between them would miss the arcs bound, and writes them to spec/grids/CORNER/CELL.tcl (generated, committed), which every run then uses. doc/characterisation.rst describes the method. Decks and their ngspice output are cached under build/cache, keyed by the SHA-256 of the deck, of every file it includes, of the ngspice version and binary and of the options. `BALVANE_JOBS` or `-workers N` sets the number of ngspice runs at once (default: all cores), and `-deck_points N` the largest deck (default 200 points). Side states are screened at the corners and the centre of each grid, and each point stops after its own edge. `characterise` and `refine` print a progress line on standard error after every deck. `make full CELL=sky130_fd_sc_hd__fa_1` characterises one cell at every corner of the full scope, `BUILD=DIR` puts the run and its cache in another folder, and `make refine CELL=...` refines the grids of one cell and replaces its rows in reports/grid_refinement.md.

ebufn_4 has an enable and a disable group from TE_B beside its data group from A, and Z carries `three_state` and its capacitance with the driver off. The load index of Z's tables is the total capacitance of the net as OpenSTA computes it, which includes the pin's own capacitance, as in the kit's tables. signoff's arcs check reads the index as the external load instead, and its reference check meets the kit's table at equal index although our Z capacitance is not the kit's, so each gets a form of the library with its own index. ebufn_4 misses the kit median at tt and is held out of the written libraries. `make three-state`, which CI runs, must pass signoff's logic and liberty checks on the held tt library and its arcs check on build/external, and `make held` compares build/kit with the kit. The disable delay is timed on the driver's own current with Z held at 50% of VDD (doc/characterisation.rst, Three-state outputs).

## Mapping

Yosys maps the designs under tests/cases/map onto each merged library with its own passes, because ABC cannot map these libraries. With Yosys 0.69 (runs of 2026-12-20), `abc -liberty` on the merged tt library of buf_8 and clkinv_8 stops with "Library with only 2 cell classes cannot be used", and on a library of our tt buf_8, clkinv_8, mux2_2 and a21oi_1 it aborts on an assertion in its cut matcher (`Nf_ManCutMatch`). Cells of two or more gates are matched by `extract` against the functions that `read_liberty` builds from the written Liberty. One-gate types (`$_NOT_`, `$_BUF_`, `$_MUX_` and the full adder `$fa` of `extract_fa`) go through a techmap file that the bench writes by matching truth tables against the library's functions, and `insbuf` places a buffer on an output that copies another port. `tribuf` turns `en ? a : 1'bz` into a tri-state buffer, which lands on a cell whose output pin has `three_state`, with the library's inverter on the enable where the cell's sense differs. The mapper never restructures logic, so a library that lacks a cell the design needs fails with that cell's name. A mapping passes only when every instance is a cell of the library, a SAT proof finds the mapped netlist equal to the design (with the value and the enable of every tri-state driver proved as separate outputs, because SAT has no z), and OpenSTA reads the library and the netlist with no warning and reports the longest path. `make map CORNER=... DESIGNS="..."` maps the named designs onto build/lib/balvane_CORNER.lib, and every per-cell library of that corner (held ones included) onto a one-cell design of its own function, in which a three-state output drives z while its `three_state` expression is true.

## Checks

`make test` runs every tcltest file under tests/. `.ci/run` installs what is missing, runs `make test`, characterises the `ci` scope, extracts the netlists afresh, runs `signoff run signoff/tt.toml` whole, runs `make three-state`, maps the sampled-cell and driver designs onto the tt library, checks that the full-scope figures are current, and prints signoff/pending. It fails when the sign-off fails, when a mapping fails that the pending list does not hold, or when the pending list holds an accuracy check as missed.

The full-scope figures are current while every input of their decks hashes as recorded in reports/signoff_full_inputs.md: netlists, the model-file closure, options, corners, the cell list, the kit Liberty headers, the ngspice binary, templates, grids and lib/. `make stale` (run by CI) recomputes the hashes. When any differs it fails, unless signoff/pending holds `balvane:unbuilt:full_scope_current` with a reason that names each changed kind, so no release is cut until the full scope has been run again.

`make signoff-full` characterises the full scope, runs `signoff run signoff/full.toml` and `make three-state-full`, which are not part of CI, maps the sampled, adder and driver designs at every corner and writes reports/signoff_full_inputs.md. fa_1 is characterised in the full scope only. A cell whose model misses at a corner is held out of that corner's library by a pending row `NAME:liberty:CELL/CORNER/present`. `make held`, which CI also runs, prints the kit medians of the cells held out at tt from `signoff run signoff/held.toml --only reference`, and `make held-full` does the same for the held tt libraries of the full scope. Each fault that the requirements plant is a `[[fault]]` entry of signoff/tt.toml whose patch under tests/faults/ says in its first lines that it is a deliberate test bug.

signoff/pending holds a row for every cell, corner, arc type, part, fault and next-release item that is not built yet, and for every missed figure with its measured value. Rows under `balvane:unbuilt:` are parts not built yet, rows under `balvane:missed:` are parts left out of the library with their error, and rows under `balvane:test:` are test cases that fail and stay in as known misses. A missed kit median, arc, stand-in median, timed path or playback figure may never stand there.
