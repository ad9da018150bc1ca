package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require balvane
package require sha256

set cases [file join [file dirname [file normalize [info script]]] cases cache]
set scratch [file normalize [exec mktemp -d -t balvane-cache.XXXXXX]]
set version "ngspice-45 : Circuit level simulation program"
set binary [string repeat 5a 32]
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

# Runs SCRIPT and returns its result and what it wrote to standard error
proc with_stderr {script} {
    set ::captured ""
    chan push stderr capture
    try {
        set result [uplevel 1 $script]
    } finally {
        chan pop stderr
    }
    list $result $::captured
}

proc capture {command channel args} {
    switch -- $command {
        initialize {return {initialize finalize write}}
        write {
            append ::captured [lindex $args 0]
            return ""
        }
    }
}

proc key {netlist model {options reltol=1e-4} {version ""} {binary ""}} {
    if {$version eq ""} {
        set version $::version
    }
    if {$binary eq ""} {
        set binary $::binary
    }
    balvane::cache::key $::deck [list $netlist $model] $options $version $binary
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

test cache-key-binary {the ngspice binary hash changes the key} -body {
    set first [key $netlist $model reltol=1e-4 $version [string repeat 0 64]]
    list [expr {[key $netlist $model reltol=1e-4 $version [string repeat 0 63]1] ne $first}] \
        [expr {[key $netlist $model reltol=1e-4 $version [string repeat 0 64]] eq $first}]
} -result {1 1}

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

# NGSPICE ON PATH

set stand_in [file join $scratch ngspice]
foreach folder {real links bin wrapper twin empty idle} {
    file mkdir [file join $stand_in $folder]
}

# A stand-in ngspice that prints VERSION; EXTRA makes two of them differ
proc stand_in {path version {extra ""}} {
    write_binary $path "#!/bin/sh\n# stand-in ngspice$extra\necho '** $version : Circuit level simulation program'\n"
    file attributes $path -permissions 0755
    return $path
}

# Tcl keeps what auto_execok found in ::auto_execs, so the ngspice entry is
# dropped on the way in and out for the changed PATH to count.
proc with_path {folders script} {
    set saved $::env(PATH)
    set ::env(PATH) [join $folders :]
    unset -nocomplain ::auto_execs(ngspice)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    }
}

proc stand_in_key {} {
    balvane::cache::key $::deck [list $::netlist $::model] reltol=1e-4
}

set real [stand_in [file join $stand_in real ngspice-45] ngspice-45]
file link -symbolic [file join $stand_in links ngspice] $real
file link -symbolic [file join $stand_in bin ngspice] ../links/ngspice
stand_in [file join $stand_in wrapper ngspice] ngspice-45
stand_in [file join $stand_in twin ngspice] ngspice-45 " built again"
write_binary [file join $stand_in idle ngspice] "#!/bin/sh\n"

test cache-ngspice-links {symbolic links on PATH are followed to the file they lead to} -body {
    with_path [list [file join $stand_in bin]] {
        list [expr {[balvane::cache::ngspice_binary] eq $real}] \
            [expr {[balvane::cache::ngspice_hash] eq [sha2::sha256 -hex -filename $real]}] \
            [balvane::cache::ngspice_version]
    }
} -result {1 1 {ngspice-45 : Circuit level simulation program}}

test cache-ngspice-wrapper {a wrapper script on PATH is hashed itself} -body {
    set wrapper [file join $stand_in wrapper ngspice]
    with_path [list [file join $stand_in wrapper]] {
        list [expr {[balvane::cache::ngspice_binary] eq $wrapper}] \
            [expr {[balvane::cache::ngspice_hash] eq [sha2::sha256 -hex -filename $wrapper]}]
    }
} -result {1 1}

test cache-ngspice-same-version {two binaries with the same version line give two keys} -body {
    set first [with_path [list [file join $stand_in wrapper]] {stand_in_key}]
    set second [with_path [list [file join $stand_in twin]] {stand_in_key}]
    set again [with_path [list [file join $stand_in wrapper]] {stand_in_key}]
    list [with_path [list [file join $stand_in twin]] {balvane::cache::ngspice_version}] \
        [expr {$first ne $second}] [expr {$again eq $first}]
} -result {{ngspice-45 : Circuit level simulation program} 1 1}

test cache-ngspice-replaced {an ngspice replaced under the same path gives another key} -body {
    set before [with_path [list [file join $stand_in bin]] {stand_in_key}]
    stand_in $real ngspice-46
    set after [with_path [list [file join $stand_in bin]] {list [stand_in_key] [balvane::cache::ngspice_version]}]
    stand_in $real ngspice-45
    list [expr {[lindex $after 0] ne $before}] [lindex $after 1]
} -result {1 {ngspice-46 : Circuit level simulation program}}

test cache-ngspice-missing {without an ngspice on PATH there is no hash and no key} -body {
    with_path [list [file join $stand_in empty] [file join $stand_in idle]] {
        list [failure {balvane::cache::ngspice_binary}] [failure {balvane::cache::ngspice_hash}] \
            [failure {balvane::cache::ngspice_version}] [failure {stand_in_key}] \
            [failure {balvane::cache::key $deck [list $netlist $model] reltol=1e-4 $version}]
    }
} -result [lrepeat 5 "cache: no ngspice on PATH"]

test cache-ngspice-dangling {a link on PATH that leads nowhere counts as no ngspice} -setup {
    file mkdir [file join $stand_in dangling]
    exec ln -s ../real/ngspice-44 [file join $stand_in dangling ngspice]
} -body {
    with_path [list [file join $stand_in dangling]] {
        list [failure {balvane::cache::ngspice_hash}] [failure {stand_in_key}]
    }
} -result [lrepeat 2 "cache: no ngspice on PATH"]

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
        [failure {balvane::cache::key $deck [list $netlist [file join $missing top.lib]] reltol=1e-4 $version $binary}] \
        [failure {balvane::cache::key $deck [list [file join $scratch nothing.spice]] reltol=1e-4 $version $binary}]
} -result [list "cache: [file join $scratch missing corners tt.spice]:2 includes [file join $scratch missing devices fet.spice], which does not exist" \
    "cache: [file join $scratch missing corners tt.spice]:2 includes [file join $scratch missing devices fet.spice], which does not exist" \
    "cache: included file [file join $scratch nothing.spice] does not exist"]

# Three files modified AGE seconds before now. The line in
# first.spice becomes an include when uncommented, without changing its size.
proc stamp_tree {folder age} {
    write_binary [file join $folder top.spice] "* stamp test\n.param a = 1\n.include \"first.spice\"\n"
    write_binary [file join $folder first.spice] ".param b = 2\n*.include \"second.spice\"\n"
    write_binary [file join $folder second.spice] ".param c = 3\n"
    foreach name {top.spice first.spice second.spice} {
        file mtime [file join $folder $name] [expr {[clock seconds] - $age}]
    }
    return [file join $folder top.spice]
}

proc uncomment {path mtime} {
    poke $path [string first *.include [read_binary $path]] " "
    file mtime $path $mtime
}

proc closure_tails {root} {
    lmap path [balvane::cache::closure $root] {file tail $path}
}

test cache-closure-edit-same-second {an include added in the second of the last edit is seen} -body {
    # One second ahead, so the files stay in the current second while the test runs
    set root [stamp_tree [file join $scratch same-second] -1]
    set first [file join $scratch same-second first.spice]
    set mtime [file mtime $first]
    set size [file size $first]
    set before [closure_tails $root]
    uncomment $first $mtime
    list $before [closure_tails $root] [expr {[file size $first] == $size && [file mtime $first] == $mtime}]
} -result {{top.spice first.spice} {top.spice first.spice second.spice} 1}

test cache-closure-edit-later-second {an include added in a later second is seen} -body {
    set root [stamp_tree [file join $scratch later-second] 100]
    set first [file join $scratch later-second first.spice]
    set before [closure_tails $root]
    set again [closure_tails $root]
    uncomment $first [expr {[file mtime $first] + 1}]
    list $before $again [closure_tails $root]
} -result {{top.spice first.spice} {top.spice first.spice} {top.spice first.spice second.spice}}

test cache-closure-include-removed {an included file deleted after the closure was read is an error} -body {
    set folder [file join $scratch removed]
    set root [stamp_tree $folder 100]
    uncomment [file join $folder first.spice] [expr {[clock seconds] - 100}]
    set before [closure_tails $root]
    file delete [file join $folder second.spice]
    list $before [failure {balvane::cache::closure $root}]
} -result [list {top.spice first.spice second.spice} \
    "cache: [file join $scratch removed first.spice]:2 includes [file join $scratch removed second.spice], which does not exist"]

test cache-closure-missing-line {a missing include is named with its includer and line} -body {
    set folder [file join $scratch includer]
    write_binary [file join $folder cell.spice] "* cell\n.include 'models/corner.spice'\n"
    write_binary [file join $folder models corner.spice] \
        "* corner\n.param vdd = 1.8\n\n.lib ../devices.lib fet\n.include \"../devices/absent.spice\"\n"
    write_binary [file join $folder devices.lib] ".lib fet\n.endl fet\n"
    failure {balvane::cache::closure [file join $folder cell.spice]}
} -result "cache: [file join $scratch includer models corner.spice]:5 includes [file join $scratch includer devices absent.spice], which does not exist"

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
        lappend refused [lindex [with_stderr {balvane::cache::fetch $entries $entry_key}] 0] [file exists $path]
    }
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    lappend refused [expr {[dict get [balvane::cache::fetch $entries $entry_key] stdout] eq $stdout}]
} -result {{} 0 {} 0 {} 0 {} 0 {} 0 {} 0 1}

test cache-damaged-entry {a cut entry or a wrong trailer is a miss reported with its path} -body {
    set path [balvane::cache::entry_path $entries $entry_key]
    set whole [read_binary [balvane::cache::store $entries $entry_key 0 $stdout $stderr]]
    set digest [string range $whole end-64 end-1]
    set reports {}
    foreach damaged [list [string range $whole 0 end-10] [string map [list $digest [string repeat f 64]] $whole]] {
        write_binary $path $damaged
        lappend reports {*}[with_stderr {balvane::cache::fetch $entries $entry_key}]
    }
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    lappend reports [expr {[dict get [balvane::cache::fetch $entries $entry_key] stdout] eq $stdout}]
} -result [list {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is damaged (no trailer), so its deck is simulated again\n" \
    {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is damaged (trailer hash does not match), so its deck is simulated again\n" 1]

test cache-bad-fields {an entry with a good trailer but no stdout, or no dict, is damaged} -body {
    set path [balvane::cache::entry_path $entries $entry_key]
    set reports {}
    foreach body [list [list exit_code 0 stderr ""] "exit_code \{0"] {
        write_binary $path "$body\nbalvane-cache-end [balvane::cache::sha256_text $body]\n"
        lappend reports {*}[with_stderr {balvane::cache::fetch $entries $entry_key}]
    }
    set reports
} -result [list {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is damaged (no stdout), so its deck is simulated again\n" \
    {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is damaged (body is not a dict), so its deck is simulated again\n"]

# Mode 000 does not stop root from reading, so the unreadable entries are a
# directory and a link that leads nowhere.
test cache-unreadable-entry {an entry that cannot be read is a miss reported with its path} -body {
    set path [balvane::cache::entry_path $entries $entry_key]
    set reports {}
    file delete $path
    write_binary [file join $path left.txt] "left over\n"
    lappend reports {*}[with_stderr {balvane::cache::fetch $entries $entry_key}]
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    lappend reports [expr {[dict get [balvane::cache::fetch $entries $entry_key] stdout] eq $stdout}]
    file delete $path
    exec ln -s [file join $scratch nowhere.txt] $path
    lappend reports {*}[with_stderr {balvane::cache::fetch $entries $entry_key}]
    balvane::cache::store $entries $entry_key 0 $stdout $stderr
    lappend reports [expr {[dict get [balvane::cache::fetch $entries $entry_key] stdout] eq $stdout}]
} -result [list {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is unreadable (illegal operation on a directory), so its deck is simulated again\n" 1 \
    {} "cache: entry [balvane::cache::entry_path $entries $entry_key] is unreadable (no such file or directory), so its deck is simulated again\n" 1]

test cache-miss-quiet {an entry that was never stored is a miss without a report} -body {
    with_stderr {balvane::cache::fetch $entries [string repeat b 64]}
} -result {{} {}}

file delete -force $scratch
test cache-file-digest {sha256sum gives tcllib's digest, and a missing file fails} -body {
    set path [makeFile "* tiny\n.end" digest.sp]
    list [expr {[balvane::cache::file_digest $path] eq [sha2::sha256 -hex -filename $path]}] \
        [string match "cache: sha256sum could not hash*" [failure {balvane::cache::file_digest $path.none}]]
} -result {1 1}

test cache-text-digest {sha256sum gives tcllib's digest of a text, non-ASCII included} -body {
    lmap text [list "" "* deck\n.end\n" "µs ohm Ω"] {
        expr {[balvane::cache::sha256_text $text] eq [sha2::sha256 -hex [encoding convertto utf-8 $text]]}
    }
} -result {1 1 1}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
