VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO al_detff_stspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_stspc_1 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 3.21 1.56 ;
        RECT 2.92 1.56 3.21 1.83 ;
        RECT 2.92 1.83 5.76 2.04 ;
        RECT 5.47 1.35 6.78 1.56 ;
        RECT 5.47 1.56 5.76 1.83 ;
        RECT 6.49 1.56 6.78 1.83 ;
        RECT 6.49 1.83 9.33 2.04 ;
        RECT 9.04 2.04 9.33 2.265 ;
        RECT 9.04 2.265 13.92 2.475 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.49 2.265 7.8 2.475 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.4 1.425 0.735 ;
        RECT 1.135 2.655 1.935 2.865 ;
        RECT 1.135 2.865 1.425 3.255 ;
        RECT 1.645 2.265 4.74 2.475 ;
        RECT 1.645 2.475 1.935 2.655 ;
        RECT 4.45 2.475 4.74 2.655 ;
        RECT 4.45 2.655 13.155 2.865 ;
        RECT 12.865 0.4 13.155 0.735 ;
        RECT 12.865 2.865 13.155 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.655 0.405 3.56 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.88 0.915 2.445 1.125 ;
      RECT 1.645 0.22 1.935 0.735 ;
      RECT 2.155 0.525 2.955 0.735 ;
      RECT 2.155 0.735 2.445 0.915 ;
      RECT 2.155 2.655 2.445 3.56 ;
      RECT 2.665 2.655 3.72 2.865 ;
      RECT 2.665 2.865 2.955 3.255 ;
      RECT 3.175 0.22 3.465 0.735 ;
      RECT 3.43 0.915 6.27 1.125 ;
      RECT 3.43 1.125 3.72 1.56 ;
      RECT 3.685 0.4 3.975 0.735 ;
      RECT 3.685 3.045 3.975 3.56 ;
      RECT 3.94 1.35 4.74 1.56 ;
      RECT 4.195 0.22 4.485 0.735 ;
      RECT 4.705 0.525 4.995 0.915 ;
      RECT 4.705 3.045 4.995 3.38 ;
      RECT 4.96 2.265 5.505 2.475 ;
      RECT 5.215 3.045 5.505 3.56 ;
      RECT 5.725 0.22 6.015 0.735 ;
      RECT 5.725 3.045 6.525 3.255 ;
      RECT 5.98 1.83 6.27 2.475 ;
      RECT 6.49 0.525 7.035 0.735 ;
      RECT 6.745 3.045 7.035 3.56 ;
      RECT 7.255 0.22 7.545 0.735 ;
      RECT 7.255 3.045 8.055 3.255 ;
      RECT 7.765 0.525 8.565 0.735 ;
      RECT 8.02 0.915 9.075 1.125 ;
      RECT 8.275 1.35 9.33 1.56 ;
      RECT 8.275 3.045 8.565 3.56 ;
      RECT 8.785 0.22 9.075 0.735 ;
      RECT 9.295 0.4 9.585 0.735 ;
      RECT 9.295 3.045 9.585 3.38 ;
      RECT 9.55 0.915 11.115 1.125 ;
      RECT 9.55 1.125 9.84 1.56 ;
      RECT 9.55 1.83 10.86 2.04 ;
      RECT 9.805 3.045 10.095 3.56 ;
      RECT 10.315 0.22 10.605 0.735 ;
      RECT 10.315 3.045 10.605 3.38 ;
      RECT 10.825 0.525 11.625 0.735 ;
      RECT 10.825 0.735 11.115 0.915 ;
      RECT 10.825 3.045 11.115 3.56 ;
      RECT 11.335 1.35 13.41 1.56 ;
      RECT 11.335 3.045 11.625 3.38 ;
      RECT 11.845 0.22 12.135 0.735 ;
      RECT 12.355 3.045 12.645 3.56 ;
      RECT 13.375 3.045 13.665 3.56 ;
      RECT 13.885 0.22 14.175 0.735 ;
    LAYER Metal2 ;
      RECT 1.175 0.485 1.39 2.905 ;
      RECT 2.7 0.485 2.92 2.905 ;
      RECT 3.47 0.485 3.94 1.31 ;
      RECT 3.47 1.31 4.19 1.6 ;
      RECT 3.47 1.6 3.68 2.905 ;
      RECT 4.74 0.485 4.955 3.295 ;
      RECT 5.25 2.225 5.72 2.515 ;
      RECT 5.51 2.515 5.72 2.615 ;
      RECT 5.51 2.615 5.98 2.905 ;
      RECT 5.76 2.905 5.98 3.295 ;
      RECT 6.02 0.875 6.23 2.08 ;
      RECT 6.27 3.005 6.74 3.295 ;
      RECT 6.53 0.485 6.74 3.005 ;
      RECT 7.8 0.485 8.02 3.295 ;
      RECT 8.31 0.485 8.53 1.6 ;
      RECT 8.82 0.875 9.545 1.165 ;
      RECT 9.33 0.485 9.545 0.875 ;
      RECT 9.33 1.165 9.545 1.79 ;
      RECT 9.33 1.79 9.8 2.08 ;
      RECT 9.33 2.08 9.545 3.295 ;
      RECT 10.35 0.875 10.57 3.295 ;
      RECT 11.37 0.485 11.59 3.295 ;
      RECT 12.9 0.485 13.12 2.905 ;
    LAYER Via1 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 2.665 1.375 2.855 ;
      RECT 2.715 0.535 2.905 0.725 ;
      RECT 2.715 2.665 2.905 2.855 ;
      RECT 3.48 2.665 3.67 2.855 ;
      RECT 3.735 0.535 3.925 0.725 ;
      RECT 3.99 1.36 4.18 1.55 ;
      RECT 4.755 0.535 4.945 0.725 ;
      RECT 4.755 3.055 4.945 3.245 ;
      RECT 5.265 2.275 5.455 2.465 ;
      RECT 5.775 3.055 5.965 3.245 ;
      RECT 6.03 0.925 6.22 1.115 ;
      RECT 6.03 1.84 6.22 2.03 ;
      RECT 6.285 3.055 6.475 3.245 ;
      RECT 6.54 0.535 6.73 0.725 ;
      RECT 7.815 0.535 8.005 0.725 ;
      RECT 7.815 3.055 8.005 3.245 ;
      RECT 8.325 0.535 8.515 0.725 ;
      RECT 8.325 1.36 8.515 1.55 ;
      RECT 8.835 0.925 9.025 1.115 ;
      RECT 9.345 0.535 9.535 0.725 ;
      RECT 9.345 3.055 9.535 3.245 ;
      RECT 9.6 1.84 9.79 2.03 ;
      RECT 10.365 0.925 10.555 1.115 ;
      RECT 10.365 3.055 10.555 3.245 ;
      RECT 11.385 0.535 11.575 0.725 ;
      RECT 11.385 1.36 11.575 1.55 ;
      RECT 11.385 3.055 11.575 3.245 ;
      RECT 12.915 0.535 13.105 0.725 ;
      RECT 12.915 2.665 13.105 2.855 ;
  END
END al_detff_stspc_1

MACRO al_detff_stspc_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_stspc_2 0 0 ;
  SIZE 19.68 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 0.66 1.83 ;
        RECT 0.37 1.83 8.82 2.04 ;
        RECT 1.9 1.35 2.7 1.56 ;
        RECT 1.9 1.56 2.19 1.83 ;
        RECT 8.53 1.35 8.82 1.83 ;
        RECT 9.55 1.83 11.37 2.04 ;
        RECT 11.08 1.35 16.98 1.56 ;
        RECT 11.08 1.56 11.37 1.83 ;
        RECT 16.69 1.56 16.98 1.83 ;
        RECT 16.69 1.83 19.02 2.04 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.04 1.35 10.35 1.56 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.4 1.425 0.735 ;
        RECT 1.135 2.265 1.935 2.475 ;
        RECT 1.135 2.475 1.425 3.255 ;
        RECT 2.665 2.265 7.29 2.475 ;
        RECT 3.175 0.4 3.465 0.735 ;
        RECT 3.175 2.475 3.465 3.255 ;
        RECT 7 2.475 7.29 2.655 ;
        RECT 7 2.655 18.255 2.865 ;
        RECT 15.925 0.525 16.215 1.125 ;
        RECT 15.925 2.865 16.215 3.255 ;
        RECT 17.965 0.525 18.255 1.125 ;
        RECT 17.965 2.865 18.255 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 19.68 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 19.68 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.265 0.405 3.56 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.88 1.35 1.68 1.56 ;
      RECT 1.39 0.915 7.29 1.125 ;
      RECT 1.39 1.125 1.68 1.35 ;
      RECT 1.645 0.22 1.935 0.735 ;
      RECT 2.155 2.265 2.445 3.56 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.92 1.125 3.21 1.56 ;
      RECT 3.685 0.525 3.975 0.915 ;
      RECT 3.685 2.655 3.975 3.255 ;
      RECT 4.195 0.22 4.485 0.735 ;
      RECT 4.45 1.35 6.78 1.56 ;
      RECT 4.705 0.525 4.995 0.915 ;
      RECT 4.705 2.655 4.995 3.56 ;
      RECT 5.215 0.22 5.505 0.735 ;
      RECT 5.725 0.525 6.015 0.915 ;
      RECT 5.725 2.655 6.015 3.255 ;
      RECT 6.235 3.045 6.525 3.56 ;
      RECT 6.745 0.22 7.035 0.735 ;
      RECT 7 1.125 7.29 1.56 ;
      RECT 7.255 0.4 7.545 0.735 ;
      RECT 7.255 3.045 7.545 3.38 ;
      RECT 7.51 0.915 10.35 1.125 ;
      RECT 7.51 1.125 7.8 1.56 ;
      RECT 7.765 3.045 8.055 3.56 ;
      RECT 8.02 2.265 8.82 2.475 ;
      RECT 8.275 0.22 8.565 0.735 ;
      RECT 8.785 0.525 9.585 0.735 ;
      RECT 8.785 0.735 9.075 0.915 ;
      RECT 8.785 3.045 9.075 3.38 ;
      RECT 9.04 2.265 10.35 2.475 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.805 0.22 10.095 0.735 ;
      RECT 9.805 3.045 10.605 3.255 ;
      RECT 10.315 0.525 10.86 0.735 ;
      RECT 10.57 0.915 11.37 1.125 ;
      RECT 10.57 2.265 11.88 2.475 ;
      RECT 10.825 3.045 11.115 3.56 ;
      RECT 11.335 0.22 11.625 0.735 ;
      RECT 11.59 1.83 11.88 2.265 ;
      RECT 11.845 0.4 12.135 0.735 ;
      RECT 11.845 3.045 12.135 3.38 ;
      RECT 12.1 1.83 16.47 2.04 ;
      RECT 12.1 2.265 14.94 2.475 ;
      RECT 12.355 3.045 12.645 3.56 ;
      RECT 12.865 0.22 13.155 0.735 ;
      RECT 13.375 0.4 13.665 0.735 ;
      RECT 13.375 3.045 13.665 3.38 ;
      RECT 13.885 3.045 14.175 3.56 ;
      RECT 14.395 0.22 14.685 0.735 ;
      RECT 14.395 3.045 14.685 3.38 ;
      RECT 14.905 3.045 15.195 3.56 ;
      RECT 15.415 0.4 15.705 0.735 ;
      RECT 15.415 3.045 15.705 3.38 ;
      RECT 16.18 2.04 16.47 2.265 ;
      RECT 16.18 2.265 18.51 2.475 ;
      RECT 16.435 3.045 16.725 3.56 ;
      RECT 16.945 0.22 17.235 1.125 ;
      RECT 17.455 3.045 17.745 3.56 ;
      RECT 18.475 3.045 18.765 3.56 ;
      RECT 18.985 0.22 19.275 1.125 ;
    LAYER Metal2 ;
      RECT 1.175 0.485 1.39 2.515 ;
      RECT 1.68 2.225 2.92 2.515 ;
      RECT 3.21 0.485 3.425 2.515 ;
      RECT 3.72 0.875 3.94 2.905 ;
      RECT 5.76 0.875 5.98 2.905 ;
      RECT 6.53 1.31 7.51 1.6 ;
      RECT 7.29 0.485 7.51 1.31 ;
      RECT 7.29 1.6 7.51 2.225 ;
      RECT 7.29 2.225 8.27 2.515 ;
      RECT 7.29 2.515 7.51 3.295 ;
      RECT 8.57 0.485 9.8 0.775 ;
      RECT 8.57 0.775 8.78 1.6 ;
      RECT 8.82 3.005 9.29 3.295 ;
      RECT 9.08 2.225 9.29 3.005 ;
      RECT 9.59 0.775 9.8 2.08 ;
      RECT 10.1 0.875 10.31 2.515 ;
      RECT 10.35 3.005 10.82 3.295 ;
      RECT 10.61 0.485 10.82 3.005 ;
      RECT 11.12 0.875 12.1 1.165 ;
      RECT 11.88 0.485 12.1 0.875 ;
      RECT 11.88 1.165 12.1 2.225 ;
      RECT 11.88 2.225 12.35 2.515 ;
      RECT 11.88 2.515 12.1 3.295 ;
      RECT 13.41 0.485 13.63 3.295 ;
      RECT 14.43 1.79 14.645 3.295 ;
      RECT 15.45 0.485 15.67 3.295 ;
      RECT 15.96 0.875 16.18 2.905 ;
      RECT 18 0.875 18.22 2.905 ;
    LAYER Via1 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 2.275 1.375 2.465 ;
      RECT 1.695 2.275 1.885 2.465 ;
      RECT 2.715 2.275 2.905 2.465 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 2.275 3.415 2.465 ;
      RECT 3.735 0.925 3.925 1.115 ;
      RECT 3.735 2.665 3.925 2.855 ;
      RECT 5.775 0.925 5.965 1.115 ;
      RECT 5.775 2.665 5.965 2.855 ;
      RECT 6.54 1.36 6.73 1.55 ;
      RECT 7.305 0.535 7.495 0.725 ;
      RECT 7.305 3.055 7.495 3.245 ;
      RECT 8.07 2.275 8.26 2.465 ;
      RECT 8.58 1.36 8.77 1.55 ;
      RECT 8.835 3.055 9.025 3.245 ;
      RECT 9.09 2.275 9.28 2.465 ;
      RECT 9.6 1.84 9.79 2.03 ;
      RECT 10.11 0.925 10.3 1.115 ;
      RECT 10.11 2.275 10.3 2.465 ;
      RECT 10.365 3.055 10.555 3.245 ;
      RECT 10.62 0.535 10.81 0.725 ;
      RECT 10.62 2.275 10.81 2.465 ;
      RECT 11.13 0.925 11.32 1.115 ;
      RECT 11.895 0.535 12.085 0.725 ;
      RECT 11.895 3.055 12.085 3.245 ;
      RECT 12.15 2.275 12.34 2.465 ;
      RECT 13.425 0.535 13.615 0.725 ;
      RECT 13.425 1.84 13.615 2.03 ;
      RECT 13.425 3.055 13.615 3.245 ;
      RECT 14.445 1.84 14.635 2.03 ;
      RECT 14.445 3.055 14.635 3.245 ;
      RECT 15.465 0.535 15.655 0.725 ;
      RECT 15.465 1.84 15.655 2.03 ;
      RECT 15.465 3.055 15.655 3.245 ;
      RECT 15.975 0.925 16.165 1.115 ;
      RECT 15.975 2.665 16.165 2.855 ;
      RECT 18.015 0.925 18.205 1.115 ;
      RECT 18.015 2.665 18.205 2.855 ;
  END
END al_detff_stspc_2

MACRO al_detff_stspc_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_stspc_4 0 0 ;
  SIZE 25.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 0.66 1.83 ;
        RECT 0.37 1.83 6.27 2.04 ;
        RECT 1.9 1.35 2.7 1.56 ;
        RECT 1.9 1.56 2.19 1.83 ;
        RECT 3.94 1.35 4.74 1.56 ;
        RECT 3.94 1.56 4.23 1.83 ;
        RECT 5.98 1.35 7.29 1.56 ;
        RECT 5.98 1.56 6.27 1.83 ;
        RECT 7 0.915 10.605 1.125 ;
        RECT 7 1.125 7.29 1.35 ;
        RECT 8.53 1.125 8.82 1.56 ;
        RECT 10.315 1.125 10.605 1.35 ;
        RECT 10.315 1.35 13.41 1.56 ;
        RECT 13.12 1.56 13.41 1.83 ;
        RECT 13.12 1.83 16.98 2.04 ;
        RECT 16.69 2.04 16.98 2.265 ;
        RECT 16.69 2.265 18.51 2.475 ;
        RECT 18.22 1.83 25.14 2.04 ;
        RECT 18.22 2.04 18.51 2.265 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.1 2.265 13.41 2.475 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.4 1.425 0.735 ;
        RECT 1.135 2.265 1.935 2.475 ;
        RECT 1.135 2.475 1.425 3.255 ;
        RECT 2.665 2.265 3.975 2.475 ;
        RECT 3.175 0.4 3.465 0.735 ;
        RECT 3.175 2.475 3.465 3.255 ;
        RECT 4.705 2.265 5.505 2.475 ;
        RECT 5.215 0.4 5.505 0.735 ;
        RECT 5.215 2.475 5.505 3.045 ;
        RECT 5.215 3.045 6.015 3.255 ;
        RECT 9.295 2.655 11.115 2.865 ;
        RECT 10.825 0.915 13.155 1.125 ;
        RECT 12.865 2.655 14.685 2.865 ;
        RECT 14.395 2.865 14.685 3.255 ;
        RECT 17.71 1.35 19.02 1.56 ;
        RECT 18.73 2.265 19.275 2.475 ;
        RECT 18.985 2.475 19.275 2.655 ;
        RECT 18.985 2.655 24.375 2.865 ;
        RECT 20.005 0.525 20.295 1.125 ;
        RECT 20.005 2.865 20.295 3.255 ;
        RECT 22.045 0.525 22.335 1.125 ;
        RECT 22.045 2.865 22.335 3.255 ;
        RECT 24.085 0.525 24.375 1.125 ;
        RECT 24.085 2.865 24.375 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 25.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 25.92 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.265 0.405 3.56 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.88 1.35 1.68 1.56 ;
      RECT 1.39 0.915 6.525 1.125 ;
      RECT 1.39 1.125 1.68 1.35 ;
      RECT 1.645 0.22 1.935 0.735 ;
      RECT 2.155 2.265 2.445 3.56 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.92 1.35 3.72 1.56 ;
      RECT 3.43 1.125 3.72 1.35 ;
      RECT 3.685 0.22 3.975 0.735 ;
      RECT 4.195 2.265 4.485 3.56 ;
      RECT 4.705 0.22 4.995 0.735 ;
      RECT 4.96 1.35 5.76 1.56 ;
      RECT 5.47 1.125 5.76 1.35 ;
      RECT 5.725 0.22 6.015 0.735 ;
      RECT 6.235 0.525 7.035 0.735 ;
      RECT 6.235 0.735 6.525 0.915 ;
      RECT 6.235 2.265 6.525 3.56 ;
      RECT 6.745 2.265 7.035 3.255 ;
      RECT 7.255 0.22 7.545 0.735 ;
      RECT 7.51 1.35 8.31 1.56 ;
      RECT 7.765 0.4 8.055 0.735 ;
      RECT 7.765 2.265 8.055 3.56 ;
      RECT 8.02 1.56 8.31 1.83 ;
      RECT 8.02 1.83 11.88 2.04 ;
      RECT 8.275 0.22 8.565 0.735 ;
      RECT 8.275 2.265 10.35 2.475 ;
      RECT 8.785 0.4 9.075 0.735 ;
      RECT 8.785 2.475 9.075 3.255 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.805 0.22 10.095 0.735 ;
      RECT 10.315 0.4 10.605 0.735 ;
      RECT 10.315 3.045 10.605 3.38 ;
      RECT 10.57 2.265 11.625 2.475 ;
      RECT 10.825 3.045 11.115 3.56 ;
      RECT 11.335 0.22 11.625 0.735 ;
      RECT 11.335 2.475 11.625 3.045 ;
      RECT 11.335 3.045 12.135 3.255 ;
      RECT 11.845 0.525 12.645 0.735 ;
      RECT 12.355 3.045 12.645 3.56 ;
      RECT 12.865 0.22 13.155 0.735 ;
      RECT 12.865 3.045 13.665 3.255 ;
      RECT 13.375 0.525 14.175 0.735 ;
      RECT 13.63 1.35 14.175 1.56 ;
      RECT 13.885 0.735 14.175 0.915 ;
      RECT 13.885 0.915 14.94 1.125 ;
      RECT 13.885 2.265 15.195 2.475 ;
      RECT 13.885 3.045 14.175 3.56 ;
      RECT 14.395 0.22 14.685 0.735 ;
      RECT 14.65 1.125 14.94 1.56 ;
      RECT 14.905 0.525 15.705 0.735 ;
      RECT 14.905 2.475 15.195 3.255 ;
      RECT 15.16 1.35 15.705 1.56 ;
      RECT 15.415 0.735 15.705 0.915 ;
      RECT 15.415 0.915 16.215 1.125 ;
      RECT 15.415 2.265 16.47 2.475 ;
      RECT 15.415 3.045 15.705 3.56 ;
      RECT 15.925 0.22 16.215 0.735 ;
      RECT 15.925 1.125 16.215 1.35 ;
      RECT 15.925 1.35 17.49 1.56 ;
      RECT 16.18 2.475 16.47 2.655 ;
      RECT 16.18 2.655 16.725 2.865 ;
      RECT 16.435 0.525 16.725 1.125 ;
      RECT 16.435 2.865 16.725 3.255 ;
      RECT 16.945 2.655 17.235 3.56 ;
      RECT 17.2 1.56 17.49 1.83 ;
      RECT 17.2 1.83 18 2.04 ;
      RECT 17.455 0.22 17.745 1.125 ;
      RECT 17.455 2.655 18.765 2.865 ;
      RECT 17.455 2.865 17.745 3.255 ;
      RECT 17.965 3.045 18.255 3.56 ;
      RECT 18.22 0.915 18.765 1.125 ;
      RECT 18.475 0.525 18.765 0.915 ;
      RECT 18.475 2.865 18.765 3.045 ;
      RECT 18.475 3.045 19.275 3.255 ;
      RECT 18.985 0.22 19.275 1.125 ;
      RECT 19.495 2.265 24.63 2.475 ;
      RECT 19.495 3.045 19.785 3.56 ;
      RECT 20.515 3.045 20.805 3.56 ;
      RECT 21.025 0.22 21.315 1.125 ;
      RECT 21.535 3.045 21.825 3.56 ;
      RECT 22.555 3.045 22.845 3.56 ;
      RECT 23.065 0.22 23.355 1.125 ;
      RECT 23.575 3.045 23.865 3.56 ;
      RECT 24.595 3.045 24.885 3.56 ;
      RECT 25.105 0.22 25.395 1.125 ;
    LAYER Metal2 ;
      RECT 1.175 0.485 1.39 2.515 ;
      RECT 1.68 2.225 2.92 2.515 ;
      RECT 3.21 0.485 3.425 2.515 ;
      RECT 3.72 2.225 4.955 2.515 ;
      RECT 5.25 0.485 5.47 2.515 ;
      RECT 5.76 3.005 9.545 3.295 ;
      RECT 6.78 0.485 8.02 0.775 ;
      RECT 6.78 0.775 7 2.515 ;
      RECT 7.8 0.775 8.02 2.225 ;
      RECT 7.8 2.225 8.53 2.515 ;
      RECT 8.82 0.485 9.04 2.515 ;
      RECT 9.33 2.615 9.545 3.005 ;
      RECT 10.35 0.485 10.57 3.295 ;
      RECT 10.86 0.875 11.08 2.905 ;
      RECT 11.88 0.485 12.1 3.295 ;
      RECT 12.9 0.875 13.12 2.905 ;
      RECT 13.41 0.485 13.63 3.295 ;
      RECT 13.92 1.31 14.14 2.515 ;
      RECT 14.43 3.005 16.18 3.295 ;
      RECT 14.94 0.485 15.16 2.515 ;
      RECT 15.45 1.31 15.92 1.6 ;
      RECT 15.45 1.6 15.67 2.515 ;
      RECT 15.71 0.485 16.69 0.775 ;
      RECT 15.71 0.775 15.92 1.31 ;
      RECT 15.96 2.225 16.43 2.515 ;
      RECT 15.96 2.515 16.18 3.005 ;
      RECT 16.215 1.31 17.965 1.6 ;
      RECT 16.215 1.6 16.43 2.225 ;
      RECT 16.47 3.005 17.71 3.295 ;
      RECT 18.255 0.875 18.47 2.905 ;
      RECT 18.765 1.31 18.985 2.515 ;
      RECT 19.02 3.005 19.495 3.295 ;
      RECT 19.28 2.225 19.75 2.515 ;
      RECT 19.28 2.515 19.495 3.005 ;
      RECT 20.04 0.875 20.26 2.905 ;
      RECT 22.08 0.875 22.3 2.905 ;
      RECT 24.12 0.875 24.34 2.905 ;
    LAYER Via1 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 2.275 1.375 2.465 ;
      RECT 1.695 2.275 1.885 2.465 ;
      RECT 2.715 2.275 2.905 2.465 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 2.275 3.415 2.465 ;
      RECT 3.735 2.275 3.925 2.465 ;
      RECT 4.755 2.275 4.945 2.465 ;
      RECT 5.265 0.535 5.455 0.725 ;
      RECT 5.265 2.275 5.455 2.465 ;
      RECT 5.775 3.055 5.965 3.245 ;
      RECT 6.795 0.535 6.985 0.725 ;
      RECT 6.795 2.275 6.985 2.465 ;
      RECT 7.815 0.535 8.005 0.725 ;
      RECT 8.325 2.275 8.515 2.465 ;
      RECT 8.835 0.535 9.025 0.725 ;
      RECT 8.835 2.275 9.025 2.465 ;
      RECT 9.345 2.665 9.535 2.855 ;
      RECT 10.365 0.535 10.555 0.725 ;
      RECT 10.365 1.84 10.555 2.03 ;
      RECT 10.365 3.055 10.555 3.245 ;
      RECT 10.875 0.925 11.065 1.115 ;
      RECT 10.875 2.665 11.065 2.855 ;
      RECT 11.895 0.535 12.085 0.725 ;
      RECT 11.895 3.055 12.085 3.245 ;
      RECT 12.915 0.925 13.105 1.115 ;
      RECT 12.915 2.665 13.105 2.855 ;
      RECT 13.425 0.535 13.615 0.725 ;
      RECT 13.425 3.055 13.615 3.245 ;
      RECT 13.935 1.36 14.125 1.55 ;
      RECT 13.935 2.275 14.125 2.465 ;
      RECT 14.445 3.055 14.635 3.245 ;
      RECT 14.955 0.535 15.145 0.725 ;
      RECT 14.955 2.275 15.145 2.465 ;
      RECT 15.465 1.36 15.655 1.55 ;
      RECT 15.465 2.275 15.655 2.465 ;
      RECT 16.485 0.535 16.675 0.725 ;
      RECT 16.485 3.055 16.675 3.245 ;
      RECT 17.505 3.055 17.695 3.245 ;
      RECT 17.76 1.36 17.95 1.55 ;
      RECT 18.27 0.925 18.46 1.115 ;
      RECT 18.27 2.665 18.46 2.855 ;
      RECT 18.78 1.36 18.97 1.55 ;
      RECT 18.78 2.275 18.97 2.465 ;
      RECT 19.035 3.055 19.225 3.245 ;
      RECT 19.545 2.275 19.735 2.465 ;
      RECT 20.055 0.925 20.245 1.115 ;
      RECT 20.055 2.665 20.245 2.855 ;
      RECT 22.095 0.925 22.285 1.115 ;
      RECT 22.095 2.665 22.285 2.855 ;
      RECT 24.135 0.925 24.325 1.115 ;
      RECT 24.135 2.665 24.325 2.855 ;
  END
END al_detff_stspc_4

MACRO al_dff_tspc_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_dff_tspc_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.915 2.19 1.125 ;
        RECT 0.88 1.125 1.17 1.56 ;
        RECT 1.9 1.125 2.19 1.35 ;
        RECT 1.9 1.35 2.7 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 1.83 1.68 2.04 ;
        RECT 1.39 1.35 1.68 1.83 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 0.525 3.975 1.125 ;
        RECT 3.685 2.265 3.975 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.525 0.915 0.735 ;
      RECT 0.115 2.265 0.66 2.475 ;
      RECT 0.115 2.475 0.405 3.045 ;
      RECT 0.115 3.045 1.425 3.255 ;
      RECT 0.625 2.655 2.445 2.865 ;
      RECT 1.135 0.22 1.425 0.735 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 1.645 3.045 1.935 3.56 ;
      RECT 2.155 0.525 2.955 0.735 ;
      RECT 2.155 2.265 3.21 2.475 ;
      RECT 2.155 2.475 2.445 2.655 ;
      RECT 2.155 2.865 2.445 3.255 ;
      RECT 2.665 0.735 2.955 0.915 ;
      RECT 2.665 0.915 3.465 1.125 ;
      RECT 2.665 2.655 2.955 3.255 ;
      RECT 2.92 1.83 3.21 2.265 ;
      RECT 3.175 0.22 3.465 0.735 ;
      RECT 3.175 1.125 3.465 1.35 ;
      RECT 3.175 1.35 3.72 1.56 ;
      RECT 3.175 2.655 3.465 3.56 ;
    LAYER Metal2 ;
      RECT 0.66 0.485 0.88 2.905 ;
      RECT 1.175 3.005 1.9 3.295 ;
      RECT 1.68 0.485 1.9 3.005 ;
      RECT 2.7 0.485 2.92 2.905 ;
      RECT 3.72 0.875 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.675 0.535 0.865 0.725 ;
      RECT 0.675 2.665 0.865 2.855 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 2.715 0.535 2.905 0.725 ;
      RECT 2.715 2.665 2.905 2.855 ;
      RECT 3.735 0.925 3.925 1.115 ;
      RECT 3.735 2.275 3.925 2.465 ;
  END
END al_dff_tspc_1

MACRO al_dff_tspcs_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_dff_tspcs_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.41 0.915 4.74 1.125 ;
        RECT 2.41 1.125 2.7 1.56 ;
        RECT 3.43 1.125 3.72 1.56 ;
        RECT 4.45 1.125 4.74 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 1.35 2.19 1.56 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.45 1.83 5.25 2.04 ;
        RECT 4.96 0.915 6.015 1.125 ;
        RECT 4.96 1.125 5.25 1.83 ;
        RECT 4.96 2.04 5.25 2.265 ;
        RECT 4.96 2.265 5.505 2.475 ;
        RECT 5.215 2.475 5.505 3.255 ;
        RECT 5.725 0.525 6.015 0.915 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.525 0.915 0.735 ;
      RECT 0.37 2.265 1.68 2.475 ;
      RECT 0.625 1.83 2.955 2.04 ;
      RECT 1.135 0.525 1.935 0.735 ;
      RECT 1.135 3.045 1.425 3.56 ;
      RECT 1.39 2.475 1.68 2.655 ;
      RECT 1.39 2.655 3.465 2.865 ;
      RECT 1.645 3.045 1.935 3.38 ;
      RECT 1.9 2.265 3.21 2.475 ;
      RECT 2.155 0.22 2.445 0.735 ;
      RECT 2.665 0.4 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 3.175 0.4 3.465 0.735 ;
      RECT 3.175 2.865 3.465 3.255 ;
      RECT 3.43 1.83 4.23 2.04 ;
      RECT 3.685 0.22 3.975 0.735 ;
      RECT 3.685 3.045 3.975 3.56 ;
      RECT 4.195 0.525 4.995 0.735 ;
      RECT 4.195 3.045 4.485 3.38 ;
      RECT 4.705 3.045 4.995 3.56 ;
      RECT 5.215 0.22 5.505 0.735 ;
      RECT 5.47 1.35 6.015 1.56 ;
      RECT 5.725 2.265 6.015 3.56 ;
    LAYER Metal2 ;
      RECT 0.66 0.485 0.88 2.08 ;
      RECT 1.68 0.485 1.9 2.225 ;
      RECT 1.68 2.225 2.15 2.515 ;
      RECT 1.68 2.515 1.9 3.295 ;
      RECT 2.7 0.485 2.92 2.08 ;
      RECT 3.21 0.485 3.425 1.79 ;
      RECT 3.21 1.79 3.68 2.08 ;
      RECT 3.21 2.08 3.425 3.295 ;
      RECT 4.23 0.485 4.445 3.295 ;
      RECT 4.74 0.485 4.955 1.31 ;
      RECT 4.74 1.31 5.72 1.6 ;
    LAYER Via1 ;
      RECT 0.675 0.535 0.865 0.725 ;
      RECT 0.675 1.84 0.865 2.03 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 1.95 2.275 2.14 2.465 ;
      RECT 2.715 0.535 2.905 0.725 ;
      RECT 2.715 1.84 2.905 2.03 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 3.055 3.415 3.245 ;
      RECT 3.48 1.84 3.67 2.03 ;
      RECT 4.245 0.535 4.435 0.725 ;
      RECT 4.245 3.055 4.435 3.245 ;
      RECT 4.755 0.535 4.945 0.725 ;
      RECT 5.52 1.36 5.71 1.55 ;
  END
END al_dff_tspcs_1

MACRO al_dlat_c2mos_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_dlat_c2mos_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.525 1.425 0.915 ;
        RECT 1.135 0.915 1.68 1.125 ;
        RECT 1.39 1.125 1.68 1.56 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 1.17 1.56 ;
        RECT 0.88 2.265 2.7 2.475 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 0.525 3.975 1.125 ;
        RECT 3.685 2.265 3.975 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.4 0.405 0.735 ;
      RECT 0.115 1.83 2.7 2.04 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 1.645 3.045 2.445 3.255 ;
      RECT 1.9 0.915 2.445 1.125 ;
      RECT 1.9 1.125 2.19 1.56 ;
      RECT 2.155 2.655 3.21 2.865 ;
      RECT 2.155 2.865 2.445 3.045 ;
      RECT 2.41 1.35 2.7 1.83 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 2.92 2.265 3.465 2.475 ;
      RECT 2.92 2.475 3.21 2.655 ;
      RECT 3.175 0.4 3.465 0.735 ;
      RECT 3.175 1.83 4.23 2.04 ;
      RECT 3.175 2.04 3.465 2.265 ;
      RECT 3.175 3.045 3.465 3.38 ;
      RECT 4.195 0.22 4.485 1.125 ;
      RECT 4.195 2.265 4.485 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 0.915 1.31 1.13 2.515 ;
      RECT 1.68 0.485 1.9 3.295 ;
      RECT 2.19 0.875 3.425 1.165 ;
      RECT 3.21 0.485 3.425 0.875 ;
      RECT 3.21 1.165 3.425 3.295 ;
      RECT 3.72 0.875 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 1.84 0.355 2.03 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 0.93 1.36 1.12 1.55 ;
      RECT 0.93 2.275 1.12 2.465 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.205 0.925 2.395 1.115 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 3.055 3.415 3.245 ;
      RECT 3.735 0.925 3.925 1.115 ;
      RECT 3.735 2.275 3.925 2.465 ;
  END
END al_dlat_c2mos_1

MACRO al_dlat_tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_dlat_tg_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.625 1.35 1.17 1.56 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.83 2.19 2.04 ;
        RECT 1.39 1.35 1.68 1.83 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.685 0.525 3.975 1.56 ;
        RECT 3.685 2.265 3.975 3.255 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.525 0.405 0.915 ;
      RECT 0.115 0.915 2.19 1.125 ;
      RECT 0.115 2.265 1.68 2.475 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 1.135 0.4 1.425 0.735 ;
      RECT 1.135 3.045 1.425 3.38 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 1.645 2.655 3.21 2.865 ;
      RECT 1.645 2.865 1.935 3.255 ;
      RECT 1.9 1.125 2.19 1.56 ;
      RECT 2.155 0.4 2.445 0.735 ;
      RECT 2.155 3.045 2.445 3.38 ;
      RECT 2.41 1.35 3.21 1.56 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 2.92 2.265 3.465 2.475 ;
      RECT 2.92 2.475 3.21 2.655 ;
      RECT 3.175 0.4 3.465 0.735 ;
      RECT 3.175 1.83 4.23 2.04 ;
      RECT 3.175 2.04 3.465 2.265 ;
      RECT 3.175 3.045 3.465 3.38 ;
      RECT 4.195 0.22 4.485 1.125 ;
      RECT 4.195 2.265 4.485 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 1.175 0.485 1.39 3.295 ;
      RECT 1.68 0.485 1.9 3.295 ;
      RECT 2.19 0.485 2.405 3.295 ;
      RECT 2.96 1.31 3.425 1.6 ;
      RECT 3.21 0.485 3.425 1.31 ;
      RECT 3.21 1.6 3.425 3.295 ;
      RECT 3.72 1.31 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 2.275 0.355 2.465 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.205 0.535 2.395 0.725 ;
      RECT 2.205 3.055 2.395 3.245 ;
      RECT 2.97 1.36 3.16 1.55 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 3.055 3.415 3.245 ;
      RECT 3.735 1.36 3.925 1.55 ;
      RECT 3.735 2.275 3.925 2.465 ;
  END
END al_dlat_tg_1

END LIBRARY
