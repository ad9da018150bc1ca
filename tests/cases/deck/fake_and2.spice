.subckt fake_and2 VGND A B VPWR
+ X VNB VPB
Band N VGND V = v(A) * v(B) / 1.8
R1 N X 1k
.ends
