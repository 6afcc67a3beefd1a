# Written by onpitch lef (make views) from the cell's GDS and schematic.

VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO onp_endcap
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN onp_endcap 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  PIN C
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 0 2 1.92 2.2 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.37 0.22 0.53 1.25 ;
      RECT 0.555 1.6 1.365 1.86 ;
      RECT 0.625 1.86 0.785 3.56 ;
      RECT 0.88 0.22 1.04 1.25 ;
      RECT 1.135 1.86 1.295 3.56 ;
      RECT 1.39 0.22 1.55 1.25 ;
  END
END onp_endcap

END LIBRARY
