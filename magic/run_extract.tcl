# magic/run_extract.tcl -- extract standard cells for make.
#
#   tclsh magic/run_extract.tcl OUTDIR CELL...
#
# writes OUTDIR/CELL.spice for each CELL (see lib/extract.tcl) and prints
# one line per cell: devices, R and C elements, time.  Exit status 1 if
# any cell failed (the others are still extracted), 2 on a usage error.

source [file join [file dirname [file dirname [file normalize [info script]]]] lib extract.tcl]
exit [balvane::extract::main $argv]
