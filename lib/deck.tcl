namespace eval balvane::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates [dict create]
    variable ramp_start 20e-12          ;# input edge starts after the operating point
    variable tail_base 2e-9             ;# settling time added to every point
    variable tail_per_load 50e-9        ;# more settling time at the largest load
    variable steps 500                  ;# the maximum time step is tstop / steps
    variable edge_steps 16              ;# and at most the expected output transition / edge_steps
    variable screen_steps 1000          ;# steps of a point without its own stop time
    variable settle_margin 3.0          ;# edge stop: ramp end plus this many delays and transitions
    variable settle_band 0.01           ;# settled output lies within this share of vdd from its rail
}

proc balvane::deck::template {name} {
    variable root
    variable templates
    if {![dict exists $templates $name]} {
        set path [file join $root templates $name]
        if {![file isfile $path]} {
            error "deck: template $path does not exist"
        }
        set channel [open $path r]
        dict set templates $name [read $channel]
        close $channel
    }
    return [dict get $templates $name]
}

proc balvane::deck::number {value} {
    if {![string is double -strict $value]} {
        error "deck: '$value' is not a number"
    }
    return [format %.6g $value]
}

# Time from 0% to 100% of a straight input ramp whose table slew is SLEW. The
# table slew is the time between the slew thresholds, divided by the derate.
proc balvane::deck::ramp_time {slew thresholds edge} {
    if {![string is double -strict $slew] || $slew <= 0} {
        error "deck: slew '$slew' is not a positive number"
    }
    set lower [dict get $thresholds slew_lower_threshold_pct_$edge]
    set upper [dict get $thresholds slew_upper_threshold_pct_$edge]
    set derate [dict get $thresholds slew_derate_from_library]
    if {$upper <= $lower || $derate <= 0} {
        error "deck: slew thresholds $lower to $upper with derate $derate"
    }
    return [expr {$slew * $derate / (($upper - $lower) / 100.0)}]
}

proc balvane::deck::stop_time {ramp load max_load} {
    variable ramp_start
    variable tail_base
    variable tail_per_load
    if {$max_load <= 0} {
        error "deck: largest load $max_load"
    }
    if {![string is double -strict $load] || $load < 0} {
        error "deck: load '$load' is negative or not a number"
    }
    return [expr {$ramp_start + $ramp + $tail_base + $tail_per_load * $load / $max_load}]
}

# Stop time from the point's expected delay and transition, in seconds. A
# negative delay (a slow ramp on a light load) adds nothing.
proc balvane::deck::edge_stop {ramp delay transition} {
    variable ramp_start
    variable settle_margin
    foreach {name value} [list delay $delay transition $transition] {
        if {![string is double -strict $value]} {
            error "deck: expected $name '$value' is not a number"
        }
    }
    if {$transition <= 0} {
        error "deck: expected transition $transition is not positive"
    }
    return [expr {$ramp_start + $ramp + $settle_margin * (max($delay, 0.0) + $transition)}]
}

# The settling check of a timing point: its output at the stop time must lie
# within the band of the rail that its edge ends on. Returns an empty string
# or the reason it failed.
proc balvane::deck::unsettled {point value vdd} {
    variable settle_band
    set rail [expr {[dict get $point output_edge] eq "rise" ? $vdd : 0.0}]
    set distance [expr {abs($value - $rail)}]
    if {$distance <= $settle_band * $vdd} {
        return ""
    }
    format "point %s has not settled at its stop time: output %.4g V, %.2f%% of vdd from its rail" \
        [dict get $point name] $value [expr {100.0 * $distance / $vdd}]
}

# Input and output levels of a point, in volts.
proc balvane::deck::levels {thresholds vdd input_edge output_edge} {
    set output_lower [expr {[dict get $thresholds slew_lower_threshold_pct_$output_edge] * $vdd / 100.0}]
    set output_upper [expr {[dict get $thresholds slew_upper_threshold_pct_$output_edge] * $vdd / 100.0}]
    if {$output_edge eq "rise"} {
        lassign [list $output_lower $output_upper] from to
    } else {
        lassign [list $output_upper $output_lower] from to
    }
    return [dict create \
        input [expr {[dict get $thresholds input_threshold_pct_$input_edge] * $vdd / 100.0}] \
        output [expr {[dict get $thresholds output_threshold_pct_$output_edge] * $vdd / 100.0}] \
        slew_from $from slew_to $to]
}

proc balvane::deck::check_edge {edge} {
    if {$edge ni {rise fall}} {
        error "deck: edge '$edge' is neither rise nor fall"
    }
}

# Control lines that set every input source and load for one point.
proc balvane::deck::alters {context point ramp} {
    variable ramp_start
    set vdd [dict get $context vdd]
    set lines {}
    foreach pin [dict get $context inputs] {
        if {$pin eq [dict get $point input]} {
            set edge [dict get $point input_edge]
            lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
            set end [expr {$ramp_start + $ramp}]
            set wave "0 [number $from] [number $ramp_start] [number $from] [number $end] [number $to] 1 [number $to]"
        } else {
            if {![dict exists $point state $pin]} {
                error "deck: point [dict get $point name] gives no level for input $pin"
            }
            set level [expr {[dict get $point state $pin] ? $vdd : 0}]
            set wave "0 [number $level] 1 [number $level]"
        }
        lappend lines "alter @V$pin\[pwl\] = \[ $wave \]"
    }
    foreach pin [dict get $context outputs] {
        lappend lines "alter Cload_$pin = [number [dict get $point load]]"
    }
    return [join $lines \n]
}

# The control lines of one point. A point is a dict with name, kind (timing
# or capacitance), input, input_edge, slew, load, max_load, state (levels of
# the other inputs) and, for timing, output and output_edge. A point with
# expected delay and transition (seconds) stops after its own edge; the others
# take the long stop of the load. A point may set its own steps and
# edge_steps.
proc balvane::deck::point_text {context point} {
    variable steps
    variable edge_steps
    variable screen_steps
    set name [dict get $point name]
    if {![regexp {^[A-Za-z0-9_.:/+-]+$} $name]} {
        error "deck: point name '$name' is not a plain word"
    }
    set input_edge [dict get $point input_edge]
    check_edge $input_edge
    set ramp [ramp_time [dict get $point slew] [dict get $context thresholds] $input_edge]
    set counts [dict create steps $steps edge_steps $edge_steps]
    foreach key {steps edge_steps} {
        if {[dict exists $point $key]} {
            set count [dict get $point $key]
            if {![string is integer -strict $count] || $count < ($key eq "steps" ? 1 : 0)} {
                error "deck: point $name asks for $count $key"
            }
            dict set counts $key $count
        }
    }
    if {[dict exists $point expected]} {
        # A slow ramp on a light load gives a sharp output edge late in a
        # long run, so the step also follows the expected transition.
        lassign [dict get $point expected] delay transition
        set stop [edge_stop $ramp $delay $transition]
        set step [expr {$stop / [dict get $counts steps]}]
        if {[dict get $counts edge_steps] > 0} {
            set step [expr {min($step, $transition / [dict get $counts edge_steps])}]
        }
    } else {
        set stop [stop_time $ramp [dict get $point load] [dict get $point max_load]]
        set step [expr {$stop / $screen_steps}]
    }
    set map [list @POINT@ $name @ALTERS@ [alters $context $point $ramp] \
        @TSTEP@ [number $step] @TSTOP@ [number $stop] \
        @INPUT@ [dict get $point input]]

    switch -- [dict get $point kind] {
        timing {
            set output_edge [dict get $point output_edge]
            check_edge $output_edge
            set levels [levels [dict get $context thresholds] [dict get $context vdd] $input_edge $output_edge]
            lappend map @OUTPUT@ [dict get $point output] \
                @INPUT_EDGE@ $input_edge @OUTPUT_EDGE@ $output_edge \
                @INPUT_LEVEL@ [number [dict get $levels input]] \
                @OUTPUT_LEVEL@ [number [dict get $levels output]] \
                @SLEW_FROM@ [number [dict get $levels slew_from]] \
                @SLEW_TO@ [number [dict get $levels slew_to]]
            return [string map $map [template timing_point.sp]]
        }
        capacitance {
            # Only the charge drawn while the input ramps is counted, so that
            # rise and fall differ as the cell's Miller charge does.
            variable ramp_start
            lappend map @RAMP_FROM@ [number $ramp_start] @RAMP_TO@ [number [expr {$ramp_start + $ramp}]]
            return [string map $map [template capacitance_point.sp]]
        }
        default {
            error "deck: point $name has kind '[dict get $point kind]'"
        }
    }
}

# Measures that each kind of point prints.
proc balvane::deck::measures {kind} {
    switch -- $kind {
        timing { return {delay transition settle} }
        capacitance { return {charge} }
    }
    error "deck: no measures for kind '$kind'"
}

# One deck for one cell at one corner: the models load once and the control
# block walks through every point. CONTEXT holds cell, corner, model,
# section, netlist, temp, vdd, options, ports, inputs, outputs, thresholds.
proc balvane::deck::cell_deck {context points} {
    set sources {}
    foreach pin [dict get $context inputs] {
        lappend sources "V$pin $pin 0 PWL(0 0 1 0)"
    }
    set loads {}
    foreach pin [dict get $context outputs] {
        lappend loads "Cload_$pin $pin 0 1e-15"
    }
    foreach pin [concat [dict get $context inputs] [dict get $context outputs] {VGND VNB VPB VPWR}] {
        if {$pin ni [dict get $context ports]} {
            error "deck: [dict get $context cell] has no port $pin"
        }
    }
    set bodies {}
    foreach point $points {
        lappend bodies [point_text $context $point]
    }
    set map [list @CELL@ [dict get $context cell] @CORNER@ [dict get $context corner] \
        @MODEL@ [dict get $context model] @SECTION@ [dict get $context section] \
        @NETLIST@ [dict get $context netlist] @TEMP@ [number [dict get $context temp]] \
        @OPTIONS@ [dict get $context options] @VDD@ [number [dict get $context vdd]] \
        @SOURCES@ [join $sources \n] @LOADS@ [join $loads \n] \
        @PORTS@ [join [dict get $context ports] " "] @POINTS@ [join $bodies \n]]
    return [string map $map [template cell.sp]]
}
