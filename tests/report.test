package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

proc case {name} {
    file join $::here cases report $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc rounded {dict} {
    set result {}
    dict for {cell tables} $dict {
        dict for {table figures} $tables {
            lassign $figures median count
            lappend result $cell $table [format %.3f $median] $count
        }
    }
    return $result
}

# Errors by hand: cell_rise 10%, 5%, 100% (median 10%); cell_fall 2%, 20%
# (median 11%); all five pooled, median 10%.
test report-hand {per-table medians against a hand calculation} -body {
    rounded [balvane::report::kit_medians [case small.csv]]
} -result {c1 cell_fall 11.000 2 c1 cell_rise 10.000 3 c1 {all tables} 10.000 5}

test report-median-orders {the middle value wins in any order} -body {
    list [balvane::report::median {3 1 2}] [balvane::report::median {1 2 3}] \
        [balvane::report::median {4 1}] [balvane::report::median {1 4}]
} -result {2 2 2.5 2.5}

test report-median-empty {the median of nothing fails} -body {
    failure {balvane::report::median {}}
} -result "report: median of no values"

test report-garbled {a garbled value fails} -body {
    failure {balvane::report::kit_medians [case garbled.csv]}
} -match glob -result "*garbled.csv:2: values '11O' and '100' cannot be compared"

test report-short {a short line fails} -body {
    failure {balvane::report::kit_medians [case short.csv]}
} -match glob -result "*short.csv:2 has 6 fields for 7 columns"

test report-column {a missing column fails} -body {
    failure {balvane::report::kit_medians [case no_kit.csv]}
} -match glob -result "*has no column kit_ps"

test report-empty {a table with no entries fails} -body {
    failure {balvane::report::kit_medians [case empty.csv]}
} -match glob -result "*holds no entries"

test report-missing {a missing file fails} -body {
    failure {balvane::report::kit_medians [case nothing.csv]}
} -match glob -result "*nothing.csv does not exist"

# Kept points: cell_rise 10% and 100% (median 55%), cell_fall 2%.
test report-keep {only the kept grid points count} -body {
    rounded [balvane::report::kit_medians [case small.csv] {c1 {A-X {{3 {{0 0} {0 2}}}}}}]
} -result {c1 cell_fall 2.000 1 c1 cell_rise 55.000 2 c1 {all tables} 10.000 3}

test report-keep-cell {a cell or arc without kept points fails, and "all" keeps every row} -body {
    list [failure {balvane::report::kit_medians [case small.csv] {c2 all}}] \
        [failure {balvane::report::kit_medians [case small.csv] {c1 {B-Y {{3 {{0 0}}}}}}}] \
        [rounded [balvane::report::kit_medians [case small.csv] {c1 all}]]
} -match glob -result {{*small.csv:2: no grid points are given for c1} {*small.csv:2: no grid points are given for c1 A-X}\
    {c1 cell_fall 11.000 2 c1 cell_rise 10.000 3 c1 {all tables} 10.000 5}}

# Two groups on one arc (mux2_2 S): rows 1 to 3 are the first group's, rows 4
# and 5 the second's. Errors 10%, 5%, 100%, 20%, 40%.
test report-keep-two-groups {each group of an arc keeps its own indices, in library order} -body {
    list [rounded [balvane::report::kit_medians [case two_groups.csv] {m {S-X {{3 {{0 0}}} {2 {{0 1}}}}}}]] \
        [rounded [balvane::report::kit_medians [case two_groups.csv] {m {S-X {{3 {{0 1} {0 2}}} {2 {{0 0}}}}}}]] \
        [failure {balvane::report::kit_medians [case two_groups.csv] {m {S-X {{3 {{0 0}}} {1 {{0 0}}}}}}}]
} -match glob -result {{m cell_rise 25.000 2 m {all tables} 25.000 2} {m cell_rise 20.000 3 m {all tables} 20.000 3}\
    {*two_groups.csv:6: m S-X has more rows than its 2 groups hold}}

test report-kit-indices {refined indices that sit on kit values} -body {
    balvane::report::kit_indices {0.01 0.02 0.05} {0.001 0.0015 0.002} {0.0100000 0.05} {0.001 0.002}
} -result {{0 0} {0 2} {2 0} {2 2}}

test report-kit-indices-missing {a refined grid that lost a kit value fails} -body {
    failure {balvane::report::kit_indices {0.01 0.02} {0.001 0.002} {0.01 0.05} {0.001 0.002}}
} -result "report: the refined grid holds 2 of the kit's 4 points"

set run_spec [file join [file dirname $here] spec run.tcl]

test report-kit-keep-kit-grid {a cell with no grid file keeps every row} -body {
    balvane::report::kit_keep [case buf_8.csv] $run_spec [file join $here cases report nogrids] tt_025C_1v80
} -result {sky130_fd_sc_hd__buf_8 all}

test report-kit-keep-lost-points {a grid file that lost kit points fails} -body {
    failure {balvane::report::kit_keep [case buf_8.csv] $run_spec [file join $here cases report grids] tt_025C_1v80}
} -result "report: the refined grid holds 4 of the kit's 49 points"

test report-kit-keep-corner {a corner outside the run spec fails} -body {
    failure {balvane::report::kit_keep [case buf_8.csv] $run_spec [file join $here cases report grids] nokit_025C_1v80}
} -result "report: corner nokit_025C_1v80 is not in $run_spec"

test report-timing-types {an enable table gets its own median beside the combinational one} -body {
    set path [makeFile "cell,arc,timing_type,table,index,own_ps,kit_ps
c1,A-Z,combinational,cell_rise,0 0,110,100
c1,TE_B-Z,three_state_enable,cell_rise,0 0,150,100
c1,TE_B-Z,three_state_enable,cell_rise,0 1,120,100" types.csv]
    rounded [balvane::report::kit_medians $path]
} -result {c1 cell_rise 10.000 1 c1 {all tables} 20.000 3 c1 {three_state_enable cell_rise} 35.000 2}

# DISABLE DELAYS

proc disable_table {slews loads rows} {
    dict create slews $slews loads $loads values $rows
}

# Ours: 50 and 100 ps at the two slews of cell_rise, 40 and -20 ps of
# cell_fall, flat over the loads. The kit's rows hold unequal entries in both
# orders: cell_rise errors 0%, 25% (50 against 40), 0%, 50% (100 against
# 200), median 12.5%; cell_fall 100% (40 against 20), 33.3% (40 against 30),
# 0%, 50% (-20 against -40), median 41.7%; all eight, median 29.2%.
set ours [dict create c1 [dict create \
    cell_rise [disable_table {0.01 0.05 0.1} {0.001 0.01} {{0.050 0.050} {0.070 0.070} {0.100 0.100}}] \
    cell_fall [disable_table {0.01 0.05 0.1} {0.001 0.01} {{0.040 0.040} {0.010 0.010} {-0.020 -0.020}}]]]
set kit [dict create c1 [dict create \
    cell_rise [disable_table {0.01 0.1} {0.005 0.05} {{0.050 0.040} {0.100 0.200}}] \
    cell_fall [disable_table {0.01 0.1} {0.005 0.05} {{0.020 0.030} {-0.020 -0.040}}]]]

test report-disable-hand {disable delays beside the kit's, with medians by hand} -body {
    set comparison [balvane::report::disable_comparison $ours $kit c1]
    list [dict get $comparison rows] [dict map {table figures} [dict get $comparison medians] {
        lassign $figures median count
        list [format %.1f $median] $count
    }]
} -result {{{cell_rise 0.01 0.050 0.040 0.050} {cell_rise 0.1 0.100 0.100 0.200} {cell_fall 0.01 0.040 0.020 0.030}\
    {cell_fall 0.1 -0.020 -0.040 -0.020}} {cell_rise {12.5 4} cell_fall {41.7 4} {all tables} {29.2 8}}}

test report-disable-missing {a kit slew that our grid lacks, a missing cell and a zero kit entry fail} -body {
    set short [dict create c1 [dict create cell_rise [disable_table {0.01 0.05} {0.001} {0.05 0.07}] \
        cell_fall [disable_table {0.01 0.05} {0.001} {0.04 0.01}]]]
    set zero $kit
    dict set zero c1 cell_fall values {{0.020 0.0} {-0.020 -0.040}}
    list [failure {balvane::report::disable_comparison $short $kit c1}] \
        [failure {balvane::report::disable_comparison $ours $kit c2}] \
        [failure {balvane::report::disable_comparison $ours $zero c1}]
} -result {{report: our cell_rise of c1 has no slew 0.1 of the kit's} {report: ours has no disable group of c2}\
    {report: the kit's cell_fall of c1 is 0 at slew 0.01}}

# Two kit entries of 0.1 ns against ours at 0.11 and 0.11001 ns: 10% and
# 10.01%, median 10.005%; with 0.10999 ns instead, median 9.995%.
test report-disable-bound {a pooled disable median just above 10% fails, just below passes} -body {
    set result {}
    foreach second {0.11001 0.10999} {
        set mine [dict create c1 [dict create cell_rise [disable_table {0.01} {0.001} [list 0.11]] \
            cell_fall [disable_table {0.01} {0.001} [list $second]]]]
        set shipped [dict create c1 [dict create cell_rise [disable_table {0.01} {0.001} 0.1] \
            cell_fall [disable_table {0.01} {0.001} 0.1]]]
        lappend result [failure {balvane::report::disable_check [balvane::report::disable_comparison $mine $shipped c1] c1}]
    }
    set result
} -result {{the kit median of the disable tables of c1 is 10.005% over 2 entries, above the bound of 10%} {no error}}

test report-disable-read {disable tables are read from a library, and a short row fails} -body {
    set good [makeFile {library (l) {
    cell (c1) {
        pin (Z) {
            timing () {
                timing_type : "three_state_disable" ;
                cell_rise (t) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.05, 0.05", "0.1, 0.1") ; }
                cell_fall (t) { index_1 ("0.01, 0.1") ; index_2 ("0.001, 0.01") ; values ("0.04, 0.04", "-0.02, -0.02") ; }
            }
            timing () {
                timing_type : "three_state_enable" ;
                cell_rise (t) { index_1 ("0.01") ; index_2 ("0.001") ; values ("9") ; }
            }
        }
    }
}} good.lib]
    set short [makeFile [string map {{"-0.02, -0.02"} {"-0.02"}} [viewFile good.lib]] short.lib]
    set none [makeFile [string map {cell_fall cell_fell} [viewFile good.lib]] none.lib]
    list [balvane::report::disable_tables $good] [failure {balvane::report::disable_tables $short}] \
        [failure {balvane::report::disable_tables $none}]
} -match glob -result {{c1 {cell_rise {slews {0.01 0.1} loads {0.001 0.01} values {{0.05 0.05} {0.1 0.1}}} cell_fall {slews {0.01 0.1} loads {0.001 0.01} values {{0.04 0.04} {-0.02 -0.02}}}}}\
    {report: *short.lib: c1 cell_fall has 2 rows for 2 slews and 2 loads} {report: *none.lib: the disable group of c1 has no cell_fall}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
