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
# kit_ps). KEEP, when given, says which rows count, so that a refined table is
# compared on the kit's own grid points only: CELL -> "all", or CELL -> ARC ->
# a list of {ROWS INDICES} pairs, one per timing group of that arc in the
# library's order, where ROWS is the group's entry count per table and INDICES
# the grid indices ("i j") to count. Returns a dict CELL -> TABLE -> {median_pct
# count}, with the tables of a cell pooled under "all tables".
proc balvane::report::kit_medians {path {keep ""}} {
    if {![file isfile $path]} {
        error "report: $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set columns [split [lindex $lines 0] ,]
    foreach name {cell arc table index own_ps kit_ps} {
        set at($name) [lsearch -exact $columns $name]
        if {$at($name) < 0} {
            error "report: $path has no column $name"
        }
    }
    set errors [dict create]
    set seen [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $columns]} {
            error "report: $path:$number has [llength $fields] fields for [llength $columns] columns"
        }
        set cell [lindex $fields $at(cell)]
        set arc [lindex $fields $at(arc)]
        set table [lindex $fields $at(table)]
        dict incr seen [list $cell $arc $table]
        if {$keep ne "" && ![Kept $keep $cell $arc [dict get $seen [list $cell $arc $table]] \
                [lindex $fields $at(index)] "$path:$number"]} {
            continue
        }
        set own [lindex $fields $at(own_ps)]
        set kit [lindex $fields $at(kit_ps)]
        if {![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0} {
            error "report: $path:$number: values '$own' and '$kit' cannot be compared"
        }
        set error [expr {abs(double($own) - $kit) / abs(double($kit)) * 100.0}]
        dict lappend errors [list $cell $table] $error
        dict lappend errors [list $cell "all tables"] $error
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

# Whether the ROW-th row (from 1) of an arc and table counts
proc balvane::report::Kept {keep cell arc row index where} {
    if {![dict exists $keep $cell]} {
        error "report: $where: no grid points are given for $cell"
    }
    if {[dict get $keep $cell] eq "all"} {
        return 1
    }
    if {![dict exists $keep $cell $arc]} {
        error "report: $where: no grid points are given for $cell $arc"
    }
    set first 1
    foreach group [dict get $keep $cell $arc] {
        lassign $group rows indices
        if {$row < $first + $rows} {
            return [expr {$index in $indices}]
        }
        incr first $rows
    }
    error "report: $where: $cell $arc has more rows than its [llength [dict get $keep $cell $arc]] groups hold"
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

# The rows to count for every cell of a reference table at CORNER (see
# kit_medians): the kit's own points of each refined group, or every row of a
# cell that kept the kit grids (no grid file). A group takes its kit grid as
# the characterisation does (flow::kit_grid).
proc balvane::report::kit_keep {csv run_spec grids corner} {
    set run [balvane::spec::read_run $run_spec]
    if {![dict exists $run corners $corner]} {
        error "report: corner $corner is not in $run_spec"
    }
    set liberty [dict get $run corners $corner liberty]
    set header [balvane::liberty::read_header $liberty]
    set keep [dict create]
    foreach cell [dict keys [kit_medians $csv]] {
        set path [file join $grids $corner $cell.tcl]
        if {![file exists $path]} {
            dict set keep $cell all
            continue
        }
        set kit [balvane::liberty::grids $header [balvane::liberty::read_cell $liberty $cell] $cell]
        set arcs [dict create]
        dict for {key grid} [balvane::spec::read_grid $path] {
            lassign $key input output sense
            set tables [balvane::flow::kit_grid $kit [dict create input $input output $output sense $sense] \
                "report: $cell"]
            dict lappend arcs $input-$output [list \
                [expr {[llength [dict get $grid slews]] * [llength [dict get $grid loads]]}] \
                [kit_indices [dict get $grid slews] [dict get $grid loads] \
                    [dict get $tables cell_rise slews] [dict get $tables cell_rise loads]]]
        }
        dict set keep $cell $arcs
    }
    return $keep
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
