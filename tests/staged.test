package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

set cases [file join $here cases staged]
set scratch [exec mktemp -d -t balvane-staged.XXXXXX]
set workers 4

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc near {value expected percent} {
    set error [expr {abs($value / $expected - 1.0) * 100.0}]
    if {$error <= $percent} {
        return ok
    }
    return [format "%.6g is %.2f%% from %.6g" $value $error $expected]
}

set corner [dict create liberty [file join $cases fake.lib] header tt_025C_1v80 \
    model [file join $cases models.lib] section tt temp 25 vdd 1.8 options reltol=1e-4]
set cells [balvane::spec::read_cells [makeFile "cell fake_mux2 {X {(A0&!S)|(A1&S)}}
cell fake_fa1 {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}
cell fake_ebufn -three_state {Z TE_B} {Z A}\n" cells.tcl $scratch]]

# The flow's chain for CELL: NETLISTS maps an item name to a netlist.
# Returns the cell data of each item and the totals of the run.
proc characterise {netlists build limit {cell fake_mux2}} {
    set items [dict create]
    dict for {name netlist} $netlists {
        set job [balvane::flow::cell_job tt_025C_1v80 $::corner $cell [dict get $::cells $cell] $netlist]
        dict set items $name [dict create job $job screen [balvane::flow::screen_points $job] \
            fill [list ::balvane::flow::grid_fill $job]]
    }
    lassign [balvane::flow::run_staged $items $build $::workers $limit] outcome totals
    set data [dict create]
    dict for {name item} $items {
        dict set data $name [balvane::flow::cell_data [dict get $item job] \
            [dict get $outcome $name results] 1.0 [dict get $outcome $name plan]]
    }
    list $data $totals
}

# TWO-STAGE RC MODEL

# Output of two RC stages behind an ideal buffer, with time constants FIRST
# and SECOND, for an input ramp from 0 to 1 over RAMP seconds from time zero
proc two_stage {first second ramp time} {
    set integral {{a b t} {
        if {$t <= 0} {
            return 0.0
        }
        expr {$t - ($a * $a * (1 - exp(-$t / $a)) - $b * $b * (1 - exp(-$t / $b))) / ($a - $b)}
    }}
    expr {([apply $integral $first $second $time] - [apply $integral $first $second [expr {$time - $ramp}]]) / $ramp}
}

proc crossing {first second ramp level} {
    set low 0.0
    set high [expr {$ramp + 20.0 * ($first + $second)}]
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[two_stage $first $second $ramp $middle] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Delay and transition tables in ns of the select path through RESISTANCE
# into 100 fF, then 1 kOhm into the load; slews in ns, loads in pF, 20% to
# 80% slew thresholds. The path is linear, so rise and fall are the same.
proc select_tables {resistance slews loads} {
    set delays {}
    set transitions {}
    foreach slew $slews {
        set ramp [expr {$slew * 1e-9 / 0.6}]
        set delay_row {}
        set transition_row {}
        foreach load $loads {
            set first [expr {$resistance * 100e-15}]
            set second [expr {1e3 * $load * 1e-12}]
            lappend delay_row [expr {([crossing $first $second $ramp 0.5] - $ramp / 2.0) / 1e-9}]
            lappend transition_row [expr {([crossing $first $second $ramp 0.8] \
                - [crossing $first $second $ramp 0.2]) / 1e-9}]
        }
        lappend delays $delay_row
        lappend transitions $transition_row
    }
    dict create cell_rise $delays cell_fall $delays rise_transition $transitions fall_transition $transitions
}

# MUX2 SELECT SENSES

# X follows S through Rtrue and follows !S through Rinverse: 3 kOhm and
# 1 kOhm in fake_mux2_positive_slow, swapped in fake_mux2_negative_slow.
set variants {
    positive_slow {positive_unate 3e3 negative_unate 1e3}
    negative_slow {positive_unate 1e3 negative_unate 3e3}
}

proc select_groups {data} {
    set groups [dict create]
    foreach timing [dict get $data outputs X timing] {
        if {[dict get $timing related_pin] eq "S"} {
            dict set groups [dict get $timing timing_sense] [dict get $timing tables]
        }
    }
    return $groups
}

test staged-mux-senses {each select sense has its own group, and the slower one is slower, both orders} -body {
    set netlists [dict create]
    foreach variant [dict keys $variants] {
        dict set netlists $variant [file join $cases fake_mux2_$variant.spice]
    }
    set data [lindex [characterise $netlists [file join $scratch senses] 1000] 0]

    set checks {}
    dict for {variant resistances} $variants {
        set groups [select_groups [dict get $data $variant]]
        set slow [expr {[dict get $resistances positive_unate] > [dict get $resistances negative_unate] \
            ? "positive_unate" : "negative_unate"}]
        set fast [expr {$slow eq "positive_unate" ? "negative_unate" : "positive_unate"}]

        set larger 1
        foreach table {cell_rise cell_fall} {
            foreach slow_row [dict get $groups $slow $table values] fast_row [dict get $groups $fast $table values] {
                foreach slow_value $slow_row fast_value $fast_row {
                    if {$slow_value <= $fast_value} {
                        set larger 0
                    }
                }
            }
        }

        set values {}
        dict for {sense resistance} $resistances {
            set tables [dict get $groups $sense]
            set expected [select_tables $resistance [dict get $tables cell_rise slews] [dict get $tables cell_rise loads]]
            dict for {table rows} $expected {
                foreach row [dict get $tables $table values] expected_row $rows {
                    foreach value $row expected_value $expected_row {
                        lappend values [near $value $expected_value 1.0]
                    }
                }
            }
        }
        lappend checks $variant [lsort [dict keys $groups]] $slow $larger [lsort -unique $values]
    }
    set checks
} -result {positive_slow {negative_unate positive_unate} positive_unate 1 ok\
    negative_slow {negative_unate positive_unate} negative_unate 1 ok}

# FULL ADDER SUM SENSES AND OUTPUT PINS

# SUM follows A through Rtrue and !A through Rinverse: 3 kOhm and 1 kOhm in
# fake_fa1_positive_slow, swapped in fake_fa1_negative_slow. COUT follows
# the majority through 2 kOhm in both.
set adder_variants {
    positive_slow {positive_unate 3e3 negative_unate 1e3}
    negative_slow {positive_unate 1e3 negative_unate 3e3}
}

proc expected_near {tables resistance} {
    set expected [select_tables $resistance [dict get $tables cell_rise slews] [dict get $tables cell_rise loads]]
    set values {}
    dict for {table rows} $expected {
        foreach row [dict get $tables $table values] expected_row $rows {
            foreach value $row expected_value $expected_row {
                lappend values [near $value $expected_value 1.0]
            }
        }
    }
    lsort -unique $values
}

test staged-adder-senses {SUM from A has a group per sense, the slower one slower, and COUT has its own tables, both orders} -body {
    set netlists [dict create]
    foreach variant [dict keys $adder_variants] {
        dict set netlists $variant [file join $cases fake_fa1_$variant.spice]
    }
    set data [lindex [characterise $netlists [file join $scratch adder] 1000 fake_fa1] 0]

    set checks {}
    dict for {variant resistances} $adder_variants {
        set pins [dict get $data $variant outputs]
        set sum [dict create]
        set layout {}
        foreach output {COUT SUM} {
            foreach timing [dict get $pins $output timing] {
                lappend layout [list $output [dict get $timing related_pin] [dict get $timing timing_sense]]
                if {$output eq "SUM" && [dict get $timing related_pin] eq "A"} {
                    dict set sum [dict get $timing timing_sense] [dict get $timing tables]
                }
                if {$output eq "COUT"} {
                    lappend carry [dict get $timing related_pin] [expected_near [dict get $timing tables] 2e3]
                }
            }
        }

        set slow [expr {[dict get $resistances positive_unate] > [dict get $resistances negative_unate] \
            ? "positive_unate" : "negative_unate"}]
        set fast [expr {$slow eq "positive_unate" ? "negative_unate" : "positive_unate"}]
        set larger 1
        foreach table {cell_rise cell_fall} {
            foreach slow_row [dict get $sum $slow $table values] fast_row [dict get $sum $fast $table values] {
                foreach slow_value $slow_row fast_value $fast_row {
                    if {$slow_value <= $fast_value} {
                        set larger 0
                    }
                }
            }
        }
        set values [lmap sense {positive_unate negative_unate} {
            expected_near [dict get $sum $sense] [dict get $resistances $sense]
        }]
        lappend checks $variant [lsort $layout] $slow $larger $values $carry
        unset carry
    }
    set checks
} -result {positive_slow {{COUT A positive_unate} {COUT B positive_unate} {COUT CIN positive_unate}\
    {SUM A negative_unate} {SUM A positive_unate} {SUM B negative_unate} {SUM B positive_unate}\
    {SUM CIN negative_unate} {SUM CIN positive_unate}} positive_unate 1 {ok ok} {A ok B ok CIN ok}\
    negative_slow {{COUT A positive_unate} {COUT B positive_unate} {COUT CIN positive_unate}\
    {SUM A negative_unate} {SUM A positive_unate} {SUM B negative_unate} {SUM B positive_unate}\
    {SUM CIN negative_unate} {SUM CIN positive_unate}} negative_unate 1 {ok ok} {A ok B ok CIN ok}}

# DECK SPLIT

proc first_difference {first second} {
    set number 0
    foreach one [split $first \n] other [split $second \n] {
        incr number
        if {$one ne $other} {
            return "line $number: '$one' against '$other'"
        }
    }
    return same
}

test staged-deck-split {one deck per stage and three points per deck give the same Liberty} -body {
    set netlists [dict create mux [file join $cases fake_mux2_negative_slow.spice]]
    lassign [characterise $netlists [file join $scratch whole] 1000] whole whole_totals
    lassign [characterise $netlists [file join $scratch split] 3] split split_totals
    list [first_difference [balvane::liberty::cell_text [dict get $whole mux]] \
        [balvane::liberty::cell_text [dict get $split mux]]] \
        [dict get $whole_totals decks] [expr {[dict get $split_totals decks] > [dict get $whole_totals decks]}]
} -result {same 2 1}

# SETTLING CHECK

# fake_rc is 1 kOhm into 100 fF, so tau is 100 ps, and the load is left at
# zero. The stop comes 3 x (delay + transition) after the 0.17 ps ramp ends:
# 470 ps leaves the output 0.91% of vdd from its rail, 450 ps leaves 1.11%.
set rc_job [balvane::flow::cell_job tt_025C_1v80 $corner fake_rc \
    [dict create outputs {X A} three_state {} driver 0 inputs A] [file join $cases fake_rc.spice]]

proc settle_point {name stop} {
    set delay [expr {log(2.0) * 100e-12}]
    dict create name $name kind timing input A output X input_edge rise output_edge rise \
        slew 0.1e-12 load 0.0 max_load 100e-15 state {} expected [list $delay [expr {$stop / 3.0 - $delay}]]
}

proc no_fill {name screen} {
    dict create points {} plan {}
}

proc settle_run {point build} {
    set items [dict create rc [dict create job $::rc_job screen [list $point] fill ::no_fill]]
    lindex [balvane::flow::run_staged $items $build 1 1000] 0
}

test staged-settled {a point that stops after 4.7 tau passes the settling check} -body {
    set results [dict get [settle_run [settle_point stop.470ps 470e-12] [file join $scratch settled]] rc results]
    list [lsort [dict keys $results]] [near [dict get $results stop.470ps delay] [expr {log(2.0) * 100e-12}] 1.0] \
        [expr {1.8 - [dict get $results stop.470ps settle] <= 0.018}]
} -result {stop.470ps ok 1}

test staged-unsettled {a point that stops after 4.5 tau fails its deck by name} -body {
    failure {settle_run [settle_point stop.450ps 450e-12] [file join $scratch unsettled]}
} -match glob -result "1 of 1 decks failed:\nfake_rc at tt_025C_1v80, screen deck 1 of 1:\
    point stop.450ps has not settled at its stop time: output * V, 1.1?% of vdd from its rail\n  netlist *\n  ngspice reported no error\n  deck and log kept as *"

# THREE-STATE OUTPUT

# fake_ebufn drives Z through RUP and RDOWN, scaled by enables that fall
# linearly as TE_B rises: the pull-up's reaches 10% at 1.62 V and the
# pull-down's at 1.08 V. With Z held at 0.9 V a disable therefore ends 0.4
# (1 to Z) and 0.1 (0 to Z) of the ramp after TE_B crosses 0.9 V. Z has
# 3 fF of its own, where the fake kit says 2 fF.
proc ebufn_groups {data} {
    set groups [dict create]
    foreach timing [dict get $data outputs Z timing] {
        dict set groups [dict get $timing timing_type] [dict get $timing tables]
    }
    return $groups
}

set ebufn_netlists [dict create rise_fast [file join $cases fake_ebufn_rise_fast.spice] \
    fall_fast [file join $cases fake_ebufn_fall_fast.spice]]
set ebufn_data [lindex [characterise $ebufn_netlists [file join $scratch ebufn] 1000 fake_ebufn] 0]

test staged-enable-order {enable rise and fall land in their own tables, unequal in both orders} -body {
    set checks {}
    foreach variant {rise_fast fall_fast} {
        set tables [dict get [ebufn_groups [dict get $ebufn_data $variant]] three_state_enable]
        set order {}
        foreach rise_row [dict get $tables cell_rise values] fall_row [dict get $tables cell_fall values] {
            foreach rise $rise_row fall $fall_row {
                lappend order [expr {$rise < $fall ? "rise first" : "fall first"}]
            }
        }
        lappend checks $variant [lsort -unique $order]
    }
    set checks
} -result {rise_fast {{rise first}} fall_fast {{fall first}}}

test staged-disable-hand {disable delays against the hand calculation, equal over the loads, in both variants} -body {
    set checks {}
    foreach variant {rise_fast fall_fast} {
        set tables [dict get [ebufn_groups [dict get $ebufn_data $variant]] three_state_disable]
        foreach table {cell_rise cell_fall} share {0.1 0.4} {
            foreach slew [dict get $tables $table slews] row [dict get $tables $table values] {
                set expected [expr {$share * $slew / 0.6}]
                foreach value $row {
                    lappend checks [near $value $expected 1.0]
                }
            }
        }
        lappend checks [dict get $tables rise_transition] [dict get $tables fall_transition]
    }
    lsort -unique $checks
} -result {ok {template scalar values 0.0}}

test staged-three-state-load {Z gets its own capacitance, and the index holds it over the external load} -body {
    set data [dict get $ebufn_data rise_fast]
    set job [balvane::flow::cell_job tt_025C_1v80 $corner fake_ebufn [dict get $cells fake_ebufn] \
        [file join $cases fake_ebufn_rise_fast.spice]]
    set external [dict get [lindex [dict get $job layout] 0] grid cell_rise loads]
    set own [dict get $data outputs Z capacitance]
    set tables [dict get [ebufn_groups $data] combinational]
    list [near $own 0.003 1.0] $external \
        [lmap load [dict get $tables cell_rise loads] base $external {near $load [expr {$base + $own}] 0.01}] \
        [dict get $data outputs Z three_state]
} -result {ok {0.005 0.05} {ok ok} TE_B}

# OpenSTA adds Z's own capacitance to the load that it looks up, so at an
# external load of 20 fF it must read the table at the written index of
# 20 fF plus Z's capacitance, which is the simulated value at 20 fF
test staged-three-state-opensta {OpenSTA's lookup on the written library equals the table at the external load} -body {
    set data [dict get $ebufn_data rise_fast]
    set job [balvane::flow::cell_job tt_025C_1v80 $corner fake_ebufn [dict get $cells fake_ebufn] \
        [file join $cases fake_ebufn_rise_fast.spice]]
    set folder [file join $scratch opensta]
    file mkdir $folder
    balvane::liberty::write_cell_library [file join $folder own.lib] [dict get $job header] \
        [dict create name tt_025C_1v80 vdd 1.8 temp 25] $data
    set channel [open [file join $folder t.v] w]
    puts $channel "module t (input a, input te, output z);\n    fake_ebufn u1 (.A(a), .TE_B(te), .Z(z));\nendmodule"
    close $channel
    set channel [open [file join $folder t.tcl] w]
    puts $channel "read_liberty [file join $folder own.lib]\nread_verilog [file join $folder t.v]\nlink_design t
set_load 0.02 \[get_ports z\]\nset_input_transition 0.05 \[all_inputs\]
report_dcalc -from u1/A -to u1/Z -digits 6"
    close $channel
    set report [exec sta -no_splash -exit [file join $folder t.tcl] 2>@1]
    set looked_up [lmap {- value} [regexp -all -inline {Table value = (\S+)} $report] {set value}]
    set own [dict get $data outputs Z capacitance]
    set expected {}
    foreach table {cell_rise rise_transition cell_fall fall_transition} {
        set content [dict get [ebufn_groups $data] combinational $table]
        set external [lmap load [dict get $content loads] {expr {$load - $own}}]
        lappend expected [balvane::interp::bilinear [dict get $content slews] $external \
            [dict get $content values] 0.05 0.02]
    }
    list [llength $looked_up] [lmap value $looked_up reference $expected {
        expr {abs($value - $reference) <= 2e-6 ? "same" : "$value against $reference"}
    }]
} -result {4 {same same same same}}

proc disable_run {variant build} {
    set job [balvane::flow::cell_job tt_025C_1v80 $::corner fake_ebufn [dict get $::cells fake_ebufn] \
        [file join $::cases fake_ebufn_$variant.spice]]
    set item [lindex [dict get $job layout] 2]
    set group [dict get $item group]
    set point [balvane::flow::timing_point d.$variant.fall $group {cell_fall rise fall} \
        [lindex [dict get $group states] 1] 0.1 0.005 [dict get $item max_load] [dict get $job units] {0.1e-9}]
    set items [dict create ebufn [dict create job $job screen [list $point] fill ::no_fill]]
    dict get [lindex [balvane::flow::run_staged $items $build 1 1000] 0] ebufn results d.$variant.fall
}

test staged-disable-stuck {a disable whose current never falls to its share fails the deck naming the point} -body {
    failure {disable_run stuck [file join $scratch stuck]}
} -match glob -result "1 of 1 decks failed:\nfake_ebufn at tt_025C_1v80, screen deck 1 of 1:\
    ngspice reported * error line(s), in point d.stuck.fall, first: meas tran off when *failed!\n*"

test staged-disable-settle {a disable current held at 1.01% of its on value fails by name, at 0.99% passes} -body {
    set below [disable_run floor_below [file join $scratch below]]
    list [failure {disable_run floor_above [file join $scratch above]}] \
        [near [expr {[dict get $below settle] / [dict get $below on]}] 0.0099 0.1]
} -match glob -result "{1 of 1 decks failed:\nfake_ebufn at tt_025C_1v80, screen deck 1 of 1:\
    point d.floor_above.fall has not settled at its stop time: output current * A, 1.01% of its on value\n*} ok"

# PROGRESS AND FAILED DECKS

# Lines written to standard error while SCRIPT runs
proc standard_error {script} {
    set ::captured {}
    rename ::puts ::balvane_puts
    proc ::puts {args} {
        if {[llength $args] == 2 && [lindex $args 0] eq "stderr"} {
            lappend ::captured [lindex $args 1]
        } else {
            ::balvane_puts {*}$args
        }
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::balvane_puts ::puts
    }
    return $::captured
}

test staged-progress {every line names its deck, and the totals grow to the run's once the fill is planned} -body {
    set lines [standard_error {
        set totals [lindex [characterise [dict create mux [file join $cases fake_mux2_positive_slow.spice]] \
            [file join $scratch progress] 40] 1]
    }]
    set named [llength [lsearch -all -regexp $lines {^balvane characterise: fake_mux2 at tt_025C_1v80, (screen|fill) deck [0-9]+ of [0-9]+ done; }]]
    set waiting [llength [lsearch -all $lines "*(and the fill of 1 cell, not planned yet)*"]]
    set screen [llength [lsearch -all $lines "*screen deck*"]]
    list [expr {$named == [llength $lines]}] [expr {$waiting == $screen && $screen > 0}] \
        [string match "*; [dict get $totals decks] of [dict get $totals decks] decks,\
            [dict get $totals points] of [dict get $totals points] points; 0 failed; *, 0:00 to go" [lindex $lines end]] \
        [expr {[dict get $totals decks] > $screen}]
} -result {1 1 1 1}

# 10 points took 20 s and 30 points 40 s: 1.5 s a point, so 60 points left on
# two workers are 45 s; with a cell still in screening that is a floor
test staged-progress-estimate {the estimate of the rest, hand value} -body {
    set balvane::flow::Run [dict create what characterise workers 2 started [clock milliseconds] \
        items {one {} two {}} plans {one {}} decks {d {label "one at tt, fill deck 1 of 2" key k}} failed_keys {} \
        decks_done 2 decks_known 5 points_done 40 points_known 100 failures {} timings {{d 10 20.0} {e 30 40.0}}]
    balvane::flow::Status d
} -result "balvane characterise: one at tt, fill deck 1 of 2 done; 2 of 5 decks, 40 of 100 points\
    (and the fill of 1 cell, not planned yet); 0 failed; 0:00 elapsed, at least 0:45 to go"

test staged-failed-deck {a netlist without .ends: the message names the netlist, quotes ngspice and keeps the deck and log} -body {
    set netlist [file join $cases fake_mux2_no_ends.spice]
    set build [file join $scratch no_ends]
    set message [failure {characterise [dict create mux $netlist] $build 1000}]
    set kept [glob -nocomplain -directory [file join $build failed] *]
    set log [lsearch -inline $kept *.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    list [string match "*fake_mux2 at tt_025C_1v80, screen deck 1 of 1: ngspice exited with code 1\n  netlist $netlist\n*" $message] \
        [string match "*Mismatch of .subckt ... .ends statements!*" $message] \
        [llength $kept] [string match "*deck and log kept as [file rootname $log].sp and $log*" $message] \
        [string match "*Mismatch of .subckt*" $text]
} -result {1 1 2 1 1}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
