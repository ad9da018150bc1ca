package ifneeded balvane 0.1 [list apply {{dir} {
    foreach file [lsort [glob -directory $dir *.tcl]] {
        if {[file tail $file] ne "pkgIndex.tcl"} {
            uplevel #0 [list source $file]
        }
    }
    package provide balvane 0.1
}} $dir]
