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

# Errors by hand: cell_rise 10%, 5%, 100% (median 10%); cell_fall 2%, 20% (median 11%).
test report-hand {per-table medians against a hand calculation} -body {
    rounded [balvane::report::kit_medians [case small.csv]]
} -result {c1 cell_fall 11.000 2 c1 cell_rise 10.000 3}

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

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
