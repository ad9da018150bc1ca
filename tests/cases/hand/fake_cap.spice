.subckt fake_cap A X VGND VNB VPB VPWR
Cin A VGND 10f
Rout X VGND 1k
.ends
