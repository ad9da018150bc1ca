cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__a21oi_1  {Y {!((A1&A2)|B1}}
