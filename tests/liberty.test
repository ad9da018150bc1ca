package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require balvane

set cases [file join [file dirname [file normalize [info script]]] cases liberty]
set scratch [file normalize [exec mktemp -d -t balvane-liberty.XXXXXX]]
set tiny [file join $cases tiny.lib]

proc case {name} {
    file join $::cases $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc parse_case {name} {
    balvane::liberty::parse_tokens [balvane::liberty::tokens [balvane::liberty::read_text [case $name]]] $name
}

# A node without its children, as {kind name value-or-args}
proc brief {node} {
    list [dict get $node kind] [dict get $node name] \
        [expr {[dict get $node kind] eq "simple" ? [dict get $node value] : [dict get $node args]}]
}

proc child {node name} {
    lindex [balvane::liberty::children $node $name] 0
}

# TOKENS AND PARSER

test liberty-tokens {comments go, a continuation joins its lines, strings stay whole} -body {
    set tokens [balvane::liberty::tokens [balvane::liberty::read_text [case statements.lib]]]
    list [lrange $tokens 0 13] [lsearch -all -inline -glob $tokens *comment*] \
        [lsearch -inline -glob $tokens {"0.01,*}] [llength $tokens]
} -result [list [list library ( statements ) \{ time_unit : {"1ns"} \; slew_derate_from_library : 0.5 \; \
    capacitive_load_unit] {} {"0.01,              1.5"} 87]

test liberty-parse {simple, complex and group statements} -body {
    set library [lindex [parse_case statements.lib] 0]
    set template [child $library lu_table_template]
    set cell [child $library cell]
    set output [lindex [balvane::liberty::children $cell pin group] 1]
    list [brief $library] [lmap node [dict get $library children] {brief $node}] \
        [lmap node [dict get $template children] {brief $node}] \
        [brief [child $cell area]] [brief $output] [brief [child [child $output timing] values]]
} -result {{group library statements} {{simple time_unit 1ns} {simple slew_derate_from_library 0.5}\
    {complex capacitive_load_unit {1 pf}} {complex define {drive_strength cell string}}\
    {group lu_table_template del_1_2_2} {group cell statements_buf}}\
    {{simple variable_1 input_net_transition} {complex index_1 {{0.01,              1.5}}}}\
    {simple area 3.75} {group pin X} {complex values {{1, 2} {3, 4}}}}

test liberty-garbled {an unclosed group, a missing ';' and an unclosed string fail} -body {
    lmap name {unclosed_group.lib missing_semicolon.lib missing_semicolon_complex.lib \
        missing_semicolon_last.lib unclosed_quote.lib} {
        failure {parse_case $name}
    }
} -result {{unclosed_group.lib: group library (unclosed) is not closed}\
    {missing_semicolon.lib: attribute time_unit has no closing ';'}\
    {missing_semicolon_complex.lib: attribute capacitive_load_unit (1 pf) has no closing ';'}\
    {missing_semicolon_last.lib: attribute time_unit has no closing ';'}\
    {liberty: a quoted string is not closed}}

test liberty-garbled-text {stray and missing tokens} -body {
    set wrong {}
    foreach {text message} [list \
        "library (x) \{ a b ; \}" "cannot parse near 'a b'" \
        "library (x) \{ a : ; \}" "attribute a has no closing ';'" \
        "library (x) \{ a : ( 1 ) ; \}" "attribute a has no closing ';'" \
        "library (x) \{ \} \}" "unexpected '\}' after the last group" \
        "library (x) \{ a : 1 ; \} extra" "cannot parse near 'extra '" \
        "library (x) \{ a (1 ; \}" "'a (' has no closing ')'"] {
        set result [failure {balvane::liberty::parse_tokens [balvane::liberty::tokens $text] text}]
        if {$result ne "text: $message"} {
            lappend wrong $text $result
        }
    }
    set wrong
} -result {}

# HEADER AND CELLS

set header [balvane::liberty::read_header $tiny]

test liberty-read-header {the header holds the library statements ahead of the first cell} -body {
    list [brief $header] [llength [balvane::liberty::children $header cell]] \
        [balvane::liberty::attribute $header time_unit] \
        [lmap node [balvane::liberty::children $header lu_table_template] {dict get $node args}] \
        [lmap node [balvane::liberty::children $header voltage_map] {dict get $node args}]
} -result {{group library tiny_tt_025C_1v80} 0 1ns {del_1_3_2 del_1_2_2 swapped_2_2 unused_4_4 driver_waveform_template}\
    {{VGND 0.0} {VNB 0.0} {VPB 1.8} {VPWR 1.8}}}

test liberty-read-cell {a cell is found by its exact name} -body {
    set cell [balvane::liberty::read_cell $tiny tiny_buf]
    list [brief $cell] [balvane::liberty::attribute $cell area] \
        [lmap pin [balvane::liberty::children $cell pin] {dict get $pin args}] \
        [failure {balvane::liberty::read_cell $tiny tiny_bu}] [failure {balvane::liberty::read_cell $tiny nokit_buf}]
} -result [list {group cell tiny_buf} 3.75 {A X} "liberty: cell tiny_bu is not in $tiny" \
    "liberty: cell nokit_buf is not in $tiny"]

test liberty-read-missing {a missing file and a file without cells} -body {
    list [failure {balvane::liberty::read_header [case nothing.lib]}] \
        [failure {balvane::liberty::read_header [case missing_semicolon.lib]}]
} -result [list "liberty: [case nothing.lib] does not exist" "liberty: [case missing_semicolon.lib] holds no cell"]

# UNITS AND THRESHOLDS

# Header with one simple attribute set or removed, or one complex one replaced
proc with_simple {header name value} {
    set children {}
    foreach node [dict get $header children] {
        if {[dict get $node name] eq $name} {
            if {$value eq ""} {
                continue
            }
            dict set node value $value
        }
        lappend children $node
    }
    dict set header children $children
}

proc with_load_unit {header args} {
    set children {}
    foreach node [dict get $header children] {
        if {[dict get $node name] eq "capacitive_load_unit"} {
            if {[llength $args] == 0} {
                continue
            }
            dict set node args $args
        }
        lappend children $node
    }
    dict set header children $children
}

test liberty-units {seconds and farads per unit} -body {
    list [balvane::liberty::units $header] \
        [balvane::liberty::units [with_load_unit [with_simple $header time_unit 10ps] 1 ff]] \
        [balvane::liberty::units [with_load_unit [with_simple $header time_unit 1us] 0.5 PF]]
} -result {{time 1e-9 capacitance 1e-12} {time 1e-11 capacitance 1e-15} {time 1e-6 capacitance 5e-13}}

test liberty-units-bad {a unit that is not understood, or missing} -body {
    list [failure {balvane::liberty::units [with_simple $header time_unit 1fs]}] \
        [failure {balvane::liberty::units [with_simple $header time_unit ns]}] \
        [failure {balvane::liberty::units [with_simple $header time_unit ""]}] \
        [failure {balvane::liberty::units [with_load_unit $header 1 nf]}] \
        [failure {balvane::liberty::units [with_load_unit $header one pf]}] \
        [failure {balvane::liberty::units [with_load_unit $header]}]
} -result {{header: time_unit '1fs' is not understood} {header: time_unit 'ns' is not understood}\
    {header: attribute time_unit is missing} {header: capacitive_load_unit '1 nf' is not understood}\
    {header: capacitive_load_unit 'one pf' is not understood} {header: capacitive_load_unit is missing}}

test liberty-thresholds {every threshold and the derate, as numbers} -body {
    balvane::liberty::thresholds $header
} -result {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0\
    output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0\
    slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0 slew_derate_from_library 1.0}

test liberty-thresholds-missing {a header that lacks one threshold, or has a word for one} -body {
    set missing {}
    foreach name $balvane::liberty::threshold_names {
        lappend missing [failure {balvane::liberty::thresholds [with_simple $header $name ""] tiny}]
    }
    list [lsort -unique [lmap message $missing {regexp {^tiny: attribute \S+ is missing$} $message}]] \
        [llength $missing] [failure {balvane::liberty::thresholds [with_simple $header slew_derate_from_library one] tiny}]
} -result {1 9 {tiny: slew_derate_from_library is 'one', not a number}}

# GRIDS

test liberty-grids {index values of every table of a timing group} -body {
    set groups [balvane::liberty::grids $header [balvane::liberty::read_cell $tiny tiny_buf] tiny_buf]
    set group [lindex $groups 0]
    list [llength $groups] [dict get $group output] [dict get $group related_pin] [dict get $group timing_sense] \
        [dict get $group timing_type] [dict get $group tables cell_rise] [dict get $group tables cell_fall] \
        [lsort [dict keys [dict get $group tables]]]
} -result {1 X A positive_unate combinational {template del_1_3_2 slews {0.01 0.1 1.5} loads {0.0005 0.2}}\
    {template del_1_2_2 slews {0.01 1.5} loads {0.0005 0.2}} {cell_fall cell_rise fall_transition rise_transition}}

test liberty-grids-scalar {a scalar table, as in a three_state_disable group, has no grid} -body {
    set group [lindex [balvane::liberty::grids $header [balvane::liberty::read_cell $tiny tiny_ebuf] tiny_ebuf] 0]
    list [dict get $group timing_type] [dict keys [dict get $group tables]]
} -result {three_state_disable cell_rise}

test liberty-grids-swapped {a template whose variables are swapped} -body {
    failure {balvane::liberty::grids $header [balvane::liberty::read_cell $tiny tiny_swapped] tiny_swapped}
} -result {tiny_swapped, cell_rise: template swapped_2_2 has variables total_output_net_capacitance input_net_transition}

# AREA

test liberty-lef-area {area from the SIZE of the exact MACRO} -body {
    list [balvane::liberty::lef_area [case tiny.lef] tiny_buf] [balvane::liberty::lef_area [case tiny.lef] tiny_buf_16]
} -result {3.7536 26.2752}

test liberty-lef-missing {a missing MACRO, a MACRO without SIZE and a missing file} -body {
    list [failure {balvane::liberty::lef_area [case tiny.lef] nokit_buf}] \
        [failure {balvane::liberty::lef_area [case tiny.lef] tiny_bu}] \
        [failure {balvane::liberty::lef_area [case tiny.lef] tiny_nosize}] \
        [failure {balvane::liberty::lef_area [case nothing.lef] tiny_buf}]
} -result [list "liberty: no MACRO nokit_buf in [case tiny.lef]" "liberty: no MACRO tiny_bu in [case tiny.lef]" \
    "liberty: no SIZE for tiny_nosize in [case tiny.lef]" "liberty: [case nothing.lef] does not exist"]

# WRITING

proc table {template slews loads values} {
    dict create template $template slews $slews loads $loads values $values
}

proc tiny_cell {name} {
    set timing [dict create related_pin A timing_sense positive_unate timing_type combinational \
        tables [dict create \
            cell_rise [table del_1_3_2 {0.01 0.1 1.5} {0.0005 0.2} {{0.1 0.5} {0.2 0.6} {0.3 0.7}}] \
            rise_transition [table del_1_3_2 {0.01 0.1 1.5} {0.0005 0.2} {{0.02 0.9} {0.05 0.95} {0.4 1.2}}] \
            cell_fall [table del_1_2_2 {0.01 1.5} {0.0005 0.2} {{0.12 0.4} {0.3 0.6}}] \
            fall_transition [table del_1_2_2 {0.01 1.5} {0.0005 0.2} {{0.02 0.7} {0.3 0.9}}]]]
    dict create name $name area 3.7536 \
        inputs [dict create A [dict create rise_capacitance 0.0021 fall_capacitance 0.0023 max_transition 1.5]] \
        outputs [dict create X [dict create function A max_capacitance 0.2 timing [list $timing]]]
}

set corner [dict create name tt_025C_1v80 vdd 1.8 temp 25]
set written [balvane::liberty::write_cell_library [file join $scratch lib tt_025C_1v80 tiny_buf.lib] \
    $header $corner [tiny_cell tiny_buf]]

test liberty-write-header {the written header: name, units, thresholds and the templates in use} -body {
    set back [balvane::liberty::read_header $written]
    list [lindex [dict get $back args] 0] [balvane::liberty::units $back] \
        [expr {[balvane::liberty::thresholds $back] eq [balvane::liberty::thresholds $header]}] \
        [lmap node [balvane::liberty::children $back lu_table_template] {dict get $node args}] \
        [balvane::liberty::attribute $back default_operating_conditions] \
        [dict get [child $back operating_conditions] args] \
        [lmap node [balvane::liberty::children $back voltage_map] {dict get $node args}]
} -result {balvane_tiny_buf_tt_025C_1v80 {time 1e-9 capacitance 1e-12} 1\
    {del_1_3_2 del_1_2_2 driver_waveform_template} tt_025C_1v80 tt_025C_1v80\
    {{VGND 0.0} {VNB 0.0} {VPB 1.8} {VPWR 1.8}}}

test liberty-write-corner {the operating conditions and supply voltages come from the corner} -body {
    set path [balvane::liberty::write_cell_library [file join $scratch lib ss_100C_1v60 tiny_buf.lib] \
        $header [dict create name ss_100C_1v60 vdd 1.6 temp 100] [tiny_cell tiny_buf]]
    set back [balvane::liberty::read_header $path]
    set conditions [child $back operating_conditions]
    list [lindex [dict get $back args] 0] \
        [lmap name {default_operating_conditions nom_voltage nom_temperature nom_process} {
            balvane::liberty::attribute $back $name
        }] \
        [dict get $conditions args] [lmap name {voltage temperature process tree_type} {
            balvane::liberty::attribute $conditions $name
        }] \
        [lmap node [balvane::liberty::children $back voltage_map] {dict get $node args}]
} -result {balvane_tiny_buf_ss_100C_1v60 {ss_100C_1v60 1.6 100 1.0} ss_100C_1v60 {1.6 100 1.0 balanced_tree}\
    {{VGND 0.0} {VNB 0.0} {VPB 1.6} {VPWR 1.6}}}

test liberty-write-cell {the written cell reads back with its values} -body {
    set back [balvane::liberty::read_cell $written tiny_buf]
    set input [lindex [balvane::liberty::children $back pin] 0]
    set output [lindex [balvane::liberty::children $back pin] 1]
    set timing [child $output timing]
    set tables {}
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        set node [child $timing $name]
        lappend tables $name [dict get $node args] [dict get [child $node index_1] args] \
            [dict get [child $node values] args]
    }
    list [balvane::liberty::attribute $back area] \
        [lmap name {capacitance rise_capacitance fall_capacitance max_transition} {balvane::liberty::attribute $input $name}] \
        [lmap name {function max_capacitance} {balvane::liberty::attribute $output $name}] \
        [lmap node [balvane::liberty::children $back pg_pin] {dict get $node args}] \
        [lmap name {related_pin timing_sense timing_type} {balvane::liberty::attribute $timing $name}] $tables \
        [lindex [balvane::liberty::grids $header $back tiny_buf] 0]
} -result {3.7536 {0.0022 0.0021 0.0023 1.5} {A 0.2} {VGND VNB VPB VPWR} {A positive_unate combinational}\
    {cell_rise del_1_3_2 {{0.01, 0.1, 1.5}} {{0.1, 0.5} {0.2, 0.6} {0.3, 0.7}}\
    rise_transition del_1_3_2 {{0.01, 0.1, 1.5}} {{0.02, 0.9} {0.05, 0.95} {0.4, 1.2}}\
    cell_fall del_1_2_2 {{0.01, 1.5}} {{0.12, 0.4} {0.3, 0.6}}\
    fall_transition del_1_2_2 {{0.01, 1.5}} {{0.02, 0.7} {0.3, 0.9}}}\
    {output X related_pin A timing_sense positive_unate timing_type combinational tables {cell_rise\
    {template del_1_3_2 slews {0.01 0.1 1.5} loads {0.0005 0.2}} cell_fall {template del_1_2_2 slews {0.01 1.5}\
    loads {0.0005 0.2}} rise_transition {template del_1_3_2 slews {0.01 0.1 1.5} loads {0.0005 0.2}}\
    fall_transition {template del_1_2_2 slews {0.01 1.5} loads {0.0005 0.2}}}}}

test liberty-write-bad {a table whose shape does not fit its index, and a template the header lacks} -body {
    set short [tiny_cell tiny_short]
    dict set short outputs X timing [list [dict replace [lindex [dict get $short outputs X timing] 0] \
        tables [dict create cell_rise [table del_1_3_2 {0.01 0.1 1.5} {0.0005 0.2} {{0.1 0.5} {0.2 0.6}}]]]]
    set narrow [tiny_cell tiny_narrow]
    dict set narrow outputs X timing [list [dict replace [lindex [dict get $narrow outputs X timing] 0] \
        tables [dict create cell_rise [table del_1_2_2 {0.01 1.5} {0.0005 0.2} {{0.1 0.5} {0.2}}]]]]
    set unknown [tiny_cell tiny_unknown]
    dict set unknown outputs X timing [list [dict replace [lindex [dict get $unknown outputs X timing] 0] \
        tables [dict create cell_rise [table nokit_2_2 {0.01 1.5} {0.0005 0.2} {{0.1 0.5} {0.2 0.6}}]]]]
    lmap cell [list $short $narrow $unknown] {
        failure {balvane::liberty::write_cell_library [file join $scratch bad.lib] $header $corner $cell}
    }
} -result {{liberty: tiny_short X cell_rise has 2 rows for 3 slews}\
    {liberty: tiny_narrow X cell_rise has a row of 1 for 2 loads}\
    {header of tiny_tt_025C_1v80: template nokit_2_2 is not in the header}}

# MERGE

test liberty-merge {cell libraries with equal headers join into one library} -body {
    set other [balvane::liberty::write_cell_library [file join $scratch lib tt_025C_1v80 tiny_inv.lib] \
        $header $corner [tiny_cell tiny_inv]]
    set merged [balvane::liberty::merge [list $other $written] [file join $scratch lib balvane_tt_025C_1v80.lib] \
        balvane_tt_025C_1v80]
    set library [lindex [balvane::liberty::parse_tokens [balvane::liberty::tokens [balvane::liberty::read_text $merged]] merged] 0]
    list [dict get $library args] [lmap node [balvane::liberty::children $library cell] {dict get $node args}] \
        [expr {[balvane::liberty::thresholds $library] eq [balvane::liberty::thresholds $header]}]
} -result {balvane_tt_025C_1v80 {tiny_buf tiny_inv} 1}

test liberty-merge-different {cell libraries with different headers do not merge} -body {
    set slow [balvane::liberty::write_cell_library [file join $scratch lib mixed tiny_inv.lib] \
        $header [dict create name tt_025C_1v80 vdd 1.6 temp 25] [tiny_cell tiny_inv]]
    list [failure {balvane::liberty::merge [list $written $slow] [file join $scratch lib mixed.lib] mixed}] \
        [failure {balvane::liberty::merge {} [file join $scratch lib none.lib] none}] [file exists [file join $scratch lib mixed.lib]]
} -result [list "liberty merge: the header of [file join $scratch lib tt_025C_1v80 tiny_buf.lib] differs from the others" \
    "liberty merge: no cell libraries for none" 0]

test liberty-merge-templates {cell libraries with different templates merge, each template once} -body {
    set narrow [tiny_cell tiny_narrow]
    dict set narrow outputs X timing [list [dict replace [lindex [dict get $narrow outputs X timing] 0] \
        tables [dict create cell_fall [table del_1_2_2 {0.01 1.5} {0.0005 0.2} {{0.12 0.4} {0.3 0.6}}]]]]
    set first [balvane::liberty::write_cell_library [file join $scratch lib narrow tiny_narrow.lib] $header $corner $narrow]
    set second [balvane::liberty::write_cell_library [file join $scratch lib narrow tiny_buf.lib] $header $corner [tiny_cell tiny_buf]]
    set merged [balvane::liberty::merge [list $first $second] [file join $scratch lib narrow.lib] narrow]
    set library [lindex [balvane::liberty::parse_tokens [balvane::liberty::tokens [balvane::liberty::read_text $merged]] merged] 0]
    lsort [lmap node [balvane::liberty::children $library lu_table_template] {dict get $node args}]
} -result {del_1_2_2 del_1_3_2 driver_waveform_template}

test liberty-merge-template-differs {a template whose index differs between two libraries fails} -body {
    set first [balvane::liberty::write_cell_library [file join $scratch lib clash tiny_buf.lib] $header $corner [tiny_cell tiny_buf]]
    set second [file join $scratch lib clash tiny_inv.lib]
    set text [balvane::liberty::read_text [balvane::liberty::write_cell_library $second $header $corner [tiny_cell tiny_inv]]]
    set channel [open $second w]
    puts -nonewline $channel [regsub {(lu_table_template \("del_1_2_2"\) \{\n[^\n]*\n[^\n]*\n        index_1 \()"[^"]*"} $text {\1"7, 8"}]
    close $channel
    failure {balvane::liberty::merge [list $first $second] [file join $scratch lib clash.lib] clash}
} -result "liberty merge: template del_1_2_2 of [file join $scratch lib clash tiny_inv.lib] differs from the others"

# OPENSTA

# OpenSTA prints its warnings and errors on standard output with the exit code 0
proc sta_read {paths} {
    set script [file join $::scratch read.tcl]
    set channel [open $script w]
    foreach path $paths {
        puts $channel [list read_liberty $path]
    }
    puts $channel {foreach cell [get_lib_cells */*] { puts "cell [get_full_name $cell]" }}
    puts $channel {puts "read done"}
    close $channel
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    list [regexp -all -inline -nocase -line {^.*(warning|error).*$} $output] [regexp -all -inline -line {^cell .*$} $output] \
        [regexp -line {^read done$} $output]
}

test liberty-opensta {OpenSTA reads the written and the merged library without a warning} -body {
    list [sta_read [list $written]] [sta_read [list [file join $scratch lib balvane_tt_025C_1v80.lib]]]
} -result {{{} {{cell balvane_tiny_buf_tt_025C_1v80/tiny_buf}} 1}\
    {{} {{cell balvane_tt_025C_1v80/tiny_buf} {cell balvane_tt_025C_1v80/tiny_inv}} 1}}

# REFINED TEMPLATES

test liberty-lsequence {index values count from 1 to the count} -body {
    list [balvane::liberty::lsequence 1] [balvane::liberty::lsequence 3] [balvane::liberty::lsequence 0]
} -result {1 {1 2 3} {}}

test liberty-lsequence-garbled {a missing, negative, fractional or octal-looking count fails} -body {
    lmap count {{} -1 x 2.5 03} {failure {balvane::liberty::lsequence $count}}
} -result {{liberty: index count '' is not a whole number} {liberty: index count '-1' is not a whole number}\
    {liberty: index count 'x' is not a whole number} {liberty: index count '2.5' is not a whole number}\
    {liberty: index count '03' is not a whole number}}

# A refined grid has a shape the kit has no template for, so the writer makes
# one whose index values are only placeholders for the count.
test liberty-write-refined-template {a written template has one index value per table row and column} -body {
    set refined [tiny_cell tiny_refined]
    dict set refined outputs X timing [list [dict replace [lindex [dict get $refined outputs X timing] 0] \
        tables [dict create \
            cell_rise [table balvane_del_3_4 {0.01 0.1 1.5} {0.0005 0.01 0.05 0.2} \
                {{0.1 0.2 0.3 0.5} {0.2 0.3 0.4 0.6} {0.3 0.4 0.5 0.7}}] \
            rise_transition [table balvane_del_3_4 {0.01 0.1 1.5} {0.0005 0.01 0.05 0.2} \
                {{0.02 0.1 0.4 0.9} {0.05 0.12 0.42 0.95} {0.4 0.5 0.8 1.2}}] \
            cell_fall [table balvane_del_5_2 {0.01 0.1 0.5 1.0 1.5} {0.0005 0.2} \
                {{0.12 0.4} {0.2 0.45} {0.25 0.5} {0.28 0.55} {0.3 0.6}}] \
            fall_transition [table balvane_del_5_2 {0.01 0.1 0.5 1.0 1.5} {0.0005 0.2} \
                {{0.02 0.7} {0.05 0.72} {0.15 0.78} {0.25 0.84} {0.3 0.9}}]]]]
    set path [balvane::liberty::write_cell_library [file join $scratch lib refined tiny_refined.lib] \
        $header $corner $refined]
    set back [balvane::liberty::read_header $path]
    set timing [child [lindex [balvane::liberty::children [balvane::liberty::read_cell $path tiny_refined] pin] 1] timing]
    set shapes {}
    foreach table {cell_rise cell_fall} {
        set node [child $timing $table]
        set template [lindex [dict get $node args] 0]
        set rows [dict get [child $node values] args]
        lappend shapes $template [balvane::liberty::template_size $back $template] \
            [list [llength $rows] [llength [balvane::liberty::numbers [lindex $rows 0] $table]]]
    }
    set templates {}
    foreach node [balvane::liberty::children $back lu_table_template] {
        if {[string match balvane_* [dict get $node args]]} {
            lappend templates [dict get $node args] [dict get [child $node index_1] args] \
                [dict get [child $node index_2] args]
        }
    }
    list $shapes $templates [sta_read [list $path]]
} -result {{balvane_del_3_4 {3 4} {3 4} balvane_del_5_2 {5 2} {5 2}}\
    {balvane_del_3_4 {{1, 2, 3}} {{1, 2, 3, 4}} balvane_del_5_2 {{1, 2, 3, 4, 5}} {{1, 2}}}\
    {{} {{cell balvane_tiny_refined_tt_025C_1v80/tiny_refined}} 1}}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
