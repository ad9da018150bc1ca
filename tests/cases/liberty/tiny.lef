VERSION 5.7 ;
MACRO tiny_buf_16
  CLASS CORE ;
  SIZE 9.66 BY 2.72 ;
END tiny_buf_16
MACRO tiny_buf
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.38 BY 2.72 ;
  PIN A
    DIRECTION INPUT ;
  END A
END tiny_buf
MACRO tiny_nosize
  CLASS CORE ;
END tiny_nosize
END LIBRARY
