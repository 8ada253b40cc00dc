# Test input with a deliberate difference: the macro has an outline and no PIN
VERSION 5.7 ;
MACRO liaison
  CLASS BLOCK ;
  FOREIGN liaison ;
  ORIGIN 0.000 0.000 ;
  SIZE 250.000 BY 230.000 ;
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 250.000 230.000 ;
  END
END liaison
END LIBRARY
