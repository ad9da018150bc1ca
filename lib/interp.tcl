namespace eval balvane::interp {

    # CHECKS

    proc Fail {message} {
        return -code error -errorcode {BALVANE INTERP} $message
    }

    proc Length {caller what value} {
        if {[catch {llength $value} count]} {
            Fail "$caller: $what is not a list: \"$value\""
        }
        return $count
    }

    proc Number {caller what value} {
        try {
            return [balvane::decimal $value]
        } trap {BALVANE DECIMAL RANGE} {} {
            Fail "$caller: $what is not finite: \"$value\""
        } trap {BALVANE DECIMAL FORM} {} {
            Fail "$caller: $what is not a plain decimal number: \"$value\""
        }
    }

    proc Index {caller what values} {
        set count [Length $caller $what $values]
        if {$count < 2} {
            Fail "$caller: $what must hold at least 2 values, not $count"
        }
        set numbers {}
        set position 0
        foreach value $values {
            set number [Number $caller "$what entry $position" $value]
            if {$position > 0 && $number <= [lindex $numbers end]} {
                Fail "$caller: $what must rise strictly, but entry $position ($value) follows [lindex $values $position-1]"
            }
            lappend numbers $number
            incr position
        }
        return $numbers
    }

    # One row per slew, one entry per load
    proc Table {values rows columns} {
        set count [Length bilinear values $values]
        if {$count != $rows} {
            Fail "bilinear: values must hold $rows rows, one per slew, not $count"
        }
        set table {}
        set rowIndex 0
        foreach row $values {
            set width [Length bilinear "row $rowIndex of values" $row]
            if {$width != $columns} {
                Fail "bilinear: row $rowIndex of values must hold $columns entries, one per load, not $width"
            }
            set numbers {}
            set column 0
            foreach value $row {
                lappend numbers [Number bilinear "values entry ($rowIndex, $column)" $value]
                incr column
            }
            lappend table $numbers
            incr rowIndex
        }
        return $table
    }

    proc Inside {caller what x index numbers} {
        if {$x < [lindex $numbers 0] || $x > [lindex $numbers end]} {
            Fail "$caller: $what $x lies outside $index [lindex $numbers 0] .. [lindex $numbers end]"
        }
    }

    # LOOKUP

    # Points below the first value fall in the first interval and points
    # above the last value in the last one, which piecewise relies on.
    proc Locate {numbers x} {
        set last [expr {[llength $numbers] - 2}]
        for {set position 0} {$position < $last} {incr position} {
            if {$x < [lindex $numbers $position+1]} {
                return $position
            }
        }
        return $last
    }

    proc Weight {numbers position x} {
        set low [lindex $numbers $position]
        set high [lindex $numbers $position+1]
        return [expr {($x - $low) / ($high - $low)}]
    }

    proc interval {index x} {
        set numbers [Index interval index $index]
        set x [Number interval x $x]
        Inside interval x $x index $numbers
        return [Locate $numbers $x]
    }

    # Refinement looks up the same table thousands of times, so the numbers of
    # a table that passed its checks are kept, nested by the exact text of its
    # slews, loads and values. A table that fails is never kept and fails on
    # every call. The store is emptied past 1000 tables to bound its size.
    variable checked [dict create]
    variable checkedCount 0

    proc Checked {slews loads values} {
        variable checked
        variable checkedCount
        if {[dict exists $checked $slews $loads $values]} {
            return [dict get $checked $slews $loads $values]
        }

        set slewIndex [Index bilinear slews $slews]
        set loadIndex [Index bilinear loads $loads]
        set table [Table $values [llength $slewIndex] [llength $loadIndex]]

        if {[incr checkedCount] > 1000} {
            set checked [dict create]
            set checkedCount 1
        }
        dict set checked $slews $loads $values [list $slewIndex $loadIndex $table]
        return [list $slewIndex $loadIndex $table]
    }

    # The weights are applied as (1 - w) * a + w * b, so a point on a grid
    # line or grid point returns the table value without rounding.
    proc bilinear {slews loads values slew load} {
        lassign [Checked $slews $loads $values] slewIndex loadIndex table
        set slew [Number bilinear slew $slew]
        set load [Number bilinear load $load]
        Inside bilinear slew $slew slews $slewIndex
        Inside bilinear load $load loads $loadIndex

        set row [Locate $slewIndex $slew]
        set column [Locate $loadIndex $load]
        set slewWeight [Weight $slewIndex $row $slew]
        set loadWeight [Weight $loadIndex $column $load]

        lassign [lrange [lindex $table $row] $column $column+1] lowLow lowHigh
        lassign [lrange [lindex $table $row+1] $column $column+1] highLow highHigh
        return [expr {(1.0 - $slewWeight) * ((1.0 - $loadWeight) * $lowLow + $loadWeight * $lowHigh)
            + $slewWeight * ((1.0 - $loadWeight) * $highLow + $loadWeight * $highHigh)}]
    }

    # Outside the points the nearest segment is extended.
    proc piecewise {x xs ys} {
        set points [Index piecewise xs $xs]
        set count [Length piecewise ys $ys]
        if {$count != [llength $points]} {
            Fail "piecewise: ys must hold [llength $points] values, one per xs entry, not $count"
        }
        set heights {}
        set position 0
        foreach value $ys {
            lappend heights [Number piecewise "ys entry $position" $value]
            incr position
        }
        set x [Number piecewise x $x]

        set segment [Locate $points $x]
        set weight [Weight $points $segment $x]
        return [expr {(1.0 - $weight) * [lindex $heights $segment] + $weight * [lindex $heights $segment+1]}]
    }
}
