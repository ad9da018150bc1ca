namespace eval balvane::arcs {
    namespace export pins evaluate groups edges cases table_states type
    variable compiled   ;# function -> {pins tcl-expression}
    array set compiled {}
}

# FUNCTION PARSER

# Precedence follows Liberty: ! binds tightest, then ^, then &, then |.
# The parser emits a fully parenthesised Tcl expression over the array
# bit(PIN), so expr never sees the user's text.
proc balvane::arcs::Tokens {function} {
    set tokens {}
    set length [string length $function]
    set position 0
    while {$position < $length} {
        set char [string index $function $position]
        if {[string is space $char]} {
            incr position
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_]*} $function name]} {
            lappend tokens [list name $name $position]
            incr position [string length $name]
        } elseif {$char in {! & | ^ ( )}} {
            lappend tokens [list $char $char $position]
            incr position
        } else {
            Garbled $function "bad character \"$char\" at offset $position"
        }
    }
    return $tokens
}

proc balvane::arcs::Garbled {function reason} {
    return -code error -errorcode {BALVANE ARCS FUNCTION} \
        "garbled function \"$function\": $reason"
}

proc balvane::arcs::Compile {function} {
    variable compiled
    if {[info exists compiled($function)]} {
        return $compiled($function)
    }

    variable Parse
    set Parse [dict create function $function \
        tokens [Tokens $function] next 0 pins {}]
    if {[llength [dict get $Parse tokens]] == 0} {
        Garbled $function "empty"
    }

    set code [ParseOr]
    set token [Peek]
    if {$token ne ""} {
        if {[lindex $token 0] eq ")"} {
            Garbled $function "unbalanced parenthesis at offset [lindex $token 2]"
        }
        Garbled $function "missing operator before \"[lindex $token 1]\" at offset [lindex $token 2]"
    }

    set compiled($function) [list [dict get $Parse pins] $code]
    return $compiled($function)
}

proc balvane::arcs::Peek {} {
    variable Parse
    return [lindex [dict get $Parse tokens] [dict get $Parse next]]
}

proc balvane::arcs::Take {} {
    variable Parse
    set token [Peek]
    dict incr Parse next
    return $token
}

proc balvane::arcs::ParseBinary {operator operand} {
    set code [$operand]
    while {[lindex [Peek] 0] eq $operator} {
        Take
        set code "($code $operator [$operand])"
    }
    return $code
}

proc balvane::arcs::ParseOr {} {
    return [ParseBinary | [namespace current]::ParseAnd]
}

proc balvane::arcs::ParseAnd {} {
    return [ParseBinary & [namespace current]::ParseXor]
}

proc balvane::arcs::ParseXor {} {
    return [ParseBinary ^ [namespace current]::ParseUnary]
}

proc balvane::arcs::ParseUnary {} {
    variable Parse
    set function [dict get $Parse function]
    set token [Take]
    switch -- [lindex $token 0] {
        name {
            set name [lindex $token 1]
            if {$name ni [dict get $Parse pins]} {
                dict lappend Parse pins $name
            }
            return "\$bit($name)"
        }
        ! {
            return "(![ParseUnary])"
        }
        ( {
            set code [ParseOr]
            set close [Take]
            if {[lindex $close 0] ne ")"} {
                if {$close eq ""} {
                    Garbled $function "unbalanced parenthesis"
                }
                Garbled $function "expected \")\" at offset [lindex $close 2]"
            }
            return $code
        }
        "" {
            Garbled $function "dangling operator at end"
        }
        default {
            Garbled $function "unexpected \"[lindex $token 1]\" at offset [lindex $token 2]"
        }
    }
}

# PUBLIC COMMANDS

proc balvane::arcs::pins {function} {
    return [lindex [Compile $function] 0]
}

proc balvane::arcs::evaluate {function values} {
    lassign [Compile $function] names code
    if {[catch {dict size $values}]} {
        return -code error -errorcode {BALVANE ARCS VALUES} \
            "values for \"$function\" are not a dict: $values"
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            return -code error -errorcode {BALVANE ARCS VALUES} \
                "function \"$function\" needs a value for pin $name"
        }
        set value [dict get $values $name]
        if {$value ne "0" && $value ne "1"} {
            return -code error -errorcode {BALVANE ARCS VALUES} \
                "pin $name of \"$function\" must be 0 or 1, not \"$value\""
        }
        set bit($name) $value
    }
    return [expr $code]
}

# TIMING GROUPS

proc balvane::arcs::CellError {message} {
    return -code error -errorcode {BALVANE ARCS CELL} $message
}

# The three_state expression has Liberty's meaning: the output is high
# impedance while it is true. The enable pins are held at the first
# assignment (counting up from all zeros) that makes it false.
proc balvane::arcs::EnablingHold {output expression inputs} {
    set enables [pins $expression]
    foreach pin $enables {
        if {$pin ni $inputs} {
            CellError "three_state of $output uses $pin, which is not an input"
        }
    }
    foreach state [States $enables] {
        if {![evaluate $expression $state]} {
            return $state
        }
    }
    CellError "three_state of $output (\"$expression\") never enables the output"
}

# Every assignment of the pins, first pin as the most significant bit
proc balvane::arcs::States {names} {
    set count [llength $names]
    set states {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set state [dict create]
        set bit [expr {$count - 1}]
        foreach name $names {
            dict set state $name [expr {($code >> $bit) & 1}]
            incr bit -1
        }
        lappend states $state
    }
    return $states
}

proc balvane::arcs::groups {cell} {
    if {[catch {dict size $cell}]} {
        CellError "cell description is not a dict: $cell"
    }
    foreach key {outputs inputs} {
        if {![dict exists $cell $key]} {
            CellError "cell description has no $key"
        }
    }
    set outputs [dict get $cell outputs]
    set inputs [dict get $cell inputs]
    set threeState {}
    if {[dict exists $cell three_state]} {
        set threeState [dict get $cell three_state]
    }
    if {[catch {dict size $outputs}] || [dict size $outputs] == 0} {
        CellError "outputs must be a non-empty dict of output to function: $outputs"
    }
    if {[catch {dict size $threeState}]} {
        CellError "three_state must be a dict of output to expression: $threeState"
    }
    foreach pin $inputs {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $pin]} {
            CellError "bad input pin name \"$pin\""
        }
        if {[llength [lsearch -all -exact $inputs $pin]] > 1} {
            CellError "input $pin is listed twice"
        }
    }
    dict for {output expression} $threeState {
        if {![dict exists $outputs $output]} {
            CellError "three_state names $output, which is not an output"
        }
    }

    set groups {}
    dict for {output function} $outputs {
        foreach pin [pins $function] {
            if {$pin ni $inputs} {
                CellError "function of $output uses $pin, which is not an input"
            }
        }

        # Data arcs of a three-state output run with the output enabled
        set hold {}
        if {[dict exists $threeState $output]} {
            set hold [EnablingHold $output [dict get $threeState $output] $inputs]
        }
        set data [lmap pin $inputs {
            if {[dict exists $hold $pin]} continue
            set pin
        }]

        foreach input $data {
            set side [lsearch -all -inline -exact -not $data $input]
            set positive {}
            set negative {}
            foreach state [States $side] {
                set values [dict merge $hold $state]
                set low [evaluate $function [dict merge $values [list $input 0]]]
                set high [evaluate $function [dict merge $values [list $input 1]]]
                if {$low < $high} {
                    lappend positive $values
                } elseif {$low > $high} {
                    lappend negative $values
                }
            }
            foreach sense {positive_unate negative_unate} states [list $positive $negative] {
                if {[llength $states]} {
                    lappend groups [dict create input $input output $output sense $sense \
                        type combinational states $states]
                }
            }
        }

        if {[dict exists $threeState $output]} {
            lappend groups {*}[ThreeStateGroups $output $function [dict get $threeState $output] $inputs]
        }
    }
    return $groups
}

# Enable and disable groups of a three-state output from each pin of its
# three_state expression. A state of the other inputs counts when the pin
# alone switches the output between driven and high impedance. Each table
# takes the states whose driven level it needs: cell_rise of an enable ends
# at 1 and cell_rise of a disable starts at 0, as OpenSTA reads them.
proc balvane::arcs::ThreeStateGroups {output function expression inputs} {
    set groups {}
    foreach pin [pins $expression] {
        set side [lsearch -all -inline -exact -not $inputs $pin]
        set found [dict create]
        foreach state [States $side] {
            set off_low [evaluate $expression [dict merge $state [list $pin 0]]]
            set off_high [evaluate $expression [dict merge $state [list $pin 1]]]
            if {$off_low == $off_high} {
                continue
            }
            set enabled [dict merge $state [list $pin [expr {$off_low ? 1 : 0}]]]
            set level [evaluate $function $enabled]
            # A rising pin that disables makes a positive unate disable arc
            set disable_sense [expr {$off_high ? "positive_unate" : "negative_unate"}]
            set enable_sense [expr {$off_high ? "negative_unate" : "positive_unate"}]
            foreach type {three_state_enable three_state_disable} sense [list $enable_sense $disable_sense] {
                set table [expr {($type eq "three_state_enable") == $level ? "cell_rise" : "cell_fall"}]
                dict lappend found [list $type $sense] [list $state $table]
            }
        }
        foreach key [lsort -index 0 -decreasing [lsort [dict keys $found]]] {
            lassign $key type sense
            set states {}
            set tables [dict create cell_rise {} cell_fall {}]
            foreach pair [dict get $found $key] {
                lassign $pair state table
                dict lappend tables $table [llength $states]
                lappend states $state
            }
            lappend groups [dict create input $pin output $output sense $sense type $type \
                states $states table_states $tables]
        }
    }
    return $groups
}

# State indices of GROUP that a table may use
proc balvane::arcs::table_states {group table} {
    if {[dict exists $group table_states]} {
        if {![dict exists $group table_states $table]} {
            return {}
        }
        return [dict get $group table_states $table]
    }
    set indices {}
    for {set index 0} {$index < [llength [dict get $group states]]} {incr index} {
        lappend indices $index
    }
    return $indices
}

proc balvane::arcs::type {group} {
    if {[dict exists $group type]} {
        return [dict get $group type]
    }
    return combinational
}

# TABLE EDGES

# Each case is {table input-edge output-edge}. rise_transition is taken on
# the cell_rise case and fall_transition on the cell_fall case.
proc balvane::arcs::edges {sense} {
    switch -- $sense {
        positive_unate {
            return {{cell_rise rise rise} {cell_fall fall fall}}
        }
        negative_unate {
            return {{cell_rise fall rise} {cell_fall rise fall}}
        }
        default {
            return -code error -errorcode {BALVANE ARCS SENSE} \
                "unknown timing sense \"$sense\": expected positive_unate or negative_unate"
        }
    }
}

# The tables of a group, each as {table input-edge output-edge}. The input
# edge of an enable or disable follows its sense, and the output edge names
# the level that the table's table_states drive (for a disable, the level
# the output leaves). A disable has no transition tables.
proc balvane::arcs::cases {group} {
    set type [type $group]
    if {$type eq "combinational"} {
        return [edges [dict get $group sense]]
    }
    if {$type ni {three_state_enable three_state_disable}} {
        return -code error -errorcode {BALVANE ARCS TYPE} "unknown timing type \"$type\""
    }
    # A positive unate enable or disable comes on a rising input
    set input [lindex [lindex [edges [dict get $group sense]] 0] 1]
    list [list cell_rise $input rise] [list cell_fall $input fall]
}
