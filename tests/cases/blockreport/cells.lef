VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ebhv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_inv_1

MACRO ebhv_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_tap_1

MACRO ebhv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_fill_1

MACRO ebhv_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_fill_4

END LIBRARY
