VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ebhv_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN ebhv_tap_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ebhvSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.4 0.22 0.56 1.42 ;
      RECT 0.4 2.89 0.56 4.82 ;
  END
END ebhv_tap_1

END LIBRARY
