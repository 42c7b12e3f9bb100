VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TINV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TINV_X1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.52 2.785 1.84 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.52 0.865 1.84 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.815 0.73 3.2 1.33 ;
        RECT 2.815 2.15 3.04 3.09 ;
        RECT 2.975 1.52 3.265 1.84 ;
        RECT 3.04 1.33 3.2 1.52 ;
        RECT 3.04 1.84 3.2 3.09 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.36 4 ;
        RECT 1.12 2.08 1.28 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 1.12 0.22 1.28 1.32 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 2.81 0.37 3.07 ;
      RECT 0.16 1.06 0.545 1.32 ;
      RECT 0.16 1.32 0.32 2.08 ;
      RECT 0.16 2.08 0.37 2.81 ;
      RECT 0.37 2.08 0.545 2.68 ;
  END
END TINV_X1

END LIBRARY
