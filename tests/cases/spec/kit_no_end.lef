VERSION 5.7 ;
MACRO sky130_fd_sc_hd__clkinv_8
  CLASS CORE ;
  PIN A
    DIRECTION INPUT ;
  END A
  PIN Y
    DIRECTION OUTPUT ;
  END Y
END LIBRARY
