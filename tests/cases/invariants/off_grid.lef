VERSION 5.8 ;
MACRO sg13g2_IOPadIn
  CLASS PAD INPUT ;
  SIZE 80.250 BY 180.000 ;
END sg13g2_IOPadIn
END LIBRARY
