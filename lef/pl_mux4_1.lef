# Written by plhv.lef (python -m plhv.lef) from build/gds/pl_mux4_1.gds; regenerate, do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO pl_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pl_mux4_1 0 0 ;
  SIZE 15.84 BY 4.2 ;
  SYMMETRY X Y ;
  SITE plhv_site ;
  PIN D0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.835 0.785 1.995 ;
    END
  END D0
  PIN D1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.675 1.835 5.245 1.995 ;
    END
  END D1
  PIN D2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.335 1.835 6.905 1.995 ;
    END
  END D2
  PIN D3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.485 1.835 11.055 1.995 ;
    END
  END D3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.845 0.355 4.47 0.515 ;
        RECT 4.31 0.515 4.47 0.885 ;
        RECT 4.47 0.725 8.045 0.885 ;
        RECT 8.045 0.725 8.205 1.835 ;
        RECT 10.535 0.725 12.355 0.885 ;
        RECT 10.535 0.885 10.695 1.255 ;
        RECT 12.195 0.885 12.355 1.835 ;
        RECT 9.705 1.095 10.535 1.255 ;
        RECT 9.705 1.255 9.865 1.835 ;
        RECT 8.045 1.835 9.915 1.995 ;
        RECT 12.195 1.835 13.235 1.995 ;
    END
  END S0
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.13 3.66 12.42 3.87 ;
        RECT 12.96 3.66 13.25 3.87 ;
        RECT 7.995 3.685 12.13 3.845 ;
        RECT 13.25 3.685 14.895 3.845 ;
    END
  END S1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.365 1.465 11.99 1.625 ;
        RECT 11.365 1.625 11.525 2.575 ;
        RECT 11.365 2.575 11.99 2.735 ;
        RECT 11.78 2.735 11.94 2.945 ;
        RECT 11.73 2.945 11.99 3.105 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.11 2.575 0.37 2.735 ;
        RECT 1.77 2.575 2.03 2.735 ;
        RECT 12.56 2.575 12.82 2.735 ;
        RECT 15.05 2.575 15.31 2.735 ;
        RECT 0.16 2.735 0.32 2.945 ;
        RECT 1.82 2.735 1.98 2.945 ;
        RECT 12.61 2.735 12.77 2.945 ;
        RECT 15.1 2.735 15.26 2.945 ;
        RECT 0.11 2.945 0.37 3.105 ;
        RECT 1.77 2.945 2.03 3.105 ;
        RECT 12.56 2.945 12.82 3.105 ;
        RECT 15.05 2.945 15.31 3.105 ;
        RECT 0.16 3.105 0.32 4.05 ;
        RECT 1.82 3.105 1.98 4.05 ;
        RECT 12.61 3.105 12.77 4.05 ;
        RECT 15.1 3.105 15.26 4.05 ;
        RECT 0 4.05 15.84 4.35 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.15 15.84 0.15 ;
        RECT 2.65 0.15 2.81 1.095 ;
        RECT 8.46 0.15 8.62 1.095 ;
        RECT 12.61 0.15 12.77 1.465 ;
        RECT 15.1 0.15 15.26 1.465 ;
        RECT 2.6 1.095 2.86 1.255 ;
        RECT 8.41 1.095 8.67 1.255 ;
        RECT 2.65 1.255 2.81 1.465 ;
        RECT 8.46 1.255 8.62 1.465 ;
        RECT 2.6 1.465 2.86 1.625 ;
        RECT 8.41 1.465 8.67 1.625 ;
        RECT 12.56 1.465 12.82 1.625 ;
        RECT 15.05 1.465 15.31 1.625 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.02 0.33 2.46 0.54 ;
      RECT 3 0.33 3.44 0.54 ;
      RECT 4.66 0.33 4.95 0.355 ;
      RECT 7.98 0.33 8.27 0.54 ;
      RECT 8.81 0.33 9.1 0.355 ;
      RECT 12.13 0.33 12.42 0.54 ;
      RECT 4.66 0.355 7.98 0.515 ;
      RECT 8.81 0.355 12.13 0.515 ;
      RECT 4.66 0.515 4.95 0.54 ;
      RECT 8.81 0.515 9.1 0.54 ;
      RECT 12.96 1.07 13.25 1.255 ;
      RECT 0.11 1.095 0.37 1.255 ;
      RECT 5.09 1.095 5.35 1.255 ;
      RECT 5.92 1.095 6.18 1.255 ;
      RECT 10.9 1.095 11.16 1.255 ;
      RECT 13.25 1.095 14.015 1.255 ;
      RECT 0.16 1.255 0.32 1.465 ;
      RECT 5.14 1.255 5.3 1.465 ;
      RECT 5.97 1.255 6.13 1.465 ;
      RECT 10.95 1.255 11.11 1.465 ;
      RECT 12.96 1.255 13.25 1.28 ;
      RECT 13.855 1.255 14.015 1.625 ;
      RECT 13.375 1.44 13.665 1.65 ;
      RECT 0.11 1.465 2.235 1.625 ;
      RECT 2.235 1.465 2.395 1.835 ;
      RECT 4.31 1.465 6.18 1.625 ;
      RECT 10.12 1.465 10.28 2.205 ;
      RECT 10.28 1.465 11.16 1.625 ;
      RECT 14.015 1.465 14.48 1.625 ;
      RECT 4.31 1.625 4.47 1.995 ;
      RECT 5.97 1.625 6.13 2.365 ;
      RECT 14.27 1.625 14.43 2.575 ;
      RECT 13.44 1.65 13.6 2.575 ;
      RECT 1.19 1.81 1.63 2.02 ;
      RECT 7.15 1.81 7.59 2.02 ;
      RECT 2.235 1.835 4.31 1.995 ;
      RECT 1.405 2.205 3.895 2.365 ;
      RECT 3.895 2.205 4.055 2.735 ;
      RECT 6.13 2.205 8.875 2.365 ;
      RECT 8.875 2.205 9.035 2.575 ;
      RECT 9.705 2.205 10.695 2.365 ;
      RECT 12.145 2.205 12.405 2.365 ;
      RECT 1.405 2.365 1.565 2.735 ;
      RECT 2.65 2.365 2.81 2.575 ;
      RECT 9.705 2.365 9.865 2.735 ;
      RECT 10.535 2.365 10.695 2.735 ;
      RECT 12.195 2.365 12.355 3.315 ;
      RECT 0.94 2.575 1.405 2.735 ;
      RECT 2.6 2.575 2.86 2.735 ;
      RECT 3.43 2.575 3.69 2.735 ;
      RECT 4.055 2.575 4.52 2.735 ;
      RECT 5.09 2.575 5.35 2.735 ;
      RECT 5.92 2.575 6.18 2.735 ;
      RECT 6.75 2.575 7.01 2.735 ;
      RECT 7.58 2.575 7.84 2.735 ;
      RECT 8.41 2.575 8.67 2.735 ;
      RECT 8.875 2.575 9.705 2.735 ;
      RECT 10.07 2.575 10.33 2.735 ;
      RECT 10.695 2.575 11.16 2.735 ;
      RECT 13.39 2.575 13.65 2.735 ;
      RECT 14.22 2.575 14.48 2.735 ;
      RECT 0.99 2.735 1.15 2.945 ;
      RECT 2.65 2.735 2.81 2.945 ;
      RECT 3.48 2.735 3.64 2.945 ;
      RECT 4.31 2.735 4.47 2.945 ;
      RECT 5.14 2.735 5.3 2.945 ;
      RECT 5.97 2.735 6.13 2.92 ;
      RECT 6.8 2.735 6.96 2.945 ;
      RECT 7.63 2.735 7.79 2.92 ;
      RECT 8.46 2.735 8.62 2.945 ;
      RECT 9.29 2.735 9.45 2.945 ;
      RECT 10.12 2.735 10.28 2.945 ;
      RECT 10.95 2.735 11.11 2.945 ;
      RECT 13.44 2.735 13.6 2.945 ;
      RECT 14.27 2.735 14.43 2.945 ;
      RECT 5.905 2.92 6.195 3.13 ;
      RECT 7.565 2.92 7.855 3.13 ;
      RECT 0.94 2.945 1.2 3.105 ;
      RECT 2.6 2.945 2.86 3.105 ;
      RECT 3.43 2.945 3.895 3.105 ;
      RECT 3.895 2.945 4.055 3.315 ;
      RECT 4.26 2.945 4.52 3.105 ;
      RECT 5.09 2.945 5.905 3.105 ;
      RECT 6.75 2.945 7.01 3.105 ;
      RECT 8.41 2.945 8.67 3.105 ;
      RECT 9.24 2.945 9.5 3.105 ;
      RECT 10.07 2.945 10.33 3.105 ;
      RECT 10.9 2.945 11.365 3.105 ;
      RECT 11.365 2.945 11.525 3.315 ;
      RECT 13.39 2.945 13.65 3.105 ;
      RECT 14.22 2.945 14.48 3.105 ;
      RECT 5.14 3.105 5.3 3.475 ;
      RECT 6.8 3.105 6.96 3.315 ;
      RECT 8.46 3.105 8.62 3.315 ;
      RECT 10.12 3.105 10.28 3.475 ;
      RECT 3.895 3.315 5.14 3.475 ;
      RECT 6.8 3.315 10.12 3.475 ;
      RECT 11.365 3.315 12.355 3.475 ;
    LAYER Metal2 ;
      RECT 2.215 0.29 2.415 0.335 ;
      RECT 2.63 0.29 2.83 0.335 ;
      RECT 3.045 0.29 3.245 0.335 ;
      RECT 3.46 0.29 3.66 0.335 ;
      RECT 3.875 0.29 4.075 0.335 ;
      RECT 4.29 0.29 4.49 0.335 ;
      RECT 4.705 0.29 4.905 0.58 ;
      RECT 8.025 0.29 8.225 0.335 ;
      RECT 8.44 0.29 8.64 0.335 ;
      RECT 8.855 0.29 9.055 0.58 ;
      RECT 12.175 0.29 12.375 0.335 ;
      RECT 12.59 0.29 12.79 0.335 ;
      RECT 13.005 0.29 13.205 1.32 ;
      RECT 2.215 0.335 4.705 0.535 ;
      RECT 8.025 0.335 8.855 0.535 ;
      RECT 12.175 0.335 13.005 0.535 ;
      RECT 2.215 0.535 2.415 0.58 ;
      RECT 2.63 0.535 2.83 0.58 ;
      RECT 3.045 0.535 3.245 0.58 ;
      RECT 3.46 0.535 3.66 0.58 ;
      RECT 3.875 0.535 4.075 0.58 ;
      RECT 4.29 0.535 4.49 0.58 ;
      RECT 8.025 0.535 8.225 0.58 ;
      RECT 8.44 0.535 8.64 0.58 ;
      RECT 12.175 0.535 12.375 0.58 ;
      RECT 12.59 0.535 12.79 0.58 ;
      RECT 13.42 1.4 13.62 2.06 ;
      RECT 1.385 1.77 1.585 1.815 ;
      RECT 1.8 1.77 2 1.815 ;
      RECT 2.215 1.77 2.415 1.815 ;
      RECT 2.63 1.77 2.83 1.815 ;
      RECT 3.045 1.77 3.245 1.815 ;
      RECT 3.46 1.77 3.66 1.815 ;
      RECT 3.875 1.77 4.075 1.815 ;
      RECT 4.29 1.77 4.49 1.815 ;
      RECT 4.705 1.77 4.905 1.815 ;
      RECT 5.12 1.77 5.32 1.815 ;
      RECT 5.535 1.77 5.735 1.815 ;
      RECT 5.95 1.77 6.15 1.815 ;
      RECT 6.365 1.77 6.565 1.815 ;
      RECT 6.78 1.77 6.98 1.815 ;
      RECT 7.195 1.77 7.395 1.815 ;
      RECT 7.61 1.77 7.81 1.815 ;
      RECT 8.025 1.77 8.225 1.815 ;
      RECT 8.44 1.77 8.64 1.815 ;
      RECT 8.855 1.77 9.055 1.815 ;
      RECT 9.27 1.77 9.47 1.815 ;
      RECT 9.685 1.77 9.885 1.815 ;
      RECT 10.1 1.77 10.3 1.815 ;
      RECT 10.515 1.77 10.715 1.815 ;
      RECT 10.93 1.77 11.13 1.815 ;
      RECT 11.345 1.77 11.545 1.815 ;
      RECT 11.76 1.77 11.96 1.815 ;
      RECT 12.175 1.77 12.375 1.815 ;
      RECT 12.59 1.77 12.79 1.815 ;
      RECT 13.005 1.77 13.205 1.815 ;
      RECT 1.385 1.815 13.42 2.015 ;
      RECT 1.385 2.015 1.585 2.06 ;
      RECT 1.8 2.015 2 2.06 ;
      RECT 2.215 2.015 2.415 2.06 ;
      RECT 2.63 2.015 2.83 2.06 ;
      RECT 3.045 2.015 3.245 2.06 ;
      RECT 3.46 2.015 3.66 2.06 ;
      RECT 3.875 2.015 4.075 2.06 ;
      RECT 4.29 2.015 4.49 2.06 ;
      RECT 4.705 2.015 4.905 2.06 ;
      RECT 5.12 2.015 5.32 2.06 ;
      RECT 5.535 2.015 5.735 2.06 ;
      RECT 5.95 2.015 6.15 2.06 ;
      RECT 6.365 2.015 6.565 2.06 ;
      RECT 6.78 2.015 6.98 2.06 ;
      RECT 7.195 2.015 7.395 2.06 ;
      RECT 7.61 2.015 7.81 2.06 ;
      RECT 8.025 2.015 8.225 2.06 ;
      RECT 8.44 2.015 8.64 2.06 ;
      RECT 8.855 2.015 9.055 2.06 ;
      RECT 9.27 2.015 9.47 2.06 ;
      RECT 9.685 2.015 9.885 2.06 ;
      RECT 10.1 2.015 10.3 2.06 ;
      RECT 10.515 2.015 10.715 2.06 ;
      RECT 10.93 2.015 11.13 2.06 ;
      RECT 11.345 2.015 11.545 2.06 ;
      RECT 11.76 2.015 11.96 2.06 ;
      RECT 12.175 2.015 12.375 2.06 ;
      RECT 12.59 2.015 12.79 2.06 ;
      RECT 13.005 2.015 13.205 2.06 ;
      RECT 5.95 2.88 6.15 2.925 ;
      RECT 6.365 2.88 6.565 2.925 ;
      RECT 6.78 2.88 6.98 2.925 ;
      RECT 7.195 2.88 7.395 2.925 ;
      RECT 7.61 2.88 7.81 3.17 ;
      RECT 5.95 2.925 7.61 3.125 ;
      RECT 5.95 3.125 6.15 3.17 ;
      RECT 6.365 3.125 6.565 3.17 ;
      RECT 6.78 3.125 6.98 3.17 ;
      RECT 7.195 3.125 7.395 3.17 ;
      RECT 12.175 3.62 12.375 3.665 ;
      RECT 12.59 3.62 12.79 3.665 ;
      RECT 13.005 3.62 13.205 3.91 ;
      RECT 12.175 3.665 13.005 3.865 ;
      RECT 12.175 3.865 12.375 3.91 ;
      RECT 12.59 3.865 12.79 3.91 ;
  END
END pl_mux4_1

END LIBRARY
