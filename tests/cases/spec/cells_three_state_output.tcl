cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__ebufn_4  -driver -three_state {X TE_B} {Z {A}}
