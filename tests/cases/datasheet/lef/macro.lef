# macro with known pin places, origin at (5, 2)
VERSION 5.7 ;
MACRO macro
  CLASS BLOCK ;
  ORIGIN 5.000 2.000 ;
  SIZE 120.000 BY 80.000 ;
  PIN INP
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -5.000 20.000 -4.000 21.000 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    PORT
      LAYER met2 ;
        RECT -5.000 50.000 -4.000 51.500 ;
        RECT 10.000 50.000 11.000 51.500 ;
    END
  END INN
  PIN OUTP
    DIRECTION OUTPUT ;
    PORT
      LAYER met3 ;
        RECT 113.000 30.000 115.000 32.000 ;
    END
  END OUTP
  PIN READY
    DIRECTION OUTPUT ;
    PORT
      LAYER met1 ;
        RECT 100.000 77.000 101.000 78.000 ;
    END
  END READY
  PIN VDD
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 76.000 20.000 78.000 ;
    END
  END VDD
  PIN VSS
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.000 -2.000 20.000 0.000 ;
    END
  END VSS
END macro
END LIBRARY
