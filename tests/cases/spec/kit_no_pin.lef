VERSION 5.7 ;
MACRO sky130_fd_sc_hd__clkinv_8
  CLASS CORE ;
  SIZE 5.980 BY 2.720 ;
END sky130_fd_sc_hd__clkinv_8
END LIBRARY
