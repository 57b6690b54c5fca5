VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
    DATABASE MICRONS 1000 ;
END UNITS

MACRO slice_1
  FOREIGN slice_1 0 0 ;
  CLASS BLOCK ;
  SIZE 118.56 BY 7.56 ;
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
        RECT  101.96 6.84 102.16 7.56 ;
    END
  END ISO
  PIN POL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  86 6.84 86.2 7.56 ;
    END
  END POL
  PIN POLN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  99.44 6.84 99.64 7.56 ;
    END
  END POLN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  100.28 6.84 100.48 7.56 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT  98.6 6.84 98.8 7.56 ;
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
        RECT  107.72 7.36 108.72 7.56 ;
        RECT  107.72 0 108.72 0.2 ;
        RECT  107.72 -0.22 108.72 7.78 ;
        RECT  89.98 7.36 90.98 7.56 ;
        RECT  89.98 0 90.98 0.2 ;
        RECT  89.98 0 90.98 7.56 ;
        RECT  69.54 7.36 70.54 7.56 ;
        RECT  69.54 0 70.54 0.2 ;
        RECT  69.54 0 70.54 7.56 ;
        RECT  49.1 7.36 50.1 7.56 ;
        RECT  49.1 0 50.1 0.2 ;
        RECT  49.1 0 50.1 7.56 ;
        RECT  28.66 7.36 29.66 7.56 ;
        RECT  28.66 0 29.66 0.2 ;
        RECT  28.66 0 29.66 7.56 ;
        RECT  8.22 7.36 9.22 7.56 ;
        RECT  8.22 0 9.22 0.2 ;
        RECT  8.22 0 9.22 7.56 ;
      LAYER Metal1 ;
        RECT  118.4 7.34 118.56 7.78 ;
        RECT  118.4 -0.22 118.56 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  102.68 7.36 103.68 7.56 ;
        RECT  102.68 0 103.68 0.2 ;
        RECT  102.68 0 103.68 7.56 ;
        RECT  91.98 7.36 92.98 7.56 ;
        RECT  91.98 0 92.98 0.2 ;
        RECT  91.98 0 92.98 7.56 ;
        RECT  71.54 7.36 72.54 7.56 ;
        RECT  71.54 0 72.54 0.2 ;
        RECT  71.54 0 72.54 7.56 ;
        RECT  51.1 7.36 52.1 7.56 ;
        RECT  51.1 0 52.1 0.2 ;
        RECT  51.1 0 52.1 7.56 ;
        RECT  30.66 7.36 31.66 7.56 ;
        RECT  30.66 0 31.66 0.2 ;
        RECT  30.66 0 31.66 7.56 ;
        RECT  10.22 7.36 11.22 7.56 ;
        RECT  10.22 0 11.22 0.2 ;
        RECT  10.22 0 11.22 7.56 ;
      LAYER Metal1 ;
        RECT  118.4 3.56 118.56 4 ;
    END
  END VDD
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal4 ;
        RECT  114.44 7.36 115.44 7.56 ;
        RECT  114.44 0 115.44 0.2 ;
        RECT  114.44 0 115.44 7.56 ;
      LAYER Metal3 ;
        RECT  118.36 3.68 118.56 3.88 ;
    END
  END VDDH
  OBS
    LAYER Metal1 ;
     RECT  0 -0.22 118.56 7.78 ;
    LAYER Metal2 ;
     RECT  0 -0.22 118.56 7.78 ;
    LAYER Metal3 ;
     RECT  0 -0.22 118.56 7.78 ;
    LAYER Metal4 ;
     RECT  0 -0.22 118.56 7.78 ;
  END
END slice_1
END LIBRARY
