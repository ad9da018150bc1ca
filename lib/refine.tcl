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
proc balvane::refine::errors {slews loads value time_unit {tables ""}} {
    if {$tables eq ""} {
        set tables $balvane::refine::tables
    }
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

# The job with GRIDS (group index -> {slews loads}) in place of its own.
proc balvane::refine::with_grids {job grids} {
    set layout {}
    foreach item [dict get $job layout] {
        lassign [dict get $grids [dict get $item index]] slews loads
        foreach table [balvane::flow::group_tables [dict get $item group]] {
            dict set item grid $table slews $slews
            dict set item grid $table loads $loads
        }
        lappend layout $item
    }
    dict set job layout $layout
    return $job
}

# Fill command of one round: every wanted point not simulated yet, in the
# states that screening chose for its table.
proc balvane::refine::round_fill {wanted values job name screen} {
    variable names
    variable states
    set points {}
    set plan [balvane::flow::plan $job $screen]
    set count 0
    dict for {key chosen} $plan {
        lassign [split $key .] group_index table
        dict set states $name $group_index $table $chosen
    }
    foreach want $wanted {
        lassign $want group_index table slew load
        set item [lindex [dict get $job layout] $group_index]
        set group [dict get $item group]
        set edge [lsearch -inline -index 0 [balvane::arcs::cases $group] $table]
        foreach state_index [dict get $plan $group_index.$table] {
            set point_key [list $name $group_index $table $state_index $slew $load]
            if {[dict exists $values $point_key]} {
                continue
            }
            set point_name q$count
            incr count
            dict set names $name $point_name $point_key
            lappend points [balvane::flow::timing_point $point_name $group $edge \
                [lindex [dict get $group states] $state_index] $slew $load [dict get $item max_load] \
                [dict get $job units] [balvane::flow::estimate $job $screen $group_index $table $slew $load]]
        }
    }
    dict create points $points plan $plan
}

# Simulate one round: screening on the current grids, then the wanted points
# in the states it chose. Returns the values, grown, and the states of every
# table, NAME -> group -> table -> state indices.
proc balvane::refine::simulate_round {build workers limit jobs grids wanted values} {
    variable names
    variable states
    set names [dict create]
    set states [dict create]
    set items [dict create]
    dict for {name job} $jobs {
        set job [with_grids $job [dict get $grids $name]]
        dict set items $name [dict create job $job screen [balvane::flow::screen_points $job 0] \
            fill [list ::balvane::refine::round_fill [dict get $wanted $name] $values $job]]
    }
    lassign [balvane::flow::run_staged $items $build $workers $limit refine] outcome

    dict for {name item} $items {
        set job [dict get $item job]
        set time_unit [dict get $job units time]
        set derate [dict get $job thresholds slew_derate_from_library]
        set results [dict get $outcome $name results]
        if {![dict exists $names $name]} {
            continue
        }
        dict for {point_name point_key} [dict get $names $name] {
            set measured [dict get $results $point_name]
            set value [dict create delay [expr {[dict get $measured delay] / $time_unit}]]
            if {[dict exists $measured transition]} {
                if {[dict get $measured transition] <= 0} {
                    error "refinement of [dict get $job label]: point $point_key has a transition of [dict get $measured transition] s"
                }
                dict set value transition [expr {[dict get $measured transition] / $derate / $time_unit}]
            }
            dict set values $point_key $value
        }
    }
    list $values $states
}

# Value of a Liberty table at one point: the slowest of the STATES. A
# disable does not depend on the load, so FIRST_LOAD, when given, stands in
# for every load.
proc balvane::refine::table_value {values name group_index states first_load table slew load} {
    if {$first_load ne ""} {
        set load $first_load
    }
    switch -- $table {
        cell_rise { lassign {cell_rise delay} edge measure }
        rise_transition { lassign {cell_rise transition} edge measure }
        cell_fall { lassign {cell_fall delay} edge measure }
        fall_transition { lassign {cell_fall transition} edge measure }
        default { error "refinement: unknown table $table" }
    }
    set worst ""
    foreach state [dict get $states $edge] {
        set key [list $name $group_index $edge $state $slew $load]
        if {![dict exists $values $key]} {
            error "refinement: no simulated value for $key"
        }
        set value [dict get $values $key $measure]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    if {$worst eq ""} {
        error "refinement: no state fills $name group $group_index $edge"
    }
    return $worst
}

# Grid points and check points of every group: group, edge table, slew, load
proc balvane::refine::wanted_points {grids jobs} {
    set wanted [dict create]
    dict for {name job} $jobs {
        set items {}
        foreach layout [dict get $job layout] {
            set group_index [dict get $layout index]
            lassign [dict get $grids $name $group_index] slews loads
            set coordinates {}
            if {[balvane::arcs::type [dict get $layout group]] eq "three_state_disable"} {
                foreach slew [lsort -real -unique [concat $slews [lmap point [check_points $slews $loads] {
                        dict get $point slew}]]] {
                    lappend coordinates [list $slew [lindex $loads 0]]
                }
            } else {
                foreach slew $slews {
                    foreach load $loads {
                        lappend coordinates [list $slew $load]
                    }
                }
                foreach point [check_points $slews $loads] {
                    lappend coordinates [list [dict get $point slew] [dict get $point load]]
                }
            }
            foreach table {cell_rise cell_fall} {
                foreach pair $coordinates {
                    lappend items [list $group_index $table {*}$pair]
                }
            }
        }
        dict set wanted $name $items
    }
    return $wanted
}

# Refinement rounds on GRIDS (NAME -> group -> {slews loads}). SIMULATE is a
# command prefix called with jobs, grids, wanted points and values that
# returns the values, grown, and the states of each table. A round judges the
# grids and adds index values where they miss; after ROUNDS rounds that may
# add, one more round only judges. Returns the final grids and the history,
# NAME -> group -> round -> dict slews loads worst checked.
proc balvane::refine::grow {jobs grids simulate rounds} {
    set values [dict create]
    set history [dict create]
    for {set round 1} {1} {incr round} {
        lassign [{*}$simulate $jobs $grids [wanted_points $grids $jobs] $values] values states

        set grown 0
        dict for {name job} $jobs {
            foreach layout [dict get $job layout] {
                set group_index [dict get $layout index]
                lassign [dict get $grids $name $group_index] slews loads
                set group [dict get $layout group]
                set first_load ""
                if {[balvane::arcs::type $group] eq "three_state_disable"} {
                    set first_load [lindex $loads 0]
                }
                set errors [errors $slews $loads \
                    [list ::balvane::refine::table_value $values $name $group_index \
                        [dict get $states $name $group_index] $first_load] \
                    [dict get $job units time] [balvane::flow::group_tables $group]]
                dict set history $name $group_index $round [dict create slews $slews loads $loads \
                    worst [worst $errors] checked [llength $errors]]
                if {$round > $rounds} {
                    continue
                }
                lassign [additions $slews $loads $errors] new_slews new_loads
                if {$first_load ne ""} {
                    set new_loads $loads
                }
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
    list $grids $history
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

    lassign [grow $jobs $grids [list ::balvane::refine::simulate_round $build $workers \
        [dict get $options -deck_points]] $rounds] grids history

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
            set key [balvane::flow::group_key $group]
            set type {}
            if {[llength $key] > 3} {
                set type [list -type [lindex $key 3]]
            }
            append text [list grid {*}[lrange $key 0 2] {*}$type -slews $slews -loads $loads] \n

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
            set arc "[dict get $group input] to [dict get $group output], [dict get $group sense]"
            if {[balvane::arcs::type $group] ne "combinational"} {
                append arc ", [balvane::arcs::type $group]"
            }
            lappend lines [format "| %s | %s | %s | %s | %s | %d | %d | %.2f (%s at %s ns, %s pF) |" \
                $corner_name $cell $arc \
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
