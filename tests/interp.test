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

# Lists of numbers equal to within 1e-9, relative
proc near {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected have $actual {
        if {![string is double -strict $have]
                || abs($have - $want) > 1e-9 * max(1.0, abs($want))} {
            return 0
        }
    }
    return 1
}
customMatch near near

# 3 by 3 table with a cross term in every cell (no plane fits any four corners)
set slews {0.1 0.2 0.4}
set loads {0.01 0.03 0.07}
set values {
    {1.0 2.0 4.0}
    {1.5 3.5 7.5}
    {2.5 5.0 12.0}
}
set transposed {
    {1.0 1.5 2.5}
    {2.0 3.5 5.0}
    {4.0 7.5 12.0}
}

proc lookup {slew load} {
    balvane::interp::bilinear $::slews $::loads $::values $slew $load
}

# BILINEAR OFF THE GRID

# Slew 0.125 is 1/4 into 0.1..0.2, load 0.025 is 3/4 into 0.01..0.03.
# Corners 1.0 2.0 / 1.5 3.5:
# 3/4*1/4*1.0 + 3/4*3/4*2.0 + 1/4*1/4*1.5 + 1/4*3/4*3.5
#   = 0.1875 + 1.125 + 0.09375 + 0.65625 = 2.0625
test interp-bilinear-first {first interval of both axes} -body {
    lookup 0.125 0.025
} -match near -result 2.0625

# Slew 0.35 is 3/4 into 0.2..0.4, load 0.04 is 1/4 into 0.03..0.07.
# Corners 3.5 7.5 / 5.0 12.0:
# 1/4*3/4*3.5 + 1/4*1/4*7.5 + 3/4*3/4*5.0 + 3/4*1/4*12.0
#   = 0.65625 + 0.46875 + 2.8125 + 2.25 = 6.1875
test interp-bilinear-last {last interval of both axes} -body {
    lookup 0.35 0.04
} -match near -result 6.1875

# Slew 0.175 is 3/4 into 0.1..0.2, load 0.06 is 3/4 into 0.03..0.07.
# Corners 2.0 4.0 / 3.5 7.5:
# 1/4*1/4*2.0 + 1/4*3/4*4.0 + 3/4*1/4*3.5 + 3/4*3/4*7.5
#   = 0.125 + 0.75 + 0.65625 + 4.21875 = 5.75
test interp-bilinear-first-slew-last-load {first slew interval, last load interval} -body {
    lookup 0.175 0.06
} -match near -result 5.75

# Slew 0.25 is 1/4 into 0.2..0.4, load 0.015 is 1/4 into 0.01..0.03.
# Corners 1.5 3.5 / 2.5 5.0:
# 3/4*3/4*1.5 + 3/4*1/4*3.5 + 1/4*3/4*2.5 + 1/4*1/4*5.0
#   = 0.84375 + 0.65625 + 0.46875 + 0.3125 = 2.28125
test interp-bilinear-last-slew-first-load {last slew interval, first load interval} -body {
    lookup 0.25 0.015
} -match near -result 2.28125

# BILINEAR ON THE GRID

test interp-bilinear-grid-point {an inner grid point returns its entry} -body {
    lookup 0.2 0.03
} -match near -result 3.5

# Load 0.04 is 1/4 into 0.03..0.07: 3/4*3.5 + 1/4*7.5 = 4.5.
# Slew 0.35 is 3/4 into 0.2..0.4: 1/4*1.5 + 3/4*2.5 = 2.25.
test interp-bilinear-grid-lines {points on a slew line and on a load line} -body {
    list [lookup 0.2 0.04] [lookup 0.35 0.01]
} -match near -result {4.5 2.25}

test interp-bilinear-corners {the four corners return their entries} -body {
    list [lookup 0.1 0.01] [lookup 0.4 0.07] [lookup 0.1 0.07] [lookup 0.4 0.01]
} -match near -result {1.0 12.0 4.0 2.5}

# AXES

test interp-bilinear-transposed {a transposed table gives the same value} -body {
    list [lookup 0.125 0.025] \
        [balvane::interp::bilinear $loads $slews $transposed 0.025 0.125] \
        [lookup 0.35 0.04] \
        [balvane::interp::bilinear $loads $slews $transposed 0.04 0.35]
} -match near -result {2.0625 2.0625 6.1875 6.1875}

# Both axes share the index, so that exchanged axes would still give a
# number. Rows change with slew only: slew 3 is halfway from 20 to 40.
# Reading the table by load instead would give 15.
test interp-bilinear-slew-axis {values that change with slew only} -body {
    balvane::interp::bilinear {1 2 4} {1 2 4} {{10 10 10} {20 20 20} {40 40 40}} 3 1.5
} -match near -result 30.0

test interp-bilinear-load-axis {values that change with load only} -body {
    balvane::interp::bilinear {1 2 4} {1 2 4} {{10 20 40} {10 20 40} {10 20 40}} 3 1.5
} -match near -result 15.0

# Two slews by three loads: exchanged axes would fail the shape check.
# Slew 0.15 is halfway, load 0.05 is halfway in 0.03..0.07:
# 1/2*(1/2*2.0 + 1/2*4.0) + 1/2*(1/2*3.5 + 1/2*7.5) = 1.5 + 2.75 = 4.25
test interp-bilinear-wide {a table with more loads than slews} -body {
    balvane::interp::bilinear {0.1 0.2} $loads {{1.0 2.0 4.0} {1.5 3.5 7.5}} 0.15 0.05
} -match near -result 4.25

# EDGES

test interp-bilinear-on-edges {a point on each edge passes} -body {
    list [lookup 0.1 0.02] [lookup 0.4 0.02] [lookup 0.15 0.01] [lookup 0.15 0.07]
} -match near -result {1.5 3.75 1.25 5.75}

test interp-bilinear-below-slews {a slew just below the first fails} -body {
    failure {lookup 0.0999 0.02}
} -result "bilinear: slew 0.0999 lies outside slews 0.1 .. 0.4"

test interp-bilinear-above-slews {a slew just above the last fails} -body {
    failure {lookup 0.4001 0.02}
} -result "bilinear: slew 0.4001 lies outside slews 0.1 .. 0.4"

test interp-bilinear-below-loads {a load just below the first fails} -body {
    failure {lookup 0.15 0.0099}
} -result "bilinear: load 0.0099 lies outside loads 0.01 .. 0.07"

test interp-bilinear-above-loads {a load just above the last fails} -body {
    failure {lookup 0.15 0.0701}
} -result "bilinear: load 0.0701 lies outside loads 0.01 .. 0.07"

# GARBLED TABLES

test interp-bilinear-equal-index {an index with a repeated value fails} -body {
    failure {balvane::interp::bilinear {0.1 0.2 0.2} $loads $values 0.15 0.02}
} -result "bilinear: slews must rise strictly, but entry 2 (0.2) follows 0.2"

test interp-bilinear-falling-index {a falling index fails} -body {
    failure {balvane::interp::bilinear $slews {0.07 0.03 0.01} $values 0.15 0.02}
} -result "bilinear: loads must rise strictly, but entry 1 (0.03) follows 0.07"

test interp-bilinear-one-value {a one-value index fails} -body {
    list [failure {balvane::interp::bilinear {0.1} $loads {{1.0 2.0 4.0}} 0.1 0.02}] \
        [failure {balvane::interp::bilinear $slews {0.01} {1.0 1.5 2.5} 0.15 0.01}]
} -result {{bilinear: slews must hold at least 2 values, not 1} {bilinear: loads must hold at least 2 values, not 1}}

test interp-bilinear-ragged {a short row fails} -body {
    failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0} {1.5 3.5} {2.5 5.0 12.0}} 0.15 0.02}
} -result "bilinear: row 1 of values must hold 3 entries, one per load, not 2"

test interp-bilinear-long-row {a long row fails} -body {
    failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0 8.0} {1.5 3.5 7.5} {2.5 5.0 12.0}} 0.15 0.02}
} -result "bilinear: row 0 of values must hold 3 entries, one per load, not 4"

test interp-bilinear-row-count {a row count that does not match the slews fails} -body {
    list [failure {balvane::interp::bilinear $slews $loads [lrange $values 0 1] 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads [linsert $values end {3.0 6.0 13.0}] 0.15 0.02}]
} -result {{bilinear: values must hold 3 rows, one per slew, not 2} {bilinear: values must hold 3 rows, one per slew, not 4}}

test interp-bilinear-text {a non-numeric entry fails} -body {
    failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0} {1.5 x 7.5} {2.5 5.0 12.0}} 0.15 0.02}
} -result {bilinear: values entry (1, 1) is not a plain decimal number: "x"}

test interp-bilinear-nan {NaN and Inf entries fail} -body {
    list [failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0} {1.5 NaN 7.5} {2.5 5.0 12.0}} 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 Inf} {1.5 3.5 7.5} {2.5 5.0 12.0}} 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0} {1.5 3.5 7.5} {2.5 5.0 1e400}} 0.15 0.02}]
} -result {{bilinear: values entry (1, 1) is not a plain decimal number: "NaN"} {bilinear: values entry (0, 2) is not a plain decimal number: "Inf"} {bilinear: values entry (2, 2) is not finite: "1e400"}}

test interp-bilinear-hex-octal {hex and leading-zero integers fail} -body {
    list [failure {balvane::interp::bilinear {0x1 2 4} $loads $values 2 0.02}] \
        [failure {balvane::interp::bilinear {1 2 010} $loads $values 2 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads {{1.0 2.0 4.0} {1.5 07 7.5} {2.5 5.0 12.0}} 0.15 0.02}]
} -result {{bilinear: slews entry 0 is not a plain decimal number: "0x1"} {bilinear: slews entry 2 is not a plain decimal number: "010"} {bilinear: values entry (1, 1) is not a plain decimal number: "07"}}

test interp-bilinear-point-text {a garbled or missing point fails} -body {
    list [failure {lookup 0.15 {}}] [failure {lookup slow 0.02}] \
        [failure {lookup NaN 0.02}]
} -result {{bilinear: load is not a plain decimal number: ""} {bilinear: slew is not a plain decimal number: "slow"} {bilinear: slew is not a plain decimal number: "NaN"}}

test interp-bilinear-empty {an empty table fails} -body {
    list [failure {balvane::interp::bilinear {} {} {} 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads {} 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads {{} {} {}} 0.15 0.02}]
} -result {{bilinear: slews must hold at least 2 values, not 0} {bilinear: values must hold 3 rows, one per slew, not 0} {bilinear: row 0 of values must hold 3 entries, one per load, not 0}}

test interp-bilinear-not-list {values that are not a list fail} -body {
    failure {balvane::interp::bilinear $slews $loads "\{1.0 2.0 4.0" 0.15 0.02}
} -match glob -result "bilinear: values is not a list: *"

# TABLES SEEN BEFORE

test interp-bilinear-seen-twice {a table looked up again gives the same values} -body {
    list [lookup 0.125 0.025] [lookup 0.125 0.025] [lookup 0.35 0.04] [lookup 0.35 0.04]
} -match near -result {2.0625 2.0625 6.1875 6.1875}

test interp-bilinear-garbled-twice {a garbled table fails on every call, not only the first} -body {
    set garbled {{1.0 2.0 4.0} {1.5 x 7.5} {2.5 5.0 12.0}}
    set huge {{1.0 2.0 4.0} {1.5 3.5 7.5} {2.5 5.0 1e400}}
    list [failure {balvane::interp::bilinear $slews $loads $garbled 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads $garbled 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads $huge 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews $loads $huge 0.15 0.02}] \
        [failure {balvane::interp::bilinear {0.1 0.2 0.2} $loads $values 0.15 0.02}] \
        [failure {balvane::interp::bilinear {0.1 0.2 0.2} $loads $values 0.15 0.02}]
} -result {{bilinear: values entry (1, 1) is not a plain decimal number: "x"}\
    {bilinear: values entry (1, 1) is not a plain decimal number: "x"}\
    {bilinear: values entry (2, 2) is not finite: "1e400"} {bilinear: values entry (2, 2) is not finite: "1e400"}\
    {bilinear: slews must rise strictly, but entry 2 (0.2) follows 0.2}\
    {bilinear: slews must rise strictly, but entry 2 (0.2) follows 0.2}}

test interp-bilinear-one-entry-changed {a table seen before with one entry garbled still fails} -body {
    lookup 0.15 0.02
    list [failure {balvane::interp::bilinear $slews $loads [lreplace $values 2 2 {2.5 5.0 NaN}] 0.15 0.02}] \
        [failure {balvane::interp::bilinear {0.1 0.2 0x4} $loads $values 0.15 0.02}] \
        [failure {balvane::interp::bilinear $slews {0.01 0.03 070} $values 0.15 0.02}]
} -result {{bilinear: values entry (2, 2) is not a plain decimal number: "NaN"}\
    {bilinear: slews entry 2 is not a plain decimal number: "0x4"}\
    {bilinear: loads entry 2 is not a plain decimal number: "070"}}

# Same values under a slew index of 0.1 0.3 0.4: slew 0.2 is halfway into
# 0.1..0.3 at load 0.01, so 1/2*1.0 + 1/2*1.5 = 1.25, where the first index
# gives the row value 1.5.
test interp-bilinear-other-index {the same values under another index use that index} -body {
    list [lookup 0.2 0.01] [balvane::interp::bilinear {0.1 0.3 0.4} $loads $values 0.2 0.01] [lookup 0.2 0.01]
} -match near -result {1.5 1.25 1.5}

test interp-bilinear-many-tables {past the store's size, a table seen before still gives its values} -body {
    for {set count 0} {$count < 1005} {incr count} {
        balvane::interp::bilinear {1 2} {1 2} [list [list $count 1] {2 2}] 1 1
    }
    list [near {2.0625 7.0} [list [lookup 0.125 0.025] [balvane::interp::bilinear {1 2} {1 2} {{7 1} {2 2}} 1 1]]] \
        [failure {balvane::interp::bilinear {1 2} {1 2} {{7 1} {2 x}} 1 1}]
} -result {1 {bilinear: values entry (1, 1) is not a plain decimal number: "x"}}

# PIECEWISE

# Macromodel fit points: 1.0 at 10 C, 1.6 at 40 C, 2.8 at 80 C. The slopes
# differ (0.02 and 0.03 per C), so the curve is no single line.
set temperatures {10 40 80}
set fitted {1.0 1.6 2.8}

proc temperature {celsius} {
    balvane::interp::piecewise $celsius $::temperatures $::fitted
}

# 20 C is 1/3 into 10..40: 2/3*1.0 + 1/3*1.6 = 1.2, which is 2/3 of the way
# from 1.6 down to 1.0. Exchanged weights would give 1.4.
test interp-piecewise-first {inside the first segment} -body {
    temperature 20
} -match near -result 1.2

# 40..80 spans 1.6 to 2.8. 50 C: 3/4*1.6 + 1/4*2.8 = 1.9. 60 C: 2.2.
# 70 C: 1/4*1.6 + 3/4*2.8 = 2.5. Exchanged weights would give 2.5, 2.2, 1.9.
test interp-piecewise-second {the second segment at a quarter, half and three quarters} -body {
    list [temperature 50] [temperature 60] [temperature 70]
} -match near -result {1.9 2.2 2.5}

# -10 C is 20 below 10 at 0.02 per C: 1.0 - 0.4 = 0.6.
# 100 C is 20 above 80 at 0.03 per C: 2.8 + 0.6 = 3.4.
test interp-piecewise-extend {outside the fit, the nearest segment is extended} -body {
    list [temperature -10] [temperature 100]
} -match near -result {0.6 3.4}

test interp-piecewise-fit-points {the fit points return their values} -body {
    list [temperature 10] [temperature 40] [temperature 80]
} -match near -result {1.0 1.6 2.8}

test interp-piecewise-garbled {garbled points fail} -body {
    list [failure {balvane::interp::piecewise 20 {10 40 40} {1.0 1.6 2.8}}] \
        [failure {balvane::interp::piecewise 20 {80 40 10} {1.0 1.6 2.8}}] \
        [failure {balvane::interp::piecewise 20 {10} {1.0}}] \
        [failure {balvane::interp::piecewise 20 {} {}}] \
        [failure {balvane::interp::piecewise 20 {10 40 80} {1.0 1.6}}] \
        [failure {balvane::interp::piecewise 20 {10 40 80} {1.0 NaN 2.8}}] \
        [failure {balvane::interp::piecewise 20 {10 040 80} {1.0 1.6 2.8}}] \
        [failure {balvane::interp::piecewise warm {10 40 80} {1.0 1.6 2.8}}]
} -result {{piecewise: xs must rise strictly, but entry 2 (40) follows 40} {piecewise: xs must rise strictly, but entry 1 (40) follows 80} {piecewise: xs must hold at least 2 values, not 1} {piecewise: xs must hold at least 2 values, not 0} {piecewise: ys must hold 3 values, one per xs entry, not 2} {piecewise: ys entry 1 is not a plain decimal number: "NaN"} {piecewise: xs entry 1 is not a plain decimal number: "040"} {piecewise: x is not a plain decimal number: "warm"}}

# INTERVAL

set index {0.1 0.2 0.4 0.8}

test interp-interval-inside {first, middle and last interval} -body {
    lmap x {0.15 0.3 0.6} {balvane::interp::interval $index $x}
} -result {0 1 2}

test interp-interval-grid {index values, the last one in the last interval} -body {
    lmap x {0.1 0.2 0.4 0.8} {balvane::interp::interval $index $x}
} -result {0 1 2 2}

test interp-interval-outside {values just outside either end fail} -body {
    list [failure {balvane::interp::interval $index 0.0999}] \
        [failure {balvane::interp::interval $index 0.8001}]
} -result {{interval: x 0.0999 lies outside index 0.1 .. 0.8} {interval: x 0.8001 lies outside index 0.1 .. 0.8}}

test interp-interval-garbled {a garbled index or value fails} -body {
    list [failure {balvane::interp::interval {0.1 0.1} 0.1}] \
        [failure {balvane::interp::interval {0.1} 0.1}] \
        [failure {balvane::interp::interval {0.1 Inf} 0.2}] \
        [failure {balvane::interp::interval $index {}}]
} -result {{interval: index must rise strictly, but entry 1 (0.1) follows 0.1} {interval: index must hold at least 2 values, not 1} {interval: index entry 1 is not a plain decimal number: "Inf"} {interval: x is not a plain decimal number: ""}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
