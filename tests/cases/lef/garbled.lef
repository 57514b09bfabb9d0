VERSION 5.8 ;
MACRO ebhv_inv_1
  CLASS CORE ;
  SIZE 1.44 BY 5.04 ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.68 0.585 ;
    END
  END A
END ebhv_inv_1
