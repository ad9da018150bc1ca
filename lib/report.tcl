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
# kit_ps). Returns a dict CELL -> TABLE -> {median_pct count}.
proc balvane::report::kit_medians {path} {
    if {![file isfile $path]} {
        error "report: $path does not exist"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    set columns [split [lindex $lines 0] ,]
    foreach name {cell table own_ps kit_ps} {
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
        set own [lindex $fields $at(own_ps)]
        set kit [lindex $fields $at(kit_ps)]
        if {![string is double -strict $own] || ![string is double -strict $kit] || $kit == 0} {
            error "report: $path:$number: values '$own' and '$kit' cannot be compared"
        }
        dict lappend errors [list [lindex $fields $at(cell)] [lindex $fields $at(table)]] \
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

proc balvane::report::kit_median_table {path} {
    set lines [list "| cell | table | entries | median error |" "|---|---|---|---|"]
    dict for {cell tables} [kit_medians $path] {
        dict for {table figures} $tables {
            lassign $figures median count
            lappend lines "| $cell | $table | $count | [format %.1f $median]% |"
        }
    }
    return [join $lines \n]
}
