VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_buf
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ucml_buf 0 0 ;
  SIZE 7.68 BY 3.78 ;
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
        RECT 7.2 1.16 7.68 1.36 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.2 2 7.68 2.2 ;
    END
  END ZN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 7.68 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 7.68 2.62 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.68 4 ;
      LAYER Metal3 ;
        RECT 0 3.46 7.68 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.68 0.22 ;
      LAYER Metal3 ;
        RECT 0 -0.32 7.68 0.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.32 0.44 7.08 0.64 ;
      RECT 0.32 0.64 0.48 1.77 ;
      RECT 1.34 0.64 1.5 1.77 ;
      RECT 2.36 0.64 2.52 1.77 ;
      RECT 3.62 0.64 3.78 1.77 ;
      RECT 4.88 0.64 5.04 1.77 ;
      RECT 5.9 0.64 6.06 1.77 ;
      RECT 6.92 0.64 7.08 1.77 ;
      RECT 0.83 0.83 0.99 2.945 ;
      RECT 1.85 0.83 2.01 2.945 ;
      RECT 2.99 0.83 3.15 0.895 ;
      RECT 4.25 0.83 4.41 0.895 ;
      RECT 5.39 0.83 5.55 1.155 ;
      RECT 6.41 0.83 6.57 1.155 ;
      RECT 2.925 0.895 3.215 1.105 ;
      RECT 4.185 0.895 4.475 1.105 ;
      RECT 2.99 1.105 3.15 1.77 ;
      RECT 4.25 1.105 4.41 1.77 ;
      RECT 5.325 1.155 5.615 1.365 ;
      RECT 6.345 1.155 6.635 1.365 ;
      RECT 5.39 1.365 5.55 3.18 ;
      RECT 6.41 1.365 6.57 3.18 ;
      RECT 1.2 1.975 1.64 2.185 ;
      RECT 3.48 1.975 3.92 2.185 ;
      RECT 5.76 1.975 6.2 2.185 ;
      RECT 2.85 2.465 3.29 2.675 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 4.88 2.92 5.04 3.56 ;
      RECT 5.9 2.92 6.06 3.56 ;
      RECT 6.92 2.92 7.08 3.56 ;
      RECT 0.765 2.945 1.055 3.155 ;
      RECT 1.785 2.945 2.075 3.155 ;
      RECT 0.83 3.155 0.99 3.18 ;
      RECT 1.85 3.155 2.01 3.18 ;
    LAYER Metal2 ;
      RECT 0.75 -0.25 1.07 0.25 ;
      RECT 1.77 -0.25 2.09 0.25 ;
      RECT 2.91 -0.25 3.23 0.25 ;
      RECT 4.17 -0.25 4.49 0.25 ;
      RECT 5.31 -0.25 5.63 0.25 ;
      RECT 6.33 -0.25 6.65 0.25 ;
      RECT 2.925 0.25 3.215 1.1 ;
      RECT 4.185 0.25 4.475 1.1 ;
      RECT 3.555 0.74 3.845 2.18 ;
      RECT 0.48 1.16 1.565 1.36 ;
      RECT 5.325 1.16 7.2 1.36 ;
      RECT 1.275 1.36 1.565 2.18 ;
      RECT 5.835 1.7 6.125 2.4 ;
      RECT 0 1.9 0.48 2 ;
      RECT 0 2.2 0.48 2.3 ;
      RECT 7.2 2.2 7.4 2.95 ;
      RECT 2.87 2.3 3.27 2.7 ;
      RECT 0.765 2.95 7.4 3.15 ;
      RECT 0.75 3.53 1.07 4.03 ;
      RECT 1.77 3.53 2.09 4.03 ;
      RECT 2.91 3.53 3.23 4.03 ;
      RECT 4.17 3.53 4.49 4.03 ;
      RECT 5.31 3.53 5.63 4.03 ;
      RECT 6.33 3.53 6.65 4.03 ;
    LAYER Metal3 ;
      RECT 0.145 1.975 6.125 2.2 ;
  END
END ucml_buf

END LIBRARY
