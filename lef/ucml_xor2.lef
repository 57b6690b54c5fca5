VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_xor2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ucml_xor2 0 0 ;
  SIZE 29.76 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.16 0.48 1.36 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0 2 0.48 2.2 ;
    END
  END AN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 13.515 1.98 13.805 3.04 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 28.155 1.98 28.445 3.04 ;
    END
  END BN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.28 1.16 29.76 1.36 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.28 2 29.76 2.2 ;
    END
  END ZN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 29.76 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 29.76 2.62 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 29.76 4 ;
      LAYER Metal3 ;
        RECT 0 3.46 29.76 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 29.76 0.22 ;
      LAYER Metal3 ;
        RECT 0 -0.32 29.76 0.32 ;
    END
  END VSS
  PIN FEED
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.16 11.445 1.36 ;
        RECT 26.705 1.16 29.76 1.36 ;
    END
  END FEED
  PIN FEEDN
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 1.58 10.865 1.78 ;
        RECT 26.125 1.58 29.76 1.78 ;
    END
  END FEEDN
  OBS
    LAYER Metal1 ;
      RECT 14.97 0.22 15.13 1.77 ;
      RECT 16.73 0.22 16.89 1.77 ;
      RECT 18.49 0.22 18.65 1.77 ;
      RECT 20.25 0.22 20.41 1.77 ;
      RECT 22.01 0.22 22.17 1.77 ;
      RECT 23.77 0.22 23.93 1.77 ;
      RECT 19.23 0.415 19.67 0.625 ;
      RECT 0.32 0.44 4.56 0.64 ;
      RECT 5.42 0.44 13.74 0.64 ;
      RECT 25.16 0.44 29.4 0.64 ;
      RECT 0.32 0.64 0.48 1.77 ;
      RECT 1.34 0.64 1.5 1.77 ;
      RECT 2.36 0.64 2.52 1.77 ;
      RECT 3.38 0.64 3.54 1.77 ;
      RECT 4.4 0.64 4.56 1.115 ;
      RECT 5.42 0.64 5.58 1.77 ;
      RECT 6.44 0.64 6.6 1.77 ;
      RECT 7.46 0.64 7.62 1.77 ;
      RECT 8.48 0.64 8.64 1.77 ;
      RECT 9.5 0.64 9.66 1.77 ;
      RECT 10.52 0.64 10.68 1.77 ;
      RECT 11.54 0.64 11.7 1.77 ;
      RECT 12.56 0.64 12.72 1.77 ;
      RECT 13.58 0.64 13.74 1.77 ;
      RECT 25.16 0.64 25.32 1.115 ;
      RECT 26.18 0.64 26.34 1.77 ;
      RECT 27.2 0.64 27.36 1.77 ;
      RECT 28.22 0.64 28.38 1.77 ;
      RECT 29.24 0.64 29.4 1.77 ;
      RECT 0.83 0.83 0.99 2.37 ;
      RECT 1.85 0.83 2.01 2.37 ;
      RECT 2.87 0.83 3.03 2.37 ;
      RECT 3.89 0.83 4.05 2.37 ;
      RECT 5.93 0.83 6.09 2.37 ;
      RECT 6.95 0.83 7.11 2.37 ;
      RECT 7.97 0.83 8.13 2.37 ;
      RECT 8.99 0.83 9.15 2.37 ;
      RECT 10.01 0.83 10.17 2.37 ;
      RECT 11.03 0.83 11.19 2.37 ;
      RECT 12.05 0.83 12.21 2.37 ;
      RECT 13.07 0.83 13.23 2.37 ;
      RECT 14.09 0.83 14.25 2.37 ;
      RECT 15.85 0.83 16.01 2.37 ;
      RECT 17.61 0.83 17.77 2.37 ;
      RECT 19.37 0.83 19.53 2.37 ;
      RECT 21.13 0.83 21.29 2.37 ;
      RECT 22.89 0.83 23.05 2.37 ;
      RECT 24.65 0.83 24.81 2.37 ;
      RECT 25.67 0.83 25.83 2.37 ;
      RECT 26.69 0.83 26.85 2.37 ;
      RECT 27.71 0.83 27.87 2.37 ;
      RECT 28.73 0.83 28.89 2.37 ;
      RECT 4.375 1.115 4.585 1.405 ;
      RECT 25.135 1.115 25.345 1.405 ;
      RECT 4.4 1.405 4.56 1.77 ;
      RECT 25.16 1.405 25.32 1.77 ;
      RECT 4.77 1.565 5.21 1.775 ;
      RECT 1.2 1.975 1.64 2.185 ;
      RECT 8.34 1.975 8.78 2.185 ;
      RECT 13.44 1.975 13.88 2.185 ;
      RECT 28.08 1.975 28.52 2.185 ;
      RECT 2.22 2.365 2.66 2.575 ;
      RECT 0.83 2.37 2.01 2.53 ;
      RECT 2.87 2.37 4.05 2.53 ;
      RECT 5.93 2.37 7.11 2.53 ;
      RECT 7.97 2.37 9.15 2.53 ;
      RECT 10.01 2.37 28.89 2.53 ;
      RECT 0.83 2.53 0.99 3.18 ;
      RECT 1.85 2.53 2.01 3.125 ;
      RECT 2.87 2.53 3.03 2.715 ;
      RECT 3.89 2.53 4.05 3.18 ;
      RECT 6.95 2.53 7.11 3.125 ;
      RECT 8.99 2.53 9.15 2.715 ;
      RECT 2.295 2.575 2.585 2.625 ;
      RECT 2.805 2.715 3.095 2.925 ;
      RECT 8.925 2.715 9.215 2.74 ;
      RECT 29.235 2.715 29.525 2.74 ;
      RECT 8.925 2.74 29.525 2.9 ;
      RECT 8.925 2.9 9.215 2.925 ;
      RECT 29.235 2.9 29.525 2.925 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 3.38 2.92 3.54 3.56 ;
      RECT 4.4 2.92 4.56 3.56 ;
      RECT 2.87 2.925 3.03 3.18 ;
      RECT 1.785 3.125 2.075 3.335 ;
      RECT 6.885 3.125 7.175 3.335 ;
    LAYER Metal2 ;
      RECT 0.75 -0.25 1.07 0.25 ;
      RECT 1.77 -0.25 2.09 0.25 ;
      RECT 2.79 -0.25 3.11 0.25 ;
      RECT 3.81 -0.25 4.13 0.25 ;
      RECT 5.85 -0.25 6.17 0.25 ;
      RECT 6.87 -0.25 7.19 0.25 ;
      RECT 7.89 -0.25 8.21 0.25 ;
      RECT 8.91 -0.25 9.23 0.25 ;
      RECT 14.89 -0.25 15.21 0.25 ;
      RECT 16.65 -0.25 16.97 0.25 ;
      RECT 18.41 -0.25 18.73 0.25 ;
      RECT 20.17 -0.25 20.49 0.25 ;
      RECT 21.93 -0.25 22.25 0.25 ;
      RECT 23.69 -0.25 24.01 0.25 ;
      RECT 19.305 0.42 19.595 0.94 ;
      RECT 10.21 1.11 10.41 1.16 ;
      RECT 12.28 1.11 12.48 1.16 ;
      RECT 4.33 1.16 10.46 1.36 ;
      RECT 11.68 1.16 11.97 1.36 ;
      RECT 12.23 1.16 25.39 1.36 ;
      RECT 26.56 1.16 26.85 1.36 ;
      RECT 27.445 1.16 29.28 1.36 ;
      RECT 0.28 1.36 0.48 1.57 ;
      RECT 10.21 1.36 10.41 2 ;
      RECT 11.725 1.36 11.925 1.58 ;
      RECT 12.28 1.36 12.48 2 ;
      RECT 26.605 1.36 26.805 1.58 ;
      RECT 27.445 1.36 27.645 3.25 ;
      RECT 0.28 1.57 5.135 1.77 ;
      RECT 10.72 1.58 11.925 1.78 ;
      RECT 25.6 1.58 26.805 1.78 ;
      RECT 1.275 1.98 1.565 2 ;
      RECT 8.415 1.98 8.705 2 ;
      RECT 0.48 2 8.705 2.2 ;
      RECT 10.16 2 12.53 2.2 ;
      RECT 10.21 2.2 10.41 2.25 ;
      RECT 12.28 2.2 12.48 2.25 ;
      RECT 29.28 2.2 29.48 2.72 ;
      RECT 2.295 2.42 2.585 2.92 ;
      RECT 2.805 2.72 9.215 2.92 ;
      RECT 29.235 2.72 29.525 2.92 ;
      RECT 1.785 3.13 2.075 3.25 ;
      RECT 6.885 3.13 7.175 3.25 ;
      RECT 1.785 3.25 27.645 3.45 ;
      RECT 0.24 3.53 0.56 4.03 ;
      RECT 29.16 3.53 29.48 4.03 ;
    LAYER Metal3 ;
      RECT 11.68 1.16 26.325 1.36 ;
      RECT 26.56 1.16 26.705 1.36 ;
      RECT 11.245 1.36 11.445 1.58 ;
      RECT 26.125 1.36 26.325 1.58 ;
      RECT 10.865 1.58 11.01 1.78 ;
      RECT 11.245 1.58 25.89 1.78 ;
  END
END ucml_xor2

END LIBRARY
