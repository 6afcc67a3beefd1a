# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_fa28
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN onp_fa28 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.06 0 2.26 3.78 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.94 0 5.14 3.78 ;
    END
  END B
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 0.96 2.2 ;
    END
  END CI
  PIN S
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.82 0 8.02 1.89 ;
    END
  END S
  PIN CO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.6 2 10.56 2.2 ;
    END
  END CO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.455 1.56 6.385 1.77 ;
      RECT 1.02 0.78 1.18 1.22 ;
      RECT 1.02 1.22 2.04 1.38 ;
      RECT 1.02 2.34 2.04 2.5 ;
      RECT 1.02 2.5 1.18 2.94 ;
      RECT 1.225 1.95 2.305 2.16 ;
      RECT 1.53 0.22 1.69 1.04 ;
      RECT 1.53 2.68 1.69 3.56 ;
      RECT 2.04 0.78 2.2 1.38 ;
      RECT 2.04 2.34 2.2 2.94 ;
      RECT 2.485 0.695 2.775 1.015 ;
      RECT 2.485 1.95 7.345 2.16 ;
      RECT 2.485 2.705 2.775 3.025 ;
      RECT 2.55 1.015 2.71 1.04 ;
      RECT 2.55 2.68 2.71 2.705 ;
      RECT 3.37 0.22 3.53 1.04 ;
      RECT 3.37 2.68 3.53 3.56 ;
      RECT 4.065 3.18 4.895 3.34 ;
      RECT 4.895 3.155 5.185 3.365 ;
      RECT 4.9 0.78 5.57 1.04 ;
      RECT 4.9 2.68 5.57 2.94 ;
      RECT 5.57 0.805 5.635 1.015 ;
      RECT 5.57 2.705 5.635 2.915 ;
      RECT 5.92 0.78 6.08 1.22 ;
      RECT 5.92 1.22 6.94 1.38 ;
      RECT 5.92 2.34 6.94 2.5 ;
      RECT 5.92 2.5 6.08 2.94 ;
      RECT 6.43 0.22 6.59 1.04 ;
      RECT 6.43 2.68 6.59 3.56 ;
      RECT 6.94 0.78 7.1 1.38 ;
      RECT 6.94 2.34 7.1 2.94 ;
      RECT 7.45 0.22 7.61 1.04 ;
      RECT 7.45 2.68 7.61 3.56 ;
      RECT 7.775 1.395 7.96 1.605 ;
      RECT 7.85 3.155 8.14 3.365 ;
      RECT 7.96 0.78 8.12 2.94 ;
      RECT 8.14 3.18 8.425 3.34 ;
      RECT 8.61 0.22 8.77 1.04 ;
      RECT 8.61 2.68 8.77 3.56 ;
      RECT 9.01 3.155 9.3 3.365 ;
      RECT 9.12 0.78 9.28 2.94 ;
      RECT 9.28 1.56 10.045 1.77 ;
      RECT 9.3 3.18 9.585 3.34 ;
      RECT 9.77 0.22 9.93 1.04 ;
      RECT 9.77 2.68 9.93 3.56 ;
    LAYER Via1 ;
      RECT 0.505 1.57 0.695 1.76 ;
      RECT 2.065 1.96 2.255 2.15 ;
      RECT 2.535 0.815 2.725 1.005 ;
      RECT 2.535 1.96 2.725 2.15 ;
      RECT 2.535 2.715 2.725 2.905 ;
      RECT 4.945 3.165 5.135 3.355 ;
      RECT 5.395 0.815 5.585 1.005 ;
      RECT 5.395 2.715 5.585 2.905 ;
      RECT 7.105 1.96 7.295 2.15 ;
      RECT 7.825 1.405 8.015 1.595 ;
      RECT 7.9 3.165 8.09 3.355 ;
      RECT 9.06 3.165 9.25 3.355 ;
      RECT 9.805 1.57 9.995 1.76 ;
    LAYER Metal2 ;
      RECT 0.5 1.52 0.7 2.245 ;
      RECT 2.53 0.765 2.73 2.955 ;
      RECT 5.39 0.765 5.59 3.405 ;
      RECT 5.59 3.16 8.14 3.36 ;
      RECT 7.1 1.91 7.3 2.2 ;
      RECT 7.1 2.2 9.055 2.4 ;
      RECT 7.1 2.4 7.3 2.445 ;
      RECT 9.055 2.155 9.255 3.405 ;
      RECT 9.8 1.47 10 2.245 ;
    LAYER Via2 ;
      RECT 0.505 2.005 0.695 2.195 ;
      RECT 9.805 2.005 9.995 2.195 ;
  END
END onp_fa28

END LIBRARY
