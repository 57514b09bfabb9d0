VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ebhv_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_fill_4

END LIBRARY
