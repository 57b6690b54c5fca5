VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO slice_1
  FOREIGN slice_1 0 0 ;
  CLASS BLOCK ;
  SIZE 117.6 BY 7.56 ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  0 1.16 0.48 1.36 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  0 2 0.48 2.2 ;
    END
  END DN
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  97.76 6.84 97.96 7.56 ;
    END
  END EN
  PIN ENECHO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  101.12 6.84 101.32 7.56 ;
    END
  END ENECHO
  PIN FAST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  19.64 6.84 19.84 7.56 ;
    END
  END FAST
  PIN FASTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  29.72 6.84 29.92 7.56 ;
    END
  END FASTN
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  99.44 6.84 99.64 7.56 ;
    END
  END ISO
  PIN POL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  80.96 6.84 81.16 7.56 ;
    END
  END POL
  PIN POLN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  92.72 6.84 92.92 7.56 ;
    END
  END POLN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  98.6 6.84 98.8 7.56 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  100.28 6.84 100.48 7.56 ;
    END
  END QN
  PIN SLOW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  40.64 6.84 40.84 7.56 ;
    END
  END SLOW
  PIN SLOWN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  30.56 6.84 30.76 7.56 ;
    END
  END SLOWN
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 0.74 0.48 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT  0 2.42 0.48 2.62 ;
    END
  END VBP
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal4 ;
        RECT  106.76 7.36 107.76 7.56 ;
        RECT  106.76 0 107.76 0.2 ;
        RECT  106.76 -0.22 107.76 7.78 ;
        RECT  89.125 7.36 90.125 7.56 ;
        RECT  89.125 0 90.125 0.2 ;
        RECT  89.125 0 90.125 7.56 ;
        RECT  68.875 7.36 69.875 7.56 ;
        RECT  68.875 0 69.875 0.2 ;
        RECT  68.875 0 69.875 7.56 ;
        RECT  48.625 7.36 49.625 7.56 ;
        RECT  48.625 0 49.625 0.2 ;
        RECT  48.625 0 49.625 7.56 ;
        RECT  28.375 7.36 29.375 7.56 ;
        RECT  28.375 0 29.375 0.2 ;
        RECT  28.375 0 29.375 7.56 ;
        RECT  8.125 7.36 9.125 7.56 ;
        RECT  8.125 0 9.125 0.2 ;
        RECT  8.125 0 9.125 7.56 ;
      LAYER Metal1 ;
        RECT  117.44 7.34 117.6 7.78 ;
        RECT  117.44 -0.22 117.6 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  101.72 7.36 102.72 7.56 ;
        RECT  101.72 0 102.72 0.2 ;
        RECT  101.72 0 102.72 7.56 ;
        RECT  91.125 7.36 92.125 7.56 ;
        RECT  91.125 0 92.125 0.2 ;
        RECT  91.125 0 92.125 7.56 ;
        RECT  70.875 7.36 71.875 7.56 ;
        RECT  70.875 0 71.875 0.2 ;
        RECT  70.875 0 71.875 7.56 ;
        RECT  50.625 7.36 51.625 7.56 ;
        RECT  50.625 0 51.625 0.2 ;
        RECT  50.625 0 51.625 7.56 ;
        RECT  30.375 7.36 31.375 7.56 ;
        RECT  30.375 0 31.375 0.2 ;
        RECT  30.375 0 31.375 7.56 ;
        RECT  10.125 7.36 11.125 7.56 ;
        RECT  10.125 0 11.125 0.2 ;
        RECT  10.125 0 11.125 7.56 ;
      LAYER Metal1 ;
        RECT  117.44 3.56 117.6 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  113.48 7.36 114.48 7.56 ;
        RECT  113.48 0 114.48 0.2 ;
        RECT  113.48 0 114.48 7.56 ;
      LAYER Metal3 ;
        RECT  117.4 3.68 117.6 3.88 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
     RECT  0 -0.22 117.6 7.78 ;
    LAYER Metal2 ;
     RECT  0 -0.22 117.6 7.78 ;
    LAYER Metal3 ;
     RECT  0 -0.22 117.6 7.78 ;
    LAYER Metal4 ;
     RECT  0 -0.22 117.6 7.78 ;
  END
END slice_1
END LIBRARY
