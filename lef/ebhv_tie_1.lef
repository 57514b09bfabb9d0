VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO ebhv_tie_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ebhv_tie_1 0 0 ;
  SIZE 2.88 BY 5.04 ;
  SYMMETRY X Y ;
  SITE ebhvSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.35 4.06 0.61 4.32 ;
        RECT 0.375 3.675 0.61 4.06 ;
        RECT 0.61 3.675 2.27 3.885 ;
        RECT 1.79 1.13 1.815 1.39 ;
        RECT 1.815 1.13 2.025 3.675 ;
        RECT 2.025 1.13 2.05 1.39 ;
        RECT 2.27 3.675 2.505 4.06 ;
        RECT 2.27 4.06 2.53 4.32 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.27 0.72 2.295 0.98 ;
        RECT 2.27 1.97 2.53 2.23 ;
        RECT 2.295 0.72 2.505 1.97 ;
        RECT 2.505 0.72 2.53 0.98 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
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
        RECT 1.545 -0.22 2.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.35 0.72 0.61 0.98 ;
      RECT 0.61 0.745 0.83 0.955 ;
      RECT 0.83 0.745 1.065 1.13 ;
      RECT 0.83 1.13 1.09 1.39 ;
  END
END ebhv_tie_1

END LIBRARY
