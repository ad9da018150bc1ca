* balvane estimation record of @CELL@, @STATE@ state, at @CORNER@ and @TEMP@ C, seed @SEED@
.lib "@MODEL@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@
.options @OPTIONS@

* SUPPLIES
Vvpwr VPWR 0 @VDD@
Vvpb VPB 0 @VDD@
Vvgnd VGND 0 0
Vvnb VNB 0 0

* INPUTS HELD, OUTPUT FORCED
@INPUTS@
Vforce @OUTPUT@ 0 PWL(
@WAVEFORM@
+ )

Xdut @PORTS@ @CELL@

.control
set noaskquit
set nobreak
set numdgt=9
tran @STEP@ @STOP@ 0 @MAXSTEP@
linearize v(@OUTPUT@) i(Vforce)
print v(@OUTPUT@) i(Vforce)
.endc
.end
