VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ebhv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SITE ebhvSite ;
END ebhv_inv_1

END LIBRARY
