namespace eval balvane::liberty {
    variable header_simple {
        delay_model time_unit voltage_unit current_unit pulling_resistance_unit
        leakage_power_unit nom_process nom_temperature nom_voltage
        default_operating_conditions
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable threshold_names {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library
    }
    variable parsed [dict create]
}

proc balvane::liberty::lsequence {count} {
    if {![regexp {^(0|[1-9][0-9]*)$} $count]} {
        error "liberty: index count '$count' is not a whole number"
    }
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values $index
    }
    return $values
}

# READING

# Split Liberty text into tokens: words, quoted strings and punctuation.
# Comments and line continuations are dropped.
proc balvane::liberty::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set result {}
    foreach {match} [regexp -all -inline {"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+|"} $text] {
        if {$match eq "\""} {
            error "liberty: a quoted string is not closed"
        }
        lappend result $match
    }
    return $result
}

# Parse a token list into nodes. A node is a dict with kind (simple, complex
# or group), name, and value (simple), args (complex, group) or children
# (group).
proc balvane::liberty::parse_tokens {tokens {label liberty}} {
    set position 0
    set nodes [parse_statements $tokens position $label]
    if {$position < [llength $tokens]} {
        error "$label: unexpected '[lindex $tokens $position]' after the last group"
    }
    return $nodes
}

proc balvane::liberty::parse_statements {tokens positionVar label} {
    upvar 1 $positionVar position
    set nodes {}
    set count [llength $tokens]
    while {$position < $count && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [expr {$position + 1}]]
        if {$next eq ":"} {
            set value_start [expr {$position + 2}]
            set end [lsearch -exact -start $value_start $tokens ";"]
            set value_tokens [lrange $tokens $value_start [expr {$end - 1}]]
            if {$end <= $value_start || [llength [lsearch -all -regexp $value_tokens {^[(){}:,]$}]]} {
                error "$label: attribute $name has no closing ';'"
            }
            set value [join $value_tokens " "]
            lappend nodes [dict create kind simple name $name value [unquote $value]]
            set position [expr {$end + 1}]
        } elseif {$next eq "("} {
            set close [lsearch -exact -start $position $tokens ")"]
            if {$close < 0} {
                error "$label: '$name (' has no closing ')'"
            }
            set args {}
            foreach token [lrange $tokens [expr {$position + 2}] [expr {$close - 1}]] {
                if {$token ne ","} {
                    lappend args [unquote $token]
                }
            }
            set after [lindex $tokens [expr {$close + 1}]]
            if {$after eq "\{"} {
                set position [expr {$close + 2}]
                set children [parse_statements $tokens position $label]
                if {[lindex $tokens $position] ne "\}"} {
                    error "$label: group $name ($args) is not closed"
                }
                incr position
                lappend nodes [dict create kind group name $name args $args children $children]
            } else {
                if {$after ne ";"} {
                    error "$label: attribute $name ($args) has no closing ';'"
                }
                lappend nodes [dict create kind complex name $name args $args]
                set position [expr {$close + 2}]
            }
        } else {
            error "$label: cannot parse near '$name $next'"
        }
    }
    return $nodes
}

proc balvane::liberty::unquote {text} {
    if {[string index $text 0] eq "\"" && [string index $text end] eq "\""} {
        return [string range $text 1 end-1]
    }
    return $text
}

proc balvane::liberty::read_text {path} {
    balvane::read_text $path liberty
}

# The brace-balanced text of a group that starts at index START.
proc balvane::liberty::group_text {text start label} {
    set open [string first "\{" $text $start]
    if {$open < 0} {
        error "$label: no group body"
    }
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $index]
                }
            }
        }
    }
    error "$label: group is not closed"
}

# Header of a shipped library: every statement of the library group ahead of
# its first cell. Parsed once per file.
proc balvane::liberty::read_header {path} {
    variable parsed
    if {[dict exists $parsed header $path]} {
        return [dict get $parsed header $path]
    }
    set text [read_text $path]
    if {![regexp -indices {\n\s*cell\s*\(} $text first_cell]} {
        error "liberty: $path holds no cell"
    }
    set head [string range $text 0 [lindex $first_cell 0]]
    set nodes [parse_tokens [concat [tokens $head] "\}"] $path]
    set library [lindex $nodes 0]
    if {[dict get $library kind] ne "group" || [dict get $library name] ne "library"} {
        error "liberty: $path does not start with a library group"
    }
    dict set parsed header $path $library
    return $library
}

proc balvane::liberty::read_cell {path cell} {
    variable parsed
    if {[dict exists $parsed cell $path $cell]} {
        return [dict get $parsed cell $path $cell]
    }
    set text [read_text $path]
    if {![regexp -indices "\\n\\s*cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)" $text found]} {
        error "liberty: cell $cell is not in $path"
    }
    set body [group_text $text [lindex $found 0] "$path, cell $cell"]
    set node [lindex [parse_tokens [tokens $body] "$path, cell $cell"] 0]
    dict set parsed cell $path $cell $node
    return $node
}

# NODE ACCESS

proc balvane::liberty::children {node {name ""} {kind ""}} {
    set found {}
    foreach child [dict get $node children] {
        if {($name eq "" || [dict get $child name] eq $name)
            && ($kind eq "" || [dict get $child kind] eq $kind)} {
            lappend found $child
        }
    }
    return $found
}

proc balvane::liberty::attribute {node name {label ""}} {
    foreach child [children $node $name simple] {
        return [dict get $child value]
    }
    if {$label ne ""} {
        error "$label: attribute $name is missing"
    }
    return ""
}

proc balvane::liberty::numbers {text label} {
    set values {}
    foreach item [split [string map {"\"" ""} $text] ", "] {
        if {$item eq ""} {
            continue
        }
        if {![string is double -strict $item]} {
            error "$label: '$item' is not a number"
        }
        lappend values [expr {double($item)}]
    }
    return $values
}

# Thresholds and derate of a header, as a dict of numbers.
proc balvane::liberty::thresholds {header {label header}} {
    variable threshold_names
    set result [dict create]
    foreach name $threshold_names {
        set value [attribute $header $name $label]
        if {![string is double -strict $value]} {
            error "$label: $name is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

proc balvane::liberty::template_variables {header template label} {
    foreach node [children $header lu_table_template group] {
        if {[lindex [dict get $node args] 0] eq $template} {
            return [list [attribute $node variable_1 $label] [attribute $node variable_2 $label]]
        }
    }
    error "$label: template $template is not in the header"
}

# Number of index values of a template, as {index_1 index_2}.
proc balvane::liberty::template_size {header template} {
    foreach node [children $header lu_table_template group] {
        if {[lindex [dict get $node args] 0] eq $template} {
            set size {}
            foreach axis {index_1 index_2} {
                set index [lindex [children $node $axis complex] 0]
                if {$index eq ""} {
                    error "template $template has no $axis"
                }
                lappend size [llength [numbers [lindex [dict get $index args] 0] "template $template $axis"]]
            }
            return $size
        }
    }
    error "template $template is not in the header"
}

# Index grids of a shipped cell. Returns a list of dicts, one per timing group:
# output, related_pin, timing_sense, timing_type, and tables (dict TABLE ->
# dict template slews loads). Only the index values are read.
proc balvane::liberty::grids {header cell_node {label cell}} {
    set result {}
    foreach pin [children $cell_node pin group] {
        set output [lindex [dict get $pin args] 0]
        foreach timing [children $pin timing group] {
            set group [dict create output $output \
                related_pin [attribute $timing related_pin $label] \
                timing_sense [attribute $timing timing_sense] \
                timing_type [attribute $timing timing_type] \
                tables [dict create]]
            if {[dict get $group timing_type] eq ""} {
                dict set group timing_type combinational
            }
            foreach table {cell_rise cell_fall rise_transition fall_transition} {
                foreach node [children $timing $table group] {
                    set template [lindex [dict get $node args] 0]
                    if {$template eq "scalar"} {
                        # a single value with no index, as in three_state_disable transitions
                        continue
                    }
                    set variables [template_variables $header $template "$label, $table"]
                    if {$variables ne {input_net_transition total_output_net_capacitance}} {
                        error "$label, $table: template $template has variables $variables"
                    }
                    set slews [numbers [lindex [dict get [lindex [children $node index_1 complex] 0] args] 0] "$label, $table index_1"]
                    set loads [numbers [lindex [dict get [lindex [children $node index_2 complex] 0] args] 0] "$label, $table index_2"]
                    dict set group tables $table [dict create template $template slews $slews loads $loads]
                }
            }
            lappend result $group
        }
    }
    return $result
}

# Seconds per time unit and farads per capacitance unit of a header.
proc balvane::liberty::units {header {label header}} {
    set time [attribute $header time_unit $label]
    if {![regexp {^([0-9.]+)(ns|ps|us)$} $time -> time_value time_prefix]} {
        error "$label: time_unit '$time' is not understood"
    }
    set node [lindex [children $header capacitive_load_unit complex] 0]
    if {$node eq ""} {
        error "$label: capacitive_load_unit is missing"
    }
    lassign [dict get $node args] cap_value cap_prefix
    set scale [dict create ns 1e-9 ps 1e-12 us 1e-6 pf 1e-12 ff 1e-15]
    if {![string is double -strict $cap_value] || ![dict exists $scale [string tolower $cap_prefix]]} {
        error "$label: capacitive_load_unit '[dict get $node args]' is not understood"
    }
    return [dict create time [expr {$time_value * [dict get $scale $time_prefix]}] \
        capacitance [expr {$cap_value * [dict get $scale [string tolower $cap_prefix]]}]]
}

proc balvane::liberty::lef_area {lef cell} {
    set text [read_text $lef]
    if {![regexp -indices "\nMACRO\\s+[string map {. \\.} $cell]\\s*\n" $text found]} {
        error "liberty: no MACRO $cell in $lef"
    }
    set end [string first "\nEND $cell" $text [lindex $found 1]]
    set body [string range $text [lindex $found 1] $end]
    if {$end < 0 || ![regexp {\mSIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $body -> width height]} {
        error "liberty: no SIZE for $cell in $lef"
    }
    return [expr {$width * $height}]
}

# WRITING

proc balvane::liberty::format_number {value} {
    if {![string is double -strict $value]} {
        error "liberty: '$value' is not a number"
    }
    return [format %.6g $value]
}

proc balvane::liberty::format_list {values} {
    set items {}
    foreach value $values {
        lappend items [format_number $value]
    }
    return "\"[join $items {, }]\""
}

proc balvane::liberty::emit {node indent} {
    set pad [string repeat "    " $indent]
    set name [dict get $node name]
    switch -- [dict get $node kind] {
        simple {
            set value [dict get $node value]
            if {[string is double -strict $value]} {
                return "$pad$name : $value ;\n"
            }
            return "$pad$name : \"$value\" ;\n"
        }
        complex {
            set args {}
            foreach arg [dict get $node args] {
                lappend args [expr {[string is double -strict $arg] ? $arg : "\"$arg\""}]
            }
            return "$pad$name ([join $args {, }]) ;\n"
        }
        group {
            set args {}
            foreach arg [dict get $node args] {
                lappend args "\"$arg\""
            }
            set text "$pad$name ([join $args {, }]) \{\n"
            foreach child [dict get $node children] {
                append text [emit $child [expr {$indent + 1}]]
            }
            return "$text$pad\}\n"
        }
    }
}

# The header statements copied from the shipped corner, with the operating
# conditions and supply voltages of CORNER (a dict name vdd temp shipped).
proc balvane::liberty::header_text {header corner templates} {
    variable header_simple
    set label "header of [lindex [dict get $header args] 0]"
    set text ""

    foreach node [children $header technology complex] {
        append text [emit $node 1]
    }
    foreach name $header_simple {
        foreach node [children $header $name simple] {
            if {$name eq "default_operating_conditions"} {
                dict set node value [dict get $corner name]
            } elseif {$name eq "nom_voltage"} {
                dict set node value [dict get $corner vdd]
            } elseif {$name eq "nom_temperature"} {
                dict set node value [dict get $corner temp]
            }
            append text [emit $node 1]
        }
    }
    foreach node [children $header capacitive_load_unit complex] {
        append text [emit $node 1]
    }

    set conditions [lindex [children $header operating_conditions group] 0]
    if {$conditions eq ""} {
        error "$label: no operating_conditions"
    }
    dict set conditions args [list [dict get $corner name]]
    set updated {}
    foreach child [dict get $conditions children] {
        switch -- [dict get $child name] {
            voltage { dict set child value [dict get $corner vdd] }
            temperature { dict set child value [dict get $corner temp] }
        }
        lappend updated $child
    }
    dict set conditions children $updated
    append text [emit $conditions 1]

    foreach node [children $header voltage_map complex] {
        lassign [dict get $node args] net volts
        if {$volts != 0} {
            dict set node args [list $net [dict get $corner vdd]]
        }
        append text [emit $node 1]
    }

    set wanted [concat $templates [list driver_waveform_template]]
    foreach node [children $header lu_table_template group] {
        if {[lindex [dict get $node args] 0] in $wanted} {
            append text [emit $node 1]
        }
    }
    set known [lmap node [children $header lu_table_template group] {lindex [dict get $node args] 0}]
    foreach name $templates {
        if {$name in $known} {
            continue
        }
        if {![regexp {^balvane_del_([0-9]+)_([0-9]+)$} $name -> rows columns]} {
            error "$label: template $name is not in the header"
        }
        set node [dict create kind group name lu_table_template args [list $name] children [list \
            [dict create kind simple name variable_1 value input_net_transition] \
            [dict create kind simple name variable_2 value total_output_net_capacitance] \
            [dict create kind complex name index_1 args [list [join [lsequence $rows] {, }]]] \
            [dict create kind complex name index_2 args [list [join [lsequence $columns] {, }]]]]]
        append text [emit $node 1]
    }
    foreach node [children $header normalized_driver_waveform group] {
        append text [emit $node 1]
    }
    return $text
}

# CELL is a dict: name, area, inputs (ordered dict PIN -> dict
# rise_capacitance fall_capacitance max_transition), outputs (ordered dict
# PIN -> dict function max_capacitance timing, and for a three-state output
# three_state and capacitance), where timing is a list of
# dicts related_pin timing_sense timing_type tables, and tables maps a table
# name to a dict template slews loads values (values: rows by slew).
proc balvane::liberty::cell_text {cell} {
    set name [dict get $cell name]
    set text "    cell (\"$name\") \{\n"
    append text "        area : [format_number [dict get $cell area]] ;\n"
    foreach {pin type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        append text "        pg_pin (\"$pin\") \{\n"
        append text "            pg_type : \"$type\" ;\n"
        append text "            voltage_name : \"$pin\" ;\n"
        append text "        \}\n"
    }

    dict for {pin data} [dict get $cell inputs] {
        set rise [dict get $data rise_capacitance]
        set fall [dict get $data fall_capacitance]
        append text "        pin (\"$pin\") \{\n"
        append text "            direction : \"input\" ;\n"
        append text "            capacitance : [format_number [expr {($rise + $fall) / 2.0}]] ;\n"
        append text "            rise_capacitance : [format_number $rise] ;\n"
        append text "            fall_capacitance : [format_number $fall] ;\n"
        append text "            max_transition : [format_number [dict get $data max_transition]] ;\n"
        append text "            related_ground_pin : \"VGND\" ;\n"
        append text "            related_power_pin : \"VPWR\" ;\n"
        append text "        \}\n"
    }

    dict for {pin data} [dict get $cell outputs] {
        append text "        pin (\"$pin\") \{\n"
        append text "            direction : \"output\" ;\n"
        if {[dict exists $data capacitance]} {
            append text "            capacitance : [format_number [dict get $data capacitance]] ;\n"
        }
        append text "            function : \"[dict get $data function]\" ;\n"
        if {[dict exists $data three_state]} {
            append text "            three_state : \"[dict get $data three_state]\" ;\n"
        }
        append text "            max_capacitance : [format_number [dict get $data max_capacitance]] ;\n"
        append text "            related_ground_pin : \"VGND\" ;\n"
        append text "            related_power_pin : \"VPWR\" ;\n"
        foreach timing [dict get $data timing] {
            append text "            timing () \{\n"
            append text "                related_pin : \"[dict get $timing related_pin]\" ;\n"
            append text "                timing_sense : \"[dict get $timing timing_sense]\" ;\n"
            append text "                timing_type : \"[dict get $timing timing_type]\" ;\n"
            dict for {table content} [dict get $timing tables] {
                if {[dict get $content template] eq "scalar"} {
                    append text "                $table (\"scalar\") \{\n"
                    append text "                    values (\"[format_number [dict get $content values]]\") ;\n"
                    append text "                \}\n"
                    continue
                }
                set slews [dict get $content slews]
                set loads [dict get $content loads]
                set rows [dict get $content values]
                if {[llength $rows] != [llength $slews]} {
                    error "liberty: $name $pin $table has [llength $rows] rows for [llength $slews] slews"
                }
                append text "                $table (\"[dict get $content template]\") \{\n"
                append text "                    index_1 ([format_list $slews]) ;\n"
                append text "                    index_2 ([format_list $loads]) ;\n"
                set lines {}
                foreach row $rows {
                    if {[llength $row] != [llength $loads]} {
                        error "liberty: $name $pin $table has a row of [llength $row] for [llength $loads] loads"
                    }
                    lappend lines [format_list $row]
                }
                append text "                    values ([join $lines ", \\\n                        "]) ;\n"
                append text "                \}\n"
            }
            append text "            \}\n"
        }
        append text "        \}\n"
    }
    append text "    \}\n"
    return $text
}

proc balvane::liberty::library_name {cell corner} {
    return "balvane_${cell}_$corner"
}

# One whole library for one cell at one corner.
proc balvane::liberty::write_cell_library {path header corner cell} {
    set templates {}
    dict for {pin data} [dict get $cell outputs] {
        foreach timing [dict get $data timing] {
            dict for {table content} [dict get $timing tables] {
                if {[dict get $content template] ni [concat $templates scalar]} {
                    lappend templates [dict get $content template]
                }
            }
        }
    }
    set library [library_name [dict get $cell name] [dict get $corner name]]
    set text "/* Generated by balvane characterise (lib/liberty.tcl); do not edit. */\n"
    append text "library (\"$library\") \{\n"
    append text [header_text $header $corner $templates]
    append text [cell_text $cell]
    append text "\}\n"

    file mkdir [file dirname $path]
    set channel [open $path.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.tmp $path
    return $path
}

# Join the cell libraries of one corner. Their headers must agree apart from
# the library name.
proc balvane::liberty::merge {paths output name} {
    if {[llength $paths] == 0} {
        error "liberty merge: no cell libraries for $name"
    }
    set template_pattern {    lu_table_template \("([^"]*)"\) \{\n(?:        [^\n]*\n)*?    \}\n}
    set header ""
    set templates [dict create]
    set cells ""
    foreach path [lsort $paths] {
        set text [read_text $path]
        if {![regexp -indices {\n\s*cell\s*\(} $text first]} {
            error "liberty merge: $path holds no cell"
        }
        set head [string range $text 0 [lindex $first 0]]
        regsub {library \("[^"]*"\)} $head "library (\"$name\")" head

        # Each cell library carries only its own templates, so they are
        # gathered by name and the rest of the header must agree.
        foreach {block template} [regexp -all -inline $template_pattern $head] {
            if {[dict exists $templates $template] && [dict get $templates $template] ne $block} {
                error "liberty merge: template $template of $path differs from the others"
            }
            dict set templates $template $block
        }
        regsub -all $template_pattern $head "" head
        if {$header eq ""} {
            set header $head
        } elseif {$head ne $header} {
            error "liberty merge: the header of $path differs from the others"
        }
        set start [expr {[lindex $first 0] + 1}]
        set end [string last "\}" $text]
        append cells [string range $text $start [expr {$end - 1}]]
    }
    regsub {^/\*[^\n]*\*/\n} $header "/* Generated by balvane merge (lib/liberty.tcl); do not edit. */\n" header
    set blocks [join [lmap template [lsort [dict keys $templates]] {dict get $templates $template}] ""]
    set anchor [string first "    normalized_driver_waveform" $header]
    if {$anchor < 0} {
        set anchor [string length $header]
    }
    set header "[string range $header 0 [expr {$anchor - 1}]]$blocks[string range $header $anchor end]"
    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel "$header$cells\}\n"
    close $channel
    return $output
}
