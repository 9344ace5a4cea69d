# Written by plhv.lef (python -m plhv.lef) from build/gds/pl_inv_4.gds; regenerate, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pl_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pl_inv_4 0 0 ;
  SIZE 4.32 BY 4.2 ;
  SYMMETRY X Y ;
  SITE plhv_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 3 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.59 0.355 1.6 0.515 ;
        RECT 1.6 0.355 1.76 1.07 ;
        RECT 3.47 0.725 3.73 0.885 ;
        RECT 3.52 0.885 3.68 1.255 ;
        RECT 1.535 1.07 1.825 1.28 ;
        RECT 2.56 1.095 2.72 1.835 ;
        RECT 2.72 1.095 3.52 1.255 ;
        RECT 1.6 1.28 1.76 1.835 ;
        RECT 2.015 1.81 2.305 1.835 ;
        RECT 1.55 1.835 2.77 1.995 ;
        RECT 2.015 1.995 2.305 2.02 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.956 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.07 1.465 1.33 1.625 ;
        RECT 2.99 1.465 3.68 1.625 ;
        RECT 1.12 1.625 1.28 2.205 ;
        RECT 3.52 1.625 3.68 2.18 ;
        RECT 3.455 2.18 3.745 2.39 ;
        RECT 1.12 2.205 3.455 2.365 ;
        RECT 1.12 2.365 1.28 2.575 ;
        RECT 3.04 2.365 3.2 2.575 ;
        RECT 1.07 2.575 1.33 2.735 ;
        RECT 2.99 2.575 3.25 2.735 ;
        RECT 1.12 2.735 1.28 2.92 ;
        RECT 3.04 2.735 3.2 2.945 ;
        RECT 1.055 2.92 1.345 3.13 ;
        RECT 2.99 2.945 3.25 3.105 ;
        RECT 3.04 3.105 3.2 3.315 ;
        RECT 1.12 3.13 1.28 3.315 ;
        RECT 1.07 3.315 1.33 3.475 ;
        RECT 2.99 3.315 3.25 3.475 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 2.575 0.37 2.735 ;
        RECT 2.03 2.575 2.29 2.735 ;
        RECT 3.95 2.575 4.21 2.735 ;
        RECT 0.16 2.735 0.32 2.945 ;
        RECT 2.08 2.735 2.24 2.945 ;
        RECT 4 2.735 4.16 2.945 ;
        RECT 0.11 2.945 0.37 3.105 ;
        RECT 2.03 2.945 2.29 3.105 ;
        RECT 3.95 2.945 4.21 3.105 ;
        RECT 0.16 3.105 0.32 3.315 ;
        RECT 2.08 3.105 2.24 3.315 ;
        RECT 4 3.105 4.16 3.315 ;
        RECT 0.11 3.315 0.37 3.475 ;
        RECT 2.03 3.315 2.29 3.475 ;
        RECT 3.95 3.315 4.21 3.475 ;
        RECT 0.16 3.475 0.32 4.05 ;
        RECT 2.08 3.475 2.24 4.05 ;
        RECT 4 3.475 4.16 4.05 ;
        RECT 0 4.05 4.32 4.35 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 4.32 0.15 ;
        RECT 0.16 0.15 0.32 1.465 ;
        RECT 2.08 0.15 2.24 1.465 ;
        RECT 4 0.15 4.16 1.465 ;
        RECT 0.11 1.465 0.37 1.625 ;
        RECT 2.03 1.465 2.29 1.625 ;
        RECT 3.95 1.465 4.21 1.625 ;
    END
  END VSS
END pl_inv_4

END LIBRARY
