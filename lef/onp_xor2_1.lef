# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN onp_xor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.075 1.22 1.285 1.51 ;
        RECT 1.285 1.35 1.9 1.51 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 2.03 1.05 2.19 ;
        RECT 0.56 2.19 0.77 2.32 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 1.35 3.655 2.4 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 0.22 0.37 1.155 ;
      RECT 0.21 2.4 0.37 3.56 ;
      RECT 0.72 0.555 0.88 1.85 ;
      RECT 0.88 1.69 3.225 1.85 ;
      RECT 1.23 1.85 1.39 3 ;
      RECT 1.485 0.22 1.645 1.155 ;
      RECT 1.74 2.03 2.76 2.19 ;
      RECT 1.74 2.19 1.9 3 ;
      RECT 2.25 2.4 2.41 3.56 ;
      RECT 2.76 0.555 2.92 1.35 ;
      RECT 2.76 1.35 3.445 1.51 ;
      RECT 2.76 2.03 2.92 3 ;
      RECT 3.47 0.22 3.63 1.155 ;
      RECT 3.47 2.4 3.63 3 ;
  END
END onp_xor2_1

END LIBRARY
