VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf2
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ucml_buf2 0 0 ;
  SIZE 30.24 BY 3.78 ;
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
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.76 1.16 30.24 1.36 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.76 2 30.24 2.2 ;
    END
  END ZN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 30.24 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 30.24 2.62 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 30.24 4 ;
      LAYER Metal3 ;
        RECT 0 3.46 30.24 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 30.24 0.22 ;
      LAYER Metal3 ;
        RECT 0 -0.32 30.24 0.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.32 0.44 29.76 0.64 ;
      RECT 0.32 0.64 0.48 1.77 ;
      RECT 1.34 0.64 1.5 1.77 ;
      RECT 2.36 0.64 2.52 1.77 ;
      RECT 3.38 0.64 3.54 1.77 ;
      RECT 4.4 0.64 4.56 1.77 ;
      RECT 6.16 0.64 6.32 1.77 ;
      RECT 7.92 0.64 8.08 1.77 ;
      RECT 9.68 0.64 9.84 1.77 ;
      RECT 11.44 0.64 11.6 1.77 ;
      RECT 13.2 0.64 13.36 1.77 ;
      RECT 14.96 0.64 15.12 1.77 ;
      RECT 16.72 0.64 16.88 1.77 ;
      RECT 18.48 0.64 18.64 1.77 ;
      RECT 20.24 0.64 20.4 1.77 ;
      RECT 22 0.64 22.16 1.77 ;
      RECT 23.76 0.64 23.92 1.77 ;
      RECT 25.52 0.64 25.68 1.77 ;
      RECT 26.54 0.64 26.7 1.77 ;
      RECT 27.56 0.64 27.72 1.77 ;
      RECT 28.58 0.64 28.74 1.77 ;
      RECT 29.6 0.64 29.76 1.77 ;
      RECT 0.83 0.83 0.99 2.945 ;
      RECT 1.85 0.83 2.01 2.945 ;
      RECT 2.87 0.83 3.03 2.945 ;
      RECT 3.89 0.83 4.05 2.945 ;
      RECT 5.28 0.83 5.44 0.895 ;
      RECT 7.04 0.83 7.2 0.895 ;
      RECT 8.8 0.83 8.96 0.895 ;
      RECT 10.56 0.83 10.72 0.895 ;
      RECT 12.32 0.83 12.48 0.895 ;
      RECT 14.08 0.83 14.24 0.895 ;
      RECT 15.84 0.83 16 0.895 ;
      RECT 17.6 0.83 17.76 0.895 ;
      RECT 19.36 0.83 19.52 0.895 ;
      RECT 21.12 0.83 21.28 0.895 ;
      RECT 22.88 0.83 23.04 0.895 ;
      RECT 24.64 0.83 24.8 0.895 ;
      RECT 26.03 0.83 26.19 1.155 ;
      RECT 27.05 0.83 27.21 1.155 ;
      RECT 28.07 0.83 28.23 1.155 ;
      RECT 29.09 0.83 29.25 1.155 ;
      RECT 5.215 0.895 5.505 1.105 ;
      RECT 6.975 0.895 7.265 1.105 ;
      RECT 8.735 0.895 9.025 1.105 ;
      RECT 10.495 0.895 10.785 1.105 ;
      RECT 12.255 0.895 12.545 1.105 ;
      RECT 14.015 0.895 14.305 1.105 ;
      RECT 15.775 0.895 16.065 1.105 ;
      RECT 17.535 0.895 17.825 1.105 ;
      RECT 19.295 0.895 19.585 1.105 ;
      RECT 21.055 0.895 21.345 1.105 ;
      RECT 22.815 0.895 23.105 1.105 ;
      RECT 24.575 0.895 24.865 1.105 ;
      RECT 5.28 1.105 5.44 1.77 ;
      RECT 7.04 1.105 7.2 1.77 ;
      RECT 8.8 1.105 8.96 1.77 ;
      RECT 10.56 1.105 10.72 1.77 ;
      RECT 12.32 1.105 12.48 1.77 ;
      RECT 14.08 1.105 14.24 1.77 ;
      RECT 15.84 1.105 16 1.77 ;
      RECT 17.6 1.105 17.76 1.77 ;
      RECT 19.36 1.105 19.52 1.77 ;
      RECT 21.12 1.105 21.28 1.77 ;
      RECT 22.88 1.105 23.04 1.77 ;
      RECT 24.64 1.105 24.8 1.77 ;
      RECT 25.965 1.155 26.255 1.365 ;
      RECT 26.985 1.155 27.275 1.365 ;
      RECT 28.005 1.155 28.295 1.365 ;
      RECT 29.025 1.155 29.315 1.365 ;
      RECT 26.03 1.365 26.19 3.18 ;
      RECT 27.05 1.365 27.21 3.18 ;
      RECT 28.07 1.365 28.23 3.18 ;
      RECT 29.09 1.365 29.25 3.18 ;
      RECT 2.22 1.975 2.66 2.185 ;
      RECT 14.82 1.975 15.26 2.185 ;
      RECT 27.42 1.975 27.86 2.185 ;
      RECT 5.14 2.465 5.58 2.675 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 3.38 2.92 3.54 3.56 ;
      RECT 4.4 2.92 4.56 3.56 ;
      RECT 25.52 2.92 25.68 3.56 ;
      RECT 26.54 2.92 26.7 3.56 ;
      RECT 27.56 2.92 27.72 3.56 ;
      RECT 28.58 2.92 28.74 3.56 ;
      RECT 29.6 2.92 29.76 3.56 ;
      RECT 0.765 2.945 1.055 3.155 ;
      RECT 1.785 2.945 2.075 3.155 ;
      RECT 2.805 2.945 3.095 3.155 ;
      RECT 3.825 2.945 4.115 3.155 ;
      RECT 0.83 3.155 0.99 3.18 ;
      RECT 1.85 3.155 2.01 3.18 ;
      RECT 2.87 3.155 3.03 3.18 ;
      RECT 3.89 3.155 4.05 3.18 ;
    LAYER Metal2 ;
      RECT 0.75 -0.25 1.07 0.25 ;
      RECT 1.77 -0.25 2.09 0.25 ;
      RECT 2.79 -0.25 3.11 0.25 ;
      RECT 3.81 -0.25 4.13 0.25 ;
      RECT 5.2 -0.25 5.52 0.25 ;
      RECT 6.96 -0.25 7.28 0.25 ;
      RECT 8.72 -0.25 9.04 0.25 ;
      RECT 10.48 -0.25 10.8 0.25 ;
      RECT 12.24 -0.25 12.56 0.25 ;
      RECT 14 -0.25 14.32 0.25 ;
      RECT 15.76 -0.25 16.08 0.25 ;
      RECT 17.52 -0.25 17.84 0.25 ;
      RECT 19.28 -0.25 19.6 0.25 ;
      RECT 21.04 -0.25 21.36 0.25 ;
      RECT 22.8 -0.25 23.12 0.25 ;
      RECT 24.56 -0.25 24.88 0.25 ;
      RECT 25.95 -0.25 26.27 0.25 ;
      RECT 26.97 -0.25 27.29 0.25 ;
      RECT 27.99 -0.25 28.31 0.25 ;
      RECT 29.01 -0.25 29.33 0.25 ;
      RECT 5.215 0.25 5.505 1.1 ;
      RECT 6.975 0.25 7.265 1.1 ;
      RECT 8.735 0.25 9.025 1.1 ;
      RECT 10.495 0.25 10.785 1.1 ;
      RECT 12.255 0.25 12.545 1.1 ;
      RECT 14.015 0.25 14.305 1.1 ;
      RECT 15.775 0.25 16.065 1.1 ;
      RECT 17.535 0.25 17.825 1.1 ;
      RECT 19.295 0.25 19.585 1.1 ;
      RECT 21.055 0.25 21.345 1.1 ;
      RECT 22.815 0.25 23.105 1.1 ;
      RECT 24.575 0.25 24.865 1.1 ;
      RECT 14.895 0.74 15.185 2.18 ;
      RECT 0.48 1.16 2.585 1.36 ;
      RECT 25.965 1.16 29.76 1.36 ;
      RECT 2.295 1.36 2.585 2.18 ;
      RECT 27.495 1.575 27.785 2.4 ;
      RECT 0 1.9 0.48 2 ;
      RECT 0 2.2 0.48 2.3 ;
      RECT 29.76 2.2 29.96 2.95 ;
      RECT 5.16 2.3 5.56 2.7 ;
      RECT 0.765 2.95 29.96 3.15 ;
      RECT 0.75 3.53 1.07 4.03 ;
      RECT 1.77 3.53 2.09 4.03 ;
      RECT 2.79 3.53 3.11 4.03 ;
      RECT 3.81 3.53 4.13 4.03 ;
      RECT 5.2 3.53 5.52 4.03 ;
      RECT 6.96 3.53 7.28 4.03 ;
      RECT 8.72 3.53 9.04 4.03 ;
      RECT 10.48 3.53 10.8 4.03 ;
      RECT 12.24 3.53 12.56 4.03 ;
      RECT 14 3.53 14.32 4.03 ;
      RECT 15.76 3.53 16.08 4.03 ;
      RECT 17.52 3.53 17.84 4.03 ;
      RECT 19.28 3.53 19.6 4.03 ;
      RECT 21.04 3.53 21.36 4.03 ;
      RECT 22.8 3.53 23.12 4.03 ;
      RECT 24.56 3.53 24.88 4.03 ;
      RECT 25.95 3.53 26.27 4.03 ;
      RECT 26.97 3.53 27.29 4.03 ;
      RECT 27.99 3.53 28.31 4.03 ;
      RECT 29.01 3.53 29.33 4.03 ;
    LAYER Metal3 ;
      RECT 0.145 1.575 27.785 1.785 ;
      RECT 0.145 1.785 0.435 2.2 ;
  END
END ucml_buf2

END LIBRARY
