# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_xnor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN onp_xnor2_1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.075 2.03 1.285 2.32 ;
        RECT 1.285 2.03 1.9 2.19 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.12 1.35 1.05 1.51 ;
        RECT 0.56 1.22 0.77 1.35 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.445 0.8 3.655 2.19 ;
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
      RECT 0.72 1.69 0.88 3 ;
      RECT 0.88 1.69 3.225 1.85 ;
      RECT 1.23 0.555 1.39 1.69 ;
      RECT 1.485 2.4 1.645 3.56 ;
      RECT 1.74 0.555 1.9 1.35 ;
      RECT 1.74 1.35 2.76 1.51 ;
      RECT 2.25 0.22 2.41 1.155 ;
      RECT 2.76 0.555 2.92 1.51 ;
      RECT 2.76 2.03 3.445 2.19 ;
      RECT 2.76 2.19 2.92 3 ;
      RECT 3.47 0.555 3.63 0.8 ;
      RECT 3.47 2.4 3.63 3.56 ;
  END
END onp_xnor2_1

END LIBRARY
