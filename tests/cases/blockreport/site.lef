VERSION 5.8 ;

SITE ebhvSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END ebhvSite

END LIBRARY
