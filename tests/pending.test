package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
package require balvane

proc case {name} {
    file join $::here cases pending $name
}

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

test pending-good {unbuilt parts, a signoff row and a test miss are allowed} -body {
    balvane::pending::check [case good]
} -result "pending: 3 rows, 1 unbuilt, 1 signoff, 1 test"

test pending-test-misses {test misses are read by name} -body {
    balvane::pending::test_misses [case good]
} -result hand-rc-delay

test pending-arcs {a missed arc of signoff's arcs check fails} -body {
    failure {balvane::pending::check [case arcs]}
} -match glob -result "*accuracy check may not stand*tt:arcs:*"

test pending-reference {a missed kit median fails} -body {
    failure {balvane::pending::check [case reference]}
} -match glob -result "*tt:reference:*"

test pending-standin {a missed stand-in median fails} -body {
    failure {balvane::pending::check [case standin]}
} -match glob -result "*balvane:missed:standin*"

test pending-paths {a missed timed path fails} -body {
    failure {balvane::pending::check [case paths]}
} -match glob -result "*balvane:missed:timed_paths*"

test pending-playback {a missed playback spec row fails} -body {
    failure {balvane::pending::check [case playback]}
} -match glob -result "*tt:spec:playback_buf_8*"

test pending-left-out {an arc left out of the library with its error is allowed} -body {
    balvane::pending::check [case leftout]
} -result "pending: 1 rows, 1 missed"

test pending-unbuilt-gate {a gate that is not built yet is listed as unbuilt} -body {
    balvane::pending::check [case unbuilt_gate]
} -result "pending: 1 rows, 1 unbuilt"

test pending-no-reason {a row without a reason fails} -body {
    failure {balvane::pending::check [case no_reason]}
} -match glob -result "*no_reason:1: a row needs a key and a reason"

test pending-garbled {a line that is no key fails} -body {
    failure {balvane::pending::check [case garbled]}
} -match glob -result "*garbled:1: 'just' is not a key*"

test pending-kind {an unknown kind of own row fails} -body {
    failure {balvane::pending::check [case kind]}
} -match glob -result "*kind 'wish'*"

test pending-missing {a missing list fails} -body {
    failure {balvane::pending::check [case nothing]}
} -match glob -result "*nothing does not exist"

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
