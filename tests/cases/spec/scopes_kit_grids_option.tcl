scope ci {tt_025C_1v80 {sky130_fd_sc_hd__buf_8}} -grids {tt_025C_1v80}
