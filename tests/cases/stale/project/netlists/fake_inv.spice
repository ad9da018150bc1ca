* fake_inv: one pair of devices on the stand-in models

.subckt fake_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB fake_nfet w=0.65 l=0.15
X1 Y A VPWR VPB fake_pfet w=1.00 l=0.15
.ends
