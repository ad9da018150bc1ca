namespace eval balvane::flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable tables {cell_rise rise_transition cell_fall fall_transition}
}

proc balvane::flow::options {defaults arguments} {
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name (expected one of [join [dict keys $defaults] {, }])"
        }
        dict set options $name $value
    }
    return $options
}

# Port order of the simulated netlist, from its .subckt line.
proc balvane::flow::netlist_ports {path cell} {
    if {![file isfile $path]} {
        error "netlist $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $line -> ports]} {
            return [lmap port [regexp -all -inline {\S+} $ports] {
                if {[string first = $port] >= 0} continue
                set port
            }]
        }
    }
    error "netlist $path has no .subckt $cell"
}

# The kit grid of one of our timing groups: same output, related pin and
# sense, or else any kit group of that output and related pin.
proc balvane::flow::kit_grid {kit_groups group label} {
    set fallback ""
    foreach kit $kit_groups {
        if {[dict get $kit output] ne [dict get $group output]
            || [dict get $kit related_pin] ne [dict get $group input]
            || [dict get $kit timing_type] ne "combinational"} {
            continue
        }
        if {[dict get $kit timing_sense] eq [dict get $group sense]} {
            return [dict get $kit tables]
        }
        if {$fallback eq ""} {
            set fallback [dict get $kit tables]
        }
    }
    if {$fallback eq ""} {
        error "$label: the kit has no timing group [dict get $group input] to [dict get $group output]"
    }
    return $fallback
}

proc balvane::flow::same_grid {tables first second label} {
    foreach axis {slews loads} {
        if {[dict get $tables $first $axis] ne [dict get $tables $second $axis]} {
            error "$label: $first and $second have different $axis in the kit"
        }
    }
}

# Everything needed to simulate and write one cell at one corner.
proc balvane::flow::cell_job {corner_name corner cell cell_spec netlist} {
    variable tables
    set label "$cell at $corner_name"
    set header [balvane::liberty::read_header [dict get $corner liberty]]
    set thresholds [balvane::liberty::thresholds $header "header of [dict get $corner header]"]
    set units [balvane::liberty::units $header "header of [dict get $corner header]"]
    set kit_cell [balvane::liberty::read_cell [dict get $corner liberty] $cell]
    set kit_groups [balvane::liberty::grids $header $kit_cell $label]

    set inputs [dict get $cell_spec inputs]
    set outputs [dict keys [dict get $cell_spec outputs]]
    set context [dict create cell $cell corner $corner_name \
        model [file normalize [dict get $corner model]] section [dict get $corner section] \
        netlist [file normalize $netlist] temp [dict get $corner temp] vdd [dict get $corner vdd] \
        options [dict get $corner options] ports [netlist_ports $netlist $cell] \
        inputs $inputs outputs $outputs thresholds $thresholds]

    set groups [balvane::arcs::groups $cell_spec]
    set points {}
    set layout {}
    set group_index 0
    foreach group $groups {
        set grid [kit_grid $kit_groups $group $label]
        foreach table $tables {
            if {![dict exists $grid $table]} {
                error "$label: the kit group [dict get $group input] to [dict get $group output] has no $table"
            }
        }
        same_grid $grid cell_rise rise_transition $label
        same_grid $grid cell_fall fall_transition $label
        set max_load [tcl::mathfunc::max {*}[dict get $grid cell_rise loads] {*}[dict get $grid cell_fall loads]]

        foreach edge [balvane::arcs::edges [dict get $group sense]] {
            lassign $edge table input_edge output_edge
            set slews [dict get $grid $table slews]
            set loads [dict get $grid $table loads]
            set state_index 0
            foreach state [dict get $group states] {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend points [dict create name g$group_index.$table.s$state_index.$i.$j \
                            kind timing input [dict get $group input] output [dict get $group output] \
                            input_edge $input_edge output_edge $output_edge \
                            slew [expr {[lindex $slews $i] * [dict get $units time]}] \
                            load [expr {[lindex $loads $j] * [dict get $units capacitance]}] \
                            max_load [expr {$max_load * [dict get $units capacitance]}] state $state]
                    }
                }
                incr state_index
            }
        }
        lappend layout [dict create group $group grid $grid index $group_index]
        incr group_index
    }

    # Pin capacitance at the middle slew and the smallest load of the first
    # arc from the pin, with its side inputs at the first sensitising state.
    set capacitance {}
    foreach pin $inputs {
        set found ""
        foreach item $layout {
            if {[dict get $item group input] eq $pin} {
                set found $item
                break
            }
        }
        if {$found eq ""} {
            error "$label: input $pin has no timing arc, so its capacitance has no set-up"
        }
        set slews [dict get $found grid cell_rise slews]
        set loads [dict get $found grid cell_rise loads]
        set slew [expr {[lindex $slews [expr {[llength $slews] / 2}]] * [dict get $units time]}]
        set load [expr {[lindex $loads 0] * [dict get $units capacitance]}]
        set max_load [expr {[tcl::mathfunc::max {*}$loads] * [dict get $units capacitance]}]
        foreach edge {rise fall} {
            lappend points [dict create name cap.$pin.$edge kind capacitance input $pin \
                input_edge $edge slew $slew load $load max_load $max_load \
                state [lindex [dict get $found group states] 0]]
        }
        dict set capacitance $pin max_transition [tcl::mathfunc::max {*}$slews]
    }

    set expected [dict create]
    foreach point $points {
        dict set expected [dict get $point name] [balvane::deck::measures [dict get $point kind]]
    }
    return [dict create label $label context $context header $header thresholds $thresholds units $units \
        points $points expected $expected layout $layout capacitance $capacitance \
        deck [balvane::deck::cell_deck $context $points] cell_spec $cell_spec]
}

# Turn parsed measures into the cell dict of the Liberty writer.
proc balvane::flow::cell_data {job results area} {
    variable tables
    set label [dict get $job label]
    set vdd [dict get $job context vdd]
    set derate [dict get $job thresholds slew_derate_from_library]
    set time_unit [dict get $job units time]
    set cell_spec [dict get $job cell_spec]

    set inputs [dict create]
    foreach pin [dict get $job context inputs] {
        foreach edge {rise fall} sign {-1.0 1.0} {
            set charge [dict get $results cap.$pin.$edge charge]
            set farads [expr {$sign * $charge / $vdd}]
            if {$farads <= 0} {
                error "$label: input $pin draws a charge of $charge C on a $edge edge, of the wrong sign"
            }
            dict set inputs $pin ${edge}_capacitance [expr {$farads / [dict get $job units capacitance]}]
        }
        dict set inputs $pin max_transition [dict get $job capacitance $pin max_transition]
    }

    set outputs [dict create]
    dict for {pin function} [dict get $cell_spec outputs] {
        dict set outputs $pin [dict create function $function max_capacitance 0.0 timing {}]
    }
    foreach item [dict get $job layout] {
        set group [dict get $item group]
        set grid [dict get $item grid]
        set index [dict get $item index]
        set timing [dict create related_pin [dict get $group input] \
            timing_sense [dict get $group sense] timing_type combinational tables [dict create]]
        foreach {delay_table slew_table} {cell_rise rise_transition cell_fall fall_transition} {
            set slews [dict get $grid $delay_table slews]
            set loads [dict get $grid $delay_table loads]
            set delays [dict create]
            set transitions [dict create]
            for {set state 0} {$state < [llength [dict get $group states]]} {incr state} {
                set delay_rows {}
                set slew_rows {}
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    set delay_row {}
                    set slew_row {}
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        set point g$index.$delay_table.s$state.$i.$j
                        set transition [dict get $results $point transition]
                        if {$transition <= 0} {
                            error "$label: point $point has a transition of $transition s"
                        }
                        lappend delay_row [expr {[dict get $results $point delay] / $time_unit}]
                        lappend slew_row [expr {$transition / $derate / $time_unit}]
                    }
                    lappend delay_rows $delay_row
                    lappend slew_rows $slew_row
                }
                dict set delays s$state $delay_rows
                dict set transitions s$state $slew_rows
            }
            foreach {table by_state} [list $delay_table $delays $slew_table $transitions] {
                dict set timing tables $table [dict create \
                    template [dict get $grid $table template] slews $slews loads $loads \
                    values [dict get [balvane::tables::worst $by_state] values]]
            }
        }
        set output [dict get $group output]
        dict set outputs $output timing [concat [dict get $outputs $output timing] [list $timing]]
        dict set outputs $output max_capacitance [tcl::mathfunc::max [dict get $outputs $output max_capacitance] \
            {*}[dict get $grid cell_rise loads] {*}[dict get $grid cell_fall loads]]
    }
    return [dict create name [dict get $job context cell] area $area inputs $inputs outputs $outputs]
}

# Characterise every cell and corner of a scope and write one Liberty file per
# cell and corner under BUILD/lib/CORNER/.
proc balvane::flow::characterise {args} {
    variable root
    set options [options [dict create -root $root -scope ci -run spec/run.tcl \
        -cells spec/cells.tcl -scopes spec/scopes.tcl -netlists netlists -build build \
        -workers "" -lef ""] $args]
    dict with options {}
    set at [list apply {{root path} {
        expr {[file pathtype $path] eq "absolute" ? $path : [file join $root $path]}
    }} ${-root}]

    set run [balvane::spec::read_run [{*}$at ${-run}]]
    set cells [balvane::spec::read_cells [{*}$at ${-cells}]]
    set scopes [balvane::spec::read_scopes [{*}$at ${-scopes}] -run $run -cells $cells]
    if {![dict exists $scopes ${-scope}]} {
        error "scope ${-scope} is not in ${-scopes}"
    }
    set lef ${-lef}
    if {$lef eq ""} {
        set lef [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    }
    set build [{*}$at ${-build}]

    # DECKS
    set jobs [dict create]
    dict for {corner_name cell_list} [dict get $scopes ${-scope}] {
        set corner [dict get $run corners $corner_name]
        dict set corner options [dict get $run options]
        if {![dict exists $corner model] || [dict get $corner model] eq ""} {
            dict set corner model [dict get $run model]
        }
        foreach cell $cell_list {
            set netlist [file join [{*}$at ${-netlists}] $cell.spice]
            dict set jobs $corner_name/$cell [cell_job $corner_name $corner $cell [dict get $cells $cell] $netlist]
        }
    }

    # SIMULATION
    set cache [file join $build cache]
    set to_run {}
    set outputs [dict create]
    set keys [dict create]
    dict for {name job} $jobs {
        set context [dict get $job context]
        set key [balvane::cache::key [dict get $job deck] \
            [list [dict get $context netlist] [dict get $context model]] [dict get $context options]]
        dict set keys $name $key
        set stored [balvane::cache::fetch $cache $key]
        if {$stored ne ""} {
            dict set outputs $name $stored
        } else {
            lappend to_run [dict create name $name deck [dict get $job deck]]
        }
    }
    set ran [balvane::pool::run $to_run [file join $build run] ${-workers}]

    # TABLES AND LIBERTY
    set written {}
    set point_count 0
    set failures {}
    dict for {name job} $jobs {
        if {[dict exists $ran $name]} {
            set output [dict get $ran $name]
        } else {
            set output [dict get $outputs $name]
        }
        if {[catch {
            balvane::measure::parse [dict get $output stdout] [dict get $output stderr] \
                [dict get $output exit_code] [dict get $job expected] [dict get $job label]
        } results]} {
            lappend failures $results
            continue
        }
        if {[dict exists $ran $name]} {
            balvane::cache::store $cache [dict get $keys $name] [dict get $output exit_code] \
                [dict get $output stdout] [dict get $output stderr]
        }
        incr point_count [llength [dict get $job points]]
        lassign [split $name /] corner_name cell
        set data [cell_data $job $results [balvane::liberty::lef_area $lef $cell]]
        set corner [dict get $run corners $corner_name]
        set path [file join $build lib $corner_name $cell.lib]
        balvane::liberty::write_cell_library $path [dict get $job header] \
            [dict create name $corner_name vdd [dict get $corner vdd] temp [dict get $corner temp]] $data
        lappend written $path
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $jobs] decks failed:\n[join $failures \n]"
    }
    return [dict create written $written decks [dict size $jobs] simulated [llength $to_run] points $point_count]
}
