namespace eval balvane::tables {
    namespace export worst screen_points fill_states
}

# CHECKS

proc balvane::tables::Fail {message} {
    return -code error -errorcode {BALVANE TABLES} $message
}

proc balvane::tables::Number {value what} {
    if {[catch {balvane::decimal $value}]} {
        Fail "$what is not a number: \"$value\""
    }
}

proc balvane::tables::Dict {value what} {
    if {[catch {dict size $value} size]} {
        Fail "$what is not a dict: $value"
    }
    if {$size == 0} {
        Fail "$what is empty"
    }
}

# Row count and the length of every row
proc balvane::tables::Shape {rows state} {
    if {[llength $rows] == 0} {
        Fail "table of state \"$state\" is empty"
    }
    set width [llength [lindex $rows 0]]
    set rowIndex 0
    foreach row $rows {
        if {[llength $row] == 0 || [llength $row] != $width} {
            Fail "table of state \"$state\" is not rectangular at row $rowIndex"
        }
        set column 0
        foreach value $row {
            Number $value "entry ($rowIndex, $column) of state \"$state\""
            incr column
        }
        incr rowIndex
    }
    return [list [llength $rows] $width]
}

proc balvane::tables::Point {key what} {
    if {[llength $key] != 2 || ![string is integer -strict [lindex $key 0]]
            || ![string is integer -strict [lindex $key 1]]} {
        Fail "$what is not an index pair: \"$key\""
    }
    return [list [expr {int([lindex $key 0])}] [expr {int([lindex $key 1])}]]
}

# WORST STATE

# Ties stay with the state that comes first in dict order.
proc balvane::tables::worst {byState} {
    Dict $byState "table set"

    set shape {}
    dict for {state rows} $byState {
        set own [Shape $rows $state]
        if {$shape eq ""} {
            set shape $own
            set first $state
        } elseif {$own ne $shape} {
            Fail "table of state \"$state\" is [join $own x], but \"$first\" is [join $shape x]"
        }
    }

    set values [dict get $byState $first]
    set from [lmap row $values {lrepeat [llength $row] $first}]
    dict for {state rows} $byState {
        set rowIndex 0
        foreach row $rows {
            set column 0
            foreach value $row {
                if {$value > [lindex $values $rowIndex $column]} {
                    lset values $rowIndex $column $value
                    lset from $rowIndex $column $state
                }
                incr column
            }
            incr rowIndex
        }
    }
    return [dict create values $values from $from]
}

# SCREENING

# Four corners and the centre, as {i j} pairs into index_1 and index_2
proc balvane::tables::screen_points {index1 index2} {
    foreach name {index1 index2} {
        set index [set $name]
        if {[llength $index] == 0} {
            Fail "$name is empty"
        }
        foreach value $index {
            Number $value "$name value"
        }
    }

    set last1 [expr {[llength $index1] - 1}]
    set last2 [expr {[llength $index2] - 1}]
    set points {}
    foreach point [list {0 0} [list 0 $last2] [list $last1 0] [list $last1 $last2] \
            [list [expr {$last1 / 2}] [expr {$last2 / 2}]]] {
        if {$point ni $points} {
            lappend points $point
        }
    }
    return $points
}

# SCREEN holds, per state, a dict {i j} -> value at the screen points of one
# table. POINTS defaults to every point that any state reports. The result
# is the single state that is largest at every point (the first such state
# when several tie), or every state when none is.
proc balvane::tables::fill_states {screen {points {}}} {
    Dict $screen "screen"

    set byState [dict create]
    set seen {}
    dict for {state values} $screen {
        Dict $values "screen of state \"$state\""
        set clean [dict create]
        dict for {key value} $values {
            set point [Point $key "screen key of state \"$state\""]
            Number $value "value of state \"$state\" at {$point}"
            dict set clean $point $value
            if {$point ni $seen} {
                lappend seen $point
            }
        }
        dict set byState $state $clean
    }

    if {[llength $points] == 0} {
        set points $seen
    } else {
        set points [lmap key $points {Point $key "screen point"}]
        foreach point $seen {
            if {$point ni $points} {
                Fail "screen holds {$point}, which is not a screen point"
            }
        }
    }
    dict for {state values} $byState {
        foreach point $points {
            if {![dict exists $values $point]} {
                Fail "state \"$state\" has no value at screen point {$point}"
            }
        }
    }

    dict for {state values} $byState {
        set slowest 1
        foreach point $points {
            set value [dict get $values $point]
            dict for {other otherValues} $byState {
                if {[dict get $otherValues $point] > $value} {
                    set slowest 0
                    break
                }
            }
            if {!$slowest} break
        }
        if {$slowest} {
            return [list $state]
        }
    }
    return [dict keys $byState]
}
