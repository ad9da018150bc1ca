namespace eval balvane::map {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable seconds 300                ;# time-out of one Yosys or OpenSTA run
    variable period 100                 ;# virtual clock, in library time units

    # Yosys gate types: input ports, output functions and, for a tri-state
    # gate, the condition under which each output is high impedance
    variable gates {
        $_BUF_    {{A} {Y A}}
        $_NOT_    {{A} {Y !A}}
        $_AND_    {{A B} {Y A&B}}
        $_NAND_   {{A B} {Y !(A&B)}}
        $_OR_     {{A B} {Y A|B}}
        $_NOR_    {{A B} {Y !(A|B)}}
        $_XOR_    {{A B} {Y A^B}}
        $_XNOR_   {{A B} {Y !(A^B)}}
        $_ANDNOT_ {{A B} {Y A&!B}}
        $_ORNOT_  {{A B} {Y A|!B}}
        $_MUX_    {{A B S} {Y (A&!S)|(B&S)}}
        $fa       {{A B C} {X (A&B)|(A&C)|(B&C) Y A^B^C}}
        $_TBUF_   {{A E} {Y A} {Y !E}}
    }
}

proc balvane::map::Fail {message {code FAIL}} {
    return -code error -errorcode [list BALVANE MAP {*}$code] $message
}

proc balvane::map::Name {what name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        Fail "$what \"$name\" is not a plain Verilog name"
    }
}

# LIBERTY

# A dict: name, path, node (the parsed library group), cells, slew and load.
# Each cell is a dict: area, inputs (pin -> capacitance), outputs (pin ->
# function) and three_state (pin -> expression). The slew is the greatest
# first slew index of any delay or transition table, and the load the
# greatest input capacitance, both in the library's units.
proc balvane::map::read_library {path} {
    if {![file isfile $path]} {
        Fail "library $path does not exist"
    }
    if {[catch {balvane::liberty::parse_tokens \
            [balvane::liberty::tokens [balvane::liberty::read_text $path]] $path} nodes]} {
        Fail "library $path is garbled: $nodes"
    }
    set node [lindex $nodes 0]
    if {[llength $nodes] != 1 || [dict get $node kind] ne "group" || [dict get $node name] ne "library"} {
        Fail "$path does not hold exactly one library group"
    }
    set name [lindex [dict get $node args] 0]

    set templates [dict create]
    foreach template [balvane::liberty::children $node lu_table_template group] {
        dict set templates [lindex [dict get $template args] 0] $template
    }

    set cells [dict create]
    set slews {}
    set loads {}
    foreach group [balvane::liberty::children $node cell group] {
        set cell [lindex [dict get $group args] 0]
        Name "cell of $name" $cell
        if {[dict exists $cells $cell]} {
            Fail "library $name holds cell $cell twice"
        }
        dict set cells $cell [ReadCell $group "library $name, cell $cell"]
        lappend loads {*}[dict values [dict get $cells $cell inputs]]
        lappend slews {*}[FirstSlews $group $templates "library $name, cell $cell"]
    }
    if {[dict size $cells] == 0} {
        Fail "library $name holds no cell"
    }
    dict create name $name path $path node $node cells $cells \
        slew [expr {[llength $slews] ? [tcl::mathfunc::max {*}$slews] : ""}] \
        load [expr {[llength $loads] ? [tcl::mathfunc::max {*}$loads] : ""}]
}

proc balvane::map::ReadCell {group label} {
    set area [balvane::liberty::attribute $group area]
    if {![string is double -strict $area]} {
        Fail "$label has no area"
    }
    set inputs [dict create]
    set outputs [dict create]
    set three_states [dict create]
    foreach pin [balvane::liberty::children $group pin group] {
        foreach name [dict get $pin args] {
            Name "pin of $label" $name
            set direction [balvane::liberty::attribute $pin direction]
            switch -- $direction {
                input {
                    set capacitance [balvane::liberty::attribute $pin capacitance]
                    if {![string is double -strict $capacitance]} {
                        Fail "$label, pin $name has no capacitance"
                    }
                    dict set inputs $name $capacitance
                }
                output {
                    set function [balvane::liberty::attribute $pin function]
                    if {$function eq ""} {
                        Fail "$label, pin $name has no function"
                    }
                    dict set outputs $name $function
                    set enable [balvane::liberty::attribute $pin three_state]
                    if {$enable ne ""} {
                        dict set three_states $name $enable
                    }
                }
                default {
                    Fail "$label, pin $name has direction \"$direction\", not input or output"
                }
            }
        }
    }
    if {[dict size $outputs] == 0} {
        Fail "$label has no output pin"
    }
    foreach expressions [list $outputs $three_states] suffix {"" ", three_state"} {
        dict for {pin expression} $expressions {
            if {[catch {balvane::arcs::pins $expression} used]} {
                Fail "$label, pin $pin$suffix: $used"
            }
            foreach input $used {
                if {![dict exists $inputs $input]} {
                    Fail "$label, pin $pin$suffix: \"$expression\" uses $input, which is not an input"
                }
            }
        }
    }
    dict create area $area inputs $inputs outputs $outputs three_state $three_states
}

proc balvane::map::FirstSlews {group templates label} {
    set slews {}
    foreach pin [balvane::liberty::children $group pin group] {
        foreach timing [balvane::liberty::children $pin timing group] {
            foreach kind {cell_rise cell_fall rise_transition fall_transition} {
                foreach table [balvane::liberty::children $timing $kind group] {
                    set index [lindex [balvane::liberty::children $table index_1 complex] 0]
                    set template [lindex [dict get $table args] 0]
                    if {$index eq "" && [dict exists $templates $template]} {
                        set index [lindex [balvane::liberty::children [dict get $templates $template] index_1 complex] 0]
                    }
                    if {$index eq ""} {
                        continue
                    }
                    if {[catch {balvane::liberty::numbers [lindex [dict get $index args] 0] "$label, $kind index_1"} values]} {
                        Fail $values
                    }
                    if {[llength $values]} {
                        lappend slews [lindex $values 0]
                    }
                }
            }
        }
    }
    return $slews
}

# GATES

proc balvane::map::Permutations {items} {
    if {[llength $items] <= 1} {
        return [list $items]
    }
    set result {}
    foreach item $items {
        foreach rest [Permutations [lsearch -all -inline -exact -not $items $item]] {
            lappend result [linsert $rest 0 $item]
        }
    }
    return $result
}

# Every subset of ITEMS, the smallest first
proc balvane::map::Subsets {items} {
    set subsets [list {}]
    foreach item $items {
        foreach subset $subsets {
            lappend subsets [linsert $subset end $item]
        }
    }
    lsort -command {apply {{a b} {expr {[llength $a] - [llength $b]}}}} $subsets
}

# How CELL takes the ports of GATE, as {pins inverted}: a dict port -> pin
# and the input ports that reach their pin through an inverter. Empty when
# no order of the pins gives the gate's truth table. An output compares as
# z while its three_state expression is true, whatever its function gives.
# Only the inputs of a tri-state gate may be inverted, because the kit
# drives high impedance on an active-low enable (TE_B) where Yosys's $_TBUF_
# has an active-high one.
proc balvane::map::Match {gate cell} {
    lassign $gate ports functions conditions
    set pins [dict keys [dict get $cell inputs]]
    set outputs [dict keys [dict get $cell outputs]]
    set three_state [dict get $cell three_state]
    if {[llength $pins] != [llength $ports] || [llength $outputs] != [dict size $functions]
        || [dict size $three_state] != [dict size $conditions]} {
        return ""
    }
    set inversions [list {}]
    if {[dict size $conditions]} {
        set inversions [Subsets $ports]
    }
    set count [llength $ports]
    foreach inverted $inversions {
        foreach order [Permutations $pins] {
            foreach output_order [Permutations $outputs] {
                set same 1
                for {set code 0} {$same && $code < (1 << $count)} {incr code} {
                    set port_values [dict create]
                    set pin_values [dict create]
                    set bit [expr {$count - 1}]
                    foreach port $ports pin $order {
                        set value [expr {($code >> $bit) & 1}]
                        dict set port_values $port $value
                        dict set pin_values $pin [expr {$port in $inverted ? !$value : $value}]
                        incr bit -1
                    }
                    foreach {port function} $functions output $output_order {
                        if {[Value $function $conditions $port $port_values]
                            ne [Value [dict get $cell outputs $output] $three_state $output $pin_values]} {
                            set same 0
                            break
                        }
                    }
                }
                if {$same} {
                    set map [dict create]
                    foreach port $ports pin $order {
                        dict set map $port $pin
                    }
                    foreach port [dict keys $functions] output $output_order {
                        dict set map $port $output
                    }
                    return [list $map $inverted]
                }
            }
        }
    }
    return ""
}

# The value of FUNCTION, or z while the three_state expression of OUTPUT
# in CONDITIONS is true
proc balvane::map::Value {function conditions output values} {
    if {[dict exists $conditions $output] && [balvane::arcs::evaluate [dict get $conditions $output] $values]} {
        return z
    }
    balvane::arcs::evaluate $function $values
}

# The cell that each Yosys gate type maps to, as a dict gate -> {cell pins
# inverted}. Of several cells with the gate's function the one with the
# fewest inverters is taken, then the one of least area, and of equal areas
# the first by name.
proc balvane::map::choices {library} {
    variable gates
    set cells [dict get $library cells]
    set result [dict create]
    dict for {gate definition} $gates {
        set best ""
        foreach cell [lsort [dict keys $cells]] {
            set match [Match $definition [dict get $cells $cell]]
            if {$match eq ""} {
                continue
            }
            set cost [list [llength [lindex $match 1]] [dict get $cells $cell area]]
            if {$best eq "" || [Cheaper $cost $best_cost]} {
                set best [list $cell {*}$match]
                set best_cost $cost
            }
        }
        if {$best ne ""} {
            dict set result $gate $best
        }
    }
    return $result
}

proc balvane::map::Cheaper {cost other} {
    lassign $cost inverters area
    lassign $other other_inverters other_area
    expr {$inverters < $other_inverters || ($inverters == $other_inverters && $area < $other_area)}
}

# Cells that Yosys builds from two gates or more. Only these go to extract:
# a needle with no gate, as a buffer's function gives, matches anywhere and
# leaves a cell with open pins. Three-state cells are left out, because the
# front end has already mapped every tri-state buffer.
proc balvane::map::needles {library} {
    set result {}
    dict for {cell data} [dict get $library cells] {
        if {[dict size [dict get $data three_state]]} {
            continue
        }
        set operators 0
        foreach function [dict values [dict get $data outputs]] {
            incr operators [regexp -all {[!&|^]} $function]
        }
        if {$operators >= 2} {
            lappend result $cell
        }
    }
    return $result
}

proc balvane::map::gates_verilog {choices} {
    variable gates
    set text ""
    dict for {gate choice} $choices {
        lassign $choice cell pins inverted
        lassign [dict get $gates $gate] ports functions
        set outputs [dict keys $functions]
        if {$gate eq {$fa}} {
            set connections [lmap port [concat $ports $outputs] {
                string cat .[dict get $pins $port] ($port\[index\])
            }]
            append text "module \\\$fa ([join [concat $ports $outputs] {, }]);\n"
            append text "    parameter WIDTH = 1;\n"
            append text "    input \[WIDTH-1:0\] [join $ports {, }];\n"
            append text "    output \[WIDTH-1:0\] [join $outputs {, }];\n"
            append text "    genvar index;\n"
            append text "    generate\n"
            append text "        for (index = 0; index < WIDTH; index = index + 1) begin : slice\n"
            append text "            $cell cell ([join $connections {, }]);\n"
            append text "        end\n"
            append text "    endgenerate\n"
            append text "endmodule\n\n"
            continue
        }
        set connections [lmap port [concat $ports $outputs] {
            string cat .[dict get $pins $port] ($port[expr {$port in $inverted ? "_inverted" : ""}])
        }]
        append text "module \\$gate (input [join $ports {, }], output [join $outputs {, }]);\n"
        foreach port $inverted {
            append text "    wire ${port}_inverted;\n"
            append text "    \\\$_NOT_ ${port}_inverter (.A($port), .Y(${port}_inverted));\n"
        }
        append text "    $cell _TECHMAP_REPLACE_ ([join $connections {, }]);\n"
        append text "endmodule\n\n"
    }
    return $text
}

# A design of the cell's own function, named CELL_function. A three-state
# output drives z while its three_state expression is true.
proc balvane::map::cell_verilog {cell data} {
    set text "module ${cell}_function (input [join [dict keys [dict get $data inputs]] {, }],\
        output [join [dict keys [dict get $data outputs]] {, }]);\n"
    dict for {pin function} [dict get $data outputs] {
        set expression [Expression $function]
        if {[dict exists $data three_state $pin]} {
            set expression "[Expression [dict get $data three_state $pin]] ? 1'bz : $expression"
        }
        append text "    assign $pin = $expression;\n"
    }
    append text "endmodule\n"
    return $text
}

# The parser's expression is fully parenthesised, so Liberty's precedence of
# ^ over & survives in Verilog.
proc balvane::map::Expression {function} {
    set expression [lindex [balvane::arcs::Compile $function] 1]
    regsub -all {\$bit\(([A-Za-z_][A-Za-z0-9_]*)\)} $expression {\1} expression
    string map {! ~} $expression
}

# TOOLS

proc balvane::map::Write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc balvane::map::Template {name values} {
    variable root
    set path [file join $root {*}$name]
    if {![file isfile $path]} {
        Fail "template $path does not exist"
    }
    string map $values [balvane::liberty::read_text $path]
}

proc balvane::map::Tail {path {count 5}} {
    if {![file readable $path]} {
        return ""
    }
    set lines [split [string trimright [balvane::liberty::read_text $path]] \n]
    join [lrange $lines end-[expr {$count - 1}] end] \n
}

# Runs TOOL with its output in LOG and returns its exit status. A missing
# tool and a time-out fail.
proc balvane::map::Run {tool arguments log} {
    variable seconds
    foreach program [list env timeout $tool] {
        if {[auto_execok $program] eq ""} {
            Fail "$program is not installed"
        }
    }
    set status [catch {exec env OMP_NUM_THREADS=1 timeout $seconds $tool {*}$arguments </dev/null >& $log} message options]
    if {!$status} {
        return 0
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        Fail "$tool could not run: $message"
    }
    if {[lindex $code 2] == 124} {
        Fail "$tool timed out after $seconds s (log $log)"
    }
    return [lindex $code 2]
}

proc balvane::map::Warning {log} {
    FirstWarning [balvane::liberty::read_text $log]
}

proc balvane::map::FirstWarning {text} {
    set lines [regexp -all -inline -line -nocase {^.*\m(?:warning|error)s?\M.*$} $text]
    return [string trim [lindex $lines 0]]
}

proc balvane::map::Yosys {script text folder} {
    set path [Write [file join $folder $script.ys] $text]
    set log [file join $folder $script.log]
    set status [Run yosys [list -s $path] $log]
    if {$status} {
        set error [lindex [regexp -all -inline -line {^.*ERROR:.*$} [balvane::liberty::read_text $log]] 0]
        if {$error eq ""} {
            set error [Tail $log]
        }
        Fail "yosys $script exited with $status: $error (log $log)" [list YOSYS $script]
    }

    # read_verilog warns on every z constant that its tri-state support is
    # limited. These notices, and the count that they alone make up, are let
    # through, because tribuf and the proof take up each tri-state driver.
    set text [balvane::liberty::read_text $log]
    set notice {^[^\n]*: Warning: Yosys has only limited support for tri-state logic at the moment\.$}
    set notices [regsub -all -line $notice $text "" text]
    if {$notices} {
        regsub -line "^Warnings: 1 unique messages?, $notices total\$" $text "" text
    }
    set warning [FirstWarning $text]
    if {$warning ne ""} {
        Fail "yosys $script: $warning (log $log)"
    }
    return $log
}

proc balvane::map::Quoted {files} {
    join [lmap file $files {string cat \" [file normalize $file] \"}] " "
}

proc balvane::map::Module {path top} {
    package require json
    if {[catch {json::json2dict [balvane::liberty::read_text $path]} design]} {
        Fail "$path is not a Yosys JSON file: $design"
    }
    if {![dict exists $design modules $top]} {
        Fail "$path holds no module $top"
    }
    dict get $design modules $top
}

# Instances of module TOP in a Yosys JSON file, as a list of {name type}.
proc balvane::map::Instances {path top} {
    set module [Module $path $top]
    set instances {}
    if {[dict exists $module cells]} {
        dict for {name cell} [dict get $module cells] {
            lappend instances [list $name [dict get $cell type]]
        }
    }
    return $instances
}

proc balvane::map::Counts {instances} {
    set counts [dict create]
    foreach instance $instances {
        dict incr counts [lindex $instance 1]
    }
    return $counts
}

# MAPPING

# Yosys run of TOP from FILES onto LIBRARY in FOLDER. Returns a dict: front
# (instances after the front end), mapped (instances after mapping) and
# netlist.
proc balvane::map::Synthesise {library files top folder} {
    variable gates
    set choices [choices $library]
    set needles [needles $library]
    set others [lmap cell [dict keys [dict get $library cells]] {
        if {$cell in $needles} continue
        set cell
    }]

    # Tri-state buffers are mapped in the front end, before its clean-up, so
    # that an inverter which a cell's enable needs cancels one that the
    # design already has (te_b ? 1'bz : a puts te_b straight on TE_B).
    set three_state_choices [dict filter $choices script {gate choice} {
        expr {[llength [dict get $gates $gate]] == 3}
    }]
    set three_state ""
    if {[dict size $three_state_choices]} {
        set path [Write [file join $folder three_state_gates.v] [gates_verilog $three_state_choices]]
        set three_state "techmap -map \"$path\"\nopt_expr t:\$_NOT_"
    }
    set gate_map [Write [file join $folder gates.v] [gates_verilog [dict remove $choices {*}[dict keys $three_state_choices]]]]
    set values [list @LIBERTY@ [file normalize [dict get $library path]] \
        @DELETE@ [expr {[llength $others] ? "delete [join $others]" : ""}] \
        @VERILOG@ [Quoted $files] @TOP@ $top \
        @THREE_STATE@ $three_state \
        @FRONT@ [file join $folder front.json] \
        @EXTRACT@ [expr {[llength $needles] ? "extract -map %cells" : ""}] \
        @GATES@ $gate_map \
        @RESULT@ [file join $folder result.json] \
        @NETLIST@ [file join $folder mapped.v]]
    Yosys map [Template {synth map.ys} $values] $folder
    dict create front [Instances [file join $folder front.json] $top] \
        mapped [Instances [file join $folder result.json] $top] \
        netlist [file join $folder mapped.v]
}

# Reads NETLIST back and fails on an instance of a cell from outside
# LIBRARY. Yosys gates (types starting with $, or \$ as write_verilog
# escapes them) are returned for the caller to explain.
proc balvane::map::check_netlist {netlist top library folder} {
    if {![file isfile $netlist]} {
        Fail "mapped netlist $netlist does not exist"
    }
    set json [file join $folder readback.json]
    Yosys readback [Template {synth readback.ys} [list @NETLIST@ [file normalize $netlist] @JSON@ $json]] $folder

    # An assign between ports or to a constant leaves a port with no cell
    # to drive it, which OpenSTA accepts without a word. Yosys numbers nets
    # from 2 and writes the constants as "0", "1", "x" and "z", which the
    # JSON reader turns into plain words.
    set owners [dict create]
    set ports [dict create]
    if {[dict exists [Module $json $top] ports]} {
        set ports [dict get [Module $json $top] ports]
    }
    dict for {port data} $ports {
        foreach bit [dict get $data bits] {
            if {$bit in {0 1 x z}} {
                Fail "mapped netlist $netlist ties port $port to the constant $bit"
            }
            if {[dict exists $owners $bit]} {
                Fail "mapped netlist $netlist joins ports [dict get $owners $bit] and $port with no cell between"
            }
            dict set owners $bit $port
        }
    }

    set instances [Instances $json $top]
    if {[llength $instances] == 0} {
        Fail "mapped netlist $netlist holds no instance"
    }
    set foreign {}
    foreach instance $instances {
        lassign $instance name type
        if {[string match {$*} $type] || [string match {\\$*} $type]} {
            continue
        }
        if {![dict exists $library cells $type]} {
            lappend foreign "$type ($name)"
        }
    }
    if {[llength $foreign]} {
        Fail "mapped netlist $netlist holds [join $foreign {, }], not in library [dict get $library name]"
    }
    return $instances
}

proc balvane::map::KitLibrary {kit folder} {
    set text "library (kit_functions) \{\n"
    dict for {cell data} $kit {
        append text "    cell ($cell) \{\n        area : 1 ;\n"
        foreach pin [dict get $data inputs] {
            append text "        pin ($pin) \{\n            direction : input ;\n            capacitance : 0 ;\n        \}\n"
        }
        dict for {pin function} [dict get $data outputs] {
            append text "        pin ($pin) \{\n            direction : output ;\n            function : \"$function\" ;\n"
            if {[dict exists $data three_state $pin]} {
                append text "            three_state : \"[dict get $data three_state $pin]\" ;\n"
            }
            append text "        \}\n"
        }
        append text "    \}\n"
    }
    append text "\}\n"
    read_library [Write [file join $folder kit_functions.lib] $text]
}

# Why LIBRARY left Yosys gates: the design is mapped onto the functions of
# the kit's cell list, and each kit cell that it takes there and LIBRARY
# lacks is named. Returns {lacking reason}.
proc balvane::map::Lacking {library front leftovers files top folder kit} {
    set kit_library [KitLibrary $kit $folder]
    set kit_choices [choices $kit_library]
    set kit_mapping [Synthesise $kit_library $files $top $folder]
    set used [dict keys [Counts [dict get $kit_mapping mapped]]]
    set gates [dict keys [Counts $front]]
    set name [dict get $library name]

    set lacking {}
    set reasons {}
    foreach cell [dict keys $kit] {
        if {$cell ni $used || [dict exists $library cells $cell]} {
            continue
        }
        set needs {}
        dict for {gate choice} $kit_choices {
            if {$gate in $gates && [lindex $choice 0] eq $cell} {
                lappend needs $gate
            }
        }
        if {[llength $needs] == 0} {
            set outputs [dict get $kit $cell outputs]
            dict for {pin function} $outputs {
                if {[dict exists $kit $cell three_state $pin]} {
                    append function " with three_state [dict get $kit $cell three_state $pin]"
                }
                lappend needs [expr {[dict size $outputs] == 1 ? $function : "$pin = $function"}]
            }
        }
        lappend lacking $cell
        lappend reasons "$name lacks $cell, which the design needs for [join $needs { and }]"
    }
    foreach gate $used {
        if {[string index $gate 0] eq "\$"} {
            lappend reasons "no listed cell has $gate"
        }
    }
    if {[llength $reasons] == 0} {
        lappend reasons "$name leaves [join $leftovers {, }] unmapped, though it holds every listed cell the design needs"
    }
    list $lacking [join $reasons "; "]
}

# A SAT proof that NETLIST equals TOP from FILES. A failure names the cause
# where the log shows it: a counterexample, an output that only one side
# drives through a tri-state buffer, or a tri-state driver that the proof
# cannot take up.
proc balvane::map::equivalent {library files top netlist folder} {
    variable root
    set three_state [file join $root synth three_state.v]
    if {![file isfile $three_state]} {
        Fail "techmap file $three_state does not exist"
    }
    set values [list @VERILOG@ [Quoted $files] @TOP@ $top \
        @LIBERTY@ [file normalize [dict get $library path]] @NETLIST@ [file normalize $netlist] \
        @THREE_STATE@ $three_state]
    set log [file join $folder equivalence.log]
    try {
        Yosys equivalence [Template {synth equivalence.ys} $values] $folder
    } trap {BALVANE MAP YOSYS equivalence} {message} {
        set text [balvane::liberty::read_text $log]
        if {[regexp {proof did fail} $text]} {
            Fail "the mapped netlist of $top differs from the design (counterexample in $log)"
        }
        if {[regexp {No matching port in (gold|gate) module was found for \\?(\S+)_driver\.enable} $text -> side port]} {
            set driver [dict get {gold "mapped netlist" gate design} $side]
            Fail "the mapped netlist of $top differs from the design: only the $driver drives $port\
                through a tri-state buffer (log $log)"
        }
        if {[regexp -line {^Warning: multiple conflicting drivers for (\S+):$} $text -> net]} {
            Fail "$net has more than one driver, which the proof of $top does not cover (log $log)"
        }
        if {[regexp {Assertion failed: selection is not empty} $text]} {
            Fail "a tri-state buffer of $top or of its mapped netlist drives a net that is not\
                an output port or is read by a cell, which the proof does not cover (log $log)"
        }
        Fail $message
    }
}

# OPENSTA

# Longest path of the mapped netlist, with every input driven at the
# library's slew and every output loaded with its load. Returns a dict:
# start, end, delay, points (a list of {pin type edge}) and report.
proc balvane::map::longest_path {library netlist top folder} {
    variable period
    foreach value {slew load} what {"no delay table" "no input capacitance"} {
        if {[dict get $library $value] eq ""} {
            Fail "library [dict get $library name] has $what"
        }
    }
    set values [list @LIBERTY@ [file normalize [dict get $library path]] @NETLIST@ [file normalize $netlist] \
        @TOP@ $top @PERIOD@ $period @SLEW@ [dict get $library slew] @LOAD@ [dict get $library load]]
    set script [Write [file join $folder sta.tcl] [Template {sta longest_path.tcl} $values]]
    set log [file join $folder sta.log]
    set status [Run sta [list -no_init -no_splash -exit $script] $log]
    if {$status} {
        Fail "OpenSTA exited with $status: [Tail $log] (log $log)"
    }
    set warning [Warning $log]
    if {$warning ne ""} {
        Fail "OpenSTA: $warning (log $log)"
    }
    parse_report [balvane::liberty::read_text $log] $log
}

proc balvane::map::parse_report {report label} {
    if {[regexp -line {^No paths found\.} $report]} {
        Fail "OpenSTA found no path ($label)"
    }
    if {![regexp -line {^Startpoint: (\S+) \(.*\)$} $report -> start]
        || ![regexp -line {^Endpoint: (\S+) \(.*\)$} $report -> end]
        || ![regexp -line {^\s*(-?[0-9]+\.[0-9]+)\s+data arrival time$} $report -> delay]} {
        Fail "OpenSTA report not understood: no start, end or arrival time ($label)"
    }
    set body [string range $report 0 [string first "data arrival time" $report]]
    set points {}
    foreach {- edge pin type} [regexp -all -inline -line {^[-0-9. ]*\s([\^v]) (\S+) \(([^)]+)\)$} $body] {
        lappend points [list $pin $type [expr {$edge eq "^" ? "rise" : "fall"}]]
    }
    if {[llength $points] < 2 || [lindex $points 0 0] ne $start || [lindex $points end 0] ne $end} {
        Fail "OpenSTA report not understood: the path from $start to $end is not listed ($label)"
    }
    dict create start $start end $end delay $delay points $points report $report
}

# ONE MAPPING

# Maps TOP from the Verilog FILES onto the library at LIBERTY in FOLDER and
# times it. KIT is the cell list that names a missing cell. A failure is an
# error, with the error code {BALVANE MAP LACKS CELL...} when the library
# lacks kit cells.
proc balvane::map::design {liberty files top folder kit} {
    file delete -force $folder
    file mkdir $folder
    foreach file $files {
        if {![file isfile $file]} {
            Fail "design file $file does not exist"
        }
    }
    set library [read_library $liberty]
    set mapping [Synthesise $library $files $top $folder]
    set leftovers [lsort -unique [lmap instance [dict get $mapping mapped] {
        set type [lindex $instance 1]
        if {[string index $type 0] ne "\$"} continue
        set type
    }]]
    if {[llength $leftovers]} {
        lassign [Lacking $library [dict get $mapping front] $leftovers $files $top \
            [file join $folder kit] $kit] lacking reason
        Fail $reason [list LACKS {*}$lacking]
    }
    set instances [check_netlist [dict get $mapping netlist] $top $library $folder]
    equivalent $library $files $top [dict get $mapping netlist] $folder
    if {[catch {balvane::liberty::units [dict get $library node] "library [dict get $library name]"} units]} {
        Fail $units
    }
    set timing [longest_path $library [dict get $mapping netlist] $top $folder]
    dict merge $timing [dict create library [dict get $library name] cells [Counts $instances] \
        slew [dict get $library slew] load [dict get $library load] \
        netlist [dict get $mapping netlist] units $units]
}

# ONE CORNER

proc balvane::map::Jobs {corner designs build cases out} {
    set merged [file join $build lib balvane_$corner.lib]
    if {![file isfile $merged]} {
        Fail "no merged library $merged (balvane merge $corner writes it)"
    }
    set jobs {}
    foreach design $designs {
        Name design $design
        set file [file join $cases $design.v]
        if {![file isfile $file]} {
            Fail "design $design has no file $file"
        }
        lappend jobs [dict create design $design liberty $merged label [file rootname [file tail $merged]] \
            files [list $file] top $design folder [file join $out $design] cell ""]
    }
    set seen {}
    foreach {kind folder} [list written [file join $build lib $corner] held [file join $build held $corner]] {
        foreach path [lsort [glob -nocomplain -directory $folder *.lib]] {
            set cell [file rootname [file tail $path]]
            if {$cell in $seen} {
                Fail "$cell is both written and held at $corner"
            }
            lappend seen $cell
            set label [file tail $path]
            if {$kind eq "held"} {
                append label " (held)"
            }
            lappend jobs [dict create design $cell liberty $path label $label \
                files [list [file join $out designs $cell.v]] top ${cell}_function \
                folder [file join $out $kind.$cell] cell $cell]
        }
    }
    if {[llength $seen] == 0} {
        Fail "no cell library under [file join $build lib $corner] or [file join $build held $corner]"
    }
    return $jobs
}

proc balvane::map::Row {cells} {
    return "| [join [lmap cell $cells {string map {| \\|} $cell}] { | }] |"
}

# Maps each design onto the merged library of CORNER and every cell library
# onto its own function. Returns a dict: table (markdown), rows and problems
# (failures that no pending row holds, and pending rows that hold nothing).
# A pending row holds only a library that lacks cells, and only when its
# reason names each of them.
proc balvane::map::corner {corner args} {
    variable root
    set options [balvane::flow::options [dict create -root $root -designs {sampled adder} \
        -build "" -pending "" -kit ""] $args]
    set base [dict get $options -root]
    foreach {name default} [list -build build -pending {signoff pending} -kit {spec cells.tcl}] {
        if {[dict get $options $name] eq ""} {
            dict set options $name [file join $base {*}$default]
        }
    }
    set build [dict get $options -build]
    set kit [balvane::spec::read_cells [dict get $options -kit]]
    set pending [dict create]
    foreach row [balvane::pending::read [dict get $options -pending]] {
        lassign $row key reason
        if {[regexp {^balvane:missed:(map/[^/]+/(.+))$} $key -> item row_corner] && $row_corner eq $corner} {
            dict set pending $item $reason
        }
    }

    set out [file join $build map $corner]
    set jobs [Jobs $corner [dict get $options -designs] $build [file join $base tests cases map] $out]
    file delete -force $out
    file mkdir $out

    set rows {}
    set problems {}
    set table [list [Row {design library result "cells used" "input slew (ns)" "output load (pF)" "longest path or reason"}] \
        [Row {--- --- --- --- --- --- ---}]]
    foreach job $jobs {
        dict with job {}
        set item map/$design/$corner
        set shown [expr {$cell eq "" ? $design : "$cell function"}]
        try {
            if {$cell ne ""} {
                set data [dict get [read_library $liberty] cells $cell]
                Write [lindex $files 0] [cell_verilog $cell $data]
            }
            set result [design $liberty $files $top $folder $kit]
        } trap {BALVANE MAP} {message failure} {
            set code [dict get $failure -errorcode]
            set lacking [lrange $code 3 end]
            set outcome fail
            if {[dict exists $pending $item] && [lindex $code 2] ne "LACKS"} {
                lappend problems "$shown on $label: $message (balvane:missed:$item holds only a missing cell)"
            } elseif {[dict exists $pending $item]} {
                set unnamed [lmap name $lacking {
                    if {[string first $name [dict get $pending $item]] >= 0} continue
                    set name
                }]
                if {[llength $unnamed]} {
                    lappend problems "$shown on $label: $message (balvane:missed:$item does not name [join $unnamed {, }])"
                } else {
                    set outcome "fail, held by pending"
                }
            } else {
                lappend problems "$shown on $label: $message"
            }
            lappend rows [dict create design $design library $label result $outcome reason $message]
            lappend table [Row [list $shown $label $outcome "" "" "" $message]]
            continue
        }

        set scale [dict get $result units]
        set slew [format %.6g [expr {[dict get $result slew] * [dict get $scale time] / 1e-9}]]
        set load [format %.6g [expr {[dict get $result load] * [dict get $scale capacitance] / 1e-12}]]
        set delay [format %.6g [expr {[dict get $result delay] * [dict get $scale time] / 1e-9}]]
        set used [join [lmap {type count} [dict get $result cells] {string cat "$count $type"}] {, }]
        set path "[dict get $result start] to [dict get $result end], $delay ns"
        if {[dict exists $pending $item]} {
            lappend problems "balvane:missed:$item stands on the pending list, but $shown maps on $label; remove the row"
        }
        lappend rows [dict merge $result [dict create design $design library $label result pass]]
        lappend table [Row [list $shown $label pass $used $slew $load $path]]
    }

    set text [join $table \n]
    Write [file join $out summary.md] "$text\n"
    dict create table $text rows $rows problems $problems
}
