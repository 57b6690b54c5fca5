VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ucml_dly
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN ucml_dly 0 0 ;
  SIZE 42.24 BY 3.78 ;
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
  PIN FAST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 19.2 1.78 19.6 2.18 ;
    END
  END FAST
  PIN FASTN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 29.56 1.78 29.96 2.18 ;
    END
  END FASTN
  PIN SLOW
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 40.62 1.78 41.02 2.18 ;
    END
  END SLOW
  PIN SLOWN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 30.26 1.78 30.66 2.18 ;
    END
  END SLOWN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.76 1.16 42.24 1.36 ;
    END
  END Z
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 41.76 2 42.24 2.2 ;
    END
  END ZN
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.74 42.24 0.94 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 0 2.42 42.24 2.62 ;
    END
  END VBP
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 42.24 4 ;
      LAYER Metal3 ;
        RECT 0 3.46 42.24 4.1 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 42.24 0.22 ;
      LAYER Metal3 ;
        RECT 0 -0.32 42.24 0.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.52 0.44 9 0.64 ;
      RECT 9.86 0.44 14.1 0.64 ;
      RECT 14.74 0.44 18.98 0.64 ;
      RECT 19.82 0.44 29.34 0.64 ;
      RECT 30.88 0.44 40.4 0.64 ;
      RECT 1.52 0.64 1.68 1.77 ;
      RECT 2.54 0.64 2.7 1.77 ;
      RECT 4.3 0.64 4.46 1.77 ;
      RECT 6.06 0.64 6.22 1.77 ;
      RECT 7.82 0.64 7.98 1.77 ;
      RECT 8.84 0.64 9 1.77 ;
      RECT 9.86 0.64 10.02 1.77 ;
      RECT 10.88 0.64 11.04 1.77 ;
      RECT 11.9 0.64 12.06 1.77 ;
      RECT 12.92 0.64 13.08 1.77 ;
      RECT 13.94 0.64 14.1 1.535 ;
      RECT 14.74 0.64 14.9 1.77 ;
      RECT 15.76 0.64 15.92 1.77 ;
      RECT 16.78 0.64 16.94 1.77 ;
      RECT 17.8 0.64 17.96 1.77 ;
      RECT 18.82 0.64 18.98 1.305 ;
      RECT 19.82 0.64 19.98 1.77 ;
      RECT 20.84 0.64 21 1.77 ;
      RECT 21.86 0.64 22.02 1.77 ;
      RECT 23.62 0.64 23.78 1.77 ;
      RECT 25.38 0.64 25.54 1.77 ;
      RECT 27.14 0.64 27.3 1.77 ;
      RECT 28.16 0.64 28.32 1.77 ;
      RECT 29.18 0.64 29.34 1.77 ;
      RECT 30.88 0.64 31.04 1.77 ;
      RECT 31.9 0.64 32.06 1.77 ;
      RECT 32.92 0.64 33.08 1.77 ;
      RECT 34.68 0.64 34.84 1.77 ;
      RECT 36.44 0.64 36.6 1.77 ;
      RECT 38.2 0.64 38.36 1.77 ;
      RECT 39.22 0.64 39.38 1.77 ;
      RECT 40.24 0.64 40.4 1.77 ;
      RECT 2.03 0.83 2.19 1.535 ;
      RECT 3.42 0.83 3.58 0.895 ;
      RECT 5.18 0.83 5.34 0.895 ;
      RECT 6.94 0.83 7.1 0.895 ;
      RECT 8.33 0.83 8.49 2.405 ;
      RECT 10.37 0.83 10.53 2.905 ;
      RECT 11.39 0.83 11.55 2.905 ;
      RECT 12.41 0.83 12.57 2.405 ;
      RECT 13.43 0.83 13.59 2.405 ;
      RECT 15.25 0.83 15.41 2.405 ;
      RECT 16.27 0.83 16.43 2.405 ;
      RECT 17.29 0.83 17.45 2.905 ;
      RECT 18.31 0.83 18.47 1.115 ;
      RECT 20.33 0.83 20.49 1.305 ;
      RECT 21.35 0.83 21.51 2.795 ;
      RECT 22.74 0.83 22.9 0.895 ;
      RECT 24.5 0.83 24.66 0.895 ;
      RECT 26.26 0.83 26.42 0.895 ;
      RECT 27.65 0.83 27.81 1.535 ;
      RECT 28.67 0.83 28.83 1.535 ;
      RECT 31.39 0.83 31.55 2.795 ;
      RECT 32.41 0.83 32.57 2.795 ;
      RECT 33.8 0.83 33.96 0.895 ;
      RECT 35.56 0.83 35.72 0.895 ;
      RECT 37.32 0.83 37.48 0.895 ;
      RECT 38.71 0.83 38.87 1.535 ;
      RECT 39.73 0.83 39.89 1.535 ;
      RECT 3.355 0.895 3.645 1.105 ;
      RECT 5.115 0.895 5.405 1.105 ;
      RECT 6.875 0.895 7.165 1.105 ;
      RECT 22.675 0.895 22.965 1.105 ;
      RECT 24.435 0.895 24.725 1.105 ;
      RECT 26.195 0.895 26.485 1.105 ;
      RECT 33.735 0.895 34.025 1.105 ;
      RECT 35.495 0.895 35.785 1.105 ;
      RECT 37.255 0.895 37.545 1.105 ;
      RECT 3.42 1.105 3.58 1.77 ;
      RECT 5.18 1.105 5.34 1.77 ;
      RECT 6.94 1.105 7.1 1.77 ;
      RECT 22.74 1.105 22.9 1.77 ;
      RECT 24.5 1.105 24.66 1.77 ;
      RECT 26.26 1.105 26.42 1.77 ;
      RECT 33.8 1.105 33.96 1.77 ;
      RECT 35.56 1.105 35.72 1.77 ;
      RECT 37.32 1.105 37.48 1.77 ;
      RECT 18.285 1.115 18.495 1.405 ;
      RECT 18.795 1.305 19.005 1.595 ;
      RECT 20.305 1.305 20.515 1.595 ;
      RECT 18.31 1.405 18.47 2.905 ;
      RECT 2.005 1.535 2.215 1.825 ;
      RECT 13.915 1.535 14.125 1.825 ;
      RECT 27.625 1.535 27.835 1.825 ;
      RECT 28.645 1.535 28.855 1.825 ;
      RECT 38.685 1.535 38.895 1.825 ;
      RECT 39.705 1.535 39.915 1.825 ;
      RECT 18.82 1.595 18.98 1.77 ;
      RECT 20.33 1.595 20.49 2.795 ;
      RECT 2.03 1.825 2.19 3.18 ;
      RECT 0.88 1.975 1.32 2.185 ;
      RECT 4.16 1.975 4.6 2.185 ;
      RECT 9.2 1.975 9.64 2.185 ;
      RECT 10.74 1.975 11.18 2.185 ;
      RECT 12.78 1.975 13.22 2.185 ;
      RECT 15.62 1.975 16.06 2.185 ;
      RECT 17.66 1.975 18.1 2.185 ;
      RECT 19.18 1.975 19.62 2.185 ;
      RECT 23.48 1.975 23.92 2.185 ;
      RECT 29.54 1.975 29.98 2.185 ;
      RECT 30.24 1.975 30.68 2.185 ;
      RECT 34.54 1.975 34.98 2.185 ;
      RECT 40.6 1.975 41.04 2.185 ;
      RECT 9.275 2.185 9.565 2.205 ;
      RECT 8.305 2.405 8.515 2.695 ;
      RECT 12.385 2.405 12.595 2.695 ;
      RECT 13.405 2.405 13.615 2.695 ;
      RECT 15.225 2.405 15.435 2.695 ;
      RECT 16.245 2.405 16.455 2.695 ;
      RECT 5.92 2.465 6.36 2.675 ;
      RECT 19.18 2.465 19.62 2.675 ;
      RECT 8.33 2.695 8.49 3.18 ;
      RECT 15.25 2.695 15.41 3.18 ;
      RECT 16.27 2.695 16.43 3.18 ;
      RECT 20.305 2.795 20.515 3.085 ;
      RECT 21.325 2.795 21.535 3.085 ;
      RECT 31.365 2.795 31.575 3.085 ;
      RECT 32.385 2.795 32.595 3.085 ;
      RECT 10.345 2.905 10.555 3.195 ;
      RECT 11.365 2.905 11.575 3.195 ;
      RECT 17.265 2.905 17.475 3.195 ;
      RECT 18.285 2.905 18.495 3.195 ;
      RECT 1.52 2.92 1.68 3.56 ;
      RECT 2.54 2.92 2.7 3.56 ;
      RECT 7.82 2.92 7.98 3.56 ;
      RECT 8.84 2.92 9 3.56 ;
      RECT 14.74 2.92 14.9 3.56 ;
      RECT 15.76 2.92 15.92 3.56 ;
      RECT 16.78 2.92 16.94 3.56 ;
      RECT 17.8 2.92 17.96 3.56 ;
      RECT 18.82 2.92 18.98 3.56 ;
    LAYER Metal2 ;
      RECT 3.34 -0.25 3.66 0.25 ;
      RECT 5.1 -0.25 5.42 0.25 ;
      RECT 6.86 -0.25 7.18 0.25 ;
      RECT 22.66 -0.25 22.98 0.25 ;
      RECT 24.42 -0.25 24.74 0.25 ;
      RECT 26.18 -0.25 26.5 0.25 ;
      RECT 33.72 -0.25 34.04 0.25 ;
      RECT 35.48 -0.25 35.8 0.25 ;
      RECT 37.24 -0.25 37.56 0.25 ;
      RECT 3.355 0.25 3.645 1.1 ;
      RECT 5.115 0.25 5.405 1.1 ;
      RECT 6.875 0.25 7.165 1.1 ;
      RECT 22.675 0.25 22.965 1.1 ;
      RECT 24.435 0.25 24.725 1.1 ;
      RECT 26.195 0.25 26.485 1.1 ;
      RECT 33.735 0.25 34.025 1.1 ;
      RECT 35.495 0.25 35.785 1.1 ;
      RECT 37.255 0.25 37.545 1.1 ;
      RECT 4.235 0.74 4.525 2.18 ;
      RECT 23.555 0.74 23.845 2.18 ;
      RECT 34.615 0.74 34.905 2.18 ;
      RECT 18.245 0.86 18.535 1.36 ;
      RECT 0.48 1.16 1.245 1.36 ;
      RECT 7.405 1.16 7.695 1.36 ;
      RECT 15.695 1.16 18.025 1.36 ;
      RECT 25.455 1.16 25.745 1.36 ;
      RECT 37.755 1.16 38.045 1.36 ;
      RECT 41.5 1.16 41.76 1.36 ;
      RECT 1.965 1.28 2.255 1.78 ;
      RECT 13.875 1.28 14.165 1.78 ;
      RECT 27.585 1.28 27.875 1.78 ;
      RECT 28.605 1.28 28.895 1.78 ;
      RECT 38.645 1.28 38.935 1.78 ;
      RECT 39.665 1.28 39.955 1.78 ;
      RECT 18.75 1.35 20.56 1.55 ;
      RECT 7.45 1.36 7.65 2 ;
      RECT 17.735 1.36 18.025 2.18 ;
      RECT 25.5 1.36 25.7 2 ;
      RECT 37.8 1.36 38 2 ;
      RECT 7.865 1.58 9.075 1.78 ;
      RECT 12.855 1.58 13.145 2.18 ;
      RECT 24.075 1.58 25.285 1.78 ;
      RECT 36.375 1.58 37.585 1.78 ;
      RECT 15.695 1.7 15.985 2.2 ;
      RECT 10.86 1.93 11.06 1.98 ;
      RECT 0.955 1.98 1.245 2 ;
      RECT 10.815 1.98 11.105 2.18 ;
      RECT 0.48 2 1.245 2.2 ;
      RECT 7.45 2 9.565 2.2 ;
      RECT 18.245 2 18.535 2.45 ;
      RECT 24.055 2 25.7 2.2 ;
      RECT 36.355 2 38 2.2 ;
      RECT 41.5 2 41.76 2.2 ;
      RECT 10.86 2.18 11.06 2.45 ;
      RECT 5.94 2.42 6.34 2.8 ;
      RECT 19.2 2.42 19.6 2.8 ;
      RECT 8.26 2.45 11.11 2.65 ;
      RECT 12.34 2.45 18.54 2.65 ;
      RECT 20.265 2.64 20.555 3.14 ;
      RECT 21.285 2.64 21.575 3.14 ;
      RECT 31.325 2.64 31.615 3.14 ;
      RECT 32.345 2.64 32.635 3.14 ;
      RECT 10.86 2.65 11.06 2.7 ;
      RECT 10.3 2.95 18.54 3.15 ;
      RECT 3.34 3.53 3.66 4.03 ;
      RECT 5.1 3.53 5.42 4.03 ;
      RECT 6.86 3.53 7.18 4.03 ;
      RECT 22.66 3.53 22.98 4.03 ;
      RECT 24.42 3.53 24.74 4.03 ;
      RECT 26.18 3.53 26.5 4.03 ;
      RECT 33.72 3.53 34.04 4.03 ;
      RECT 35.48 3.53 35.8 4.03 ;
      RECT 37.24 3.53 37.56 4.03 ;
    LAYER Metal3 ;
      RECT 0.955 1.16 7.695 1.36 ;
      RECT 8.37 1.16 15.985 1.36 ;
      RECT 18.245 1.16 24.78 1.36 ;
      RECT 25.455 1.16 37.08 1.36 ;
      RECT 37.755 1.16 42.095 1.36 ;
      RECT 8.37 1.36 8.57 2 ;
      RECT 24.58 1.36 24.78 2 ;
      RECT 36.88 1.36 37.08 2 ;
      RECT 1.965 1.58 8.155 1.78 ;
      RECT 8.785 1.58 13.145 1.78 ;
      RECT 13.875 1.58 24.365 1.78 ;
      RECT 24.995 1.58 36.665 1.78 ;
      RECT 37.295 1.58 39.955 1.78 ;
      RECT 0.955 2 8.57 2.2 ;
      RECT 8.805 2 15.985 2.2 ;
      RECT 18.245 2 24.345 2.2 ;
      RECT 24.58 2 36.645 2.2 ;
      RECT 36.88 2 42.095 2.2 ;
      RECT 20.265 2.84 32.635 3.04 ;
  END
END ucml_dly

END LIBRARY
