* balvane switching record of @CELL@ on @LOAD@, at @CORNER@ and @TEMP@ C
.lib "@MODEL@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@

* SUPPLIES
Vvpwr VPWR 0 @VDD@
Vvpb VPB 0 @VDD@
Vvgnd VGND 0 0
Vvnb VNB 0 0

* INPUTS AND REFERENCE LOAD
@INPUTS@
Rref @OUTPUT@ ref @RESISTANCE@
Vref ref 0 @RETURN@

Xdut @PORTS@ @CELL@

.control
set noaskquit
set nobreak
set numdgt=9
tran @STEP@ @STOP@ 0 @MAXSTEP@
linearize v(@OUTPUT@) i(Vref)
print v(@OUTPUT@) i(Vref)
.endc
.end
