VERSION 5.7 ;
MACRO sky130_fd_sc_hd__clkinv_8
  CLASS CORE ;
  PIN A
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END sky130_fd_sc_hd__clkinv_8
END LIBRARY
