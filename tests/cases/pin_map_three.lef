# Test input: a hand-written LEF of three pins, offset by its ORIGIN, for the pin map
VERSION 5.7 ;
MACRO demo
  CLASS BLOCK ;
  FOREIGN demo ;
  ORIGIN -10.000 -20.000 ;
  SIZE 100.000 BY 80.000 ;
  PIN DATA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 40.000 20.000 41.200 22.000 ;
        RECT 40.000 22.000 41.200 30.000 ;
    END
  END DATA
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 10.000 20.000 16.000 100.000 ;
    END
  END VDD
  PIN ANT
    PORT
      LAYER met4 ;
        RECT 60.000 94.000 66.000 100.000 ;
        RECT 60.000 50.000 66.000 60.000 ;
    END
  END ANT
  OBS
    LAYER met1 ;
      RECT 10.000 20.000 110.000 100.000 ;
  END
END demo
END LIBRARY
