scope ci {tt_025C_1v80 {sky130_fd_sc_hd__buf_8} ss_100C_1v60 {sky130_fd_sc_hd__buf_8}} -kit_grids {ss_100C_1v60 ff_n40C_1v95}
