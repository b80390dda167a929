VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO demo
  CLASS BLOCK ;
  FOREIGN demo ;
  ORIGIN 2.000 5.000 ;
  SIZE 20.000 BY 40.000 ;
  PIN vdd
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met3 ;
        RECT 6.000 5.000 10.000 9.000 ;
      LAYER met4 ;
        RECT 16.000 5.000 18.000 9.000 ;
    END
  END vdd
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT -2.000 25.000 0.000 29.000 ;
    END
  END vss
  PIN a
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT 4.000 -5.000 6.000 -2.000 ;
    END
  END a
  PIN b
    DIRECTION INOUT ;
    PORT
      LAYER met3 ;
        RECT 11.000 32.000 13.000 35.000 ;
        RECT 7.000 15.000 8.000 17.000 ;
    END
  END b
  PIN y
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 10.000 25.000 11.000 27.000 ;
    END
  END y
  PIN c
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -2.000 -5.000 0.000 -3.000 ;
    END
  END c
  OBS
      LAYER met1 ;
        RECT 2.000 -1.000 10.000 11.000 ;
  END
END demo
END LIBRARY
