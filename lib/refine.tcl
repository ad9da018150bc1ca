namespace eval balvane::refine {
    variable rounds 3                   ;# rounds that may add index values
    variable target 0.5                 ;# share of the arcs bound that a midpoint may use
    variable bound_pct 5.0
    variable bound_seconds 2e-12
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

proc balvane::refine::key {value} {
    format %.6g $value
}

proc balvane::refine::midpoint {low high} {
    key [expr {($low + $high) / 2.0}]
}

# Points between grid values: the middle of every interval along each axis at
# the other axis' grid values, and the centre of every cell. Each is a dict
# slew load slew_interval load_interval, with -1 for an axis on the grid.
proc balvane::refine::check_points {slews loads} {
    set points {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        for {set j 0} {$j < [llength $loads]} {incr j} {
            set slew_mid [expr {$i + 1 < [llength $slews]}]
            set load_mid [expr {$j + 1 < [llength $loads]}]
            if {$slew_mid} {
                lappend points [dict create slew [midpoint [lindex $slews $i] [lindex $slews $i+1]] \
                    load [lindex $loads $j] slew_interval $i load_interval -1]
            }
            if {$load_mid} {
                lappend points [dict create slew [lindex $slews $i] \
                    load [midpoint [lindex $loads $j] [lindex $loads $j+1]] slew_interval -1 load_interval $j]
            }
            if {$slew_mid && $load_mid} {
                lappend points [dict create slew [midpoint [lindex $slews $i] [lindex $slews $i+1]] \
                    load [midpoint [lindex $loads $j] [lindex $loads $j+1]] slew_interval $i load_interval $j]
            }
        }
    }
    return $points
}

# The arcs bound at a value, in the table's time unit.
proc balvane::refine::bound {value time_unit} {
    variable bound_pct
    variable bound_seconds
    expr {max(abs($value) * $bound_pct / 100.0, $bound_seconds / $time_unit)}
}

# Compare the simulated value at every check point with the bilinear value of
# the grid. VALUE is a command prefix that returns the simulated value of a
# table at a slew and load. Returns a list of dicts: table, slew, load,
# slew_interval, load_interval, simulated, interpolated, ratio (error over the
# whole bound).
proc balvane::refine::errors {slews loads value time_unit} {
    variable tables
    set result {}
    foreach table $tables {
        set rows {}
        foreach slew $slews {
            lappend rows [lmap load $loads {{*}$value $table $slew $load}]
        }
        foreach point [check_points $slews $loads] {
            set simulated [{*}$value $table [dict get $point slew] [dict get $point load]]
            set interpolated [balvane::interp::bilinear $slews $loads $rows [dict get $point slew] [dict get $point load]]
            lappend result [dict merge $point [dict create table $table simulated $simulated \
                interpolated $interpolated \
                ratio [expr {abs($simulated - $interpolated) / [bound $simulated $time_unit]}]]]
        }
    }
    return $result
}

# Index values to add for the points whose error uses more than the target
# share of the bound. A cell centre adds the middle of both of its intervals.
proc balvane::refine::additions {slews loads errors} {
    variable target
    set new_slews {}
    set new_loads {}
    foreach error $errors {
        if {[dict get $error ratio] <= $target} {
            continue
        }
        set i [dict get $error slew_interval]
        set j [dict get $error load_interval]
        if {$i >= 0} {
            lappend new_slews [midpoint [lindex $slews $i] [lindex $slews $i+1]]
        }
        if {$j >= 0} {
            lappend new_loads [midpoint [lindex $loads $j] [lindex $loads $j+1]]
        }
    }
    list [lsort -real -unique [concat $slews $new_slews]] [lsort -real -unique [concat $loads $new_loads]]
}

proc balvane::refine::worst {errors} {
    set worst ""
    foreach error $errors {
        if {$worst eq "" || [dict get $error ratio] > [dict get $worst ratio]} {
            set worst $error
        }
    }
    return $worst
}

# REFINEMENT RUN

# Simulated values of every point asked for so far, kept across rounds so that
# a point is simulated once. The key is corner/cell, group, edge table, state,
# slew and load.
proc balvane::refine::simulate_missing {jobs wanted values build workers} {
    set decks [dict create]
    set names [dict create]
    dict for {name job} $jobs {
        set points {}
        set count 0
        foreach item [dict get $wanted $name] {
            lassign $item group_index table state_index slew load
            set point_key [list $name $group_index $table $state_index $slew $load]
            if {[dict exists $values $point_key]} {
                continue
            }
            set layout [lindex [dict get $job layout] $group_index]
            set group [dict get $layout group]
            set edge [lsearch -inline -index 0 [balvane::arcs::edges [dict get $group sense]] $table]
            set point_name q$count
            incr count
            lappend points [balvane::flow::timing_point $point_name $group $edge \
                [lindex [dict get $group states] $state_index] $slew $load [dict get $layout max_load] \
                [dict get $job units]]
            dict set names $name $point_name $point_key
        }
        if {[llength $points] == 0} {
            continue
        }
        set expected [dict create]
        foreach point $points {
            dict set expected [dict get $point name] {delay transition}
        }
        dict set decks $name [dict create deck [balvane::deck::cell_deck [dict get $job context] $points] \
            context [dict get $job context] expected $expected label "refinement of [dict get $job label]"]
    }
    if {[dict size $decks] == 0} {
        return $values
    }
    lassign [balvane::flow::simulate $decks $build $workers] results
    dict for {name parsed} $results {
        set job [dict get $jobs $name]
        set time_unit [dict get $job units time]
        set derate [dict get $job thresholds slew_derate_from_library]
        dict for {point_name point_key} [dict get $names $name] {
            set measured [dict get $parsed $point_name]
            if {[dict get $measured transition] <= 0} {
                error "refinement of [dict get $job label]: point $point_key has a transition of [dict get $measured transition] s"
            }
            dict set values $point_key [dict create \
                delay [expr {[dict get $measured delay] / $time_unit}] \
                transition [expr {[dict get $measured transition] / $derate / $time_unit}]]
        }
    }
    return $values
}

# Value of a Liberty table at one point: the slowest side state.
proc balvane::refine::table_value {values name group_index states table slew load} {
    switch -- $table {
        cell_rise { lassign {cell_rise delay} edge measure }
        rise_transition { lassign {cell_rise transition} edge measure }
        cell_fall { lassign {cell_fall delay} edge measure }
        fall_transition { lassign {cell_fall transition} edge measure }
    }
    set worst ""
    for {set state 0} {$state < $states} {incr state} {
        set value [dict get $values [list $name $group_index $edge $state $slew $load] $measure]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

proc balvane::refine::wanted_points {grids jobs} {
    set wanted [dict create]
    dict for {name job} $jobs {
        set items {}
        foreach layout [dict get $job layout] {
            set group_index [dict get $layout index]
            lassign [dict get $grids $name $group_index] slews loads
            set coordinates {}
            foreach slew $slews {
                foreach load $loads {
                    lappend coordinates [list $slew $load]
                }
            }
            foreach point [check_points $slews $loads] {
                lappend coordinates [list [dict get $point slew] [dict get $point load]]
            }
            set states [llength [dict get $layout group states]]
            foreach table {cell_rise cell_fall} {
                for {set state 0} {$state < $states} {incr state} {
                    foreach pair $coordinates {
                        lappend items [list $group_index $table $state {*}$pair]
                    }
                }
            }
        }
        dict set wanted $name $items
    }
    return $wanted
}

# Refine the grids of every cell and corner of a scope, write them under
# spec/grids/CORNER/CELL.tcl and return a summary.
proc balvane::refine::run {args} {
    variable rounds
    variable target
    set options [balvane::flow::options [balvane::flow::default_options] $args]
    set setup [balvane::flow::load $options]
    set build [dict get $setup build]
    set workers [dict get $options -workers]

    # Every scope starts from the kit's grids, so that a refinement can be
    # repeated from scratch.
    set jobs [dict create]
    set grids [dict create]
    dict for {name item} [dict get $setup items] {
        dict with item {}
        set job [balvane::flow::cell_job $corner_name $corner $cell $cell_spec $netlist]
        dict set jobs $name $job
        foreach layout [dict get $job layout] {
            dict set grids $name [dict get $layout index] \
                [list [lmap value [dict get $layout grid cell_rise slews] {key $value}] \
                      [lmap value [dict get $layout grid cell_rise loads] {key $value}]]
        }
    }

    set values [dict create]
    set history [dict create]
    for {set round 1} {1} {incr round} {
        set values [simulate_missing $jobs [wanted_points $grids $jobs] $values $build $workers]

        set grown 0
        dict for {name job} $jobs {
            foreach layout [dict get $job layout] {
                set group_index [dict get $layout index]
                lassign [dict get $grids $name $group_index] slews loads
                set states [llength [dict get $layout group states]]
                set errors [errors $slews $loads \
                    [list ::balvane::refine::table_value $values $name $group_index $states] \
                    [dict get $job units time]]
                dict set history $name $group_index $round [dict create slews $slews loads $loads \
                    worst [worst $errors] checked [llength $errors]]
                if {$round > $rounds} {
                    continue
                }
                lassign [additions $slews $loads $errors] new_slews new_loads
                if {$new_slews ne $slews || $new_loads ne $loads} {
                    dict set grids $name $group_index [list $new_slews $new_loads]
                    incr grown
                }
            }
        }
        if {$grown == 0 || $round > $rounds} {
            break
        }
    }

    # GRID FILES AND SUMMARY
    set lines [list "| corner | cell | arc | added slews (ns) | added loads (pF) | rounds that added | points checked | worst error / bound |" \
        "|---|---|---|---|---|---|---|---|"]
    set misses {}
    dict for {name job} $jobs {
        lassign [split $name /] corner_name cell
        set text "# Generated by make refine (lib/refine.tcl); do not edit.\n"
        foreach layout [dict get $job layout] {
            set group_index [dict get $layout index]
            set group [dict get $layout group]
            lassign [dict get $grids $name $group_index] slews loads
            append text [list grid {*}[balvane::flow::group_key $group] -slews $slews -loads $loads] \n

            set kit_slews [lmap value [dict get $layout grid cell_rise slews] {key $value}]
            set kit_loads [lmap value [dict get $layout grid cell_rise loads] {key $value}]
            set rounds_run [lsort -integer [dict keys [dict get $history $name $group_index]]]
            set final [dict get $history $name $group_index [lindex $rounds_run end]]
            set grown 0
            foreach round [lrange $rounds_run 1 end] {
                set before [dict get $history $name $group_index [expr {$round - 1}]]
                set after [dict get $history $name $group_index $round]
                if {[dict get $before slews] ne [dict get $after slews] || [dict get $before loads] ne [dict get $after loads]} {
                    incr grown
                }
            }
            set worst [dict get $final worst]
            lappend lines [format "| %s | %s | %s to %s, %s | %s | %s | %d | %d | %.2f (%s at %s ns, %s pF) |" \
                $corner_name $cell [dict get $group input] [dict get $group output] [dict get $group sense] \
                [join [lmap value $slews {expr {$value in $kit_slews ? [continue] : $value}}] {, }] \
                [join [lmap value $loads {expr {$value in $kit_loads ? [continue] : $value}}] {, }] \
                $grown [dict get $final checked] [dict get $worst ratio] \
                [dict get $worst table] [dict get $worst slew] [dict get $worst load]]
            if {[dict get $worst ratio] > 1.0} {
                lappend misses "$cell at $corner_name, [dict get $group input] to [dict get $group output]:\
                    [dict get $worst table] misses by [format %.2f [dict get $worst ratio]] times the bound"
            }
        }
        set path [file join [dict get $setup grids] $corner_name $cell.tcl]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    }
    return [dict create table [join $lines \n] misses $misses]
}
