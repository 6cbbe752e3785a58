VERSION 5.7 ;
MACRO aegsampler
  CLASS BLOCK ;
  ORIGIN 0.000 0.000 ;
  SIZE 342.000 BY 204.000 ;
  PIN inp
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 117.550 28.500 118.450 ;
    END
  END inp
  PIN outp
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 327.000 77.950 342.000 89.050 ;
    END
  END outp
  PIN vcc
    USE POWER ;
    PORT
      LAYER TopMetal2 ;
        RECT 0.000 193.000 342.000 203.000 ;
        RECT 0.000 37.000 342.000 49.000 ;
    END
  END vcc
  OBS
      LAYER Metal1 ;
        RECT 1.000 1.000 341.000 203.000 ;
  END
END aegsampler
END LIBRARY
