VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ebhv_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_tap_1

END LIBRARY
