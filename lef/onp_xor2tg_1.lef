# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_xor2tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN onp_xor2tg_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.55 1.35 0.9 1.85 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.515 0.83 1.725 2.95 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.295 0.83 4.505 2.95 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.83 0.37 2.03 ;
      RECT 0.21 2.03 0.37 3 ;
      RECT 0.37 2.03 1.145 2.19 ;
      RECT 0.92 0.22 1.08 1.09 ;
      RECT 0.92 2.4 1.08 3.56 ;
      RECT 1.145 1.64 1.305 2.19 ;
      RECT 1.475 2.355 1.515 2.645 ;
      RECT 1.54 2.95 1.7 3 ;
      RECT 1.725 2.355 1.765 2.645 ;
      RECT 2.05 0.83 2.21 0.88 ;
      RECT 2.05 0.88 2.79 1.04 ;
      RECT 2.05 1.04 2.21 1.09 ;
      RECT 2.42 1.04 2.58 3 ;
      RECT 2.79 0.83 2.95 1.09 ;
      RECT 3.3 0.83 3.46 3 ;
      RECT 3.67 1.625 4.03 1.915 ;
      RECT 3.81 0.22 3.97 1.09 ;
      RECT 3.81 2.4 3.97 3.56 ;
      RECT 4.32 2.95 4.48 3 ;
    LAYER Via1 ;
      RECT 1.525 2.405 1.715 2.595 ;
      RECT 3.79 1.675 3.98 1.865 ;
    LAYER Metal2 ;
      RECT 1.475 2.355 1.765 2.4 ;
      RECT 1.475 2.4 1.765 2.645 ;
      RECT 1.765 2.4 3.785 2.6 ;
      RECT 3.74 1.625 4.03 1.915 ;
      RECT 3.785 1.915 3.985 2.6 ;
  END
END onp_xor2tg_1

END LIBRARY
