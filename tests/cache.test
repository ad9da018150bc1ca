package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require balvane

set cases [file join [file dirname [file normalize [info script]]] cases cache]
set scratch [file normalize [exec mktemp -d -t balvane-cache.XXXXXX]]
set version "ngspice-45 : Circuit level simulation program"
set deck "* balvane characterisation of fake_rc at tt_025C_1v80\n.end\n"

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

proc read_binary {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

proc write_binary {path data} {
    file mkdir [file dirname $path]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Copies are written afresh rather than with file copy, so that they carry
# the current time like a file just edited.
proc copy_tree {from to} {
    foreach path [glob -nocomplain -directory $from *] {
        set target [file join $to [file tail $path]]
        if {[file isdirectory $path]} {
            copy_tree $path $target
        } else {
            write_binary $target [read_binary $path]
        }
    }
}

# Change the byte at OFFSET to CHARACTER, keeping the size
proc poke {path offset character} {
    set data [read_binary $path]
    write_binary $path [string replace $data $offset $offset $character]
}

proc key {netlist model {options reltol=1e-4} {version ""}} {
    if {$version eq ""} {
        set version $::version
    }
    balvane::cache::key $::deck [list $netlist $model] $options $version
}

set work [file join $scratch tree]
copy_tree $cases $work
set netlist [file join $work fake_rc.spice]
set model [file join $work models top.lib]
set deepest [file join $work models devices fet.spice]

# KEY

test cache-key-stable {the same inputs give the same key} -body {
    set first [key $netlist $model]
    list [regexp {^[0-9a-f]{64}$} $first] [expr {[key $netlist $model] eq $first}]
} -result {1 1}

test cache-key-netlist-byte {one byte of the netlist changes the key} -body {
    set before [key $netlist $model]
    set offset [string first 1k [read_binary $netlist]]
    poke $netlist $offset 2
    set changed [key $netlist $model]
    poke $netlist $offset 1
    list [expr {$changed ne $before}] [expr {[key $netlist $model] eq $before}]
} -result {1 1}

test cache-key-deep-include {one byte of the deepest included file changes the key} -body {
    set before [key $netlist $model]
    set offset [string first 0.45 [read_binary $deepest]]
    poke $deepest $offset 1
    set changed [key $netlist $model]
    poke $deepest $offset 0
    list [expr {$changed ne $before}] [expr {[key $netlist $model] eq $before}]
} -result {1 1}

test cache-key-options {the simulator options change the key} -body {
    set before [key $netlist $model]
    list [expr {[key $netlist $model reltol=1e-3] ne $before}] [expr {[key $netlist $model ""] ne $before}]
} -result {1 1}

test cache-key-version {the ngspice version line changes the key} -body {
    expr {[key $netlist $model reltol=1e-4 "ngspice-44 : Circuit level simulation program"] ne [key $netlist $model]}
} -result 1

test cache-key-deck {the deck text changes the key} -body {
    set before [key $netlist $model]
    set deck "* balvane characterisation of fake_rc at tt_025C_1v80\n.end\n\n"
    set after [key $netlist $model]
    set deck "* balvane characterisation of fake_rc at tt_025C_1v80\n.end\n"
    expr {$after ne $before}
} -result 1

test cache-version-line {the version line of the installed ngspice} -body {
    balvane::cache::ngspice_version
} -match regexp -result {^ngspice-\S+ : }

# INCLUDE CLOSURE

test cache-closure-files {the closure follows .include and .lib FILE SECTION, not comments or sections} -body {
    set root [string length [file join $work models]/]
    lsort [lmap path [balvane::cache::closure $model] {string range $path $root end}]
} -result {corners/tt.spice devices/fet.spice nominal.lib slow top.lib}

test cache-closure-missing {a missing included file is an error} -body {
    set missing [file join $scratch missing]
    copy_tree [file join $cases models] $missing
    file delete [file join $missing devices fet.spice]
    list [failure {balvane::cache::closure [file join $missing top.lib]}] \
        [failure {balvane::cache::key $deck [list $netlist [file join $missing top.lib]] reltol=1e-4 $version}] \
        [failure {balvane::cache::key $deck [list [file join $scratch nothing.spice]] reltol=1e-4 $version}]
} -result [list "cache: included file [file join $scratch missing devices fet.spice] does not exist" \
    "cache: included file [file join $scratch missing devices fet.spice] does not exist" \
    "cache: included file [file join $scratch nothing.spice] does not exist"]

# ENTRIES

set stdout "balvane point g0.cell_rise.s0.0.0\r\ndelay = 3.5e-11 {brace \[bracket\] \$dollar \\backslash \"quote\"\n\u00b5s\nbalvane-cache-end [string repeat 0 64]\n"
set stderr "\nWarning: something\n"
set entries [file join $scratch cache]
set entry_key [key $netlist $model]

test cache-round-trip {a stored entry comes back exactly} -body {
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    set entry [balvane::cache::fetch $entries $entry_key]
    list [expr {[dict get $entry stdout] eq $stdout}] [expr {[dict get $entry stderr] eq $stderr}] \
        [dict get $entry exit_code]
} -result {1 1 0}

test cache-miss {an entry that was never stored} -body {
    balvane::cache::fetch $entries [string repeat a 64]
} -result {}

test cache-truncated-entry {a cut or edited entry is refused and deleted, so the deck runs again} -body {
    set path [balvane::cache::store $entries $entry_key 0 $stdout $stderr]
    set whole [read_binary $path]
    set refused {}
    foreach damaged [list [string range $whole 0 end-1] [string range $whole 0 end-20] \
        [string range $whole 0 [expr {[string length $whole] / 2}]] "" \
        [string map {3.5e-11 3.6e-11} $whole] [string replace $whole end-1 end-1 [expr {[string index $whole end-1] eq "0" ? 1 : 0}]]] {
        write_binary $path $damaged
        lappend refused [balvane::cache::fetch $entries $entry_key] [file exists $path]
    }
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    lappend refused [expr {[dict get [balvane::cache::fetch $entries $entry_key] stdout] eq $stdout}]
} -result {{} 0 {} 0 {} 0 {} 0 {} 0 {} 0 1}

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
