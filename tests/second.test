package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require balvane

set scratch [exec mktemp -d -t balvane-second.XXXXXX]
set cell sky130_fd_sc_hd__ebufn_4
set corner_name tt_025C_1v80

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Within the arcs bound, 5% or 2 ps, as the time-step study measures it
proc within_bound {value reference} {
    expr {[balvane::steps::ratio $value $reference] <= 1.0}
}

# The ebufn_4 job of the run spec at tt, on the kit's grid
set setup [balvane::flow::load [dict merge [balvane::flow::default_options] \
    [list -root $root -scope ci -cell $cell -build $scratch]]]
set item [dict get $setup items $corner_name/$cell]
set job [balvane::flow::cell_job $corner_name [dict get $item corner] $cell [dict get $item cell_spec] \
    [dict get $item netlist]]
set context [dict get $job context]
set vdd [dict get $context vdd]

proc no_fill {name screen} {
    dict create points {} plan {}
}

# The flow's own decks for POINTS, as the characterisation runs them
proc flow_results {points build} {
    set items [dict create ebufn [dict create job $::job screen $points fill ::no_fill]]
    dict get [lindex [balvane::flow::run_staged $items $build 2 1000] 0] ebufn results
}

# ngspice on a deck of our own, in its own folder. Returns the folder and
# the output.
proc run_deck {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set ::env(OMP_NUM_THREADS) 1
    if {[catch {exec ngspice -b [file join $folder deck.sp] 2>@1} output options]} {
        error "second simulation $name: ngspice failed: [string range $output end-400 end]"
    }
    set bad [balvane::measure::error_lines $output]
    if {[llength $bad]} {
        error "second simulation $name: [lindex $bad 0]"
    }
    list $folder $output
}

proc deck_head {title} {
    set context $::context
    string cat "* $title\n" \
        ".lib \"[dict get $context model]\" [dict get $context section]\n" \
        ".include \"[dict get $context netlist]\"\n" \
        ".temp [dict get $context temp]\n.options [dict get $context options]\n" \
        "Vvpwr VPWR 0 $::vdd\nVvpb VPB 0 $::vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\n"
}

# Columns of a wrdata file written with wr_singlescale
proc read_columns {path} {
    if {![file isfile $path]} {
        error "second simulation: $path was not written"
    }
    set channel [open $path r]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [regexp {^\s*[A-Za-z]} $line]} {
            continue
        }
        lappend rows [regexp -all -inline {\S+} $line]
    }
    close $channel
    return $rows
}

# DISABLE DELAY

# The second simulation holds Z with a 10 pF capacitor set to the delay
# threshold instead of a source, and reads the driver's current from the
# slope of its voltage, which moves by a few mV. Slew 0.0531 ns, where the
# 0 to Z and 1 to Z delays differ by 60%.
set disable_item [lindex [dict get $job layout] 2]
set disable_group [dict get $disable_item group]
set slew [lindex [dict get $disable_item grid cell_rise slews] 2]

proc disable_second {level} {
    set ramp [balvane::deck::ramp_time [expr {$::slew * 1e-9}] [dict get $::context thresholds] rise]
    set start $balvane::deck::ramp_start
    set text [deck_head "ebufn_4 disable with Z held by a capacitor"]
    append text "VA A 0 [expr {$level * $::vdd}]\n" \
        "VTE_B TE_B 0 PWL(0 0 $start 0 [expr {$start + $ramp}] $::vdd 1 $::vdd)\n" \
        "Chold Z 0 10p\n.ic v(Z)=[expr {$::vdd / 2.0}]\n" \
        "Xdut [join [dict get $::context ports]] $::cell\n" \
        ".control\nset wr_singlescale\ntran 0.05p [expr {$start + $ramp + 500e-12}]\n" \
        "wrdata [file join $::scratch disable$level.txt] v(Z) v(TE_B)\n.endc\n.end\n"
    run_deck disable$level $text
    set rows [read_columns [file join $::scratch disable$level.txt]]

    set currents {}
    foreach this [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $this time voltage
        lassign $next later later_voltage
        lappend currents [list [expr {($time + $later) / 2.0}] [expr {-10e-12 * ($later_voltage - $voltage) / ($later - $time)}]]
    }
    set on [lindex $currents 0 1]
    set threshold [expr {0.1 * $on}]
    set off ""
    foreach this [lrange $currents 0 end-1] next [lrange $currents 1 end] {
        lassign $this time current
        lassign $next later later_current
        if {($current - $threshold) * ($later_current - $threshold) < 0} {
            set off [expr {$time + ($threshold - $current) * ($later - $time) / ($later_current - $current)}]
        }
    }
    set edge ""
    foreach this [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $this time - input
        lassign $next later - later_input
        if {$input < $::vdd / 2.0 && $later_input >= $::vdd / 2.0} {
            set edge [expr {$time + ($::vdd / 2.0 - $input) * ($later - $time) / ($later_input - $input)}]
            break
        }
    }
    if {$off eq "" || $edge eq ""} {
        error "second simulation: no disable at level $level"
    }
    expr {$off - $edge}
}

test second-disable-delay {disable delays of both edges against a capacitor-held second simulation} -body {
    set points {}
    foreach case [balvane::arcs::cases $disable_group] {
        set table [lindex $case 0]
        set state [lindex [dict get $disable_group states] [balvane::arcs::table_states $disable_group $table]]
        lappend points [balvane::flow::timing_point $table $disable_group $case $state $slew \
            [lindex [dict get $disable_item grid cell_rise loads] 0] [dict get $disable_item max_load] \
            [dict get $job units] {0.1e-9}]
    }
    set results [flow_results $points [file join $scratch disable]]
    set ours [list [dict get $results cell_rise delay] [dict get $results cell_fall delay]]
    set second [list [disable_second 0] [disable_second 1]]
    list [within_bound [lindex $ours 0] [lindex $second 0]] [within_bound [lindex $ours 1] [lindex $second 1]] \
        [within_bound [lindex $ours 0] [lindex $second 1]] [within_bound [lindex $ours 1] [lindex $second 0]] \
        [within_bound [expr {2.0 * [lindex $ours 0]}] [lindex $second 0]]
} -result {1 1 0 0 0}

# Z CAPACITANCE WITH THE DRIVER OFF

# The second simulation takes the admittance of Z at 100 MHz with TE_B high
# at 17 biases over the swing, and Simpson's rule gives the charge over the
# swing, in each state of A.
proc admittance_capacitance {level} {
    set biases {}
    for {set step 0} {$step <= 16} {incr step} {
        lappend biases [expr {$step * $::vdd / 16.0}]
    }
    set text [deck_head "ebufn_4 Z admittance with the driver off"]
    append text "VA A 0 [expr {$level * $::vdd}]\nVTE_B TE_B 0 $::vdd\nVZ Z 0 DC 0 AC 1\n" \
        "Xdut [join [dict get $::context ports]] $::cell\n.control\n"
    foreach bias $biases {
        append text "alter VZ dc = $bias\nac lin 1 100meg 100meg\n" \
            "let capacitance = -imag(i(VZ)) / (2 * pi * 100e6)\nprint capacitance\ndestroy all\n"
    }
    append text ".endc\n.end\n"
    set output [lindex [run_deck admittance$level $text] 1]
    set values [regexp -all -inline -line {^capacitance = (\S+)} $output]
    set values [lmap {- value} $values {set value}]
    if {[llength $values] != [llength $biases]} {
        error "second simulation: [llength $values] admittances for [llength $biases] biases"
    }
    set sum 0.0
    foreach value $values index [lsearch -all $values *] {
        set weight [expr {$index == 0 || $index == 16 ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
    }
    expr {$sum / 48.0}
}

test second-z-capacitance {Z capacitance with the driver off against its admittance over the swing, within 5%} -body {
    set results [flow_results [dict get $job output_points] [file join $scratch capacitance]]
    set ours [expr {[dict get [balvane::flow::output_capacitance $job $results Z] capacitance] \
        * [dict get $job units capacitance]}]
    set second [tcl::mathfunc::max [admittance_capacitance 0] [admittance_capacitance 1]]
    expr {abs($ours / $second - 1.0) <= 0.05 ? "within 5%" : [format "%.3g F against %.3g F" $ours $second]}
} -result {within 5%}

# PLAYBACK CROSSING

# ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says, unless
# num_threads is set before the circuit loads, so the deck runs from a folder
# that holds its own .spiceinit.
proc one_thread {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set here [pwd]
    cd $folder
    try {
        run_deck $name $text
    } finally {
        cd $here
    }
}

# The second simulation times the rising edge of buf_8 on 50 ohm to VSS with
# ngspice's own measure, from the input at 0.9 V to the output at the 50%
# level that judge takes from the playback reference, and reads the settled
# level 1 ns after the edge, which drift records as the reference level.
test second-playback-crossing {the rising-edge delay and settled level of a playback reference against ngspice measures, within 0.2 ps and 0.1 mV} -body {
    set cell sky130_fd_sc_hd__buf_8
    set playback_setup [balvane::flow::load [dict merge [balvane::flow::default_options] \
        [list -root $root -scope ci -cell $cell -build $scratch]]]
    set settings [dict get $playback_setup run macromodel]
    set item [dict get $playback_setup items [dict get $settings corner]/$cell]
    set corner [dict get $item corner]
    set temp [dict get $settings temp]
    set header ".lib \"[file normalize [dict get $corner model]]\" [dict get $corner section]\n.temp\
        [balvane::deck::number $temp]"
    set playback_context [balvane::mpilog::context $cell [dict get $item cell_spec] [dict get $settings corner] \
        $corner [dict get $item netlist] $temp]

    set output [lindex [one_thread playback_reference \
        [balvane::playback::cell_deck $playback_context $header r50_vss]] 1]
    lassign [balvane::mpilog::printed $output 1 "buf_8 playback reference"] samples
    set rise [lindex [balvane::playback::judge $samples $samples $balvane::playback::step \
        $balvane::playback::pattern $balvane::playback::bit $balvane::mpilog::input_ramp] 0]
    set level [expr {([dict get $rise before] + [dict get $rise after]) / 2.0}]

    set vdd [dict get $playback_context vdd]
    set start $balvane::playback::bit
    set text "* buf_8 rising edge on 50 ohm to VSS, timed by meas\n$header\n"
    append text ".include \"[dict get $playback_context netlist]\"\n.options [dict get $playback_context options]\n" \
        "Vvpwr VPWR 0 $vdd\nVvpb VPB 0 $vdd\nVvgnd VGND 0 0\nVvnb VNB 0 0\n" \
        "VA A 0 PWL(0 0 $start 0 [expr {$start + $balvane::mpilog::input_ramp}] $vdd)\nRload X 0 50\n" \
        "Xdut [join [dict get $playback_context ports]] $cell\n" \
        ".control\ntran 1p [expr {$start + 1e-9}] 0 1p\n" \
        "meas tran delay trig v(A) val=[expr {$vdd / 2.0}] rise=1 targ v(X) val=$level rise=1\n" \
        "meas tran settled find v(X) at=[expr {$start + 1e-9}]\n.endc\n.end\n"
    set measured [lindex [one_thread playback_second $text] 1]
    if {![regexp -line {^delay\s*=\s*(\S+)} $measured -> second]} {
        error "second simulation: no delay measured"
    }
    if {![regexp -line {^settled\s*=\s*(\S+)} $measured -> settled]} {
        error "second simulation: no settled level measured"
    }
    set ours [dict get $rise delay]
    list [expr {abs($ours - $second) <= 0.2e-12 ? "within 0.2 ps"
        : [format "%.3f ps against %.3f ps" [expr {$ours * 1e12}] [expr {$second * 1e12}]]}] \
        [expr {abs([dict get $rise after] - $settled) <= 0.1e-3 ? "within 0.1 mV"
        : [format "%.3f mV against %.3f mV" [expr {[dict get $rise after] * 1e3}] [expr {$settled * 1e3}]]}]
} -result {{within 0.2 ps} {within 0.1 mV}}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
