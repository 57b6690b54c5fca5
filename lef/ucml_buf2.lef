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
      RECT 5.42 0.64 5.58 1.77 ;
      RECT 6.44 0.64 6.6 1.77 ;
      RECT 7.46 0.64 7.62 1.77 ;
      RECT 8.48 0.64 8.64 1.77 ;
      RECT 10.24 0.64 10.4 1.77 ;
      RECT 12 0.64 12.16 1.77 ;
      RECT 13.76 0.64 13.92 1.77 ;
      RECT 15.52 0.64 15.68 1.77 ;
      RECT 17.28 0.64 17.44 1.77 ;
      RECT 19.04 0.64 19.2 1.77 ;
      RECT 20.8 0.64 20.96 1.77 ;
      RECT 22.56 0.64 22.72 1.77 ;
      RECT 24.32 0.64 24.48 1.77 ;
      RECT 26.08 0.64 26.24 1.77 ;
      RECT 27.84 0.64 28 1.77 ;
      RECT 29.6 0.64 29.76 1.77 ;
      RECT 0.83 0.83 0.99 2.945 ;
      RECT 1.85 0.83 2.01 2.945 ;
      RECT 2.87 0.83 3.03 2.945 ;
      RECT 3.89 0.83 4.05 2.945 ;
      RECT 4.91 0.83 5.07 1.155 ;
      RECT 5.93 0.83 6.09 1.155 ;
      RECT 6.95 0.83 7.11 1.155 ;
      RECT 7.97 0.83 8.13 1.155 ;
      RECT 9.36 0.83 9.52 0.895 ;
      RECT 11.12 0.83 11.28 0.895 ;
      RECT 12.88 0.83 13.04 0.895 ;
      RECT 14.64 0.83 14.8 0.895 ;
      RECT 16.4 0.83 16.56 0.895 ;
      RECT 18.16 0.83 18.32 0.895 ;
      RECT 19.92 0.83 20.08 0.895 ;
      RECT 21.68 0.83 21.84 0.895 ;
      RECT 23.44 0.83 23.6 0.895 ;
      RECT 25.2 0.83 25.36 0.895 ;
      RECT 26.96 0.83 27.12 0.895 ;
      RECT 28.72 0.83 28.88 0.895 ;
      RECT 9.295 0.895 9.585 1.105 ;
      RECT 11.055 0.895 11.345 1.105 ;
      RECT 12.815 0.895 13.105 1.105 ;
      RECT 14.575 0.895 14.865 1.105 ;
      RECT 16.335 0.895 16.625 1.105 ;
      RECT 18.095 0.895 18.385 1.105 ;
      RECT 19.855 0.895 20.145 1.105 ;
      RECT 21.615 0.895 21.905 1.105 ;
      RECT 23.375 0.895 23.665 1.105 ;
      RECT 25.135 0.895 25.425 1.105 ;
      RECT 26.895 0.895 27.185 1.105 ;
      RECT 28.655 0.895 28.945 1.105 ;
      RECT 9.36 1.105 9.52 1.77 ;
      RECT 11.12 1.105 11.28 1.77 ;
      RECT 12.88 1.105 13.04 1.77 ;
      RECT 14.64 1.105 14.8 1.77 ;
      RECT 16.4 1.105 16.56 1.77 ;
      RECT 18.16 1.105 18.32 1.77 ;
      RECT 19.92 1.105 20.08 1.77 ;
      RECT 21.68 1.105 21.84 1.77 ;
      RECT 23.44 1.105 23.6 1.77 ;
      RECT 25.2 1.105 25.36 1.77 ;
      RECT 26.96 1.105 27.12 1.77 ;
      RECT 28.72 1.105 28.88 1.77 ;
      RECT 4.845 1.155 5.135 1.365 ;
      RECT 5.865 1.155 6.155 1.365 ;
      RECT 6.885 1.155 7.175 1.365 ;
      RECT 7.905 1.155 8.195 1.365 ;
      RECT 4.91 1.365 5.07 3.18 ;
      RECT 5.93 1.365 6.09 3.18 ;
      RECT 6.95 1.365 7.11 3.18 ;
      RECT 7.97 1.365 8.13 3.18 ;
      RECT 2.22 1.975 2.66 2.185 ;
      RECT 6.3 1.975 6.74 2.185 ;
      RECT 18.9 1.975 19.34 2.185 ;
      RECT 9.22 2.465 9.66 2.675 ;
      RECT 0.32 2.92 0.48 3.56 ;
      RECT 1.34 2.92 1.5 3.56 ;
      RECT 2.36 2.92 2.52 3.56 ;
      RECT 3.38 2.92 3.54 3.56 ;
      RECT 4.4 2.92 4.56 3.56 ;
      RECT 5.42 2.92 5.58 3.56 ;
      RECT 6.44 2.92 6.6 3.56 ;
      RECT 7.46 2.92 7.62 3.56 ;
      RECT 8.48 2.92 8.64 3.56 ;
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
      RECT 4.83 -0.25 5.15 0.25 ;
      RECT 5.85 -0.25 6.17 0.25 ;
      RECT 6.87 -0.25 7.19 0.25 ;
      RECT 7.89 -0.25 8.21 0.25 ;
      RECT 9.28 -0.25 9.6 0.25 ;
      RECT 11.04 -0.25 11.36 0.25 ;
      RECT 12.8 -0.25 13.12 0.25 ;
      RECT 14.56 -0.25 14.88 0.25 ;
      RECT 16.32 -0.25 16.64 0.25 ;
      RECT 18.08 -0.25 18.4 0.25 ;
      RECT 19.84 -0.25 20.16 0.25 ;
      RECT 21.6 -0.25 21.92 0.25 ;
      RECT 23.36 -0.25 23.68 0.25 ;
      RECT 25.12 -0.25 25.44 0.25 ;
      RECT 26.88 -0.25 27.2 0.25 ;
      RECT 28.64 -0.25 28.96 0.25 ;
      RECT 9.295 0.25 9.585 1.1 ;
      RECT 11.055 0.25 11.345 1.1 ;
      RECT 12.815 0.25 13.105 1.1 ;
      RECT 14.575 0.25 14.865 1.1 ;
      RECT 16.335 0.25 16.625 1.1 ;
      RECT 18.095 0.25 18.385 1.1 ;
      RECT 19.855 0.25 20.145 1.1 ;
      RECT 21.615 0.25 21.905 1.1 ;
      RECT 23.375 0.25 23.665 1.1 ;
      RECT 25.135 0.25 25.425 1.1 ;
      RECT 26.895 0.25 27.185 1.1 ;
      RECT 28.655 0.25 28.945 1.1 ;
      RECT 18.975 0.74 19.265 2.18 ;
      RECT 13.845 1.11 14.045 1.16 ;
      RECT 25.68 1.11 25.88 1.16 ;
      RECT 0.48 1.16 2.585 1.36 ;
      RECT 4.845 1.16 8.705 1.36 ;
      RECT 13.8 1.16 14.09 1.36 ;
      RECT 25.635 1.16 25.925 1.36 ;
      RECT 29.48 1.16 29.76 1.36 ;
      RECT 2.295 1.36 2.585 2.18 ;
      RECT 13.845 1.36 14.045 1.58 ;
      RECT 25.68 1.36 25.88 1.58 ;
      RECT 12.885 1.53 13.085 1.58 ;
      RECT 24.72 1.53 24.92 1.58 ;
      RECT 12.835 1.58 14.095 1.78 ;
      RECT 24.67 1.58 25.93 1.78 ;
      RECT 12.885 1.78 13.085 2 ;
      RECT 13.845 1.78 14.045 1.83 ;
      RECT 24.72 1.78 24.92 2 ;
      RECT 25.68 1.78 25.88 1.83 ;
      RECT 6.27 1.93 6.77 2 ;
      RECT 0.48 2 2.085 2.2 ;
      RECT 2.795 2 6.77 2.2 ;
      RECT 8.415 2 8.705 2.2 ;
      RECT 12.84 2 13.13 2.2 ;
      RECT 24.675 2 24.965 2.2 ;
      RECT 29.48 2 29.76 2.2 ;
      RECT 6.27 2.2 6.77 2.25 ;
      RECT 8.46 2.2 8.66 2.95 ;
      RECT 12.885 2.2 13.085 2.25 ;
      RECT 24.72 2.2 24.92 2.25 ;
      RECT 9.24 2.3 9.64 2.7 ;
      RECT 0.765 2.95 8.66 3.15 ;
      RECT 0.75 3.53 1.07 4.03 ;
      RECT 1.77 3.53 2.09 4.03 ;
      RECT 2.79 3.53 3.11 4.03 ;
      RECT 3.81 3.53 4.13 4.03 ;
      RECT 4.83 3.53 5.15 4.03 ;
      RECT 5.85 3.53 6.17 4.03 ;
      RECT 6.87 3.53 7.19 4.03 ;
      RECT 7.89 3.53 8.21 4.03 ;
      RECT 9.28 3.53 9.6 4.03 ;
      RECT 11.04 3.53 11.36 4.03 ;
      RECT 12.8 3.53 13.12 4.03 ;
      RECT 14.56 3.53 14.88 4.03 ;
      RECT 16.32 3.53 16.64 4.03 ;
      RECT 18.08 3.53 18.4 4.03 ;
      RECT 19.84 3.53 20.16 4.03 ;
      RECT 21.6 3.53 21.92 4.03 ;
      RECT 23.36 3.53 23.68 4.03 ;
      RECT 25.12 3.53 25.44 4.03 ;
      RECT 26.88 3.53 27.2 4.03 ;
      RECT 28.64 3.53 28.96 4.03 ;
    LAYER Metal3 ;
      RECT 8.415 1.16 13.565 1.36 ;
      RECT 13.8 1.16 25.4 1.36 ;
      RECT 25.635 1.16 30.025 1.36 ;
      RECT 13.365 1.36 13.565 2 ;
      RECT 25.2 1.36 25.4 2 ;
      RECT 1.84 1.58 3.04 1.78 ;
      RECT 1.84 1.78 2.04 2 ;
      RECT 2.84 1.78 3.04 2 ;
      RECT 1.795 2 2.085 2.2 ;
      RECT 2.795 2 3.085 2.2 ;
      RECT 8.415 2 13.13 2.2 ;
      RECT 13.365 2 24.965 2.2 ;
      RECT 25.2 2 30.025 2.2 ;
  END
END ucml_buf2

END LIBRARY
