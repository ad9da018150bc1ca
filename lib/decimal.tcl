namespace eval balvane {}

# Plain decimals only, returned as a double. An integer with a leading zero is
# refused because expr would read it as octal, and an exponent past the double
# range because it would become Inf. The error code ends in FORM or RANGE so
# that each caller can word its own message.
proc balvane::decimal {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
            || [regexp {^[-+]?0[0-9]+$} $value]} {
        return -code error -errorcode {BALVANE DECIMAL FORM} "\"$value\" is not a plain decimal number"
    }
    set number [expr {double($value)}]
    if {abs($number) > 1.7976931348623157e308} {
        return -code error -errorcode {BALVANE DECIMAL RANGE} "\"$value\" lies past the double range"
    }
    return $number
}
