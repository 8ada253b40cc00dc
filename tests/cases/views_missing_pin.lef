# Test input with a deliberate difference: pin PD is left out
VERSION 5.7 ;
MACRO liaison
  CLASS BLOCK ;
  FOREIGN liaison ;
  ORIGIN 0.000 0.000 ;
  SIZE 250.000 BY 230.000 ;
  PIN DATA
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 140.000 0.000 141.000 2.000 ;
    END
  END DATA
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 170.000 0.000 171.000 2.000 ;
    END
  END TRIM3
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 185.000 0.000 186.000 2.000 ;
    END
  END TRIM2
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 200.000 0.000 201.000 2.000 ;
    END
  END TRIM1
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met2 ;
        RECT 215.000 0.000 216.000 2.000 ;
    END
  END TRIM0
  PIN IREF
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met2 ;
        RECT 40.000 0.000 41.000 2.000 ;
    END
  END IREF
  PIN ANT
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 107.000 224.000 113.000 230.000 ;
    END
  END ANT
  PIN LX
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER met4 ;
        RECT 130.000 224.000 136.000 230.000 ;
    END
  END LX
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 0.000 0.000 6.000 230.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 244.000 0.000 250.000 230.000 ;
    END
  END VSS
END liaison
END LIBRARY
