VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DLAT_C2MOS_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DLAT_C2MOS_X1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 1.52 4.705 1.6 ;
        RECT 4.415 1.6 5.39 1.76 ;
        RECT 4.415 1.76 4.705 1.84 ;
        RECT 5.39 1.55 5.65 1.81 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 2.78 2.305 3.1 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.655 0.73 6.815 1 ;
        RECT 6.655 1 7.04 1.33 ;
        RECT 6.655 2.15 6.88 3.09 ;
        RECT 6.815 0.68 7.105 1 ;
        RECT 6.88 1.33 7.04 3.09 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 7.2 4 ;
        RECT 1.12 2.14 1.28 3.56 ;
        RECT 4.48 2.18 4.64 3.56 ;
        RECT 5.92 2.15 6.305 3.09 ;
        RECT 5.92 3.09 6.08 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.16 0.22 0.32 1.06 ;
        RECT 0.16 1.06 0.545 1.32 ;
        RECT 2.56 0.22 2.72 1.32 ;
        RECT 5.92 0.22 6.08 1.33 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.11 2.81 0.37 3.07 ;
      RECT 0.16 2.02 0.32 2.81 ;
      RECT 0.32 2.02 0.64 2.18 ;
      RECT 0.32 2.18 0.545 2.4 ;
      RECT 0.56 2.795 0.88 3.085 ;
      RECT 0.64 1.6 2.51 1.76 ;
      RECT 0.64 1.76 0.8 2.18 ;
      RECT 0.895 1.06 1.12 1.32 ;
      RECT 1.12 1.06 1.28 1.6 ;
      RECT 1.535 1.115 1.985 1.255 ;
      RECT 1.535 1.255 1.825 1.405 ;
      RECT 1.6 0.995 1.985 1.115 ;
      RECT 2.495 2.375 2.785 2.44 ;
      RECT 2.495 2.44 2.785 2.665 ;
      RECT 2.51 1.55 2.77 1.81 ;
      RECT 2.56 2.14 2.72 2.375 ;
      RECT 2.56 2.665 2.72 2.705 ;
      RECT 2.785 2.44 3.68 2.6 ;
      RECT 3.44 1.535 3.76 1.825 ;
      RECT 3.52 2.02 3.68 2.44 ;
      RECT 3.68 2.02 4 2.18 ;
      RECT 3.935 1.115 4.225 1.405 ;
      RECT 4 0.755 4.16 1.115 ;
      RECT 4 1.405 4.16 2.18 ;
      RECT 4.895 2.795 5.185 3.085 ;
      RECT 5.185 2.795 5.6 3.02 ;
      RECT 5.215 2.18 5.6 2.795 ;
      RECT 6.32 1.535 6.64 1.825 ;
    LAYER Metal2 ;
      RECT 0.575 2.795 0.865 3.085 ;
      RECT 0.62 2.42 2.495 2.62 ;
      RECT 0.62 2.62 0.865 2.795 ;
      RECT 1.535 1.115 1.825 1.405 ;
      RECT 1.58 1.405 1.825 1.58 ;
      RECT 1.58 1.58 3.455 1.78 ;
      RECT 2.495 2.375 2.785 2.665 ;
      RECT 3.455 1.535 3.745 1.825 ;
      RECT 3.5 1.825 3.7 2.84 ;
      RECT 3.5 2.84 4.895 3.04 ;
      RECT 3.935 1.115 4.225 1.36 ;
      RECT 3.935 1.36 4.225 1.405 ;
      RECT 4.225 1.16 6.335 1.36 ;
      RECT 4.895 2.795 5.185 3.085 ;
      RECT 6.335 1.16 6.58 1.535 ;
      RECT 6.335 1.535 6.625 1.825 ;
  END
END DLAT_C2MOS_X1

MACRO MUX2_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MUX2_X1 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.415 1.52 4.705 1.84 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.52 1.825 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.52 2.785 1.6 ;
        RECT 2.495 1.6 3.95 1.76 ;
        RECT 2.495 1.76 2.785 1.84 ;
        RECT 3.95 1.55 4.21 1.81 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.095 0.68 0.32 1 ;
        RECT 0.16 1 0.32 2.15 ;
        RECT 0.16 2.15 0.545 3.09 ;
        RECT 0.32 0.68 0.385 1.33 ;
        RECT 0.385 0.73 0.545 1.33 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 1.12 2.18 1.28 2.6 ;
        RECT 1.12 2.6 1.28 2.78 ;
        RECT 1.28 2.44 1.76 2.6 ;
        RECT 1.6 2.6 1.76 3.56 ;
        RECT 5.44 2.18 5.6 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 1.12 0.22 1.28 1.255 ;
        RECT 4.96 0.22 5.12 1.255 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.56 1.535 0.88 1.825 ;
      RECT 2.08 0.69 2.24 2.78 ;
      RECT 2.975 1.115 3.265 1.405 ;
      RECT 2.975 1.955 3.265 2.18 ;
      RECT 2.975 2.18 3.265 2.245 ;
      RECT 3.04 0.73 3.2 1.115 ;
      RECT 3.265 2.02 3.68 2.18 ;
      RECT 3.52 2.18 3.68 3.03 ;
      RECT 4 0.69 4.16 0.76 ;
      RECT 4 0.76 4.415 0.92 ;
      RECT 4 0.92 4.16 1.255 ;
      RECT 4.415 0.695 4.705 0.985 ;
      RECT 4.48 2.02 4.64 2.78 ;
      RECT 4.64 2.02 4.96 2.18 ;
      RECT 4.895 1.535 5.185 1.825 ;
      RECT 4.96 1.825 5.12 2.18 ;
      RECT 5.695 0.995 5.92 1.255 ;
      RECT 5.92 0.76 6.35 0.92 ;
      RECT 5.92 0.92 6.08 1.76 ;
      RECT 6.08 1.6 6.56 1.76 ;
      RECT 6.175 2.18 6.56 2.78 ;
      RECT 6.35 0.71 6.61 0.97 ;
      RECT 6.4 1.76 6.56 2.18 ;
    LAYER Metal2 ;
      RECT 0.575 1.535 0.865 1.825 ;
      RECT 0.62 1.16 2.975 1.36 ;
      RECT 0.62 1.36 0.865 1.535 ;
      RECT 2.975 1.115 3.265 1.405 ;
      RECT 2.975 1.955 3.265 2.245 ;
      RECT 3.02 1.405 3.22 1.955 ;
      RECT 4.415 0.695 4.705 0.985 ;
      RECT 4.46 0.985 4.66 1.58 ;
      RECT 4.46 1.58 4.895 1.78 ;
      RECT 4.895 1.535 5.185 1.825 ;
  END
END MUX2_X1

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
