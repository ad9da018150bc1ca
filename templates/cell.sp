* balvane characterisation of @CELL@ at @CORNER@
.lib "@MODEL@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@

* SUPPLIES
Vvpwr VPWR 0 @VDD@
Vvpb VPB 0 @VDD@
Vvgnd VGND 0 0
Vvnb VNB 0 0

* INPUTS AND LOADS
@SOURCES@
@LOADS@

Xdut @PORTS@ @CELL@

.control
set noaskquit
@POINTS@
.endc
.end
