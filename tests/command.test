package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
set top [file dirname $here]
lappend auto_path [file join $top lib]
package require balvane

# Exit status, standard output and standard error of the command
proc balvane {args} {
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::top bin balvane] {*}$args 2> $::errors_file} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code end]
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }
    set channel [open $::errors_file r]
    set errors [read $channel]
    close $channel
    list $status $output $errors
}
set errors_file [file join [exec mktemp -d -t balvane-command.XXXXXX] errors.txt]

# USAGE

test command-help {help, -h and --help print the same whole usage and exit 0} -body {
    set texts [lmap word {help -h --help} {balvane $word}]
    list [lsort -unique [lmap text $texts {lindex $text 0}]] [llength [lsort -unique [lmap text $texts {lindex $text 1}]]] \
        [string match "usage: balvane COMMAND*" [lindex $texts 0 1]]
} -result {0 1 1}

test command-help-options {the usage names every option of the scope commands} -body {
    set usage [lindex [balvane help] 1]
    lmap option [dict keys [balvane::flow::default_options]] {
        expr {$option eq "-root" || [string match "*$option *" $usage] ? [continue] : $option}
    }
} -result {}

test command-help-commands {the usage names every command the bench takes} -body {
    set usage [lindex [balvane help] 1]
    set channel [open [file join $top bin balvane] r]
    set text [read $channel]
    close $channel
    set commands [lmap {- name} [regexp -all -inline -line {^        ([a-z-]+) \{$} $text] {set name}]
    list [llength $commands] [lmap name $commands {
        expr {[string match "*balvane $name *" $usage] ? [continue] : $name}
    }]
} -match glob -result {1? {}}

test command-unknown {an unknown command prints the usage on standard error and exits 2} -body {
    lassign [balvane nocommand] status output errors
    list $status $output [string match "usage: balvane COMMAND*" $errors]
} -result {2 {} 1}

# LISTS FOR MAKE

test command-list {cells of the cell list, and cells and corners of a scope} -body {
    list [lindex [balvane list cells] 1] [lindex [balvane list cells -scope ci] 1] \
        [lindex [balvane list corners -scope full] 1]
} -result {{sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__mux2_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__fa_1}\
    {sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__ebufn_4 sky130_fd_sc_hd__mux2_2}\
    {tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95}}

test command-list-bad {an unknown list and an unknown scope fail} -body {
    list [lindex [balvane list nets] 0] [lrange [balvane list corners -scope noscope] 0 0] \
        [string match "*scope noscope is not in*" [lindex [balvane list corners -scope noscope] 2]]
} -result {2 1 1}

file delete -force [file dirname $errors_file]
cleanupTests
