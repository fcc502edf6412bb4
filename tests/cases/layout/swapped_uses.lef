# vdd USE GROUND and vss USE POWER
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
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT 2.000 0.000 3.200 20.000 ;
    END
    PORT
      LAYER Metal4 ;
        RECT 6.000 0.000 7.200 20.000 ;
    END
  END vss
  PIN vdd
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT 4.000 0.000 5.200 20.000 ;
    END
  END vdd
  OBS
      LAYER Metal1 ;
        RECT 0.000 0.000 10.000 20.000 ;
  END
END block
END LIBRARY
