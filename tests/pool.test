package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

set scratch [exec mktemp -d -t balvane-pool.XXXXXX]
set deck "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"

test pool-space-in-folder {a run folder whose path holds a space} -body {
    set result [dict get [balvane::pool::run [list [dict create name one deck $deck]] [file join $scratch "run folder"] 1] one]
    list [dict get $result exit_code] [regexp {v\(b\) = 5\.0+e-01} [dict get $result stdout]] \
        [file exists [file join $scratch "run folder" worker-0 .spiceinit]]
} -result {0 1 1}

test pool-same-name {two jobs of one name are refused} -body {
    failure {balvane::pool::run [list [dict create name one deck $deck] [dict create name one deck $deck]] $scratch 2}
} -result "pool: two jobs are named one"

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
