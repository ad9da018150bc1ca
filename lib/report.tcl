namespace eval balvane::report {
    variable disable_bound_pct 10.0     ;# kit median of the disable tables signoff does not compare
}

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
    set at(timing_type) [lsearch -exact $columns timing_type]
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
        if {$at(timing_type) >= 0 && [lindex $fields $at(timing_type)] ni {"" combinational}} {
            set table "[lindex $fields $at(timing_type)] $table"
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
        set kit_cell [balvane::liberty::read_cell $liberty $cell]
        set kit [balvane::liberty::grids $header $kit_cell $cell]
        set three_state [lmap pin [balvane::liberty::children $kit_cell pin group] {
            if {[balvane::liberty::attribute $pin three_state] eq ""} continue
            lindex [dict get $pin args] 0
        }]
        set arcs [dict create]
        dict for {key grid} [balvane::spec::read_grid $path] {
            lassign $key input output sense type
            set group [dict create input $input output $output sense $sense]
            if {$type ne ""} {
                dict set group type $type
            }
            set tables [balvane::flow::kit_external [balvane::flow::kit_grid $kit $group "report: $cell"] \
                $kit_cell $output $three_state "report: $cell"]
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

# DISABLE DELAYS

# Disable tables of every cell in a library, as a dict CELL -> TABLE -> dict
# slews loads values (values in rows by slew).
proc balvane::report::disable_tables {path} {
    set text [balvane::liberty::read_text $path]
    set result [dict create]
    foreach node [balvane::liberty::parse_tokens [balvane::liberty::tokens $text] $path] {
        foreach cell [balvane::liberty::children $node cell group] {
            set tables [disable_groups $cell $path]
            if {[dict size $tables]} {
                dict set result [lindex [dict get $cell args] 0] $tables
            }
        }
    }
    return $result
}

# Disable tables of one cell node, TABLE -> dict slews loads values
proc balvane::report::disable_groups {cell label} {
    set name [lindex [dict get $cell args] 0]
    set result [dict create]
    foreach pin [balvane::liberty::children $cell pin group] {
        foreach timing [balvane::liberty::children $pin timing group] {
            if {[balvane::liberty::attribute $timing timing_type] ne "three_state_disable"} {
                continue
            }
            foreach table {cell_rise cell_fall} {
                set node [lindex [balvane::liberty::children $timing $table group] 0]
                set where "$label: $name $table"
                if {$node eq ""} {
                    error "report: $label: the disable group of $name has no $table"
                }
                set axes {}
                foreach axis {index_1 index_2 values} {
                    set found [lindex [balvane::liberty::children $node $axis complex] 0]
                    if {$found eq ""} {
                        error "report: $where has no $axis"
                    }
                    lappend axes [dict get $found args]
                }
                lassign $axes slews loads rows
                set slews [balvane::liberty::numbers [lindex $slews 0] "$where index_1"]
                set loads [balvane::liberty::numbers [lindex $loads 0] "$where index_2"]
                set rows [lmap row $rows {balvane::liberty::numbers $row "$where values"}]
                if {[llength $rows] != [llength $slews]
                        || [lsearch -exact -not [lmap row $rows {llength $row}] [llength $loads]] >= 0} {
                    error "report: $where has [llength $rows] rows for [llength $slews] slews and [llength $loads] loads"
                }
                dict set result $table [dict create slews $slews loads $loads values $rows]
            }
        }
    }
    return $result
}

# Our disable delays beside the kit's. Our value does not depend on the load,
# so each kit entry is compared with our first column at the kit's slew,
# which our grid must hold. Returns a dict: rows (table slew ours least
# greatest, in the time unit) and medians (TABLE -> {median_pct count}, with
# "all tables").
proc balvane::report::disable_comparison {ours kit cell} {
    foreach {what tables} [list ours $ours kit $kit] {
        if {![dict exists $tables $cell]} {
            error "report: $what has no disable group of $cell"
        }
    }
    set rows {}
    set errors [dict create]
    foreach table {cell_rise cell_fall} {
        set own [dict get $ours $cell $table]
        set shipped [dict get $kit $cell $table]
        set own_slews [lmap value [dict get $own slews] {format %.6g $value}]
        foreach slew [dict get $shipped slews] row [dict get $shipped values] {
            set at [lsearch -exact $own_slews [format %.6g $slew]]
            if {$at < 0} {
                error "report: our $table of $cell has no slew [format %.6g $slew] of the kit's"
            }
            set value [lindex [dict get $own values] $at 0]
            set sorted [lsort -real $row]
            lappend rows [list $table $slew $value [lindex $sorted 0] [lindex $sorted end]]
            foreach entry $row {
                if {$entry == 0} {
                    error "report: the kit's $table of $cell is 0 at slew $slew"
                }
                set error [expr {abs($value - $entry) / abs($entry) * 100.0}]
                dict lappend errors $table $error
                dict lappend errors "all tables" $error
            }
        }
    }
    set medians [dict create]
    foreach table {cell_rise cell_fall "all tables"} {
        dict set medians $table [list [median [dict get $errors $table]] [llength [dict get $errors $table]]]
    }
    dict create rows $rows medians $medians
}

proc balvane::report::disable_table {ours kit cell time_unit} {
    set comparison [disable_comparison $ours $kit $cell]
    disable_check $comparison $cell
    set scale [expr {$time_unit / 1e-12}]
    set lines [list "| table | slew | ours (ps) | kit (ps), over its loads |" "|---|---|---|---|"]
    foreach row [dict get $comparison rows] {
        lassign $row table slew value least greatest
        lappend lines [format "| %s | %s | %.1f | %.1f to %.1f |" $table [format %.6g $slew] \
            [expr {$value * $scale}] [expr {$least * $scale}] [expr {$greatest * $scale}]]
    }
    lappend lines "" "| cell | table | entries | median error |" "|---|---|---|---|"
    dict for {table figures} [dict get $comparison medians] {
        lassign $figures median count
        lappend lines "| $cell | three_state_disable $table | $count | [format %.1f $median]% |"
    }
    join $lines \n
}

# The disable tables are outside signoff's reference check, so their pooled
# kit median is held to the same bound here
proc balvane::report::disable_check {comparison cell} {
    variable disable_bound_pct
    lassign [dict get $comparison medians "all tables"] median count
    if {$median > $disable_bound_pct} {
        error [format "the kit median of the disable tables of %s is %.3f%% over %d entries, above the bound of %g%%" \
            $cell $median $count $disable_bound_pct]
    }
}
