.subckt fake_fa1 A B CIN COUT SUM VGND VNB VPB VPWR
* INPUTS
Cin_A A VGND 2f
Cin_B B VGND 2f
Cin_CIN CIN VGND 2f

* CARRY
* COUT follows the majority of the inputs through 2 kOhm into 100 fF
Bmajority majority_drive VGND V = (v(A) * v(B) + v(A) * v(CIN) + v(B) * v(CIN)) / v(VPWR)
+ - 2 * v(A) * v(B) * v(CIN) / (v(VPWR) * v(VPWR))
Rmajority majority_drive majority 2k
Cmajority majority VGND 100f
Bcarry carry VGND V = v(majority)
Rcarry carry COUT 1k

* SUM COPIES OF A
* A reaches SUM through 1k when SUM follows A and through 3k when SUM
* follows !A, each into 100 fF
Btrue true_drive VGND V = v(A)
Rtrue true_drive true 1k
Ctrue true VGND 100f
Binverse inverse_drive VGND V = v(VPWR) - v(A)
Rinverse inverse_drive inverse 3k
Cinverse inverse VGND 100f

* SUM
* Node names are case-blind in SPICE, so the driven node is not called sum
* parity is B xor CIN in volts; B and CIN reach SUM through Rsum alone
Bparity parity VGND V = v(B) + v(CIN) - 2 * v(B) * v(CIN) / v(VPWR)
Bsum sum_drive VGND V = ((v(VPWR) - v(parity)) * v(true) + v(parity) * v(inverse)) / v(VPWR)
Rsum sum_drive SUM 1k
.ends
