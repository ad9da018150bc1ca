.subckt fake_cap_updown A X VGND VNB VPB VPWR
* 10 fF while the input rises, 20 fF while it falls; the slope is sensed on a
* buffered copy of A, so the sense capacitor draws nothing from the input
Ecopy copy VGND A VGND 1
Csense copy sense 1p
Vsense sense VGND 0
Bin A VGND I = 0.01 * i(Vsense) + 0.01 * min(i(Vsense), 0)
Rout X VGND 1k
.ends
