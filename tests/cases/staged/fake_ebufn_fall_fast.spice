.subckt fake_ebufn A TE_B VGND VNB VPB VPWR Z
CA A VGND 1f
CT TE_B VGND 2f
CZ Z VGND 3f
RZ Z VGND 1e9
* The pull-up turns on as TE_B falls from vdd, the pull-down only below
* 1.2 V, so each disable has its own delay: 0.1 and 0.4 of the ramp.
Bup VPWR Z I = max(0, min(1, (1.8 - v(TE_B)) / 1.8)) * min(1, max(0, v(A) / 1.8)) * (v(VPWR) - v(Z)) / 10e3
Bdown Z VGND I = max(0, min(1, 1 - v(TE_B) / 1.2)) * min(1, max(0, 1 - v(A) / 1.8)) * (v(Z) - v(VGND)) / 1e3
.ends
