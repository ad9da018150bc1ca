.subckt fake_updown A X VGND VNB VPB VPWR
Bdrive A X I = (v(A) - v(X)) / (v(A) > v(X) ? 1000 : 3000)
.ends
