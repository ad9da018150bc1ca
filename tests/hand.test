package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require balvane

set cases [file join [file dirname [file normalize [info script]]] cases hand]
set scratch [exec mktemp -d -t balvane-hand.XXXXXX]
set thresholds [balvane::liberty::thresholds [balvane::liberty::read_header [file join $cases fake.lib]]]
set vdd 1.8

proc context {cell} {
    set netlist [file join $::cases $cell.spice]
    dict create cell $cell corner tt_025C_1v80 model [file join $::cases models.lib] section tt \
        netlist $netlist temp 25 vdd $::vdd options reltol=1e-4 \
        ports [balvane::flow::netlist_ports $netlist $cell] inputs A outputs X thresholds $::thresholds
}

proc timing_point {name edge slew load max_load} {
    dict create name $name kind timing input A output X input_edge $edge output_edge $edge \
        slew $slew load $load max_load $max_load state {}
}

proc capacitance_point {name edge} {
    dict create name $name kind capacitance input A input_edge $edge \
        slew 50e-12 load 0.5e-15 max_load 100e-15 state {}
}

# Deck, pool and parser, as the flow runs them
proc simulate {context points} {
    set expected [dict create]
    foreach point $points {
        dict set expected [dict get $point name] [balvane::deck::measures [dict get $point kind]]
    }
    set deck [balvane::deck::cell_deck $context $points]
    set output [dict get [balvane::pool::run [list [dict create name hand deck $deck]] $::scratch 1] hand]
    balvane::measure::parse [dict get $output stdout] [dict get $output stderr] \
        [dict get $output exit_code] $expected [dict get $context cell]
}

proc near {value expected percent} {
    set error [expr {abs($value / $expected - 1.0) * 100.0}]
    if {$error <= $percent} {
        return ok
    }
    return [format "%.6g is %.2f%% from %.6g" $value $error $expected]
}

# RC DELAY AND TRANSITION

# R = 1 kOhm, C = 100 fF, and a step-like input: the output crosses 50% after
# ln(2) RC and goes from 20% to 80% in ln(4) RC.
set rc [expr {1e3 * 100e-15}]

# The load sits in a grid whose largest load is clkinv_8's at tt (1.38154 pF),
# as in a kit table.
test hand-rc-delay {delay and transition of an RC against ln(2) RC and ln(4) RC} -body {
    set results [simulate [context fake_rc] [list \
        [timing_point rise rise 0.1e-12 100e-15 1.38154e-12] \
        [timing_point fall fall 0.1e-12 100e-15 1.38154e-12]]]
    lmap {point measure factor} {rise delay 2 rise transition 4 fall delay 2 fall transition 4} {
        near [dict get $results $point $measure] [expr {log($factor) * $rc}] 1.0
    }
} -result {ok ok ok ok}

# The fastest edge of a kit table: 10 kOhm on the smallest load (0.5 fF), a
# time constant of 5 ps against a maximum step of about 2 ps
test hand-rc-delay-fast {a 5 ps RC at the smallest load of a kit grid} -body {
    set results [simulate [context fake_rc10k] [list \
        [timing_point rise rise 0.1e-12 0.5e-15 1.38154e-12] \
        [timing_point fall fall 0.1e-12 0.5e-15 1.38154e-12]]]
    lmap {point measure factor} {rise delay 2 rise transition 4 fall delay 2 fall transition 4} {
        near [dict get $results $point $measure] [expr {log($factor) * 10e3 * 0.5e-15}] 1.0
    }
} -result {ok ok ok ok}

# INPUT CAPACITANCE

test hand-capacitance-10f {charge over vdd of an ideal 10 fF input, both edges} -body {
    set results [simulate [context fake_cap] [list [capacitance_point cap.A.rise rise] \
        [capacitance_point cap.A.fall fall]]]
    set rise [dict get $results cap.A.rise charge]
    set fall [dict get $results cap.A.fall charge]

    # cell_data turns the charges into pF with its own signs
    set job [dict create label fake_cap context [dict create cell fake_cap vdd $vdd inputs A] \
        thresholds $thresholds units {time 1e-9 capacitance 1e-12} cell_spec {outputs {X A}} \
        capacitance {A {max_transition 1.5}} layout {}]
    set pin [dict get [balvane::flow::cell_data $job $results 1.0] inputs A]

    list [expr {$rise < 0}] [expr {$fall > 0}] \
        [near [expr {-$rise / $vdd}] 10e-15 1.0] [near [expr {$fall / $vdd}] 10e-15 1.0] \
        [near [dict get $pin rise_capacitance] 0.010 1.0] [near [dict get $pin fall_capacitance] 0.010 1.0]
} -result {1 1 ok ok ok ok}

# fake_cap_updown draws 10 fF of charge on a rising input and 20 fF on a
# falling one, so a swapped edge shows in either order of the points.
test hand-capacitance-rise-fall {unequal rise and fall capacitance land in their own fields, both orders} -body {
    set job [dict create label fake_cap_updown context [dict create cell fake_cap_updown vdd $vdd inputs A] \
        thresholds $thresholds units {time 1e-9 capacitance 1e-12} cell_spec {outputs {X A}} \
        capacitance {A {max_transition 1.5}} layout {}]
    set checks {}
    foreach order {{rise fall} {fall rise}} {
        set points [lmap edge $order {capacitance_point cap.A.$edge $edge}]
        set pin [dict get [balvane::flow::cell_data $job [simulate [context fake_cap_updown] $points] 1.0] inputs A]
        lappend checks [near [dict get $pin rise_capacitance] 0.010 1.0] [near [dict get $pin fall_capacitance] 0.020 1.0]
    }
    set checks
} -result {ok ok ok ok}

# RISE AND FALL IN BOTH ORDERS

# fake_updown charges its output through 1 kOhm and discharges it through
# 3 kOhm, so every cell_rise entry is a third of the cell_fall entry.
set corner [dict create liberty [file join $cases fake.lib] header tt_025C_1v80 \
    model [file join $cases models.lib] section tt temp 25 vdd $vdd options reltol=1e-4]
set job [balvane::flow::cell_job tt_025C_1v80 $corner fake_updown {inputs A outputs {X A}} \
    [file join $cases fake_updown.spice]]

set screen [simulate [dict get $job context] [balvane::flow::screen_points $job]]
set fill [balvane::flow::grid_fill $job fake_updown $screen]
set points [concat [dict get $fill points] [dict get $job capacitance_points]]

proc point_order {deck} {
    lmap {line name} [regexp -all -inline {echo "balvane point ([^"]+)"} $deck] {
        set name
    }
}

# Tables of one run of the job's points in the given order, against the hand values
proc order_run {points} {
    set deck [balvane::deck::cell_deck [dict get $::job context] $points]
    set output [dict get [balvane::pool::run [list [dict create name updown deck $deck]] $::scratch 1] updown]
    set expected [dict create]
    foreach point $points {
        dict set expected [dict get $point name] [balvane::deck::measures [dict get $point kind]]
    }
    set results [balvane::measure::parse [dict get $output stdout] [dict get $output stderr] \
        [dict get $output exit_code] $expected]
    set tables [dict get [lindex [dict get [balvane::flow::cell_data $::job $results 1.0 \
        [dict get $::fill plan]] outputs X timing] 0] tables]
    set checks [list [lindex [point_order $deck] 0]]
    foreach {table factor resistance} {cell_rise 2 1e3 rise_transition 4 1e3 cell_fall 2 3e3 fall_transition 4 3e3} {
        foreach value [lindex [dict get $tables $table values] 0] load [dict get $tables $table loads] {
            lappend checks [near $value [expr {log($factor) * $resistance * $load * 1e-12 / 1e-9}] 1.0]
        }
    }
    return $checks
}

test hand-rise-fall-orders {cell_rise and cell_fall land in their own tables, rise first and fall first} -body {
    set falls {}
    set others {}
    foreach point $points {
        if {[string match *.cell_fall.* [dict get $point name]]} {
            lappend falls $point
        } else {
            lappend others $point
        }
    }
    list [order_run $points] [order_run [concat $falls $others]]
} -result {{g0.cell_rise.s0.0.0 ok ok ok ok ok ok ok ok} {g0.cell_fall.s0.0.0 ok ok ok ok ok ok ok ok}}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
