# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_xor2pt3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN onp_xor2pt3_1 0 0 ;
  SIZE 2.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.695 1.01 0.905 2.4 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.505 1.4 1.715 2.61 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.01 2.225 2.9 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 2.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.21 2.28 0.37 3.18 ;
      RECT 0.21 3.18 2.04 3.34 ;
      RECT 0.72 2.4 0.88 2.88 ;
      RECT 0.905 1.01 1.62 1.17 ;
      RECT 1.09 1.4 1.505 1.56 ;
      RECT 1.53 0.22 1.69 0.78 ;
      RECT 1.53 2.61 1.69 2.985 ;
      RECT 1.62 0.96 1.78 1.22 ;
      RECT 2.04 0.52 2.2 1.01 ;
      RECT 2.04 2.9 2.2 3.34 ;
  END
END onp_xor2pt3_1

END LIBRARY
