cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__mux2_2   {X {(A0*!S)+(A1*S)}}
