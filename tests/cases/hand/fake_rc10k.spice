.subckt fake_rc10k A X VGND VNB VPB VPWR
R1 A X 10k
.ends
