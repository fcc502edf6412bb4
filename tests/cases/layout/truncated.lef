# cut off inside the vss pin
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
MACRO block
  CLASS BLOCK ;
  SIZE 10.000 BY 20.000 ;
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER Metal3 ;
        RECT 0.000 1.000 0.400 1.200 ;
    END
  END a
  PIN vss
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 2.000 0.000 3.200 20.000 ;
