* balvane playback of @CELL@ on @LOAD@, extracted netlist
@HEADER@
.include "@NETLIST@"
.options @OPTIONS@

* SUPPLIES
Vvpwr VPWR 0 @VDD@
Vvpb VPB 0 @VDD@
Vvgnd VGND 0 0
Vvnb VNB 0 0

* INPUT AND LOAD
V@INPUT@ @INPUT@ 0 PWL(
@PATTERN@
+ )
@LOADLINES@

Xdut @PORTS@ @CELL@

.control
set noaskquit
set nobreak
set numdgt=9
stop after @POINTS@
tran @STEP@ @STOP@ 0 @STEP@
linearize @VECTORS@
print @VECTORS@
rusage everything
.endc
.end
