# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_fa8n
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN onp_fa8n 0 0 ;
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
      RECT 0.455 0.445 0.93 0.63 ;
      RECT 0.455 0.63 0.93 0.655 ;
      RECT 0.77 0.655 0.93 1.245 ;
      RECT 0.77 2.245 0.93 3.15 ;
      RECT 0.77 3.15 1.79 3.31 ;
      RECT 0.93 0.47 7.795 0.63 ;
      RECT 1.185 0.985 1.535 1.245 ;
      RECT 1.215 2.27 1.505 2.48 ;
      RECT 1.23 1.875 2.32 2.035 ;
      RECT 1.28 2.245 1.44 2.27 ;
      RECT 1.28 2.48 1.44 2.845 ;
      RECT 1.79 0.63 1.95 1.245 ;
      RECT 1.79 2.245 1.95 3.125 ;
      RECT 1.79 3.125 2.305 3.335 ;
      RECT 2.015 1.485 2.305 1.51 ;
      RECT 2.015 1.51 2.305 1.695 ;
      RECT 2.305 1.51 3.705 1.67 ;
      RECT 2.32 1.875 2.48 2.24 ;
      RECT 2.32 2.24 7.485 2.4 ;
      RECT 2.67 0.99 2.83 1.51 ;
      RECT 2.875 1.875 4.895 2.035 ;
      RECT 3.115 0.99 3.465 1.25 ;
      RECT 3.145 2.995 3.435 3.205 ;
      RECT 3.21 2.605 6.605 2.765 ;
      RECT 3.21 2.765 3.37 2.995 ;
      RECT 3.21 3.205 3.37 3.23 ;
      RECT 3.78 2.97 3.94 3.56 ;
      RECT 3.89 0.99 4.05 1.875 ;
      RECT 4.895 1.85 5.185 2.06 ;
      RECT 5.07 0.63 5.23 1.25 ;
      RECT 5.515 0.99 5.865 1.25 ;
      RECT 5.515 2.97 5.865 3.23 ;
      RECT 6.15 0.99 6.31 2.24 ;
      RECT 6.18 2.97 6.34 3.56 ;
      RECT 6.605 2.605 6.75 2.865 ;
      RECT 6.75 2.655 6.895 2.865 ;
      RECT 6.925 1.09 7.275 1.35 ;
      RECT 7.21 3.085 7.5 3.295 ;
      RECT 7.275 2.4 7.435 3.085 ;
      RECT 7.775 1.485 8.065 1.695 ;
      RECT 7.84 1.09 8 1.485 ;
      RECT 7.84 1.695 8 3.23 ;
      RECT 8.255 2.19 8.605 2.45 ;
      RECT 8.35 0.22 8.51 1.35 ;
      RECT 8.35 2.97 8.51 3.56 ;
      RECT 8.86 0.22 9.02 1.35 ;
      RECT 9.02 1.825 9.37 2.085 ;
      RECT 9.33 0.42 9.68 0.68 ;
      RECT 9.615 3.085 9.905 3.295 ;
      RECT 9.68 1.09 9.84 3.085 ;
      RECT 10.095 2.19 10.445 2.45 ;
      RECT 10.19 0.22 10.35 1.35 ;
      RECT 10.19 2.97 10.35 3.56 ;
    LAYER Via1 ;
      RECT 0.505 0.455 0.695 0.645 ;
      RECT 1.265 1.02 1.455 1.21 ;
      RECT 1.265 2.28 1.455 2.47 ;
      RECT 2.065 1.495 2.255 1.685 ;
      RECT 2.065 3.135 2.255 3.325 ;
      RECT 3.195 1.025 3.385 1.215 ;
      RECT 3.195 3.005 3.385 3.195 ;
      RECT 4.945 1.86 5.135 2.05 ;
      RECT 5.595 1.025 5.785 1.215 ;
      RECT 5.595 3.005 5.785 3.195 ;
      RECT 6.655 2.665 6.845 2.855 ;
      RECT 7.005 0.01 7.195 0.2 ;
      RECT 7.005 1.125 7.195 1.315 ;
      RECT 7.26 3.095 7.45 3.285 ;
      RECT 7.825 1.495 8.015 1.685 ;
      RECT 8.335 2.225 8.525 2.415 ;
      RECT 9.1 1.86 9.29 2.05 ;
      RECT 9.41 0.455 9.6 0.645 ;
      RECT 9.665 3.095 9.855 3.285 ;
      RECT 10.175 2.225 10.365 2.415 ;
    LAYER Metal2 ;
      RECT 0.5 0.405 0.7 2.245 ;
      RECT 1.26 0.97 1.46 2.52 ;
      RECT 3.19 0.975 3.39 3.245 ;
      RECT 5.545 2.22 8.575 2.42 ;
      RECT 5.59 0.975 5.79 2.22 ;
      RECT 5.59 2.42 5.79 3.245 ;
      RECT 6.605 2.66 10.17 2.86 ;
      RECT 6.955 0.005 7.245 1.365 ;
      RECT 7.21 3.09 9.905 3.29 ;
      RECT 9.05 1.115 9.34 2.1 ;
      RECT 9.36 0.275 9.65 0.775 ;
      RECT 10.17 2.175 10.37 2.905 ;
      RECT 10.37 2.66 10.415 2.86 ;
    LAYER Via2 ;
      RECT 0.505 2.005 0.695 2.195 ;
      RECT 1.265 2.005 1.455 2.195 ;
      RECT 2.065 0.325 2.255 0.515 ;
      RECT 4.945 1.165 5.135 1.355 ;
      RECT 9.1 1.165 9.29 1.355 ;
      RECT 9.41 0.325 9.6 0.515 ;
    LAYER Metal3 ;
      RECT 1.215 2 9.6 2.2 ;
      RECT 2.015 0.32 9.65 0.52 ;
      RECT 4.895 1.16 9.34 1.36 ;
  END
END onp_fa8n

END LIBRARY
