namespace eval balvane::report {}

proc balvane::report::median {values} {
    if {[llength $values] == 0} {
        error "report: median of no values"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Median error against the kit per cell and table, from the reference table
# that signoff writes (columns cell, arc, timing_type, table, index, own_ps,
# kit_ps). KEEP, when given, maps a cell to the grid indices ("i j") to count,
# so that a refined table is compared on the kit's own grid points only.
# Returns a dict CELL -> TABLE -> {median_pct count}.
proc balvane::report::kit_medians {path {keep ""}} {
    if {![file isfile $path]} {
        error "report: $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set columns [split [lindex $lines 0] ,]
    foreach name {cell table index own_ps kit_ps} {
        set at($name) [lsearch -exact $columns $name]
        if {$at($name) < 0} {
            error "report: $path has no column $name"
        }
    }
    set errors [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "report: $path:$number has [llength $fields] fields for [llength $columns] columns"
        }
        set cell [lindex $fields $at(cell)]
        if {$keep ne ""} {
            if {![dict exists $keep $cell]} {
                error "report: $path:$number: no grid points are given for $cell"
            }
            if {[lindex $fields $at(index)] ni [dict get $keep $cell]} {
                continue
            }
        }
        set own [lindex $fields $at(own_ps)]
        set kit [lindex $fields $at(kit_ps)]
        if {![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0} {
            error "report: $path:$number: values '$own' and '$kit' cannot be compared"
        }
        dict lappend errors [list $cell [lindex $fields $at(table)]] \
            [expr {abs(double($own) - $kit) / abs(double($kit)) * 100.0}]
    }
    if {[dict size $errors] == 0} {
        error "report: $path holds no entries"
    }
    set result [dict create]
    foreach key [lsort [dict keys $errors]] {
        lassign $key cell table
        set values [dict get $errors $key]
        dict set result $cell $table [list [median $values] [llength $values]]
    }
    return $result
}

# Grid indices ("i j") of a refined grid whose slew and load are both index
# values of the kit's grid.
proc balvane::report::kit_indices {slews loads kit_slews kit_loads} {
    set kit_slews [lmap value $kit_slews {format %.6g $value}]
    set kit_loads [lmap value $kit_loads {format %.6g $value}]
    set kept {}
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            if {[format %.6g $slew] in $kit_slews && [format %.6g $load] in $kit_loads} {
                lappend kept "$i $j"
            }
            incr j
        }
        incr i
    }
    if {[llength $kept] != [llength $kit_slews] * [llength $kit_loads]} {
        error "report: the refined grid holds [llength $kept] of the kit's [expr {[llength $kit_slews] * [llength $kit_loads]}] points"
    }
    return $kept
}

proc balvane::report::kit_median_table {path {keep ""}} {
    set lines [list "| cell | table | entries | median error |" "|---|---|---|---|"]
    dict for {cell tables} [kit_medians $path $keep] {
        dict for {table figures} $tables {
            lassign $figures median count
            lappend lines "| $cell | $table | $count | [format %.1f $median]% |"
        }
    }
    return [join $lines \n]
}
