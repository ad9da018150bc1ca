.subckt fake_runaway A B X VGND VNB VPB VPWR
R1 A X 1k
Bneg X VGND I = -v(B) * v(X) * 1e-2
.ends
