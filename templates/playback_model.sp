* balvane playback of the @CELL@ macromodel on @LOAD@
.include "@MODEL@"
.temp @TEMP@
.options @OPTIONS@

* SUPPLY AND LOAD
Vvgnd VGND 0 0
@LOADLINES@

Xmodel @OUTPUT@ VGND @SUBCKT@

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
