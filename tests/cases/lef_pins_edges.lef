VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO demo
  CLASS BLOCK ;
  FOREIGN demo ;
  ORIGIN 5.000 2.000 ;
  SIZE 40.000 BY 20.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 5.000 6.000 9.000 10.000 ;
      LAYER met4 ;
        RECT 5.000 16.000 9.000 18.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 25.000 -2.000 29.000 0.000 ;
    END
  END vss
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -5.000 4.000 -2.000 6.000 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 32.000 11.000 35.000 13.000 ;
        RECT 15.000 7.000 17.000 8.000 ;
    END
  END b
  PIN y
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 25.000 10.000 27.000 11.000 ;
    END
  END y
  PIN c
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -5.000 -2.000 -3.000 0.000 ;
    END
  END c
  OBS
      LAYER met1 ;
        RECT -1.000 2.000 11.000 10.000 ;
  END
END demo
END LIBRARY
