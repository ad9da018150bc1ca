set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root lib]
package require balvane

# Each file runs in its own tclsh, so that one crash cannot hide the others.
set pending [file join $root signoff pending]
set misses [balvane::pending::test_misses $pending]
set passed 0
set failed 0
set failures {}
set broken {}
foreach file [lsort [glob -directory $here *.test]] {
    set name [file tail $file]
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        lappend broken $name
        incr failed
        continue
    }
    if {$skip > 0} {
        lappend broken "$name skipped $skip"
    }
    incr passed $pass
    incr failed $fail
    foreach {- test} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        lappend failures $test
    }
    if {$fail > 0 && [llength [regexp -all -line {^==== (\S+) FAILED} $output]] != $fail} {
        lappend broken "$name failed $fail tests but named fewer"
    }
    if {$status && $fail == 0} {
        lappend broken "$name exited with an error"
    }
}

# KNOWN MISSES
set unlisted {}
foreach test [lsort -unique $failures] {
    if {$test in $misses} {
        puts "listed miss: $test"
    } else {
        lappend unlisted $test
    }
}
foreach test $misses {
    if {$test ni $failures} {
        lappend broken "listed miss $test did not fail; remove its row"
    }
}
foreach item $broken {
    puts "broken: $item"
}
foreach test $unlisted {
    puts "unlisted failure: $test"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] || [llength $broken] ? 1 : 0}]
