package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require balvane

set cases [file join $here cases map]
set scratch [file normalize [exec mktemp -d -t balvane-map.XXXXXX]]
set kit [balvane::spec::read_cells [file join $root spec cells.tcl]]
set kit_text [balvane::liberty::read_text [file join $cases five_cells.lib]]

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc write {name text} {
    balvane::map::Write [file join $::scratch $name] $text
}

proc map {liberty design {files ""} {top ""}} {
    if {$files eq ""} {
        set files [list [case $design.v]]
    }
    if {$top eq ""} {
        set top $design
    }
    balvane::map::design $liberty $files $top [file join $::scratch run [file tail $liberty].$top] $::kit
}

# LIBRARY VARIANTS

# First and last index of the group of CELL in TEXT
proc cell_span {text cell} {
    if {![regexp -indices "\n    cell \\(\"$cell\"\\) \\\{" $text found]} {
        error "no cell $cell"
    }
    set start [expr {[lindex $found 0] + 1}]
    set group [balvane::liberty::group_text $text $start $cell]
    list $start [expr {$start + [string length $group] - 1}]
}

proc without {text args} {
    foreach cell $args {
        lassign [cell_span $text $cell] start end
        set text [string replace $text $start [expr {$end + 1}]]
    }
    return $text
}

proc only {text cell} {
    set others {}
    foreach {- name} [regexp -all -inline {\n    cell \("([^"]+)"\)} $text] {
        if {$name ne $cell} {
            lappend others $name
        }
    }
    without $text {*}$others
}

# Replaces FROM by TO inside the group of CELL only
proc in_cell {text cell from to} {
    lassign [cell_span $text $cell] start end
    set group [string range $text $start $end]
    if {[string first $from $group] < 0} {
        error "no \"$from\" in cell $cell"
    }
    string replace $text $start $end [string map [list $from $to] $group]
}

# The pin groups of CELL in the order PINS
proc reorder {text cell pins} {
    lassign [cell_span $text $cell] start end
    set group [string range $text $start $end]
    set groups [dict create]
    set first ""
    set last 0
    foreach found [regexp -all -indices -inline {        pin \("[^"]+"\) \{} $group] {
        set pin_start [lindex $found 0]
        set pin_text [balvane::liberty::group_text $group $pin_start pin]
        regexp {pin \("([^"]+)"\)} $pin_text -> pin
        dict set groups $pin "$pin_text\n"
        if {$first eq ""} {
            set first $pin_start
        }
        set last [expr {$pin_start + [string length $pin_text]}]
    }
    set body [join [lmap pin $pins {dict get $groups $pin}] ""]
    set group "[string range $group 0 $first-1]$body[string range $group $last+1 end]"
    string replace $text $start $end $group
}

# A copy of CELL named NAME with the area AREA
proc copy {text cell name area} {
    lassign [cell_span $text $cell] start end
    set group [string range $text $start $end]
    regsub {area : [0-9.]+ ;} [string map [list "\"$cell\"" "\"$name\""] $group] "area : $area ;" group
    string replace $text $end $end "\}\n$group"
}

proc mapped_text {result} {
    balvane::liberty::read_text [dict get $result netlist]
}

# PASSING DESIGNS

test map-sampled {the sampled design maps onto the test library and is timed, with te_b straight on TE_B} -body {
    set result [map [case five_cells.lib] sampled]
    set proof [balvane::liberty::read_text [file join [file dirname [dict get $result netlist]] equivalence.log]]
    regexp {sky130_fd_sc_hd__ebufn_4 \S+ \(([^;]*)\);} [mapped_text $result] -> connections
    list [dict get $result library] [lsort -stride 2 [dict get $result cells]] \
        [dict get $result start] [dict get $result end] [expr {[dict get $result delay] > 0}] \
        [regexp {SAT proof finished - no model found: SUCCESS} $proof] \
        [regexp -all -inline {\.TE_B\(\w+\)|\.Z\(\w+\)} $connections]
} -result {map_cells {sky130_fd_sc_hd__a21oi_1 1 sky130_fd_sc_hd__buf_8 1 sky130_fd_sc_hd__clkinv_8 1 sky130_fd_sc_hd__ebufn_4 1 sky130_fd_sc_hd__mux2_2 1} s e 1 1 {.TE_B(te_b) .Z(e)}}

test map-adder {the ripple adder takes two fa_1 beside the sampled cells} -body {
    set result [map [case five_cells.lib] adder]
    lsort -stride 2 [dict get $result cells]
} -result {sky130_fd_sc_hd__a21oi_1 1 sky130_fd_sc_hd__buf_8 1 sky130_fd_sc_hd__clkinv_8 1 sky130_fd_sc_hd__ebufn_4 1 sky130_fd_sc_hd__fa_1 2 sky130_fd_sc_hd__mux2_2 1}

test map-own-functions {each cell's own function maps onto exactly that cell} -body {
    set library [balvane::map::read_library [case five_cells.lib]]
    set used {}
    dict for {cell data} [dict get $library cells] {
        set design [write $cell.v [balvane::map::cell_verilog $cell $data]]
        lappend used $cell [dict get [map [case five_cells.lib] $cell $design ${cell}_function] cells]
    }
    set used
} -result [join [lmap cell {buf_8 ebufn_4 clkinv_8 mux2_2 a21oi_1 fa_1} {
    list sky130_fd_sc_hd__$cell [list sky130_fd_sc_hd__$cell 1]
}]]

set high [write high.v "// A tri-state output enabled high.\nmodule high (input a, en, output q);\n    assign q = en ? a : 1'bz;\nendmodule\n"]

test map-three-state {a three-state cell's own function drives z while its three_state is true, and maps onto that cell} -body {
    set data [dict get [balvane::map::read_library [case five_cells.lib]] cells sky130_fd_sc_hd__ebufn_4]
    set text [balvane::map::cell_verilog sky130_fd_sc_hd__ebufn_4 $data]
    set result [map [case five_cells.lib] ebufn_4 [list [write ebufn_4.v $text]] sky130_fd_sc_hd__ebufn_4_function]
    set proof [balvane::liberty::read_text [file join [file dirname [dict get $result netlist]] equivalence.log]]
    list $text [dict get $result cells] [dict get $result start] [dict get $result end] \
        [regexp {SAT proof finished - no model found: SUCCESS} $proof]
} -result [list "module sky130_fd_sc_hd__ebufn_4_function (input A, TE_B, output Z);\n    assign Z = TE_B ? 1'bz : A;\nendmodule\n" \
    {sky130_fd_sc_hd__ebufn_4 1} TE_B Z 1]

test map-three-state-output {an active-high enable maps onto ebufn_4 with clkinv_8 on TE_B, and proves} -body {
    set result [map [case five_cells.lib] high [list $high]]
    set text [mapped_text $result]
    regexp {sky130_fd_sc_hd__clkinv_8 \S+ \(\s*\.A\(en\),\s*\.Y\((\w+)\)} $text -> inverted
    list [lsort -stride 2 [dict get $result cells]] \
        [regexp "sky130_fd_sc_hd__ebufn_4 \\S+ \\(\\s*\\.A\\(a\\),\\s*\\.TE_B\\($inverted\\),\\s*\\.Z\\(q\\)" $text] \
        [dict get $result start] [dict get $result end]
} -result {{sky130_fd_sc_hd__clkinv_8 1 sky130_fd_sc_hd__ebufn_4 1} 1 en q}

test map-three-state-inverting {a three-state cell that inverts its data takes clkinv_8 on A as well as on TE_B} -body {
    set text [in_cell $kit_text sky130_fd_sc_hd__ebufn_4 {function : "A"} {function : "!A"}]
    set result [map [write einvn.lib [string map {sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__einvn_4} $text]] \
        high [list $high]]
    lsort -stride 2 [dict get $result cells]
} -result {sky130_fd_sc_hd__clkinv_8 2 sky130_fd_sc_hd__einvn_4 1}

# MISSING CELLS

test map-missing-mux {a library without mux2_2 fails naming it} -body {
    set path [write no_mux.lib [without $kit_text sky130_fd_sc_hd__mux2_2]]
    catch {map $path sampled} message options
    list $message [dict get $options -errorcode]
} -result {{map_cells lacks sky130_fd_sc_hd__mux2_2, which the design needs for $_MUX_} {BALVANE MAP LACKS sky130_fd_sc_hd__mux2_2}}

test map-missing-a21oi {a library without a21oi_1 fails naming it and its function} -body {
    failure {map [write no_a21oi.lib [without $kit_text sky130_fd_sc_hd__a21oi_1]] sampled}
} -result {map_cells lacks sky130_fd_sc_hd__a21oi_1, which the design needs for !((A1&A2)|B1)}

test map-missing-fa {a library without fa_1 fails the adder naming it} -body {
    failure {map [write no_fa.lib [without $kit_text sky130_fd_sc_hd__fa_1]] adder}
} -result {map_cells lacks sky130_fd_sc_hd__fa_1, which the design needs for $fa}

test map-missing-buf {a library without buf_8 fails on the output that copies another} -body {
    failure {map [write no_buf.lib [without $kit_text sky130_fd_sc_hd__buf_8]] sampled}
} -result {map_cells lacks sky130_fd_sc_hd__buf_8, which the design needs for $_BUF_}

test map-missing-ebufn {a library without ebufn_4 fails the tri-state output naming it} -body {
    catch {map [write no_ebufn.lib [without $kit_text sky130_fd_sc_hd__ebufn_4]] sampled} message options
    list $message [dict get $options -errorcode]
} -result {{map_cells lacks sky130_fd_sc_hd__ebufn_4, which the design needs for $_TBUF_} {BALVANE MAP LACKS sky130_fd_sc_hd__ebufn_4}}

test map-missing-enable-inverter {an active-high enable on a library without an inverter fails naming clkinv_8} -body {
    failure {map [write no_inverter.lib [without $kit_text sky130_fd_sc_hd__clkinv_8]] high [list $high]}
} -result {map_cells lacks sky130_fd_sc_hd__clkinv_8, which the design needs for $_NOT_}

test map-no-listed-cell {a gate that no listed cell has fails saying so} -body {
    set design [write and2.v "// A lone AND gate.\nmodule and2 (input a, b, output y);\n    assign y = a & b;\nendmodule\n"]
    failure {map [case five_cells.lib] and2 [list $design]}
} -result {no listed cell has $_AND_}

# GARBLED INPUTS

test map-garbled-group {a library with an unclosed group fails} -body {
    set path [write unclosed.lib [string range $kit_text 0 end-3]]
    failure {map $path sampled}
} -match glob -result {library */unclosed.lib is garbled: *not closed}

test map-garbled-function {a garbled function fails naming its cell and pin} -body {
    set path [write function.lib [in_cell $kit_text sky130_fd_sc_hd__a21oi_1 {!((A1&A2)|B1)} {!((A1&A2)|)}]]
    failure {map $path sampled}
} -result {library map_cells, cell sky130_fd_sc_hd__a21oi_1, pin Y: garbled function "!((A1&A2)|)": unexpected ")" at offset 10}

test map-garbled-three-state {a garbled three_state, or one on a pin that is not an input, fails naming its cell and pin} -body {
    lmap {name expression} {dangling TE_B& foreign TE} {
        set path [write three_state_$name.lib [in_cell $kit_text sky130_fd_sc_hd__ebufn_4 {three_state : "TE_B"} "three_state : \"$expression\""]]
        failure {map $path sampled}
    }
} -result {{library map_cells, cell sky130_fd_sc_hd__ebufn_4, pin Z, three_state: garbled function "TE_B&": dangling operator at end} {library map_cells, cell sky130_fd_sc_hd__ebufn_4, pin Z, three_state: "TE" uses TE, which is not an input}}

test map-no-library {a missing library fails} -body {
    failure {map [file join $scratch absent.lib] sampled}
} -match glob -result {library */absent.lib does not exist}

test map-no-design {a missing design file fails} -body {
    failure {map [case five_cells.lib] absent}
} -match glob -result {design file */absent.v does not exist}

test map-yosys-warning {the tri-state notices of read_verilog are let through, but no other warning} -body {
    set two [write two.v "// Two tri-state outputs.\nmodule two (input a, b, te_b, output q, output r);\n    assign q = te_b ? 1'bz : a;\n    assign r = te_b ? 1'bz : b;\nendmodule\n"]
    set implicit [write implicit.v "// A tri-state output beside an implicit wire.\nmodule implicit (input a, en, output q, output r);\n    assign q = en ? a : 1'bz;\n    assign r = ~missing;\nendmodule\n"]
    list [dict get [map [case five_cells.lib] two [list $two]] cells] \
        [regexp -all {limited support for tri-state logic} [balvane::liberty::read_text [file join $scratch run five_cells.lib.two map.log]]] \
        [failure {map [case five_cells.lib] implicit [list $implicit]}]
} -match glob -result {{sky130_fd_sc_hd__ebufn_4 2} 2 {yosys map: *Warning: Identifier `\\missing' is implicitly declared. (log */map.log)}}

test map-yosys-error {a design that Yosys rejects fails with its error} -body {
    set design [write broken.v "// A design with a syntax error.\nmodule broken (input a, output y);\n    assign y = ~a\nendmodule\n"]
    failure {map [case five_cells.lib] broken [list $design]}
} -match glob -result {yosys map exited with 1: */broken.v:4: ERROR: syntax error, unexpected TOK_ENDMODULE (log */map.log)}

# NETLIST CHECKS

set foreign_netlist "module drivers (a, y, z);\n  input a;\n  output y;\n  output z;\n\
    CELL _1_ (.A(a), .Y(y));\n  sky130_fd_sc_hd__buf_8 _0_ (.A(y), .X(z));\nendmodule\n"

test map-foreign-cell {a netlist holding a cell from outside the library fails naming it} -body {
    set library [balvane::map::read_library [case five_cells.lib]]
    set netlist [write foreign/mapped.v [string map {CELL sky130_fd_sc_hd__inv_2} $foreign_netlist]]
    failure {balvane::map::check_netlist $netlist drivers $library [file join $scratch foreign]}
} -match glob -result {mapped netlist */foreign/mapped.v holds sky130_fd_sc_hd__inv_2 (_1_), not in library map_cells}

test map-own-cell {the same netlist with a library cell passes the check} -body {
    set library [balvane::map::read_library [case five_cells.lib]]
    set netlist [write own/mapped.v [string map {CELL sky130_fd_sc_hd__clkinv_8} $foreign_netlist]]
    lsort -index 0 [balvane::map::check_netlist $netlist drivers $library [file join $scratch own]]
} -result {{_0_ sky130_fd_sc_hd__buf_8} {_1_ sky130_fd_sc_hd__clkinv_8}}

test map-joined-ports {a netlist that joins two ports or ties one to a constant fails} -body {
    set library [balvane::map::read_library [case five_cells.lib]]
    set joined "module drivers (a, y, z);\n  input a;\n  output y;\n  output z;\n\
        sky130_fd_sc_hd__clkinv_8 _1_ (.A(a), .Y(y));\n  assign z = DRIVER;\nendmodule\n"
    lmap {name driver} {joined y tied 1'b0} {
        set netlist [write $name/mapped.v [string map [list DRIVER $driver] $joined]]
        failure {balvane::map::check_netlist $netlist drivers $library [file join $::scratch $name]}
    }
} -match glob -result {{mapped netlist */joined/mapped.v joins ports y and z with no cell between} {mapped netlist */tied/mapped.v ties port z to the constant 0}}

set mux_netlist "module mux (a0, a1, s, x);\n  input a0;\n  input a1;\n  input s;\n  output x;\n\
    sky130_fd_sc_hd__mux2_2 _0_ (.A0(FIRST), .A1(SECOND), .S(s), .X(x));\nendmodule\n"

test map-wrong-netlist {a netlist with the mux data pins swapped differs from the design} -body {
    set library [balvane::map::read_library [case five_cells.lib]]
    set design [write mux.v "// A two-input mux.\nmodule mux (input a0, a1, s, output x);\n    assign x = s ? a1 : a0;\nendmodule\n"]
    set right [write right/mapped.v [string map {FIRST a0 SECOND a1} $mux_netlist]]
    set wrong [write wrong/mapped.v [string map {FIRST a1 SECOND a0} $mux_netlist]]
    list [failure {balvane::map::equivalent $library [list $design] mux $right [file join $scratch right]}] \
        [failure {balvane::map::equivalent $library [list $design] mux $wrong [file join $scratch wrong]}]
} -match glob -result {{*} {the mapped netlist of mux differs from the design (counterexample in */wrong/equivalence.log)}}

# THREE-STATE PROOF

set bus_design "// A tri-state driver and an inverter.\nmodule bus (input a, te_b, output z, output y);\n\
    assign z = te_b ? 1'bz : a;\n    assign y = ~a;\nendmodule\n"
set bus_netlist "module bus (a, te_b, z, y);\n  input a;\n  input te_b;\n  output z;\n  output y;\n  wire n;\n\
    DRIVER\n  sky130_fd_sc_hd__clkinv_8 _1_ (.A(a), .Y(y));\nendmodule\n"

proc prove {name design netlist} {
    set library [balvane::map::read_library [case five_cells.lib]]
    set design [write $name/design.v $design]
    set mapped [write $name/mapped.v [string map [list DRIVER $netlist] $::bus_netlist]]
    failure {balvane::map::equivalent $library [list $design] bus $mapped [file join $::scratch $name]}
}

test map-three-state-proof {the proof holds the enable of a tri-state driver as an output of its own} -body {
    set message [prove bus_right $bus_design {sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(te_b), .Z(z));}]
    set proof [balvane::liberty::read_text [file join $scratch bus_right equivalence.log]]
    list $message [regexp -all -line {^New module port: \w+/z_driver\.enable$} $proof] \
        [regexp {SAT proof finished - no model found: SUCCESS} $proof]
} -result {{no error} 2 1}

# The last netlist enables z on te_b & !a as well. Its value while enabled
# still equals the design's, so only the enable output shows the 0 that it
# drives where the design is high impedance.
test map-three-state-wrong {a netlist with the enable or the data inverted, or enabled too often, differs from the design} -body {
    lmap {name driver} {
        enable {sky130_fd_sc_hd__clkinv_8 _2_ (.A(te_b), .Y(n));
            sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(n), .Z(z));}
        data {sky130_fd_sc_hd__ebufn_4 _0_ (.A(y), .TE_B(te_b), .Z(z));}
        widened {sky130_fd_sc_hd__mux2_2 _2_ (.A0(1'b0), .A1(te_b), .S(a), .X(n));
            sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(n), .Z(z));}
    } {
        prove bus_$name $bus_design $driver
    }
} -match glob -result {{the mapped netlist of bus differs from the design (counterexample in */bus_enable/equivalence.log)} {the mapped netlist of bus differs from the design (counterexample in */bus_data/equivalence.log)} {the mapped netlist of bus differs from the design (counterexample in */bus_widened/equivalence.log)}}

test map-three-state-value {z in the design where the netlist drives a value, and the reverse, fail} -body {
    set value_design [string map {"te_b ? 1'bz : a" a} $bus_design]
    list [prove value_netlist $bus_design {sky130_fd_sc_hd__buf_8 _0_ (.A(a), .X(z));}] \
        [prove value_design $value_design {sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(te_b), .Z(z));}]
} -match glob -result {{the mapped netlist of bus differs from the design: only the design drives z through a tri-state buffer (log */value_netlist/equivalence.log)} {the mapped netlist of bus differs from the design: only the mapped netlist drives z through a tri-state buffer (log */value_design/equivalence.log)}}

test map-three-state-uncovered {two tri-state drivers on one output, or one read by a cell, fail the proof} -body {
    set driver {sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(te_b), .Z(z));}
    list [prove two_drivers [string map {"assign y = ~a;" "assign z = te_b ? a : 1'bz;\n    assign y = ~a;"} $bus_design] $driver] \
        [prove read [string map {"assign y = ~a;" "assign y = ~z;"} $bus_design] $driver]
} -match glob -result {{reference.\\z has more than one driver, which the proof of bus does not cover (log */two_drivers/equivalence.log)} {a tri-state buffer of bus or of its mapped netlist drives a net that is not an output port or is read by a cell, which the proof does not cover (log */read/equivalence.log)}}

test map-three-state-no-techmap {a missing techmap file of the proof fails} -body {
    set saved $balvane::map::root
    set balvane::map::root $scratch
    try {
        prove no_techmap $bus_design {sky130_fd_sc_hd__ebufn_4 _0_ (.A(a), .TE_B(te_b), .Z(z));}
    } finally {
        set balvane::map::root $saved
    }
} -match glob -result {techmap file */synth/three_state.v does not exist}

# SINGLE GATES

test map-mux-orders {the mux select lands on S whichever order the pins are listed in} -body {
    set orders {}
    foreach pins {{A0 A1 S X} {S A1 A0 X}} {
        set path [write mux_[join $pins {}].lib [reorder $kit_text sky130_fd_sc_hd__mux2_2 $pins]]
        set text [mapped_text [map $path sampled]]
        regexp {sky130_fd_sc_hd__mux2_2 \S+ \(([^;]*)\);} $text -> connections
        lappend orders [lsort [regexp -all -inline {\.\w+\(\w+\)} $connections]]
    }
    set orders
} -result [lrepeat 2 {.A0(a0) .A1(a1) .S(s) .X(x)}]

test map-fa-orders {COUT takes the carry whichever order the outputs are listed in} -body {
    set orders {}
    foreach pins {{A B CIN COUT SUM} {CIN B A SUM COUT}} {
        set path [write fa_[join $pins {}].lib [reorder $kit_text sky130_fd_sc_hd__fa_1 $pins]]
        set text [mapped_text [map $path adder]]
        lappend orders [lsort [regexp -all -inline {\.(?:COUT|SUM)\([^)]*\)} $text]]
    }
    set orders
} -result [lrepeat 2 {.COUT(carry) .COUT(cout) {.SUM(sum[0])} {.SUM(sum[1])}}]

test map-least-area {of two inverters and two buffers the smaller is taken, in both orders} -body {
    set picks {}
    foreach {inverter buffer} {3.75 5.0 20.0 30.0} {
        set text [copy $kit_text sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_1 $inverter]
        set text [copy $text sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_1 $buffer]
        set choices [balvane::map::choices [balvane::map::read_library [write areas.lib $text]]]
        lappend picks [lindex [dict get $choices {$_NOT_}] 0] [lindex [dict get $choices {$_BUF_}] 0]
    }
    set picks
} -result {sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__buf_8}

test map-equal-area {of two inverters of equal area the first by name is taken} -body {
    set text [copy $kit_text sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_1 16.0]
    lindex [dict get [balvane::map::choices [balvane::map::read_library [write equal.lib $text]]] {$_NOT_}] 0
} -result sky130_fd_sc_hd__clkinv_1

test map-least-area-mapped {the smaller inverter is the one placed} -body {
    set text [copy $kit_text sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_1 3.75]
    dict get [map [write small_inverter.lib $text] drivers] cells
} -result {sky130_fd_sc_hd__buf_8 1 sky130_fd_sc_hd__clkinv_1 1}

test map-gate-pins {each gate type finds its pins, and a cell of another function none} -body {
    set library [balvane::map::read_library [write orders.lib [reorder [reorder $kit_text \
        sky130_fd_sc_hd__mux2_2 {S A1 A0 X}] sky130_fd_sc_hd__fa_1 {CIN B A SUM COUT}]]]
    set choices [balvane::map::choices $library]
    list [lsort [dict keys $choices]] [dict get $choices {$_MUX_}] [lindex [dict get $choices {$fa}] 0] \
        [lsort -stride 2 [lindex [dict get $choices {$fa}] 1]]
} -result {{{$_BUF_} {$_MUX_} {$_NOT_} {$_TBUF_} {$fa}} {sky130_fd_sc_hd__mux2_2 {A A0 B A1 S S Y X} {}} sky130_fd_sc_hd__fa_1 {A CIN B B C A X COUT Y SUM}}

test map-tbuf-pins {$_TBUF_ takes ebufn_4 with its enable inverted, and a gate without three_state never takes it} -body {
    set library [balvane::map::read_library [write tbuf.lib [reorder $kit_text sky130_fd_sc_hd__ebufn_4 {Z TE_B A}]]]
    set cell [dict get $library cells sky130_fd_sc_hd__ebufn_4]
    list [dict get [balvane::map::choices $library] {$_TBUF_}] \
        [balvane::map::Match [dict get $balvane::map::gates {$_AND_}] $cell] \
        [balvane::map::Match [dict get $balvane::map::gates {$_TBUF_}] [dict get $library cells sky130_fd_sc_hd__buf_8]]
} -result {{sky130_fd_sc_hd__ebufn_4 {A A E TE_B Y Z} E} {} {}}

test map-tbuf-pick {of two three-state cells the one with fewer inverters, then the smaller, is taken, in both orders} -body {
    set picks {}
    foreach {high_area low_area} {20.0 10.0 5.0 20.0} {
        set text [copy $kit_text sky130_fd_sc_hd__ebufn_4 enable_high $high_area]
        set text [in_cell $text enable_high {three_state : "TE_B"} {three_state : "!TE_B"}]
        set text [copy $text sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__ebufn_2 $low_area]
        lappend picks [lindex [dict get [balvane::map::choices [balvane::map::read_library [write tbuf_pick.lib $text]]] {$_TBUF_}] 0]
        set text [copy $kit_text sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__ebufn_2 $low_area]
        lappend picks [lindex [dict get [balvane::map::choices [balvane::map::read_library [write tbuf_area.lib $text]]] {$_TBUF_}] 0]
    }
    set picks
} -result {enable_high sky130_fd_sc_hd__ebufn_2 enable_high sky130_fd_sc_hd__ebufn_4}

# SLEW AND LOAD

test map-slew-load {the greatest first slew and input capacitance are taken, in both orders} -body {
    set values {}
    foreach cell {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__fa_1} {
        set text [in_cell $kit_text $cell {index_1 ("0.01, 0.5")} {index_1 ("0.02, 0.5")}]
        set text [in_cell $text $cell {capacitance : 0.00} {capacitance : 0.04}]
        set library [balvane::map::read_library [write $cell.slew.lib $text]]
        lappend values [dict get $library slew] [dict get $library load]
    }
    set values
} -result {0.02 0.047 0.02 0.0435}

test map-no-table {a library with no delay table cannot be timed} -body {
    set library [balvane::map::read_library [write functions.lib "library (functions) {\n    cell (sky130_fd_sc_hd__clkinv_8) {\n        area : 1 ;\n        pin (A) {\n            direction : input ;\n            capacitance : 0.02 ;\n        }\n        pin (Y) {\n            direction : output ;\n            function : \"!A\" ;\n        }\n    }\n}\n"]]
    failure {balvane::map::longest_path $library [file join $scratch none.v] none $scratch}
} -result {library functions has no delay table}

# OPENSTA

test map-sta-warning {a table that OpenSTA warns about fails the mapping} -body {
    set text [in_cell $kit_text sky130_fd_sc_hd__clkinv_8 {values ("0.0274, 0.0715", "0.1499, 0.194")} {values ("0.0274, 0.0715")}]
    set path [write short_rows.lib $text]
    list [failure {map $path drivers}] [file exists [file join $scratch run short_rows.lib.drivers mapped.v]]
} -match glob -result {{OpenSTA: Warning *short_rows.lib line *, cell_rise has 1 rows but axis has 2. (log */sta.log)} 1}

test map-report-no-path {a report without a path fails} -body {
    failure {balvane::map::parse_report "No paths found.\n" test}
} -result {OpenSTA found no path (test)}

test map-report-garbled {a report without its arrival time or its points fails} -body {
    set report "Startpoint: a (input port clocked by virtual)\nEndpoint: z (output port clocked by virtual)\n"
    list [failure {balvane::map::parse_report $report test}] \
        [failure {balvane::map::parse_report "$report   0.1000 data arrival time\n" test}]
} -result {{OpenSTA report not understood: no start, end or arrival time (test)} {OpenSTA report not understood: the path from a to z is not listed (test)}}

test map-missing-tool {a missing Yosys fails} -body {
    set folder [file join $scratch tools]
    file mkdir $folder
    foreach tool {env timeout} {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    set saved $::env(PATH)
    set ::env(PATH) $folder
    unset -nocomplain ::auto_execs
    try {
        failure {map [case five_cells.lib] drivers}
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs
    }
} -result {yosys is not installed}

test map-time-out {a run past its time-out fails} -body {
    set saved $balvane::map::seconds
    set balvane::map::seconds 0.001
    try {
        failure {map [case five_cells.lib] drivers}
    } finally {
        set balvane::map::seconds $saved
    }
} -match glob -result {yosys timed out after 0.001 s (log *map.log)}

# HAND SUM

# The table of KIND on PIN of CELL in a sample library, as {slews loads
# values}, or the pin's value of KIND when it is a capacitance.
proc sample {cell pin kind} {
    set node [balvane::liberty::read_cell [file join $::root samples $cell.lib] $cell]
    foreach group [balvane::liberty::children $node pin group] {
        if {[lindex [dict get $group args] 0] ne $pin} {
            continue
        }
        if {[string match *capacitance $kind]} {
            return [balvane::liberty::attribute $group $kind $cell]
        }
        set timing [lindex [balvane::liberty::children $group timing group] 0]
        set table [lindex [balvane::liberty::children $timing $kind group] 0]
        set axes {}
        foreach axis {index_1 index_2} {
            lappend axes [balvane::liberty::numbers [lindex [dict get \
                [lindex [balvane::liberty::children $table $axis complex] 0] args] 0] $kind]
        }
        set rows [lmap row [dict get [lindex [balvane::liberty::children $table values complex] 0] args] {
            balvane::liberty::numbers $row $kind
        }]
        return [list {*}$axes $rows]
    }
    error "no pin $pin on $cell"
}

# clkinv_8 into buf_8 for an input edge IN: the inverter's load is the
# buffer's pin capacitance for the inverter's output edge plus the set load
# on its output port, the buffer sees the inverter's output transition and
# drives the set load alone.
proc hand_sum {in slew load} {
    set out [expr {$in eq "rise" ? "fall" : "rise"}]
    set first_load [expr {[sample sky130_fd_sc_hd__buf_8 A ${out}_capacitance] + $load}]
    set first [balvane::interp::bilinear {*}[sample sky130_fd_sc_hd__clkinv_8 Y cell_$out] $slew $first_load]
    set transition [balvane::interp::bilinear {*}[sample sky130_fd_sc_hd__clkinv_8 Y ${out}_transition] $slew $first_load]
    set second [balvane::interp::bilinear {*}[sample sky130_fd_sc_hd__buf_8 X cell_$out] $transition $load]
    expr {$first + $second}
}

proc percent {value reference} {
    expr {abs($value / $reference - 1.0) * 100.0}
}

# The longest path starts on a rising a, so clkinv_8 and buf_8 both fall
# (0.039327 ns and 0.130241 ns in OpenSTA, 0.169568 ns in all). The falling
# a sums to 0.143588 ns by hand, 15% short, so a swapped edge fails here.
test map-hand-sum {OpenSTA's longest path through clkinv_8 and buf_8 equals the hand sum within 1%} -body {
    set liberty [balvane::liberty::merge [glob -directory [file join $root samples] *.lib] \
        [file join $scratch samples.lib] balvane_samples]
    set result [map $liberty drivers]
    set points [dict get $result points]
    set in [lindex $points 0 2]
    set swapped [expr {$in eq "rise" ? "fall" : "rise"}]
    set delay [dict get $result delay]
    set hand [hand_sum $in [dict get $result slew] [dict get $result load]]
    set other [hand_sum $swapped [dict get $result slew] [dict get $result load]]
    list [lmap point $points {lindex $point 1}] [lmap point $points {lindex $point 2}] \
        [dict get $result slew] [dict get $result load] \
        [expr {[percent $delay $hand] <= 1.0}] [expr {[percent $delay $other] > 1.0}] \
        [expr {[percent $delay [expr {2.0 * $hand}]] > 1.0}] [expr {[percent [expr {2.0 * $delay}] $hand] > 1.0}]
} -result {{in sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_8 out} {rise rise fall fall fall fall} 0.01 0.0218783 1 1 1 1}

# ONE CORNER

set corner tt_025C_1v80
set build [file join $scratch build]
file mkdir [file join $build lib $corner] [file join $build held $corner]
foreach sample [glob -directory [file join $root samples] *.lib] {
    file copy $sample [file join $build lib $corner]
}
balvane::liberty::merge [glob -directory [file join $build lib $corner] *.lib] \
    [file join $build lib balvane_$corner.lib] balvane_$corner
write build/held/$corner/sky130_fd_sc_hd__mux2_2.lib [only $kit_text sky130_fd_sc_hd__mux2_2]
write build/held/$corner/sky130_fd_sc_hd__ebufn_4.lib [only $kit_text sky130_fd_sc_hd__ebufn_4]

proc map_corner {rows} {
    set pending [write pending "# MAPPING\n$rows"]
    balvane::map::corner $::corner -build $::build -designs {sampled drivers} -pending $pending
}

set lacking "sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__mux2_2 and sky130_fd_sc_hd__a21oi_1 are held out at tt"

test map-corner-fails {a failure that no pending row holds is a problem} -body {
    set summary [map_corner ""]
    list [lmap row [dict get $summary rows] {list [dict get $row design] [dict get $row library] [dict get $row result]}] \
        [dict get $summary problems]
} -result [list [list \
    {sampled balvane_tt_025C_1v80 fail} {drivers balvane_tt_025C_1v80 pass} \
    {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__buf_8.lib pass} \
    {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__clkinv_8.lib pass} \
    {sky130_fd_sc_hd__ebufn_4 {sky130_fd_sc_hd__ebufn_4.lib (held)} pass} \
    {sky130_fd_sc_hd__mux2_2 {sky130_fd_sc_hd__mux2_2.lib (held)} pass}] \
    [list "sampled on balvane_tt_025C_1v80: balvane_tt_025C_1v80 lacks sky130_fd_sc_hd__ebufn_4, which the design needs for \$_TBUF_;\
        balvane_tt_025C_1v80 lacks sky130_fd_sc_hd__mux2_2, which the design needs for \$_MUX_;\
        balvane_tt_025C_1v80 lacks sky130_fd_sc_hd__a21oi_1, which the design needs for !((A1&A2)|B1)"]]

test map-corner-held {a pending row naming the lacking cells holds the failure, and a row over a pass is a problem} -body {
    set summary [map_corner "balvane:missed:map/sampled/$corner  $lacking\nbalvane:missed:map/drivers/$corner  stale\nbalvane:missed:map/sampled/ss_100C_1v60  another corner\n"]
    list [lmap row [lrange [dict get $summary rows] 0 1] {dict get $row result}] [dict get $summary problems] \
        [file exists [file join $build map $corner summary.md]]
} -result [list {{fail, held by pending} pass} \
    [list "balvane:missed:map/drivers/$corner stands on the pending list, but drivers maps on balvane_tt_025C_1v80; remove the row"] 1]

test map-corner-other-failure {a pending row that does not name a lacking cell holds nothing} -body {
    dict get [map_corner "balvane:missed:map/sampled/$corner  sky130_fd_sc_hd__mux2_2 and sky130_fd_sc_hd__ebufn_4 are held out\n"] problems
} -match glob -result {{sampled on balvane_tt_025C_1v80: * (balvane:missed:map/sampled/tt_025C_1v80 does not name sky130_fd_sc_hd__a21oi_1)}}

test map-corner-other-cause {a pending row does not hold a failure other than a missing cell} -setup {
    set held [file join $build held $corner sky130_fd_sc_hd__mux2_2.lib]
    file copy -force $held $held.saved
    write build/held/$corner/sky130_fd_sc_hd__mux2_2.lib \
        [in_cell [only $kit_text sky130_fd_sc_hd__mux2_2] sky130_fd_sc_hd__mux2_2 {(A0&!S)|(A1&S)} {(A0&!S)|}]
} -body {
    set problems [dict get [map_corner "balvane:missed:map/sky130_fd_sc_hd__mux2_2/$corner  sky130_fd_sc_hd__mux2_2 is held out\n"] problems]
    lsearch -all -inline -glob $problems {sky130_fd_sc_hd__mux2_2 function*}
} -cleanup {
    file rename -force $held.saved $held
} -match glob -result {{sky130_fd_sc_hd__mux2_2 function on sky130_fd_sc_hd__mux2_2.lib (held): * (balvane:missed:map/sky130_fd_sc_hd__mux2_2/tt_025C_1v80 holds only a missing cell)}}

test map-corner-options {an unknown option or one without its value fails} -body {
    list [failure {balvane::map::corner $corner -build $build -design sampled}] \
        [failure {balvane::map::corner $corner -build}]
} -result {{unknown option -design (expected one of -root, -designs, -build, -pending, -kit)} {option -build has no value}}

test map-corner-no-library {a corner without a merged library fails} -body {
    failure {balvane::map::corner ss_100C_1v60 -build $build -designs sampled -pending [write empty_pending ""]}
} -match glob -result {no merged library */balvane_ss_100C_1v60.lib (balvane merge ss_100C_1v60 writes it)}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
