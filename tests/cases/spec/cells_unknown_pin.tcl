cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__ebufn_4  -driver -three_state {Z TE_B} {Z {A}}
cell sky130_fd_sc_hd__clkinv_8 -driver {Y {!Q}}
cell sky130_fd_sc_hd__mux2_2   {X {(A0&!S)|(A1&S)}}
