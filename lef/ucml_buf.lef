VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ucml_buf 0 0 ;
  SIZE 15.84 BY 3.78 ;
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
        RECT 15.36 1.16 15.84 1.36 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 15.36 2 15.84 2.2 ;
    END
  END ZN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 15.84 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 15.84 2.62 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
      LAYER Metal3 ;
        RECT 0 3.46 15.84 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
      LAYER Metal3 ;
        RECT 0 -0.32 15.84 0.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.32 0.44 15.12 0.64 ;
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
      RECT 0.83 0.83 0.99 2.945 ;
      RECT 1.85 0.83 2.01 2.945 ;
      RECT 2.87 0.83 3.03 1.155 ;
      RECT 3.89 0.83 4.05 1.155 ;
      RECT 5.28 0.83 5.44 0.895 ;
      RECT 7.04 0.83 7.2 0.895 ;
      RECT 8.8 0.83 8.96 0.895 ;
      RECT 10.56 0.83 10.72 0.895 ;
      RECT 12.32 0.83 12.48 0.895 ;
      RECT 14.08 0.83 14.24 0.895 ;
      RECT 5.215 0.895 5.505 1.105 ;
      RECT 6.975 0.895 7.265 1.105 ;
      RECT 8.735 0.895 9.025 1.105 ;
      RECT 10.495 0.895 10.785 1.105 ;
      RECT 12.255 0.895 12.545 1.105 ;
      RECT 14.015 0.895 14.305 1.105 ;
      RECT 5.28 1.105 5.44 1.77 ;
      RECT 7.04 1.105 7.2 1.77 ;
      RECT 8.8 1.105 8.96 1.77 ;
      RECT 10.56 1.105 10.72 1.77 ;
      RECT 12.32 1.105 12.48 1.77 ;
      RECT 14.08 1.105 14.24 1.77 ;
      RECT 2.805 1.155 3.095 1.365 ;
      RECT 3.825 1.155 4.115 1.365 ;
      RECT 2.87 1.365 3.03 3.18 ;
      RECT 3.89 1.365 4.05 3.18 ;
      RECT 1.2 1.975 1.64 2.185 ;
      RECT 3.24 1.975 3.68 2.185 ;
      RECT 9.54 1.975 9.98 2.185 ;
      RECT 5.14 2.465 5.58 2.675 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 3.38 2.92 3.54 3.56 ;
      RECT 4.4 2.92 4.56 3.56 ;
      RECT 0.765 2.945 1.055 3.155 ;
      RECT 1.785 2.945 2.075 3.155 ;
      RECT 0.83 3.155 0.99 3.18 ;
      RECT 1.85 3.155 2.01 3.18 ;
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
      RECT 5.215 0.25 5.505 1.1 ;
      RECT 6.975 0.25 7.265 1.1 ;
      RECT 8.735 0.25 9.025 1.1 ;
      RECT 10.495 0.25 10.785 1.1 ;
      RECT 12.255 0.25 12.545 1.1 ;
      RECT 14.015 0.25 14.305 1.1 ;
      RECT 9.615 0.74 9.905 2.18 ;
      RECT 7.525 1.11 7.725 1.16 ;
      RECT 13.465 1.11 13.665 1.16 ;
      RECT 0.48 1.16 1.565 1.36 ;
      RECT 2.805 1.16 4.625 1.36 ;
      RECT 7.48 1.16 7.77 1.36 ;
      RECT 13.42 1.16 13.71 1.36 ;
      RECT 15.08 1.16 15.36 1.36 ;
      RECT 1.275 1.36 1.565 2.18 ;
      RECT 7.525 1.36 7.725 1.58 ;
      RECT 13.465 1.36 13.665 1.58 ;
      RECT 6.565 1.53 6.765 1.58 ;
      RECT 12.505 1.53 12.705 1.58 ;
      RECT 6.515 1.58 7.775 1.78 ;
      RECT 12.455 1.58 13.715 1.78 ;
      RECT 6.565 1.78 6.765 2 ;
      RECT 7.525 1.78 7.725 1.83 ;
      RECT 12.505 1.78 12.705 2 ;
      RECT 13.465 1.78 13.665 1.83 ;
      RECT 3.21 1.93 3.71 2 ;
      RECT 0.48 2 1.065 2.2 ;
      RECT 1.775 2 3.71 2.2 ;
      RECT 4.335 2 4.625 2.2 ;
      RECT 6.52 2 6.81 2.2 ;
      RECT 12.46 2 12.75 2.2 ;
      RECT 15.08 2 15.36 2.2 ;
      RECT 3.21 2.2 3.71 2.25 ;
      RECT 4.38 2.2 4.58 2.95 ;
      RECT 6.565 2.2 6.765 2.25 ;
      RECT 12.505 2.2 12.705 2.25 ;
      RECT 5.16 2.3 5.56 2.7 ;
      RECT 0.765 2.95 4.58 3.15 ;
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
    LAYER Metal3 ;
      RECT 4.335 1.16 7.245 1.36 ;
      RECT 7.48 1.16 13.185 1.36 ;
      RECT 13.42 1.16 15.625 1.36 ;
      RECT 7.045 1.36 7.245 2 ;
      RECT 12.985 1.36 13.185 2 ;
      RECT 0.82 1.58 2.02 1.78 ;
      RECT 0.82 1.78 1.02 2 ;
      RECT 1.82 1.78 2.02 2 ;
      RECT 0.775 2 1.065 2.2 ;
      RECT 1.775 2 2.065 2.2 ;
      RECT 4.335 2 6.81 2.2 ;
      RECT 7.045 2 12.75 2.2 ;
      RECT 12.985 2 15.625 2.2 ;
  END
END ucml_buf

END LIBRARY
