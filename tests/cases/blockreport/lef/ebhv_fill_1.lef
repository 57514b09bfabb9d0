VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ebhv_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_fill_1

END LIBRARY
