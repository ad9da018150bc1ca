.subckt fake_rc A X VGND VNB VPB VPWR
R1 A X 1k
.ends
