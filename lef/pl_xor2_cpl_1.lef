# Written by plhv.lef (python -m plhv.lef) from build/gds/pl_xor2_cpl_1.gds; regenerate, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pl_xor2_cpl_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pl_xor2_cpl_1 0 0 ;
  SIZE 7.2 BY 4.2 ;
  SYMMETRY X Y ;
  SITE plhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.095 3.48 1.255 ;
        RECT 3.48 1.095 3.64 1.465 ;
        RECT 0.575 1.255 0.735 1.625 ;
        RECT 0.11 1.465 0.575 1.625 ;
        RECT 3.43 1.465 3.69 1.625 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.77 1.465 2.395 1.625 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 0.355 2.445 0.515 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.355 0.725 3.275 0.885 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.09 1.095 5.35 1.255 ;
        RECT 5.14 1.255 5.3 1.44 ;
        RECT 5.075 1.44 5.365 1.65 ;
        RECT 5.075 2.55 5.365 2.76 ;
        RECT 5.14 2.76 5.3 2.945 ;
        RECT 5.09 2.945 5.35 3.105 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.75 1.095 7.01 1.255 ;
        RECT 6.8 1.255 6.96 1.465 ;
        RECT 6.75 1.465 7.01 1.625 ;
        RECT 6.8 1.625 6.96 2.575 ;
        RECT 6.75 2.575 7.01 2.735 ;
        RECT 6.8 2.735 6.96 2.945 ;
        RECT 6.75 2.945 7.01 3.105 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.77 2.575 2.03 2.735 ;
        RECT 5.92 2.575 6.18 2.735 ;
        RECT 1.82 2.735 1.98 4.05 ;
        RECT 5.97 2.735 6.13 2.945 ;
        RECT 5.92 2.945 6.18 3.105 ;
        RECT 5.97 3.105 6.13 4.05 ;
        RECT 0 4.05 7.2 4.35 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 7.2 0.15 ;
        RECT 5.97 0.15 6.13 1.095 ;
        RECT 5.92 1.095 6.18 1.255 ;
        RECT 5.97 1.255 6.13 1.465 ;
        RECT 5.92 1.465 6.18 1.625 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.94 1.465 1.2 1.625 ;
      RECT 2.6 1.465 2.86 1.625 ;
      RECT 0.99 1.625 1.15 2.365 ;
      RECT 2.65 1.625 2.81 2.575 ;
      RECT 1.34 1.81 1.63 1.835 ;
      RECT 1.34 1.835 2.65 1.995 ;
      RECT 1.34 1.995 1.63 2.02 ;
      RECT 1.15 2.205 2.395 2.365 ;
      RECT 2.81 2.205 6.595 2.365 ;
      RECT 0.99 2.365 1.15 2.575 ;
      RECT 2.235 2.365 2.395 3.315 ;
      RECT 0.94 2.575 1.2 2.735 ;
      RECT 2.6 2.575 2.86 2.735 ;
      RECT 1.19 3.29 1.63 3.5 ;
      RECT 2.185 3.315 5.555 3.475 ;
      RECT 5.555 3.315 5.715 3.685 ;
      RECT 5.505 3.685 5.765 3.845 ;
    LAYER Metal2 ;
      RECT 5.12 1.4 5.32 2.8 ;
      RECT 1.385 1.77 1.585 3.54 ;
  END
END pl_xor2_cpl_1

END LIBRARY
