scope ci {tt_025C_1v80 {sky130_fd_sc_hd__buf_8}} -kit_grids {}
