package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib decimal.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib tables.tcl]

# Five screen points of a 7 by 7 grid
proc screenOf {corner00 corner06 corner60 corner66 centre} {
    dict create {0 0} $corner00 {0 6} $corner06 {6 0} $corner60 {6 6} $corner66 {3 3} $centre
}

# WORST

test tables-1.1 {larger entry wins when the slow state comes first} -body {
    balvane::tables::worst {slow {{2.0 5.0}} fast {{1.0 4.0}}}
} -result {values {{2.0 5.0}} from {{slow slow}}}

test tables-1.2 {larger entry wins when the slow state comes second} -body {
    balvane::tables::worst {fast {{1.0 4.0}} slow {{2.0 5.0}}}
} -result {values {{2.0 5.0}} from {{slow slow}}}

test tables-1.3 {entries from different states, both orders} -body {
    list [balvane::tables::worst {a {{1 9} {5 2}} b {{3 4} {6 1}}}] \
        [balvane::tables::worst {b {{3 4} {6 1}} a {{1 9} {5 2}}}]
} -result {{values {{3 9} {6 2}} from {{b a} {b a}}} {values {{3 9} {6 2}} from {{b a} {b a}}}}

test tables-1.4 {ties go to the first state in dict order} -body {
    list [dict get [balvane::tables::worst {p {{1.5 2.0}} q {{1.5 3.0}}}] from] \
        [dict get [balvane::tables::worst {q {{1.5 3.0}} p {{1.5 2.0}}}] from]
} -result {{{p q}} {{q q}}}

test tables-1.5 {state keys that are dicts} -body {
    dict get [balvane::tables::worst {{A2 1 B1 0} {{1 2}} {A2 0 B1 0} {{3 1}}}] from
} -result {{{A2 0 B1 0} {A2 1 B1 0}}}

test tables-1.6 {a single state is its own worst} -body {
    balvane::tables::worst {only {{1e-11 2e-11}}}
} -result {values {{1e-11 2e-11}} from {{only only}}}

test tables-2.1 {empty input} -body {
    balvane::tables::worst {}
} -returnCodes error -result {table set is empty}

test tables-2.2 {shape mismatch in rows} -body {
    balvane::tables::worst {a {{1 2} {3 4}} b {{1 2}}}
} -returnCodes error -result {table of state "b" is 1x2, but "a" is 2x2}

test tables-2.3 {shape mismatch in columns} -body {
    balvane::tables::worst {a {{1 2}} b {{1 2 3}}}
} -returnCodes error -result {table of state "b" is 1x3, but "a" is 1x2}

test tables-2.4 {ragged table} -body {
    balvane::tables::worst {a {{1 2} {3}}}
} -returnCodes error -result {table of state "a" is not rectangular at row 1}

test tables-2.5 {non-numeric entry} -body {
    balvane::tables::worst {a {{1 2}} b {{1 failed}}}
} -returnCodes error -result {entry (0, 1) of state "b" is not a number: "failed"}

test tables-2.6 {NaN is not a number here} -body {
    balvane::tables::worst {a {{NaN 2}}}
} -returnCodes error -result {entry (0, 0) of state "a" is not a number: "NaN"}

test tables-2.7 {a state with an empty table} -body {
    balvane::tables::worst {a {{1}} b {}}
} -returnCodes error -result {table of state "b" is empty}

test tables-2.8 {input not a dict} -body {
    balvane::tables::worst {a {{1}} b}
} -returnCodes error -result {table set is not a dict: a {{1}} b}

test tables-2.9 {an entry past the double range, and one just inside it} -body {
    list [catch {balvane::tables::worst {a {{1 2}} b {{1 1e309}}}} message] $message \
        [dict get [balvane::tables::worst {a {{1 2}} b {{1 1.7976931348623157e308}}}] from]
} -result {1 {entry (0, 1) of state "b" is not a number: "1e309"} {{a b}}}

test tables-2.10 {an integer with a leading zero, which expr would read as octal} -body {
    balvane::tables::worst {a {{1 2}} b {{1 010}}}
} -returnCodes error -result {entry (0, 1) of state "b" is not a number: "010"}

# SCREEN POINTS

test tables-3.1 {7 by 7 grid} -body {
    balvane::tables::screen_points {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}
} -result {{0 0} {0 6} {6 0} {6 6} {3 3}}

test tables-3.2 {even lengths round the centre down} -body {
    balvane::tables::screen_points {1 2 3 4 5 6} {1 2 3 4}
} -result {{0 0} {0 3} {5 0} {5 3} {2 1}}

test tables-3.3 {one value in the second axis} -body {
    balvane::tables::screen_points {1 2 3} {0.5}
} -result {{0 0} {2 0} {1 0}}

test tables-3.4 {one value in both axes} -body {
    balvane::tables::screen_points {0.5} {0.5}
} -result {{0 0}}

test tables-3.5 {two by two grid has only its corners} -body {
    balvane::tables::screen_points {1 2} {1 2}
} -result {{0 0} {0 1} {1 0} {1 1}}

test tables-3.6 {empty first index} -body {
    balvane::tables::screen_points {} {1 2}
} -returnCodes error -result {index1 is empty}

test tables-3.7 {empty second index} -body {
    balvane::tables::screen_points {1 2} {}
} -returnCodes error -result {index2 is empty}

test tables-3.8 {garbled index value} -body {
    balvane::tables::screen_points {0.01 x} {1 2}
} -returnCodes error -result {index1 value is not a number: "x"}

# FILL STATES

test tables-4.1 {one state slowest everywhere fills alone, first in order} -body {
    balvane::tables::fill_states [dict create \
        slow [screenOf 5 6 7 8 6] fast [screenOf 4 5 6 7 5]]
} -result slow

test tables-4.2 {one state slowest everywhere fills alone, second in order} -body {
    balvane::tables::fill_states [dict create \
        fast [screenOf 4 5 6 7 5] slow [screenOf 5 6 7 8 6]]
} -result slow

test tables-4.3 {states trade places at one point, so every state fills} -body {
    balvane::tables::fill_states [dict create \
        a [screenOf 5 6 7 8 6] b [screenOf 4 5 6 9 5]]
} -result {a b}

test tables-4.4 {states trade places at one point, other order} -body {
    balvane::tables::fill_states [dict create \
        b [screenOf 4 5 6 9 5] a [screenOf 5 6 7 8 6]]
} -result {b a}

test tables-4.5 {trade at the centre only} -body {
    balvane::tables::fill_states [dict create \
        a [screenOf 5 6 7 8 6] b [screenOf 4 5 6 7 6.5]]
} -result {a b}

test tables-4.6 {three states, one slowest everywhere} -body {
    balvane::tables::fill_states [dict create \
        a [screenOf 4 5 6 7 5] b [screenOf 5 6 7 8 6] c [screenOf 3 5 6 7 5]]
} -result b

test tables-4.7 {equal states, the first in order fills} -body {
    list [balvane::tables::fill_states [dict create p [screenOf 1 2 3 4 2] q [screenOf 1 2 3 4 2]]] \
        [balvane::tables::fill_states [dict create q [screenOf 1 2 3 4 2] p [screenOf 1 2 3 4 2]]]
} -result {p q}

test tables-4.8 {single state} -body {
    balvane::tables::fill_states [dict create only [screenOf 1 2 3 4 2]]
} -result only

test tables-4.9 {state missing a screen point} -body {
    balvane::tables::fill_states [dict create \
        a [screenOf 5 6 7 8 6] b [dict remove [screenOf 4 5 6 7 5] {3 3}]]
} -returnCodes error -result {state "b" has no value at screen point {3 3}}

test tables-4.10 {every state missing the same point, caught against the given points} -body {
    balvane::tables::fill_states [dict create \
        a [dict remove [screenOf 5 6 7 8 6] {6 6}] b [dict remove [screenOf 4 5 6 7 5] {6 6}]] \
        [balvane::tables::screen_points {1 2 3 4 5 6 7} {1 2 3 4 5 6 7}]
} -returnCodes error -result {state "a" has no value at screen point {6 6}}

test tables-4.11 {point outside the given points} -body {
    balvane::tables::fill_states [dict create a [screenOf 5 6 7 8 6]] {{0 0} {0 6} {6 0} {6 6}}
} -returnCodes error -result {screen holds {3 3}, which is not a screen point}

test tables-4.12 {non-numeric screen value} -body {
    balvane::tables::fill_states [dict create a [screenOf 5 6 7 8 failed]]
} -returnCodes error -result {value of state "a" at {3 3} is not a number: "failed"}

test tables-4.13 {garbled screen key} -body {
    balvane::tables::fill_states {a {{3,3} 1.0}}
} -returnCodes error -result {screen key of state "a" is not an index pair: "3,3"}

test tables-4.14 {empty screen} -body {
    balvane::tables::fill_states {}
} -returnCodes error -result {screen is empty}

test tables-4.15 {state with no points} -body {
    balvane::tables::fill_states {a {}}
} -returnCodes error -result {screen of state "a" is empty}

cleanupTests
