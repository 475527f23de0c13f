VERSION 5.8 ;
MACRO sg13g2_IOPadIn
  CLASS PAD INPUT ;
  ORIGIN 0.000 0.000 ;
END sg13g2_IOPadIn
END LIBRARY
