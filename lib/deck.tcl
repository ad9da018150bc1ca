namespace eval balvane::deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable templates [dict create]
    variable ramp_start 20e-12          ;# input edge starts after the operating point
    variable tail_base 2e-9             ;# settling time added to every point
    variable tail_per_load 50e-9        ;# more settling time at the largest load
    variable steps 1000                 ;# the maximum time step is tstop / steps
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
# the other inputs) and, for timing, output and output_edge.
proc balvane::deck::point_text {context point} {
    variable steps
    set name [dict get $point name]
    if {![regexp {^[A-Za-z0-9_.:/+-]+$} $name]} {
        error "deck: point name '$name' is not a plain word"
    }
    set input_edge [dict get $point input_edge]
    check_edge $input_edge
    set ramp [ramp_time [dict get $point slew] [dict get $context thresholds] $input_edge]
    set stop [stop_time $ramp [dict get $point load] [dict get $point max_load]]
    set map [list @POINT@ $name @ALTERS@ [alters $context $point $ramp] \
        @TSTEP@ [number [expr {$stop / $steps}]] @TSTOP@ [number $stop] \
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
        timing { return {delay transition} }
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
