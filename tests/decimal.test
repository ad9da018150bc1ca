package require tcltest 2
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] .. lib decimal.tcl]

# Message and error code of a call that fails
proc failure {script} {
    if {[catch {uplevel 1 $script} message options]} {
        return [list $message [dict get $options -errorcode]]
    }
    return "no error"
}

# PLAIN FORMS

test decimal-plain {integers, fractions, exponents and signs pass as doubles} -body {
    lmap value {0 7 -3 +12 1.5 -0.25 .5 5. 0.0 3.5e-11 -1E+3 2e0 1.7976931348623157e308 -1.7976931348623157e308 1e-400} {
        balvane::decimal $value
    }
} -result {0.0 7.0 -3.0 12.0 1.5 -0.25 0.5 5.0 0.0 3.5e-11 -1000.0 2.0 1.7976931348623157e+308 -1.7976931348623157e+308 0.0}

test decimal-zero-fraction {a leading zero before a point or an exponent is no octal integer} -body {
    lmap value {0.08 00.5 0e5 -0} {balvane::decimal $value}
} -result {0.08 0.5 0.0 0.0}

# REFUSED FORMS

test decimal-not-plain {hex, Inf, NaN, octal-looking integers and garbled text fail} -body {
    set wrong {}
    foreach value {0x1f 0X10 Inf -inf NaN nan 08 010 -07 +00 1.2.3 {} { } - + . e5 1e 1e+ 1,5 {1 2} { 1} {1 } 0b1 0o7 1_000 3.5e-11s} {
        set result [failure {balvane::decimal $value}]
        if {$result ne [list "\"$value\" is not a plain decimal number" {BALVANE DECIMAL FORM}]} {
            lappend wrong $value $result
        }
    }
    set wrong
} -result {}

test decimal-range {just past the double range fails, on either side} -body {
    list [failure {balvane::decimal 1e999}] [failure {balvane::decimal -1e309}] \
        [failure {balvane::decimal 1.7976931348623159e308}]
} -result {{{"1e999" lies past the double range} {BALVANE DECIMAL RANGE}}\
    {{"-1e309" lies past the double range} {BALVANE DECIMAL RANGE}}\
    {{"1.7976931348623159e308" lies past the double range} {BALVANE DECIMAL RANGE}}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed && [info script] eq $::argv0} {
    exit 1
}
