package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# A two-by-two grid (slews in ns, loads in pF) and a group with two side states
set grid [dict create]
foreach table {cell_rise rise_transition cell_fall fall_transition} {
    dict set grid $table [dict create template del_1_2_2 slews {0.01 0.5} loads {0.001 0.05}]
}
set group [dict create input A output X sense positive_unate states {{B 0} {B 1}}]

proc job {} {
    dict create label "fake at tt" \
        context [dict create cell fake vdd 1.8 inputs {A B}] \
        thresholds [dict create slew_derate_from_library 1.0] \
        units [dict create time 1e-9 capacitance 1e-12] \
        cell_spec [dict create outputs [dict create X A&B]] \
        capacitance [dict create A [dict create max_transition 0.5] B [dict create max_transition 0.5]] \
        layout [list [dict create group $::group grid $::grid index 0]]
}

# Results in seconds and coulombs; state 1 is slower at some entries and
# state 0 at others, so the worst must be taken entry by entry.
proc results {state0 state1} {
    set results [dict create]
    foreach pin {A B} {
        dict set results cap.$pin.rise charge -3.6e-15
        dict set results cap.$pin.fall charge 3.96e-15
    }
    foreach table {cell_rise cell_fall} {
        foreach {state values} [list 0 $state0 1 $state1] {
            foreach {i j} {0 0 0 1 1 0 1 1} value $values {
                dict set results g0.$table.s$state.$i.$j [dict create delay $value transition [expr {2 * $value}]]
            }
        }
    }
    return $results
}

proc table_values {data table} {
    dict get [lindex [dict get $data outputs X timing] 0] tables $table values
}

proc rounded {rows} {
    lmap row $rows {lmap value $row {format %.4g $value}}
}

test flow-worst-state {each entry takes the slower state, in both orders of the states} -body {
    set first [balvane::flow::cell_data [job] [results {10e-12 20e-12 30e-12 40e-12} {15e-12 5e-12 35e-12 25e-12}] 2.5]
    set second [balvane::flow::cell_data [job] [results {15e-12 5e-12 35e-12 25e-12} {10e-12 20e-12 30e-12 40e-12}] 2.5]
    list [rounded [table_values $first cell_rise]] [rounded [table_values $second cell_rise]] \
        [rounded [table_values $first fall_transition]]
} -result {{{0.015 0.02} {0.035 0.04}} {{0.015 0.02} {0.035 0.04}} {{0.03 0.04} {0.07 0.08}}}

test flow-pins {capacitance by charge over swing, and the limits from the grid} -body {
    set data [balvane::flow::cell_data [job] [results {1e-11 1e-11 1e-11 1e-11} {1e-11 1e-11 1e-11 1e-11}] 2.5]
    list [format %.4g [dict get $data inputs A rise_capacitance]] [format %.4g [dict get $data inputs A fall_capacitance]] \
        [dict get $data inputs A max_transition] [dict get $data outputs X max_capacitance] [dict get $data area]
} -result {0.002 0.0022 0.5 0.05 2.5}

test flow-capacitance-sign {a rise that returns charge to the source fails} -body {
    set results [results {1e-11 1e-11 1e-11 1e-11} {1e-11 1e-11 1e-11 1e-11}]
    dict set results cap.B.rise charge 3.6e-15
    failure {balvane::flow::cell_data [job] $results 2.5}
} -result "fake at tt: input B draws a charge of 3.6e-15 C on a rise edge, of the wrong sign"

test flow-transition-zero {a transition of zero fails} -body {
    set results [results {1e-11 1e-11 1e-11 1e-11} {1e-11 1e-11 1e-11 1e-11}]
    dict set results g0.cell_fall.s1.1.0 transition 0.0
    failure {balvane::flow::cell_data [job] $results 2.5}
} -result "fake at tt: point g0.cell_fall.s1.1.0 has a transition of 0.0 s"

test flow-missing-result {a point missing from the results fails} -body {
    set results [results {1e-11 1e-11 1e-11 1e-11} {1e-11 1e-11 1e-11 1e-11}]
    dict unset results g0.cell_rise.s1.0.1
    failure {balvane::flow::cell_data [job] $results 2.5}
} -match glob -result "*g0.cell_rise.s1.0.1*"

# KIT GRIDS

set kit_groups [list \
    [dict create output X related_pin S timing_sense positive_unate timing_type combinational tables positive] \
    [dict create output X related_pin S timing_sense negative_unate timing_type combinational tables negative] \
    [dict create output X related_pin A timing_sense non_unate timing_type combinational tables any] \
    [dict create output Z related_pin E timing_sense positive_unate timing_type three_state_disable tables disable]]

test flow-kit-grid-sense {the kit group of the same sense is taken, in either order} -body {
    list [balvane::flow::kit_grid $kit_groups {input S output X sense negative_unate} fake] \
        [balvane::flow::kit_grid [lreverse $kit_groups] {input S output X sense positive_unate} fake]
} -result {negative positive}

test flow-kit-grid-fallback {a group of another sense serves when the kit has no group of this one} -body {
    balvane::flow::kit_grid $kit_groups {input A output X sense positive_unate} fake
} -result any

test flow-kit-grid-missing {no kit group for the arc, and a three-state group is no combinational grid} -body {
    list [failure {balvane::flow::kit_grid $kit_groups {input B output X sense positive_unate} fake}] \
        [failure {balvane::flow::kit_grid $kit_groups {input E output Z sense positive_unate} fake}]
} -result {{fake: the kit has no timing group B to X} {fake: the kit has no timing group E to Z}}

test flow-same-grid {a transition table on another grid than its delay table fails} -body {
    set other $grid
    dict set other rise_transition loads {0.001 0.06}
    failure {balvane::flow::same_grid $other cell_rise rise_transition fake}
} -result "fake: cell_rise and rise_transition have different loads in the kit"

test flow-netlist-missing {a netlist that is missing or lacks the cell fails} -body {
    set path [makeFile ".subckt other A Y VGND VNB VPB VPWR\n.ends\n" other.spice]
    list [failure {balvane::flow::netlist_ports $path fake}] [failure {balvane::flow::netlist_ports $path.none fake}]
} -match glob -result {{netlist * has no .subckt fake} {netlist *.none does not exist}}

test flow-options {an unknown option of characterise fails} -body {
    failure {balvane::flow::characterise -scop ci}
} -match glob -result "unknown option -scop*"

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
