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

proc balvane::flow::group_key {group} {
    list [dict get $group input] [dict get $group output] [dict get $group sense]
}

# One timing point. SLEW, LOAD and MAX_LOAD are in library units.
proc balvane::flow::timing_point {name group edge state slew load max_load units} {
    lassign $edge table input_edge output_edge
    dict create name $name kind timing input [dict get $group input] output [dict get $group output] \
        input_edge $input_edge output_edge $output_edge \
        slew [expr {$slew * [dict get $units time]}] \
        load [expr {$load * [dict get $units capacitance]}] \
        max_load [expr {$max_load * [dict get $units capacitance]}] state $state
}

# A grid that differs in size from the kit's table gets a template of its own,
# which the Liberty writer adds to the header.
proc balvane::flow::template_for {header template slews loads} {
    if {[balvane::liberty::template_size $header $template] eq [list [llength $slews] [llength $loads]]} {
        return $template
    }
    return balvane_del_[llength $slews]_[llength $loads]
}

# Everything needed to simulate and write one cell at one corner. GRIDS, when
# given, holds the refined index values of every group (see spec::read_grid).
proc balvane::flow::cell_job {corner_name corner cell cell_spec netlist {grids ""}} {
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
    if {$grids ne ""} {
        set keys [lmap group $groups {group_key $group}]
        foreach key [dict keys $grids] {
            if {$key ni $keys} {
                error "$label: the grid file holds group $key, which the cell does not have"
            }
        }
    }
    set points {}
    set layout {}
    set group_index 0
    foreach group $groups {
        set grid [kit_grid $kit_groups $group $label]
        set kit $grid
        foreach table $tables {
            if {![dict exists $grid $table]} {
                error "$label: the kit group [dict get $group input] to [dict get $group output] has no $table"
            }
        }
        same_grid $grid cell_rise rise_transition $label
        same_grid $grid cell_fall fall_transition $label
        if {$grids ne ""} {
            set key [group_key $group]
            if {![dict exists $grids $key]} {
                error "$label: the grid file has no group $key"
            }
            foreach table $tables {
                set slews [dict get $grids $key slews]
                set loads [dict get $grids $key loads]
                dict set grid $table template [template_for $header [dict get $grid $table template] $slews $loads]
                dict set grid $table slews $slews
                dict set grid $table loads $loads
            }
        }
        set max_load [tcl::mathfunc::max {*}[dict get $grid cell_rise loads] {*}[dict get $grid cell_fall loads]]

        foreach edge [balvane::arcs::edges [dict get $group sense]] {
            set table [lindex $edge 0]
            set slews [dict get $grid $table slews]
            set loads [dict get $grid $table loads]
            set state_index 0
            foreach state [dict get $group states] {
                for {set i 0} {$i < [llength $slews]} {incr i} {
                    for {set j 0} {$j < [llength $loads]} {incr j} {
                        lappend points [timing_point g$group_index.$table.s$state_index.$i.$j $group $edge $state \
                            [lindex $slews $i] [lindex $loads $j] $max_load $units]
                    }
                }
                incr state_index
            }
        }
        lappend layout [dict create group $group grid $grid kit $kit index $group_index max_load $max_load]
        incr group_index
    }

    # Pin capacitance at the middle slew and the smallest load of the kit grid
    # of the first arc from the pin, with its side inputs at the first
    # sensitising state. The kit grid keeps the point where it was when the
    # grid is refined.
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
        set slews [dict get $found kit cell_rise slews]
        set loads [dict get $found kit cell_rise loads]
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

# Run spec, cells and scope of a run, with paths resolved from the root.
proc balvane::flow::load {options} {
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

    set items [dict create]
    dict for {corner_name cell_list} [dict get $scopes ${-scope}] {
        set corner [dict get $run corners $corner_name]
        dict set corner options [dict get $run options]
        if {![dict exists $corner model] || [dict get $corner model] eq ""} {
            dict set corner model [dict get $run model]
        }
        foreach cell $cell_list {
            dict set items $corner_name/$cell [dict create corner_name $corner_name corner $corner \
                cell $cell cell_spec [dict get $cells $cell] \
                netlist [file join [{*}$at ${-netlists}] $cell.spice] \
                grid_file [file join [{*}$at ${-grids}] $corner_name $cell.tcl]]
        }
    }
    return [dict create run $run items $items lef $lef build [{*}$at ${-build}] \
        grids [{*}$at ${-grids}]]
}

# Simulate decks through the cache and the pool. DECKS maps a name to a dict
# with deck, context, expected and label. Returns NAME -> parsed results and
# the number of decks that ran; any failed deck fails the whole call.
proc balvane::flow::simulate {decks build workers} {
    set cache [file join $build cache]
    set to_run {}
    set outputs [dict create]
    set keys [dict create]
    dict for {name item} $decks {
        set context [dict get $item context]
        set key [balvane::cache::key [dict get $item deck] \
            [list [dict get $context netlist] [dict get $context model]] [dict get $context options]]
        dict set keys $name $key
        set stored [balvane::cache::fetch $cache $key]
        if {$stored ne ""} {
            dict set outputs $name $stored
        } else {
            lappend to_run [dict create name $name deck [dict get $item deck]]
        }
    }
    set ran [balvane::pool::run $to_run [file join $build run] $workers]

    set results [dict create]
    set failures {}
    dict for {name item} $decks {
        if {[dict exists $ran $name]} {
            set output [dict get $ran $name]
        } else {
            set output [dict get $outputs $name]
        }
        if {[catch {
            balvane::measure::parse [dict get $output stdout] [dict get $output stderr] \
                [dict get $output exit_code] [dict get $item expected] [dict get $item label]
        } parsed]} {
            lappend failures $parsed
            continue
        }
        if {[dict exists $ran $name]} {
            balvane::cache::store $cache [dict get $keys $name] [dict get $output exit_code] \
                [dict get $output stdout] [dict get $output stderr]
        }
        dict set results $name $parsed
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $decks] decks failed:\n[join $failures \n]"
    }
    return [list $results [llength $to_run]]
}

proc balvane::flow::default_options {} {
    variable root
    dict create -root $root -scope ci -run spec/run.tcl -cells spec/cells.tcl \
        -scopes spec/scopes.tcl -netlists netlists -grids spec/grids -build build -workers "" -lef ""
}

# Characterise every cell and corner of a scope and write one Liberty file per
# cell and corner under BUILD/lib/CORNER/. A cell with a refined grid file
# under spec/grids/CORNER/ uses its index values, the others the kit's.
proc balvane::flow::characterise {args} {
    set options [options [default_options] $args]
    set setup [load $options]
    set build [dict get $setup build]

    set jobs [dict create]
    dict for {name item} [dict get $setup items] {
        dict with item {}
        set grids ""
        if {[file exists $grid_file]} {
            set grids [balvane::spec::read_grid $grid_file]
        }
        dict set jobs $name [cell_job $corner_name $corner $cell $cell_spec $netlist $grids]
    }
    lassign [simulate $jobs $build [dict get $options -workers]] results simulated

    set written {}
    set point_count 0
    dict for {name job} $jobs {
        incr point_count [llength [dict get $job points]]
        lassign [split $name /] corner_name cell
        set data [cell_data $job [dict get $results $name] [balvane::liberty::lef_area [dict get $setup lef] $cell]]
        set corner [dict get $setup run corners $corner_name]
        set path [file join $build lib $corner_name $cell.lib]
        balvane::liberty::write_cell_library $path [dict get $job header] \
            [dict create name $corner_name vdd [dict get $corner vdd] temp [dict get $corner temp]] $data
        lappend written $path
    }
    return [dict create written $written decks [dict size $jobs] simulated $simulated points $point_count]
}
