VERSION 5.7 ;
MACRO sky130_fd_sc_hd__clkinv_8
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END sky130_fd_sc_hd__clkinv_8
END LIBRARY
