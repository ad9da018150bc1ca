cell sky130_fd_sc_hd__buf_8    -driver {X {A}}
cell sky130_fd_sc_hd__ebufn_4  -driver -three_state {Z TE_B} {Z {A}}
cell sky130_fd_sc_hd__clkinv_8 -driver {Y {!A}}
cell sky130_fd_sc_hd__mux2_2   {X {(A0&!S)|(A1&S)}}
cell sky130_fd_sc_hd__a21oi_1  {Y {!((A1&A2)|B1)}}
cell sky130_fd_sc_hd__fa_1     {COUT {(A&B)|(A&CIN)|(B&CIN)} SUM {A^B^CIN}}
