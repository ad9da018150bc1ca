cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__clkinv_8 {Y {!A}} -outputs
