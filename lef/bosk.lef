VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO DFF_TGMS_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN DFF_TGMS_X1 0 0 ;
  SIZE 12.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 1.52 2.785 1.84 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.52 0.865 1.84 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.415 0.73 12.8 1.33 ;
        RECT 12.415 2.15 12.64 3.09 ;
        RECT 12.575 1.52 12.865 1.84 ;
        RECT 12.64 1.33 12.8 1.52 ;
        RECT 12.64 1.84 12.8 3.09 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.96 4 ;
        RECT 1.12 2.15 1.28 3.56 ;
        RECT 2.495 3.215 2.785 3.56 ;
        RECT 6.4 2.14 6.56 3.56 ;
        RECT 10.24 2.14 10.4 3.56 ;
        RECT 11.68 2.15 12.065 3.09 ;
        RECT 11.68 3.09 11.84 3.56 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.96 0.22 ;
        RECT 1.12 0.22 1.28 1.33 ;
        RECT 2.56 1.06 3.2 1.34 ;
        RECT 3.04 0.22 3.2 1.06 ;
        RECT 6.4 0.22 6.56 1.32 ;
        RECT 10.24 0.22 10.4 1.32 ;
        RECT 11.68 0.22 11.84 0.73 ;
        RECT 11.68 0.73 12.065 1.33 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.73 0.575 0.985 ;
      RECT 0.16 0.985 0.545 1.33 ;
      RECT 0.16 1.33 0.32 2.15 ;
      RECT 0.16 2.15 0.545 3.09 ;
      RECT 0.575 0.695 0.865 0.985 ;
      RECT 1.055 1.535 1.345 1.6 ;
      RECT 1.055 1.6 1.55 1.76 ;
      RECT 1.055 1.76 1.345 1.825 ;
      RECT 1.55 1.55 1.81 1.81 ;
      RECT 1.855 0.73 2.015 0.985 ;
      RECT 1.855 0.985 2.24 1.33 ;
      RECT 1.855 2.15 2.08 2.86 ;
      RECT 1.855 2.86 4.43 3.02 ;
      RECT 1.855 3.02 2.24 3.09 ;
      RECT 2.015 0.695 2.305 0.985 ;
      RECT 2.08 1.33 2.24 2.86 ;
      RECT 2.495 2.375 2.56 2.665 ;
      RECT 2.56 2.08 2.945 2.68 ;
      RECT 3.52 0.755 3.68 2.68 ;
      RECT 3.95 1.55 4.21 1.6 ;
      RECT 3.95 1.6 5.39 1.76 ;
      RECT 3.95 1.76 4.21 1.81 ;
      RECT 4.415 1.115 4.705 1.405 ;
      RECT 4.415 1.955 4.705 2.18 ;
      RECT 4.415 2.18 4.705 2.245 ;
      RECT 4.43 2.81 4.69 3.07 ;
      RECT 4.48 0.755 4.64 1.115 ;
      RECT 4.705 2.02 5.12 2.18 ;
      RECT 4.91 2.81 5.17 3.07 ;
      RECT 4.96 2.18 5.12 2.81 ;
      RECT 5.375 1.955 5.665 2.245 ;
      RECT 5.39 1.55 5.65 1.955 ;
      RECT 6.35 1.55 6.61 1.6 ;
      RECT 6.35 1.6 6.61 1.81 ;
      RECT 6.61 1.6 7.04 1.76 ;
      RECT 6.88 0.76 7.36 0.92 ;
      RECT 6.88 0.92 7.04 1.6 ;
      RECT 7.36 0.73 7.52 3.09 ;
      RECT 7.76 1.535 8.08 1.825 ;
      RECT 7.775 2.375 8.065 2.665 ;
      RECT 7.84 2.02 8 2.375 ;
      RECT 8 2.02 8.32 2.18 ;
      RECT 8.27 1.55 8.53 1.81 ;
      RECT 8.32 0.755 8.48 1.18 ;
      RECT 8.32 1.18 8.8 1.34 ;
      RECT 8.32 1.81 8.48 2.18 ;
      RECT 8.735 0.695 9.025 0.92 ;
      RECT 8.735 0.92 9.025 0.985 ;
      RECT 8.735 1.535 9.025 1.825 ;
      RECT 8.8 1.18 8.96 1.535 ;
      RECT 8.8 1.825 8.96 2.705 ;
      RECT 9.025 0.76 9.92 0.92 ;
      RECT 9.23 2.81 9.49 3.07 ;
      RECT 9.28 2.44 9.44 2.81 ;
      RECT 9.44 2.44 9.92 2.6 ;
      RECT 9.76 0.92 9.92 2.44 ;
      RECT 10.175 1.535 10.465 1.6 ;
      RECT 10.175 1.6 10.67 1.76 ;
      RECT 10.175 1.76 10.465 1.825 ;
      RECT 10.67 1.55 10.93 1.81 ;
      RECT 10.975 1.06 11.2 1.32 ;
      RECT 10.975 2.08 11.2 2.68 ;
      RECT 11.2 1.06 11.36 1.6 ;
      RECT 11.2 1.6 12.11 1.76 ;
      RECT 11.2 1.76 11.36 2.68 ;
      RECT 12.11 1.55 12.37 1.81 ;
    LAYER Metal2 ;
      RECT 0.575 0.695 0.865 0.985 ;
      RECT 0.62 0.985 0.82 1.58 ;
      RECT 0.62 1.58 1.055 1.78 ;
      RECT 1.055 1.535 1.345 1.825 ;
      RECT 2.015 0.695 2.305 0.985 ;
      RECT 2.06 0.32 8.3 0.52 ;
      RECT 2.06 0.52 2.305 0.695 ;
      RECT 2.495 2.375 2.785 2.665 ;
      RECT 2.495 3.215 2.785 3.505 ;
      RECT 2.54 2.665 2.74 3.215 ;
      RECT 4.415 1.115 4.705 1.405 ;
      RECT 4.415 1.955 4.705 2.245 ;
      RECT 4.46 1.405 4.66 1.955 ;
      RECT 5.375 1.955 5.665 2.2 ;
      RECT 5.375 2.2 5.665 2.245 ;
      RECT 5.665 2 5.9 2.2 ;
      RECT 5.9 2 6.1 2.42 ;
      RECT 5.9 2.42 7.775 2.62 ;
      RECT 7.775 1.535 8.065 1.825 ;
      RECT 7.775 2.375 8.065 2.665 ;
      RECT 7.82 1.16 8.065 1.535 ;
      RECT 8.065 1.16 8.3 1.36 ;
      RECT 8.3 0.32 8.5 0.74 ;
      RECT 8.3 0.74 8.735 0.94 ;
      RECT 8.3 0.94 8.5 1.36 ;
      RECT 8.735 0.695 9.025 0.985 ;
      RECT 8.735 1.535 9.025 1.58 ;
      RECT 8.735 1.58 10.175 1.78 ;
      RECT 8.735 1.78 9.025 1.825 ;
      RECT 10.175 1.535 10.465 1.825 ;
  END
END DFF_TGMS_X1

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

MACRO EBUF_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN EBUF_X8 0 0 ;
  SIZE 9.6 BY 7.56 ;
  SYMMETRY X Y ;
  SITE DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.52 0.865 1.84 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 0.695 4.225 0.985 ;
        RECT 3.935 1.52 4.225 1.84 ;
        RECT 4 0.985 4.16 1.52 ;
    END
  END EN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 1.52 3.265 1.84 ;
        RECT 3.04 0.73 3.2 1.52 ;
        RECT 3.04 1.84 3.2 2.86 ;
        RECT 3.04 2.86 4.48 3.02 ;
        RECT 3.04 3.02 3.2 3.09 ;
        RECT 3.935 2.795 4.225 2.86 ;
        RECT 3.935 3.02 4.225 3.085 ;
        RECT 4.415 2.375 4.705 2.665 ;
        RECT 4.48 2.665 4.64 3.02 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 8.32 4 ;
        RECT 1.12 2.15 1.28 3.56 ;
        RECT 1.12 4 1.28 5.41 ;
        RECT 4.96 2.15 5.12 3.56 ;
        RECT 4.96 4 5.12 5.41 ;
        RECT 8.32 2.15 8.48 5.41 ;
        RECT 8.48 3.56 9.6 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.6 0.22 ;
        RECT 0 7.34 9.6 7.78 ;
        RECT 1.12 0.22 1.28 1.33 ;
        RECT 1.12 6.23 1.28 7.34 ;
        RECT 4.48 0.22 4.64 1.33 ;
        RECT 4.48 6.23 4.64 7.34 ;
        RECT 7.84 0.22 8 1.33 ;
        RECT 7.84 6.23 8 7.34 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.73 0.32 2.02 ;
      RECT 0.16 2.02 0.545 3.09 ;
      RECT 0.16 4.47 0.32 6.23 ;
      RECT 0.16 6.23 0.545 6.83 ;
      RECT 0.32 0.73 0.545 1.33 ;
      RECT 0.32 4.47 0.545 5.41 ;
      RECT 0.545 2.02 0.8 2.375 ;
      RECT 0.545 2.375 0.865 2.665 ;
      RECT 0.545 4.895 0.865 5.185 ;
      RECT 0.56 5.735 0.88 6.025 ;
      RECT 1.535 4.895 1.825 5.185 ;
      RECT 1.55 1.55 1.81 1.81 ;
      RECT 1.55 5.75 1.81 6.01 ;
      RECT 1.6 0.76 2.495 0.92 ;
      RECT 1.6 0.92 1.76 1.55 ;
      RECT 1.6 4.54 2.72 4.7 ;
      RECT 1.6 4.7 1.76 4.895 ;
      RECT 1.6 6.01 1.76 6.64 ;
      RECT 1.6 6.64 2.495 6.8 ;
      RECT 2 5.735 2.32 6.025 ;
      RECT 2.03 1.55 2.29 1.6 ;
      RECT 2.03 1.6 2.495 1.76 ;
      RECT 2.03 1.76 2.29 1.81 ;
      RECT 2.495 0.695 2.785 0.985 ;
      RECT 2.495 1.535 2.785 1.825 ;
      RECT 2.495 6.575 2.785 6.865 ;
      RECT 2.51 5.75 2.77 6.01 ;
      RECT 2.56 4.7 2.72 5.75 ;
      RECT 3.04 4.47 3.2 4.54 ;
      RECT 3.04 4.54 4.48 4.7 ;
      RECT 3.04 4.7 3.2 6.83 ;
      RECT 3.455 2.375 3.745 2.665 ;
      RECT 3.47 1.55 3.73 1.81 ;
      RECT 3.47 5.75 3.73 6.01 ;
      RECT 3.52 1.81 3.68 2.02 ;
      RECT 3.52 2.02 3.68 2.375 ;
      RECT 3.52 5.38 4.48 5.54 ;
      RECT 3.52 5.54 3.68 5.75 ;
      RECT 3.68 2.02 4.48 2.18 ;
      RECT 3.935 4.475 4.225 4.54 ;
      RECT 3.935 4.7 4.225 4.765 ;
      RECT 3.935 6.575 4.225 6.865 ;
      RECT 3.95 5.75 4.21 6.01 ;
      RECT 4 6.01 4.16 6.575 ;
      RECT 4.415 4.895 4.705 5.185 ;
      RECT 4.48 1.6 4.64 2.18 ;
      RECT 4.48 4.54 4.64 4.895 ;
      RECT 4.48 5.38 4.64 5.8 ;
      RECT 4.48 5.8 4.96 5.96 ;
      RECT 4.64 1.6 4.96 1.76 ;
      RECT 4.96 1.18 5.855 1.34 ;
      RECT 4.96 1.34 5.12 1.76 ;
      RECT 4.96 5.8 5.12 6.22 ;
      RECT 4.96 6.22 5.855 6.38 ;
      RECT 5.375 1.535 5.665 1.825 ;
      RECT 5.375 2.375 5.665 2.665 ;
      RECT 5.375 4.895 5.665 5.185 ;
      RECT 5.375 5.735 5.665 6.025 ;
      RECT 5.44 1.825 5.6 2.02 ;
      RECT 5.44 2.02 5.855 2.18 ;
      RECT 5.44 2.665 5.6 2.86 ;
      RECT 5.44 2.86 6.4 3.02 ;
      RECT 5.44 4.54 6.4 4.7 ;
      RECT 5.44 4.7 5.6 4.895 ;
      RECT 5.44 5.38 5.855 5.54 ;
      RECT 5.44 5.54 5.6 5.735 ;
      RECT 5.855 1.115 6.145 1.405 ;
      RECT 5.855 1.955 6.145 2.245 ;
      RECT 5.855 5.315 6.145 5.605 ;
      RECT 5.855 6.155 6.145 6.445 ;
      RECT 6.4 0.73 6.56 3.09 ;
      RECT 6.4 4.47 6.56 6.83 ;
      RECT 6.815 1.115 7.105 1.405 ;
      RECT 6.815 6.155 7.105 6.445 ;
      RECT 6.83 1.405 7.09 1.81 ;
      RECT 6.83 5.75 7.09 6.155 ;
      RECT 7.775 2.375 8.065 2.665 ;
      RECT 7.775 4.895 8.065 5.185 ;
      RECT 7.79 1.55 8.05 1.81 ;
      RECT 7.79 5.75 8.05 6.01 ;
      RECT 7.84 1.81 8 2.375 ;
      RECT 7.84 5.185 8 5.75 ;
      RECT 8.72 1.535 9.04 1.825 ;
      RECT 8.72 5.735 9.04 6.025 ;
      RECT 8.735 2.375 9.055 2.665 ;
      RECT 8.735 4.895 9.055 5.185 ;
      RECT 9.055 0.73 9.44 1.33 ;
      RECT 9.055 2.15 9.28 3.09 ;
      RECT 9.055 4.47 9.44 5.41 ;
      RECT 9.055 6.23 9.28 6.83 ;
      RECT 9.28 1.33 9.44 3.09 ;
      RECT 9.28 5.41 9.44 6.83 ;
    LAYER Metal2 ;
      RECT 0.14 1.58 0.575 1.78 ;
      RECT 0.14 1.78 0.34 5.78 ;
      RECT 0.14 5.78 0.575 5.98 ;
      RECT 0.575 1.535 0.865 1.825 ;
      RECT 0.575 2.375 0.865 2.42 ;
      RECT 0.575 2.42 3.455 2.62 ;
      RECT 0.575 2.62 0.865 2.665 ;
      RECT 0.575 4.895 0.865 4.94 ;
      RECT 0.575 4.94 1.535 5.14 ;
      RECT 0.575 5.14 0.865 5.185 ;
      RECT 0.575 5.735 0.865 6.025 ;
      RECT 1.535 4.895 1.825 5.185 ;
      RECT 2.015 5.735 2.305 5.78 ;
      RECT 2.015 5.78 5.375 5.98 ;
      RECT 2.015 5.98 2.305 6.025 ;
      RECT 2.495 0.695 2.785 0.74 ;
      RECT 2.495 0.74 3.935 0.94 ;
      RECT 2.495 0.94 2.785 0.985 ;
      RECT 2.495 1.535 2.785 1.58 ;
      RECT 2.495 1.58 5.375 1.78 ;
      RECT 2.495 1.78 2.785 1.825 ;
      RECT 2.495 6.575 2.785 6.62 ;
      RECT 2.495 6.62 3.935 6.82 ;
      RECT 2.495 6.82 2.785 6.865 ;
      RECT 3.455 2.375 3.745 2.665 ;
      RECT 3.935 0.695 4.225 0.985 ;
      RECT 3.935 2.795 4.225 3.085 ;
      RECT 3.935 4.475 4.225 4.765 ;
      RECT 3.935 6.575 4.225 6.865 ;
      RECT 3.98 0.32 8.78 0.52 ;
      RECT 3.98 0.52 4.225 0.695 ;
      RECT 3.98 3.085 4.18 4.475 ;
      RECT 3.98 6.865 4.225 7.04 ;
      RECT 3.98 7.04 8.78 7.24 ;
      RECT 4.415 2.375 4.705 2.42 ;
      RECT 4.415 2.42 5.375 2.62 ;
      RECT 4.415 2.62 4.705 2.665 ;
      RECT 4.415 4.895 4.705 4.94 ;
      RECT 4.415 4.94 5.375 5.14 ;
      RECT 4.415 5.14 4.705 5.185 ;
      RECT 5.375 1.535 5.665 1.825 ;
      RECT 5.375 2.375 5.665 2.665 ;
      RECT 5.375 4.895 5.665 5.185 ;
      RECT 5.375 5.735 5.665 6.025 ;
      RECT 5.855 1.115 6.145 1.16 ;
      RECT 5.855 1.16 6.815 1.36 ;
      RECT 5.855 1.36 6.145 1.405 ;
      RECT 5.855 1.955 6.145 2.2 ;
      RECT 5.855 2.2 6.145 2.245 ;
      RECT 5.855 5.315 6.145 5.36 ;
      RECT 5.855 5.36 6.145 5.605 ;
      RECT 5.855 6.155 6.145 6.2 ;
      RECT 5.855 6.2 6.815 6.4 ;
      RECT 5.855 6.4 6.145 6.445 ;
      RECT 6.145 2 7.775 2.2 ;
      RECT 6.145 5.36 7.775 5.56 ;
      RECT 6.815 1.115 7.105 1.405 ;
      RECT 6.815 6.155 7.105 6.445 ;
      RECT 7.775 2 8.02 2.375 ;
      RECT 7.775 2.375 8.065 2.42 ;
      RECT 7.775 2.42 8.735 2.62 ;
      RECT 7.775 2.62 8.065 2.665 ;
      RECT 7.775 4.895 8.065 4.94 ;
      RECT 7.775 4.94 8.735 5.14 ;
      RECT 7.775 5.14 8.065 5.185 ;
      RECT 7.775 5.185 8.02 5.56 ;
      RECT 8.735 1.535 9.025 1.78 ;
      RECT 8.735 1.78 9.025 1.825 ;
      RECT 8.735 2.375 9.025 2.665 ;
      RECT 8.735 4.895 9.025 5.185 ;
      RECT 8.735 5.735 9.025 6.025 ;
      RECT 8.78 0.32 8.98 1.535 ;
      RECT 8.78 6.025 9.025 6.2 ;
      RECT 8.78 6.2 9.26 6.4 ;
      RECT 8.78 6.4 8.98 7.24 ;
      RECT 9.025 1.58 9.46 1.78 ;
      RECT 9.26 1.78 9.46 6.4 ;
  END
END EBUF_X8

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
        RECT 1.535 1.52 1.825 1.84 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 1.52 5.185 1.84 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.52 0.865 1.84 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.175 0.73 6.56 1.33 ;
        RECT 6.175 2.15 6.4 3.09 ;
        RECT 6.335 1.52 6.625 1.84 ;
        RECT 6.4 1.33 6.56 1.52 ;
        RECT 6.4 1.84 6.56 3.09 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.72 4 ;
        RECT 1.12 2.18 1.28 3.56 ;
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
        RECT 5.44 0.22 5.6 1.255 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.16 0.76 0.575 0.985 ;
      RECT 0.16 0.985 0.545 1.255 ;
      RECT 0.16 1.255 0.32 2.18 ;
      RECT 0.16 2.18 0.545 2.78 ;
      RECT 0.575 0.695 0.865 0.985 ;
      RECT 2.08 0.69 2.24 2.78 ;
      RECT 2.495 0.695 2.785 0.985 ;
      RECT 2.51 1.55 2.77 1.6 ;
      RECT 2.51 1.6 3.95 1.76 ;
      RECT 2.51 1.76 2.77 1.81 ;
      RECT 2.56 0.985 2.72 1.55 ;
      RECT 3.04 0.73 3.2 1.18 ;
      RECT 3.04 1.18 3.455 1.34 ;
      RECT 3.455 1.115 3.745 1.405 ;
      RECT 3.455 1.955 3.745 2.245 ;
      RECT 3.52 2.245 3.68 3.03 ;
      RECT 3.95 1.55 4.21 1.81 ;
      RECT 4 0.69 4.16 1.18 ;
      RECT 4 1.18 4.64 1.34 ;
      RECT 4.48 1.34 4.64 2.78 ;
      RECT 5.375 1.535 5.665 1.6 ;
      RECT 5.375 1.6 5.87 1.76 ;
      RECT 5.375 1.76 5.665 1.825 ;
      RECT 5.87 1.55 6.13 1.81 ;
    LAYER Metal2 ;
      RECT 0.575 0.695 0.865 0.74 ;
      RECT 0.575 0.74 2.495 0.94 ;
      RECT 0.575 0.94 0.865 0.985 ;
      RECT 2.495 0.695 2.785 0.985 ;
      RECT 3.455 1.115 3.745 1.405 ;
      RECT 3.455 1.955 3.745 2.245 ;
      RECT 3.5 1.405 3.745 1.58 ;
      RECT 3.5 1.58 5.375 1.78 ;
      RECT 3.5 1.78 3.745 1.955 ;
      RECT 5.375 1.535 5.665 1.825 ;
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
