package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib arcs.tcl]

# Groups reduced to {output input sense}, sorted, for comparison with the kit
proc arcTriples {cell} {
    lsort [lmap group [balvane::arcs::groups $cell] {
        list [dict get $group output] [dict get $group input] [dict get $group sense]
    }]
}

proc groupStates {cell input output sense} {
    foreach group [balvane::arcs::groups $cell] {
        if {[dict get $group input] eq $input && [dict get $group output] eq $output
                && [dict get $group sense] eq $sense} {
            return [dict get $group states]
        }
    }
    return none
}

# CELLS

# Functions as the kit's tt Liberty writes them, and a second form of each
set cells {
    buf_8    {outputs {X A} inputs A}
    clkinv_8 {outputs {Y !A} inputs A}
    mux2_2   {outputs {X {(A0&!S) | (A1&S)}} inputs {A0 A1 S}}
    a21oi_1  {outputs {Y {(!A1&!B1) | (!A2&!B1)}} inputs {A1 A2 B1}}
    fa_1     {outputs {COUT {(A&B) | (A&CIN) | (B&CIN)}
                       SUM {(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)}}
              inputs {A B CIN}}
    ebufn_4  {outputs {Z A} inputs {A TE_B} three_state {Z TE_B}}
}
set altCells {
    a21oi_1  {outputs {Y {!((A1&A2)|B1)}} inputs {A1 A2 B1}}
    fa_1     {outputs {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}} inputs {A B CIN}}
}

# Timing groups of sky130_fd_sc_hd tt_025C_1v80 as {output related_pin timing_sense}
set kitGroups {
    buf_8    {{X A positive_unate}}
    clkinv_8 {{Y A negative_unate}}
    mux2_2   {{X A0 positive_unate} {X A1 positive_unate}
              {X S negative_unate} {X S positive_unate}}
    a21oi_1  {{Y A1 negative_unate} {Y A2 negative_unate} {Y B1 negative_unate}}
    fa_1     {{COUT A positive_unate} {COUT B positive_unate} {COUT CIN positive_unate}
              {SUM A negative_unate} {SUM A positive_unate}
              {SUM B negative_unate} {SUM B positive_unate}
              {SUM CIN negative_unate} {SUM CIN positive_unate}}
}

# FUNCTIONS

test arcs-1.1 {pins in order of first appearance} -body {
    balvane::arcs::pins {(A1&S)|(A0&!S)|A1}
} -result {A1 S A0}

test arcs-1.2 {pins of an inverted sum} -body {
    balvane::arcs::pins {!((A1&A2)|B1)}
} -result {A1 A2 B1}

test arcs-1.3 {evaluate the mux} -body {
    set function {(A0&!S)|(A1&S)}
    lmap state {{A0 1 A1 0 S 0} {A0 1 A1 0 S 1} {A0 0 A1 1 S 1}} {
        balvane::arcs::evaluate $function $state
    }
} -result {1 0 1}

test arcs-1.4 {evaluate a three-input xor} -body {
    lmap state {{A 0 B 0 CIN 0} {A 1 B 0 CIN 0} {A 1 B 1 CIN 0} {A 1 B 1 CIN 1}} {
        balvane::arcs::evaluate A^B^CIN $state
    }
} -result {0 1 0 1}

test arcs-1.5 {xor binds tighter than and, as in Liberty} -body {
    balvane::arcs::evaluate {A&B^C} {A 1 B 1 C 1}
} -result 0

test arcs-1.6 {value other than 0 or 1 fails before evaluation} -body {
    balvane::arcs::evaluate {A} {A {[exit 3]}}
} -returnCodes error -result {pin A of "A" must be 0 or 1, not "[exit 3]"}

# FUNCTION ERRORS

test arcs-2.1 {bad character} -body {
    balvane::arcs::pins {A+B}
} -returnCodes error -result {garbled function "A+B": bad character "+" at offset 1}

test arcs-2.2 {command substitution is a bad character} -body {
    balvane::arcs::pins {[exit]}
} -returnCodes error -result {garbled function "[exit]": bad character "[" at offset 0}

test arcs-2.3 {unclosed parenthesis} -body {
    balvane::arcs::pins {(A&B}
} -returnCodes error -result {garbled function "(A&B": unbalanced parenthesis}

test arcs-2.4 {extra closing parenthesis} -body {
    balvane::arcs::pins {A&B)}
} -returnCodes error -result {garbled function "A&B)": unbalanced parenthesis at offset 3}

test arcs-2.5 {empty function} -body {
    balvane::arcs::pins {  }
} -returnCodes error -result {garbled function "  ": empty}

test arcs-2.6 {dangling operator at the end} -body {
    balvane::arcs::pins {A&}
} -returnCodes error -result {garbled function "A&": dangling operator at end}

test arcs-2.7 {dangling operator before another} -body {
    balvane::arcs::pins {A&|B}
} -returnCodes error -result {garbled function "A&|B": unexpected "|" at offset 2}

test arcs-2.8 {missing operator} -body {
    balvane::arcs::pins {A B}
} -returnCodes error -result {garbled function "A B": missing operator before "B" at offset 2}

test arcs-2.9 {evaluate a garbled function} -body {
    balvane::arcs::evaluate {A|} {A 1}
} -returnCodes error -result {garbled function "A|": dangling operator at end}

test arcs-2.10 {pin missing from the values} -body {
    balvane::arcs::evaluate {A&B} {A 1}
} -returnCodes error -result {function "A&B" needs a value for pin B}

test arcs-2.11 {values not a dict} -body {
    balvane::arcs::evaluate {A} {A 1 B}
} -returnCodes error -result {values for "A" are not a dict: A 1 B}

# GROUPS

test arcs-3.1 {buffer has one positive group with an empty state} -body {
    balvane::arcs::groups [dict get $cells buf_8]
} -result {{input A output X sense positive_unate type combinational states {{}}}}

test arcs-3.2 {inverter has one negative group} -body {
    balvane::arcs::groups [dict get $cells clkinv_8]
} -result {{input A output Y sense negative_unate type combinational states {{}}}}

test arcs-3.3 {a21oi_1 A1 is sensitised only by A2=1, B1=0} -body {
    groupStates [dict get $cells a21oi_1] A1 Y negative_unate
} -result {{A2 1 B1 0}}

test arcs-3.4 {a21oi_1 B1 has three states} -body {
    groupStates [dict get $cells a21oi_1] B1 Y negative_unate
} -result {{A1 0 A2 0} {A1 0 A2 1} {A1 1 A2 0}}

test arcs-3.5 {mux2_2 S is non-unate, one state per sense} -body {
    list [groupStates [dict get $cells mux2_2] S X positive_unate] \
        [groupStates [dict get $cells mux2_2] S X negative_unate]
} -result {{{A0 0 A1 1}} {{A0 1 A1 0}}}

test arcs-3.6 {fa_1 SUM from A has two states per sense} -body {
    list [groupStates [dict get $cells fa_1] A SUM positive_unate] \
        [groupStates [dict get $cells fa_1] A SUM negative_unate]
} -result {{{B 0 CIN 0} {B 1 CIN 1}} {{B 0 CIN 1} {B 1 CIN 0}}}

test arcs-3.7 {order is output, then input, then positive before negative} -body {
    lmap group [balvane::arcs::groups [dict get $cells fa_1]] {
        list [dict get $group output] [dict get $group input] [dict get $group sense]
    }
} -result {{COUT A positive_unate} {COUT B positive_unate} {COUT CIN positive_unate} {SUM A positive_unate} {SUM A negative_unate} {SUM B positive_unate} {SUM B negative_unate} {SUM CIN positive_unate} {SUM CIN negative_unate}}

test arcs-3.8 {output independent of an input gets no group for it} -body {
    arcTriples {outputs {X A Y {A&B}} inputs {A B}}
} -result {{X A positive_unate} {Y A positive_unate} {Y B positive_unate}}

test arcs-3.9 {three-state output: a data group with the output enabled, then an enable and a disable group} -body {
    balvane::arcs::groups [dict get $cells ebufn_4]
} -result {{input A output Z sense positive_unate type combinational states {{TE_B 0}}}\
    {input TE_B output Z sense negative_unate type three_state_enable states {{A 0} {A 1}} table_states {cell_rise 1 cell_fall 0}}\
    {input TE_B output Z sense positive_unate type three_state_disable states {{A 0} {A 1}} table_states {cell_rise 0 cell_fall 1}}}

# An active-high enable turns the senses round, and an inverting data path
# turns the driven levels round.
test arcs-3.9.1 {active-high enable and inverted data swap the senses and the tables' states} -body {
    balvane::arcs::groups {outputs {Z !A} inputs {A EN} three_state {Z !EN}}
} -result {{input A output Z sense negative_unate type combinational states {{EN 1}}}\
    {input EN output Z sense positive_unate type three_state_enable states {{A 0} {A 1}} table_states {cell_rise 0 cell_fall 1}}\
    {input EN output Z sense negative_unate type three_state_disable states {{A 0} {A 1}} table_states {cell_rise 1 cell_fall 0}}}

test arcs-3.9.2 {two enables: each is timed while the other holds the output on} -body {
    lmap group [balvane::arcs::groups {outputs {Z A} inputs {A E1 E2} three_state {Z {E1|E2}}}] {
        list [dict get $group input] [dict get $group type] [dict get $group states]
    }
} -result {{A combinational {{E1 0 E2 0}}} {E1 three_state_enable {{A 0 E2 0} {A 1 E2 0}}}\
    {E1 three_state_disable {{A 0 E2 0} {A 1 E2 0}}} {E2 three_state_enable {{A 0 E1 0} {A 1 E1 0}}}\
    {E2 three_state_disable {{A 0 E1 0} {A 1 E1 0}}}}

test arcs-3.9.3 {table states and cases of each timing type} -body {
    lmap group [balvane::arcs::groups [dict get $cells ebufn_4]] {
        list [balvane::arcs::cases $group] [balvane::arcs::table_states $group cell_rise] \
            [balvane::arcs::table_states $group cell_fall] [balvane::arcs::table_states $group rise_transition]
    }
} -result {{{{cell_rise rise rise} {cell_fall fall fall}} 0 0 0}\
    {{{cell_rise fall rise} {cell_fall fall fall}} 1 0 {}}\
    {{{cell_rise rise rise} {cell_fall rise fall}} 0 1 {}}}

test arcs-3.9.4 {an unknown timing type has no cases} -body {
    balvane::arcs::cases {input A output Z sense positive_unate type three_state_sideways states {{}}}
} -returnCodes error -result {unknown timing type "three_state_sideways"}

test arcs-3.10 {group and state pairs of the six cells, ebufn_4's enable and disable included} -body {
    set pairs 0
    foreach {name cell} $cells {
        foreach group [balvane::arcs::groups $cell] {
            incr pairs [llength [dict get $group states]]
        }
    }
    set pairs
} -result 36

# KIT COMPARISON

foreach {name expected} $kitGroups {
    test arcs-4.$name "groups of $name match the kit" -body {
        arcTriples [dict get $cells $name]
    } -result [lsort $expected]
}

foreach {name cell} $altCells {
    test arcs-4.$name.alt "second form of $name gives the kit's groups" -body {
        arcTriples $cell
    } -result [lsort [dict get $kitGroups $name]]
}

test arcs-4.count {kit groups of the five cells plus ebufn_4's three make 21} -body {
    set count 3
    foreach {name expected} $kitGroups {
        incr count [llength $expected]
    }
    set count
} -result 21

# CELL ERRORS

test arcs-5.1 {function uses a pin that is not an input} -body {
    balvane::arcs::groups {outputs {X {A&B}} inputs A}
} -returnCodes error -result {function of X uses B, which is not an input}

test arcs-5.2 {missing inputs} -body {
    balvane::arcs::groups {outputs {X A}}
} -returnCodes error -result {cell description has no inputs}

test arcs-5.3 {three_state on an unknown output} -body {
    balvane::arcs::groups {outputs {Z A} inputs {A TE_B} three_state {Y TE_B}}
} -returnCodes error -result {three_state names Y, which is not an output}

test arcs-5.4 {three_state that never enables} -body {
    balvane::arcs::groups {outputs {Z A} inputs {A TE_B} three_state {Z {TE_B|!TE_B}}}
} -returnCodes error -result {three_state of Z ("TE_B|!TE_B") never enables the output}

test arcs-5.5 {garbled function in a cell} -body {
    balvane::arcs::groups {outputs {X (A} inputs A}
} -returnCodes error -result {garbled function "(A": unbalanced parenthesis}

test arcs-5.6 {input listed twice} -body {
    balvane::arcs::groups {outputs {X A} inputs {A A}}
} -returnCodes error -result {input A is listed twice}

# EDGES

test arcs-6.1 {positive unate edges} -body {
    balvane::arcs::edges positive_unate
} -result {{cell_rise rise rise} {cell_fall fall fall}}

test arcs-6.2 {negative unate edges swap the input edge} -body {
    balvane::arcs::edges negative_unate
} -result {{cell_rise fall rise} {cell_fall rise fall}}

test arcs-6.3 {unknown sense} -body {
    balvane::arcs::edges non_unate
} -returnCodes error -result {unknown timing sense "non_unate": expected positive_unate or negative_unate}

cleanupTests
