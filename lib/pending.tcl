namespace eval balvane::pending {
    variable kinds {unbuilt missed test}
    variable accuracy_checks {reference arcs}
    variable accuracy_gates {kit_median standin unseen timed_paths playback}
}

# Rows of the pending list: KEY, white space, reason. Blank lines and lines
# starting with # are skipped. Returns a list of {key reason} pairs.
proc balvane::pending::read {path} {
    if {![file isfile $path]} {
        error "pending: $path does not exist"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> key reason]} {
            error "pending: $path:$number: a row needs a key and a reason"
        }
        if {![regexp {^[A-Za-z0-9_*.-]+(:[^:\s]+)+$} $key]} {
            error "pending: $path:$number: '$key' is not a key of the form NAME:CHECK or NAME:CHECK:ITEM"
        }
        lappend rows [list $key $reason]
    }
    return $rows
}

# A row that holds an accuracy check as missed. Signoff's own keys are
# NAME:CHECK:ITEM, the project's are balvane:KIND:ITEM.
proc balvane::pending::accuracy_row {key} {
    variable kinds
    variable accuracy_checks
    variable accuracy_gates
    set parts [split $key :]
    lassign $parts name check item
    if {$name ne "balvane"} {
        if {$check in $accuracy_checks} {
            return 1
        }
        return [expr {$check eq "spec" && [string match playback* $item]}]
    }
    if {$check ni $kinds} {
        error "pending: '$key' has kind '$check', not one of [join $kinds {, }]"
    }
    if {$check ne "missed"} {
        return 0
    }
    foreach gate $accuracy_gates {
        if {[string match $gate* $item]} {
            return 1
        }
    }
    return 0
}

# Fails when a row holds an accuracy check as missed, and otherwise returns a
# printable summary of the list.
proc balvane::pending::check {path} {
    set rows [read $path]
    set offending {}
    set counts [dict create]
    foreach row $rows {
        lassign $row key reason
        if {[accuracy_row $key]} {
            lappend offending $key
        }
        set kind [lindex [split $key :] 1]
        dict incr counts [expr {[lindex [split $key :] 0] eq "balvane" ? $kind : "signoff"}]
    }
    if {[llength $offending]} {
        error "pending: an accuracy check may not stand on the pending list: [join $offending {, }]"
    }
    set summary "pending: [llength $rows] rows"
    dict for {kind count} $counts {
        append summary ", $count $kind"
    }
    return $summary
}

# Test names that the list holds as known misses.
proc balvane::pending::test_misses {path} {
    set names {}
    foreach row [read $path] {
        lassign [split [lindex $row 0] :] name kind item
        if {$name eq "balvane" && $kind eq "test"} {
            lappend names $item
        }
    }
    return $names
}
