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
      RECT 4.12 0.64 4.28 1.77 ;
      RECT 5.88 0.64 6.04 1.77 ;
      RECT 7.64 0.64 7.8 1.77 ;
      RECT 9.4 0.64 9.56 1.77 ;
      RECT 11.16 0.64 11.32 1.77 ;
      RECT 12.92 0.64 13.08 1.77 ;
      RECT 13.94 0.64 14.1 1.77 ;
      RECT 14.96 0.64 15.12 1.77 ;
      RECT 0.83 0.83 0.99 2.945 ;
      RECT 1.85 0.83 2.01 2.945 ;
      RECT 3.24 0.83 3.4 0.895 ;
      RECT 5 0.83 5.16 0.895 ;
      RECT 6.76 0.83 6.92 0.895 ;
      RECT 8.52 0.83 8.68 0.895 ;
      RECT 10.28 0.83 10.44 0.895 ;
      RECT 12.04 0.83 12.2 0.895 ;
      RECT 13.43 0.83 13.59 1.155 ;
      RECT 14.45 0.83 14.61 1.155 ;
      RECT 3.175 0.895 3.465 1.105 ;
      RECT 4.935 0.895 5.225 1.105 ;
      RECT 6.695 0.895 6.985 1.105 ;
      RECT 8.455 0.895 8.745 1.105 ;
      RECT 10.215 0.895 10.505 1.105 ;
      RECT 11.975 0.895 12.265 1.105 ;
      RECT 3.24 1.105 3.4 1.77 ;
      RECT 5 1.105 5.16 1.77 ;
      RECT 6.76 1.105 6.92 1.77 ;
      RECT 8.52 1.105 8.68 1.77 ;
      RECT 10.28 1.105 10.44 1.77 ;
      RECT 12.04 1.105 12.2 1.77 ;
      RECT 13.365 1.155 13.655 1.365 ;
      RECT 14.385 1.155 14.675 1.365 ;
      RECT 13.43 1.365 13.59 3.18 ;
      RECT 14.45 1.365 14.61 3.18 ;
      RECT 1.2 1.975 1.64 2.185 ;
      RECT 7.5 1.975 7.94 2.185 ;
      RECT 13.8 1.975 14.24 2.185 ;
      RECT 3.1 2.465 3.54 2.675 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 12.92 2.92 13.08 3.56 ;
      RECT 13.94 2.92 14.1 3.56 ;
      RECT 14.96 2.92 15.12 3.56 ;
      RECT 0.765 2.945 1.055 3.155 ;
      RECT 1.785 2.945 2.075 3.155 ;
      RECT 0.83 3.155 0.99 3.18 ;
      RECT 1.85 3.155 2.01 3.18 ;
    LAYER Metal2 ;
      RECT 0.75 -0.25 1.07 0.25 ;
      RECT 1.77 -0.25 2.09 0.25 ;
      RECT 3.16 -0.25 3.48 0.25 ;
      RECT 4.92 -0.25 5.24 0.25 ;
      RECT 6.68 -0.25 7 0.25 ;
      RECT 8.44 -0.25 8.76 0.25 ;
      RECT 10.2 -0.25 10.52 0.25 ;
      RECT 11.96 -0.25 12.28 0.25 ;
      RECT 13.35 -0.25 13.67 0.25 ;
      RECT 14.37 -0.25 14.69 0.25 ;
      RECT 3.175 0.25 3.465 1.1 ;
      RECT 4.935 0.25 5.225 1.1 ;
      RECT 6.695 0.25 6.985 1.1 ;
      RECT 8.455 0.25 8.745 1.1 ;
      RECT 10.215 0.25 10.505 1.1 ;
      RECT 11.975 0.25 12.265 1.1 ;
      RECT 7.575 0.74 7.865 2.18 ;
      RECT 0.48 1.16 1.565 1.36 ;
      RECT 13.365 1.16 15.36 1.36 ;
      RECT 1.275 1.36 1.565 2.18 ;
      RECT 13.875 1.575 14.165 2.4 ;
      RECT 0 1.9 0.48 2 ;
      RECT 0 2.2 0.48 2.3 ;
      RECT 15.36 2.2 15.56 2.95 ;
      RECT 3.12 2.3 3.52 2.7 ;
      RECT 0.765 2.95 15.56 3.15 ;
      RECT 0.75 3.53 1.07 4.03 ;
      RECT 1.77 3.53 2.09 4.03 ;
      RECT 3.16 3.53 3.48 4.03 ;
      RECT 4.92 3.53 5.24 4.03 ;
      RECT 6.68 3.53 7 4.03 ;
      RECT 8.44 3.53 8.76 4.03 ;
      RECT 10.2 3.53 10.52 4.03 ;
      RECT 11.96 3.53 12.28 4.03 ;
      RECT 13.35 3.53 13.67 4.03 ;
      RECT 14.37 3.53 14.69 4.03 ;
    LAYER Metal3 ;
      RECT 0.145 1.575 14.165 1.785 ;
      RECT 0.145 1.785 0.435 2.2 ;
  END
END ucml_buf

END LIBRARY
