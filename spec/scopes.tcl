scope ci   {tt_025C_1v80 {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_8}}
scope full {tt_025C_1v80 {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_8} ss_100C_1v60 {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_8} ff_n40C_1v95 {sky130_fd_sc_hd__buf_8 sky130_fd_sc_hd__clkinv_8}}
