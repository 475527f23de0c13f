VERSION 5.8 ;
MACRO sg13g2_IOPadOut4mA
  CLASS PAD OUTPUT ;
  SIZE 80.000 BY 180.000 ;
END sg13g2_IOPadOut4mA
END LIBRARY
