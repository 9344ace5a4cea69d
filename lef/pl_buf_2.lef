# Written by plhv.lef (python -m plhv.lef) from build/gds/pl_buf_2.gds; regenerate, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pl_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pl_buf_2 0 0 ;
  SIZE 3.36 BY 4.2 ;
  SYMMETRY X Y ;
  SITE plhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.75 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.575 1.81 0.865 1.835 ;
        RECT 1.055 1.81 1.345 2.02 ;
        RECT 0.575 1.835 1.055 1.995 ;
        RECT 0.575 1.995 0.865 2.02 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.978 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.015 1.44 2.305 1.465 ;
        RECT 2.495 1.44 2.785 1.65 ;
        RECT 2.015 1.465 2.495 1.625 ;
        RECT 2.015 1.625 2.305 1.65 ;
        RECT 2.08 1.65 2.24 2.575 ;
        RECT 2.03 2.575 2.29 2.735 ;
        RECT 2.08 2.735 2.24 2.945 ;
        RECT 2.03 2.945 2.29 3.105 ;
        RECT 2.08 3.105 2.24 3.315 ;
        RECT 2.03 3.315 2.29 3.475 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 2.575 1.33 2.735 ;
        RECT 2.99 2.575 3.25 2.735 ;
        RECT 1.12 2.735 1.28 2.945 ;
        RECT 3.04 2.735 3.2 2.945 ;
        RECT 1.07 2.945 1.33 3.105 ;
        RECT 2.99 2.945 3.25 3.105 ;
        RECT 1.12 3.105 1.28 3.315 ;
        RECT 3.04 3.105 3.2 3.315 ;
        RECT 1.07 3.315 1.33 3.475 ;
        RECT 2.99 3.315 3.25 3.475 ;
        RECT 1.12 3.475 1.28 4.05 ;
        RECT 3.04 3.475 3.2 4.05 ;
        RECT 0 4.05 3.36 4.35 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 3.36 0.15 ;
        RECT 1.12 0.15 1.28 1.465 ;
        RECT 3.04 0.15 3.2 1.465 ;
        RECT 1.07 1.465 1.33 1.625 ;
        RECT 2.99 1.465 3.25 1.625 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.51 0.725 2.77 0.885 ;
      RECT 2.56 0.885 2.72 1.255 ;
      RECT 1.6 1.095 1.76 1.835 ;
      RECT 1.76 1.095 2.56 1.255 ;
      RECT 0.11 1.465 0.37 1.625 ;
      RECT 0.16 1.625 0.32 2.205 ;
      RECT 1.55 1.835 1.81 1.995 ;
      RECT 1.6 1.995 1.76 2.365 ;
      RECT 0.16 2.205 0.32 2.575 ;
      RECT 0.32 2.205 1.6 2.365 ;
      RECT 0.11 2.575 0.37 2.735 ;
      RECT 0.16 2.735 0.32 2.945 ;
      RECT 0.11 2.945 0.37 3.105 ;
      RECT 0.16 3.105 0.32 3.315 ;
      RECT 0.11 3.315 0.37 3.475 ;
  END
END pl_buf_2

END LIBRARY
