source [file join [file dirname [file dirname [file normalize [info script]]]] lib extract.tcl]
exit [balvane::extract::main $argv]
