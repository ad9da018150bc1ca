.subckt fake_mux2 A0 A1 S X VGND VNB VPB VPWR
* INPUTS
Cin_A0 A0 VGND 2f
Cin_A1 A1 VGND 2f
Cin_S S VGND 2f

* SELECT COPIES
* S reaches X through 3 kOhm when X follows S and through 1 kOhm when X
* follows !S, each into 100 fF
Btrue true_drive VGND V = v(S)
Rtrue true_drive true 3k
Ctrue true VGND 100f
Binverse inverse_drive VGND V = v(VPWR) - v(S)
Rinverse inverse_drive inverse 1k
Cinverse inverse VGND 100f

* OUTPUT
Bmux mux VGND V = (v(A0) * v(inverse) + v(A1) * v(true)) / v(VPWR)
Rout mux X 1k
