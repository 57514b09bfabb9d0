VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ebhv_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebhv_inv_1 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ebhvSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.83 1.55 0.855 1.81 ;
        RECT 0.83 2.39 1.09 2.65 ;
        RECT 0.855 1.55 1.065 2.39 ;
        RECT 1.065 1.55 1.09 1.81 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 0.92 0.375 1.18 ;
        RECT 0.35 2.86 0.61 3.12 ;
        RECT 0.375 0.92 0.585 2.86 ;
        RECT 0.585 0.92 0.61 1.18 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 1.31 4.36 1.335 4.62 ;
        RECT 1.335 4.36 1.545 4.82 ;
        RECT 1.545 4.36 1.57 4.62 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.335 0.22 ;
        RECT 1.31 0.42 1.57 0.68 ;
        RECT 1.335 -0.22 1.545 0.42 ;
        RECT 1.545 -0.22 1.92 0.22 ;
    END
  END VSS
END ebhv_inv_1

END LIBRARY
