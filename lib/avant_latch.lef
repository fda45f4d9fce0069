VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO al_detff_c2mlm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_c2mlm_1 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 1.35 10.86 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 2.265 4.23 2.475 ;
        RECT 4.45 1.83 7.29 2.04 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.355 0.525 12.645 1.56 ;
        RECT 12.355 3.045 12.645 3.38 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.4 0.405 0.735 ;
      RECT 0.115 1.83 4.23 2.04 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.37 0.915 2.445 1.125 ;
      RECT 0.37 1.125 0.66 1.56 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 0.88 2.265 1.17 2.655 ;
      RECT 0.88 2.655 2.955 2.865 ;
      RECT 1.135 0.525 1.935 0.735 ;
      RECT 1.135 0.735 1.425 0.915 ;
      RECT 1.135 3.045 1.935 3.255 ;
      RECT 2.155 0.525 2.955 0.735 ;
      RECT 2.155 3.045 2.445 3.38 ;
      RECT 2.665 0.915 4.485 1.125 ;
      RECT 3.175 0.22 3.465 0.735 ;
      RECT 3.175 3.045 3.465 3.56 ;
      RECT 3.43 2.655 4.485 2.865 ;
      RECT 3.685 0.4 3.975 0.735 ;
      RECT 4.195 2.865 4.485 3.255 ;
      RECT 4.45 2.265 8.82 2.475 ;
      RECT 4.705 0.22 4.995 0.735 ;
      RECT 4.705 2.475 4.995 2.655 ;
      RECT 4.705 2.655 6.015 2.865 ;
      RECT 4.705 2.865 4.995 3.255 ;
      RECT 5.215 0.4 5.505 0.735 ;
      RECT 5.215 3.045 5.505 3.56 ;
      RECT 5.725 0.22 6.015 0.735 ;
      RECT 5.725 0.915 12.135 1.125 ;
      RECT 5.725 2.865 6.015 3.255 ;
      RECT 6.235 3.045 6.525 3.56 ;
      RECT 6.745 0.525 7.545 0.735 ;
      RECT 6.745 2.655 8.31 2.865 ;
      RECT 7.255 3.045 7.545 3.38 ;
      RECT 7.765 0.22 8.055 0.735 ;
      RECT 7.765 3.045 8.055 3.56 ;
      RECT 8.275 0.525 8.565 0.915 ;
      RECT 8.53 1.83 10.35 2.04 ;
      RECT 8.53 2.475 8.82 2.655 ;
      RECT 8.53 2.655 9.84 2.865 ;
      RECT 8.53 3.045 9.075 3.255 ;
      RECT 9.295 0.22 9.585 0.735 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.55 2.265 9.84 2.655 ;
      RECT 9.805 0.525 10.605 0.735 ;
      RECT 10.315 2.265 10.86 2.475 ;
      RECT 10.315 2.475 10.605 3.255 ;
      RECT 10.57 1.83 11.37 2.04 ;
      RECT 10.57 2.04 10.86 2.265 ;
      RECT 10.825 0.22 11.115 0.735 ;
      RECT 10.825 3.045 11.115 3.38 ;
      RECT 11.335 0.4 11.625 0.735 ;
      RECT 11.335 3.045 11.625 3.56 ;
      RECT 11.845 0.22 12.135 0.735 ;
      RECT 11.845 1.125 12.135 1.83 ;
      RECT 11.845 1.83 12.9 2.04 ;
      RECT 11.845 3.045 12.135 3.56 ;
      RECT 12.865 0.22 13.155 0.735 ;
      RECT 12.865 3.045 13.155 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 2.19 0.875 2.405 3.295 ;
      RECT 2.7 0.875 2.92 2.905 ;
      RECT 3.47 0.875 3.94 1.165 ;
      RECT 3.47 1.165 3.68 2.905 ;
      RECT 3.72 0.485 3.94 0.875 ;
      RECT 3.98 1.79 4.7 2.08 ;
      RECT 3.98 2.08 4.19 2.515 ;
      RECT 4.23 0.875 5.47 1.165 ;
      RECT 4.23 3.005 5.98 3.295 ;
      RECT 5.25 0.485 5.47 0.875 ;
      RECT 5.25 1.165 5.47 2.515 ;
      RECT 5.76 0.875 5.98 3.005 ;
      RECT 6.78 0.875 7 2.905 ;
      RECT 7.29 0.485 10.055 0.775 ;
      RECT 7.29 0.775 7.51 3.295 ;
      RECT 8.055 2.615 8.27 3.005 ;
      RECT 8.055 3.005 8.78 3.295 ;
      RECT 10.1 1.79 10.31 3.005 ;
      RECT 10.1 3.005 11.59 3.295 ;
      RECT 10.35 0.485 10.57 0.875 ;
      RECT 10.35 0.875 10.82 1.165 ;
      RECT 10.61 1.165 10.82 2.08 ;
      RECT 11.37 0.485 11.59 3.005 ;
      RECT 12.39 1.31 12.61 3.295 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 1.84 0.355 2.03 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 2.205 0.925 2.395 1.115 ;
      RECT 2.205 3.055 2.395 3.245 ;
      RECT 2.715 0.925 2.905 1.115 ;
      RECT 2.715 2.665 2.905 2.855 ;
      RECT 3.48 2.665 3.67 2.855 ;
      RECT 3.735 0.535 3.925 0.725 ;
      RECT 3.99 2.275 4.18 2.465 ;
      RECT 4.245 0.925 4.435 1.115 ;
      RECT 4.245 3.055 4.435 3.245 ;
      RECT 4.5 1.84 4.69 2.03 ;
      RECT 5.265 0.535 5.455 0.725 ;
      RECT 5.265 2.275 5.455 2.465 ;
      RECT 5.775 0.925 5.965 1.115 ;
      RECT 6.795 0.925 6.985 1.115 ;
      RECT 6.795 2.665 6.985 2.855 ;
      RECT 7.305 0.535 7.495 0.725 ;
      RECT 7.305 3.055 7.495 3.245 ;
      RECT 8.07 2.665 8.26 2.855 ;
      RECT 8.58 3.055 8.77 3.245 ;
      RECT 9.855 0.535 10.045 0.725 ;
      RECT 10.11 1.84 10.3 2.03 ;
      RECT 10.365 0.535 10.555 0.725 ;
      RECT 10.62 1.84 10.81 2.03 ;
      RECT 10.875 3.055 11.065 3.245 ;
      RECT 11.385 0.535 11.575 0.725 ;
      RECT 12.405 1.36 12.595 1.55 ;
      RECT 12.405 3.055 12.595 3.245 ;
  END
END al_detff_c2mlm_1

MACRO al_detff_c2mlm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_c2mlm_2 0 0 ;
  SIZE 14.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.92 1.35 4.23 1.56 ;
        RECT 4.96 1.35 6.015 1.56 ;
        RECT 5.725 1.56 6.015 1.83 ;
        RECT 5.725 1.83 8.31 2.04 ;
        RECT 8.02 2.04 8.31 2.265 ;
        RECT 8.02 2.265 9.585 2.475 ;
        RECT 9.295 0.915 10.605 1.125 ;
        RECT 10.315 1.125 10.605 1.35 ;
        RECT 10.315 1.35 10.86 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.9 2.265 4.23 2.475 ;
        RECT 4.96 2.265 7.29 2.475 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.355 0.525 12.645 0.915 ;
        RECT 12.355 0.915 13.665 1.125 ;
        RECT 12.355 3.045 12.645 3.38 ;
        RECT 13.375 0.525 13.665 0.915 ;
        RECT 13.375 3.045 13.665 3.38 ;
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
      RECT 0.115 0.4 0.405 0.735 ;
      RECT 0.115 1.83 4.23 2.04 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.37 2.265 0.66 2.655 ;
      RECT 0.37 2.655 2.445 2.865 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 0.88 0.915 6.525 1.125 ;
      RECT 0.88 1.125 1.17 1.56 ;
      RECT 1.135 3.045 1.935 3.255 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 2.155 0.525 2.955 0.735 ;
      RECT 2.155 2.865 2.445 3.255 ;
      RECT 3.175 0.22 3.465 0.735 ;
      RECT 3.175 3.045 3.465 3.56 ;
      RECT 3.43 2.655 12.39 2.865 ;
      RECT 3.685 0.4 3.975 0.735 ;
      RECT 4.195 2.865 4.485 3.255 ;
      RECT 4.45 1.125 4.74 1.56 ;
      RECT 4.705 0.22 4.995 0.735 ;
      RECT 4.705 3.045 4.995 3.38 ;
      RECT 5.215 0.525 5.505 0.915 ;
      RECT 5.215 3.045 5.505 3.56 ;
      RECT 5.725 0.22 6.015 0.735 ;
      RECT 5.725 3.045 6.015 3.38 ;
      RECT 6.235 1.125 6.525 1.35 ;
      RECT 6.235 1.35 9.84 1.56 ;
      RECT 6.235 3.045 6.525 3.56 ;
      RECT 6.745 0.525 7.545 0.735 ;
      RECT 6.745 0.915 8.565 1.125 ;
      RECT 7.255 3.045 7.545 3.38 ;
      RECT 7.765 0.22 8.055 0.735 ;
      RECT 7.765 3.045 8.055 3.56 ;
      RECT 8.275 0.525 8.565 0.915 ;
      RECT 8.53 1.83 10.86 2.04 ;
      RECT 8.785 2.865 9.075 3.255 ;
      RECT 9.295 0.22 9.585 0.735 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.805 0.4 10.095 0.735 ;
      RECT 9.805 2.265 11.37 2.475 ;
      RECT 9.805 3.045 10.605 3.255 ;
      RECT 10.825 0.22 11.115 0.735 ;
      RECT 10.825 0.915 11.625 1.125 ;
      RECT 10.825 3.045 11.115 3.38 ;
      RECT 11.335 0.525 11.625 0.915 ;
      RECT 11.335 3.045 11.625 3.56 ;
      RECT 11.845 0.22 12.135 0.735 ;
      RECT 11.845 3.045 12.135 3.56 ;
      RECT 12.1 2.265 13.92 2.475 ;
      RECT 12.1 2.475 12.39 2.655 ;
      RECT 12.865 0.22 13.155 0.735 ;
      RECT 12.865 3.045 13.155 3.56 ;
      RECT 13.885 0.22 14.175 0.735 ;
      RECT 13.885 3.045 14.175 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 1.68 0.485 1.9 2.905 ;
      RECT 3.47 0.485 3.94 0.775 ;
      RECT 3.47 0.775 3.68 2.905 ;
      RECT 3.98 1.31 5.21 1.6 ;
      RECT 3.98 2.225 5.21 2.515 ;
      RECT 4.74 3.005 5.98 3.295 ;
      RECT 5.76 0.875 5.98 3.005 ;
      RECT 6.78 0.875 7 2.905 ;
      RECT 7.29 0.485 7.51 3.005 ;
      RECT 7.29 3.005 10.055 3.295 ;
      RECT 9.33 0.875 9.545 2.515 ;
      RECT 9.84 0.485 10.055 3.005 ;
      RECT 10.61 1.79 11.08 2.08 ;
      RECT 10.86 0.875 11.08 1.79 ;
      RECT 10.86 2.08 11.08 3.295 ;
      RECT 12.39 0.875 12.61 3.295 ;
      RECT 13.41 0.875 13.63 3.295 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 1.84 0.355 2.03 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 2.665 1.885 2.855 ;
      RECT 3.48 2.665 3.67 2.855 ;
      RECT 3.735 0.535 3.925 0.725 ;
      RECT 3.99 1.36 4.18 1.55 ;
      RECT 3.99 2.275 4.18 2.465 ;
      RECT 4.755 3.055 4.945 3.245 ;
      RECT 5.01 1.36 5.2 1.55 ;
      RECT 5.01 2.275 5.2 2.465 ;
      RECT 5.775 0.925 5.965 1.115 ;
      RECT 5.775 3.055 5.965 3.245 ;
      RECT 6.795 0.925 6.985 1.115 ;
      RECT 6.795 2.665 6.985 2.855 ;
      RECT 7.305 0.535 7.495 0.725 ;
      RECT 7.305 3.055 7.495 3.245 ;
      RECT 9.345 0.925 9.535 1.115 ;
      RECT 9.345 2.275 9.535 2.465 ;
      RECT 9.855 0.535 10.045 0.725 ;
      RECT 9.855 2.275 10.045 2.465 ;
      RECT 9.855 3.055 10.045 3.245 ;
      RECT 10.62 1.84 10.81 2.03 ;
      RECT 10.875 0.925 11.065 1.115 ;
      RECT 10.875 3.055 11.065 3.245 ;
      RECT 12.405 0.925 12.595 1.115 ;
      RECT 12.405 3.055 12.595 3.245 ;
      RECT 13.425 0.925 13.615 1.115 ;
      RECT 13.425 3.055 13.615 3.245 ;
  END
END al_detff_c2mlm_2

MACRO al_detff_tglm_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_tglm_1 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.63 1.35 14.685 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.115 1.35 0.66 1.56 ;
        RECT 0.37 1.56 0.66 1.83 ;
        RECT 0.37 1.83 0.915 2.04 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.275 0.525 8.565 0.915 ;
        RECT 8.275 0.915 9.075 1.125 ;
        RECT 8.785 3.045 9.075 3.38 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.525 0.405 0.915 ;
      RECT 0.115 0.915 1.17 1.125 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 0.88 1.125 1.17 1.56 ;
      RECT 1.135 0.4 1.425 0.735 ;
      RECT 1.135 2.655 2.445 2.865 ;
      RECT 1.135 2.865 1.425 3.255 ;
      RECT 1.39 1.83 6.27 2.04 ;
      RECT 1.645 0.525 2.445 0.735 ;
      RECT 1.645 3.045 1.935 3.38 ;
      RECT 2.155 2.265 2.7 2.475 ;
      RECT 2.155 2.475 2.445 2.655 ;
      RECT 2.155 2.865 2.445 3.255 ;
      RECT 2.41 0.915 6.525 1.125 ;
      RECT 2.41 1.125 2.7 1.56 ;
      RECT 2.665 0.4 2.955 0.735 ;
      RECT 2.665 2.655 3.72 2.865 ;
      RECT 2.665 2.865 2.955 3.255 ;
      RECT 2.92 1.35 7.545 1.56 ;
      RECT 3.175 0.525 4.485 0.735 ;
      RECT 3.175 3.045 3.465 3.56 ;
      RECT 3.94 2.265 4.23 2.655 ;
      RECT 3.94 2.655 6.015 2.865 ;
      RECT 4.195 3.045 4.995 3.255 ;
      RECT 4.705 0.22 4.995 0.735 ;
      RECT 4.96 2.265 5.76 2.475 ;
      RECT 5.215 0.22 5.505 0.735 ;
      RECT 5.215 3.045 5.505 3.56 ;
      RECT 5.725 0.525 6.525 0.735 ;
      RECT 5.725 2.865 6.015 3.255 ;
      RECT 5.98 2.04 6.27 2.265 ;
      RECT 5.98 2.265 6.525 2.475 ;
      RECT 6.235 2.475 6.525 2.655 ;
      RECT 6.235 2.655 9.585 2.865 ;
      RECT 6.235 3.045 6.525 3.38 ;
      RECT 6.49 1.83 12.9 2.04 ;
      RECT 6.745 0.525 7.545 0.735 ;
      RECT 6.745 2.865 7.035 3.255 ;
      RECT 7.255 0.735 7.545 0.915 ;
      RECT 7.255 0.915 8.055 1.125 ;
      RECT 7.255 3.045 7.545 3.56 ;
      RECT 7.51 2.265 13.155 2.475 ;
      RECT 7.765 0.22 8.055 0.735 ;
      RECT 7.765 1.125 8.055 1.35 ;
      RECT 7.765 1.35 10.605 1.56 ;
      RECT 7.765 2.865 8.055 3.255 ;
      RECT 8.275 3.045 8.565 3.56 ;
      RECT 8.785 0.22 9.075 0.735 ;
      RECT 9.295 0.525 9.585 0.915 ;
      RECT 9.295 0.915 11.115 1.125 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.805 0.22 10.095 0.735 ;
      RECT 10.315 0.525 10.605 0.915 ;
      RECT 10.315 3.045 10.605 3.38 ;
      RECT 10.825 0.4 11.115 0.735 ;
      RECT 10.825 1.125 11.115 1.35 ;
      RECT 10.825 1.35 12.39 1.56 ;
      RECT 10.825 2.655 12.135 2.865 ;
      RECT 10.825 2.865 11.115 3.255 ;
      RECT 11.335 0.525 11.625 0.915 ;
      RECT 11.335 0.915 12.9 1.125 ;
      RECT 11.335 3.045 11.625 3.56 ;
      RECT 11.845 0.22 12.135 0.735 ;
      RECT 11.845 2.865 12.135 3.255 ;
      RECT 12.355 2.475 12.645 3.255 ;
      RECT 12.61 1.35 13.41 1.56 ;
      RECT 12.61 1.56 12.9 1.83 ;
      RECT 12.865 0.4 13.155 0.735 ;
      RECT 13.12 0.915 14.175 1.125 ;
      RECT 13.12 1.125 13.41 1.35 ;
      RECT 13.375 0.22 13.665 0.735 ;
      RECT 13.375 3.045 13.665 3.56 ;
      RECT 13.885 0.525 14.175 0.915 ;
      RECT 13.885 3.045 14.175 3.38 ;
      RECT 14.395 0.22 14.685 0.735 ;
      RECT 14.395 3.045 14.685 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.875 0.37 3.295 ;
      RECT 1.175 0.485 1.39 3.295 ;
      RECT 1.68 0.485 1.9 3.005 ;
      RECT 1.68 3.005 3.17 3.295 ;
      RECT 2.45 0.485 2.92 0.775 ;
      RECT 2.45 0.775 2.66 2.515 ;
      RECT 2.96 1.31 3.17 3.005 ;
      RECT 3.47 2.615 4.445 2.905 ;
      RECT 4.23 0.485 4.445 2.615 ;
      RECT 4.23 2.905 4.445 3.295 ;
      RECT 4.74 2.225 5.21 2.515 ;
      RECT 4.74 2.515 4.955 3.295 ;
      RECT 5.76 0.485 5.98 3.295 ;
      RECT 6.27 0.875 6.49 1.79 ;
      RECT 6.27 1.79 6.74 2.08 ;
      RECT 6.27 3.005 8.27 3.295 ;
      RECT 7.29 1.31 7.76 1.6 ;
      RECT 7.55 1.6 7.76 2.515 ;
      RECT 8.055 1.31 8.27 3.005 ;
      RECT 8.82 0.875 9.04 3.295 ;
      RECT 9.33 0.875 9.545 2.905 ;
      RECT 10.35 0.485 11.08 0.775 ;
      RECT 10.35 0.775 10.57 3.295 ;
      RECT 11.63 0.875 11.84 2.905 ;
      RECT 12.9 0.485 13.12 2.515 ;
      RECT 13.92 0.875 14.14 3.295 ;
    LAYER Via1 ;
      RECT 0.165 0.925 0.355 1.115 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.46 2.275 2.65 2.465 ;
      RECT 2.715 0.535 2.905 0.725 ;
      RECT 2.97 1.36 3.16 1.55 ;
      RECT 3.48 2.665 3.67 2.855 ;
      RECT 4.245 0.535 4.435 0.725 ;
      RECT 4.245 3.055 4.435 3.245 ;
      RECT 4.755 3.055 4.945 3.245 ;
      RECT 5.01 2.275 5.2 2.465 ;
      RECT 5.775 0.535 5.965 0.725 ;
      RECT 5.775 3.055 5.965 3.245 ;
      RECT 6.285 0.925 6.475 1.115 ;
      RECT 6.285 3.055 6.475 3.245 ;
      RECT 6.54 1.84 6.73 2.03 ;
      RECT 7.305 1.36 7.495 1.55 ;
      RECT 7.56 2.275 7.75 2.465 ;
      RECT 8.07 1.36 8.26 1.55 ;
      RECT 8.835 0.925 9.025 1.115 ;
      RECT 8.835 3.055 9.025 3.245 ;
      RECT 9.345 0.925 9.535 1.115 ;
      RECT 9.345 2.665 9.535 2.855 ;
      RECT 10.365 1.36 10.555 1.55 ;
      RECT 10.365 3.055 10.555 3.245 ;
      RECT 10.875 0.535 11.065 0.725 ;
      RECT 11.64 0.925 11.83 1.115 ;
      RECT 11.64 2.665 11.83 2.855 ;
      RECT 12.915 0.535 13.105 0.725 ;
      RECT 12.915 2.275 13.105 2.465 ;
      RECT 13.935 0.925 14.125 1.115 ;
      RECT 13.935 3.055 14.125 3.245 ;
  END
END al_detff_tglm_1

MACRO al_detff_tglm_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN al_detff_tglm_2 0 0 ;
  SIZE 15.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.65 1.35 15.705 1.56 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.115 1.35 0.66 1.56 ;
        RECT 0.37 1.56 0.66 1.83 ;
        RECT 0.37 1.83 0.915 2.04 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.275 0.4 8.565 0.735 ;
        RECT 8.785 3.045 9.075 3.38 ;
        RECT 9.295 0.4 9.585 0.735 ;
        RECT 9.805 2.655 10.605 2.865 ;
        RECT 9.805 2.865 10.095 3.38 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 15.84 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.525 0.405 0.915 ;
      RECT 0.115 0.915 1.17 1.125 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 0.88 1.125 1.17 1.56 ;
      RECT 1.135 0.525 1.935 0.735 ;
      RECT 1.135 2.265 2.445 2.475 ;
      RECT 1.135 3.045 1.425 3.38 ;
      RECT 1.39 1.35 3.72 1.56 ;
      RECT 1.645 0.735 1.935 0.915 ;
      RECT 1.645 0.915 2.955 1.125 ;
      RECT 1.645 3.045 1.935 3.38 ;
      RECT 2.155 0.4 2.445 0.735 ;
      RECT 2.155 2.475 2.445 3.255 ;
      RECT 2.41 1.83 13.92 2.04 ;
      RECT 2.665 0.525 2.955 0.915 ;
      RECT 2.665 2.265 3.72 2.475 ;
      RECT 2.665 3.045 2.955 3.38 ;
      RECT 3.175 0.525 4.23 0.735 ;
      RECT 3.175 3.045 3.465 3.56 ;
      RECT 3.43 0.915 11.115 1.125 ;
      RECT 3.43 1.125 3.72 1.35 ;
      RECT 3.43 2.475 3.72 2.655 ;
      RECT 3.43 2.655 6.015 2.865 ;
      RECT 3.94 2.265 5.505 2.475 ;
      RECT 3.94 3.045 4.485 3.255 ;
      RECT 4.705 0.22 4.995 0.735 ;
      RECT 4.96 1.35 5.76 1.56 ;
      RECT 5.215 0.22 5.505 0.735 ;
      RECT 5.215 3.045 5.505 3.56 ;
      RECT 5.725 0.525 6.525 0.735 ;
      RECT 5.725 2.265 14.175 2.475 ;
      RECT 5.725 2.475 6.015 2.655 ;
      RECT 5.725 3.045 6.015 3.38 ;
      RECT 5.98 1.125 6.27 1.56 ;
      RECT 6.235 2.655 7.545 2.865 ;
      RECT 6.235 2.865 6.525 3.255 ;
      RECT 6.745 0.525 7.545 0.735 ;
      RECT 6.745 3.045 7.035 3.38 ;
      RECT 7.255 1.35 10.605 1.56 ;
      RECT 7.255 3.045 7.545 3.56 ;
      RECT 7.765 0.22 8.055 0.735 ;
      RECT 7.765 3.045 8.055 3.38 ;
      RECT 8.275 3.045 8.565 3.56 ;
      RECT 8.785 0.22 9.075 0.735 ;
      RECT 9.295 3.045 9.585 3.56 ;
      RECT 9.805 0.22 10.095 0.735 ;
      RECT 10.315 0.525 10.605 0.915 ;
      RECT 10.315 3.045 10.605 3.56 ;
      RECT 10.825 0.22 11.115 0.735 ;
      RECT 10.825 1.125 11.115 1.35 ;
      RECT 10.825 1.35 13.41 1.56 ;
      RECT 11.335 0.525 11.625 1.35 ;
      RECT 11.335 3.045 11.625 3.38 ;
      RECT 11.845 0.4 12.135 0.735 ;
      RECT 11.845 2.655 13.155 2.865 ;
      RECT 11.845 2.865 12.135 3.255 ;
      RECT 12.355 0.525 12.645 0.915 ;
      RECT 12.355 0.915 13.92 1.125 ;
      RECT 12.355 3.045 12.645 3.56 ;
      RECT 12.865 0.22 13.155 0.735 ;
      RECT 12.865 2.865 13.155 3.255 ;
      RECT 13.375 2.475 13.665 3.255 ;
      RECT 13.63 1.35 14.43 1.56 ;
      RECT 13.63 1.56 13.92 1.83 ;
      RECT 13.885 0.4 14.175 0.735 ;
      RECT 14.14 0.915 15.195 1.125 ;
      RECT 14.14 1.125 14.43 1.35 ;
      RECT 14.395 0.22 14.685 0.735 ;
      RECT 14.395 3.045 14.685 3.56 ;
      RECT 14.905 0.525 15.195 0.915 ;
      RECT 14.905 3.045 15.195 3.38 ;
      RECT 15.415 0.22 15.705 0.735 ;
      RECT 15.415 3.045 15.705 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.875 0.37 3.295 ;
      RECT 1.175 0.485 1.39 3.295 ;
      RECT 1.68 3.005 2.405 3.295 ;
      RECT 2.19 0.485 2.405 2.225 ;
      RECT 2.19 2.225 2.92 2.515 ;
      RECT 2.19 2.515 2.405 3.005 ;
      RECT 2.7 3.005 3.425 3.295 ;
      RECT 3.21 0.485 3.425 3.005 ;
      RECT 3.98 0.485 5.21 0.775 ;
      RECT 3.98 0.775 4.19 3.295 ;
      RECT 5 0.775 5.21 1.6 ;
      RECT 5.25 2.225 5.98 2.515 ;
      RECT 5.76 0.485 5.98 2.225 ;
      RECT 5.76 2.515 5.98 3.295 ;
      RECT 6.78 0.875 7 3.295 ;
      RECT 7.29 0.485 7.51 2.905 ;
      RECT 7.8 0.875 8.02 3.295 ;
      RECT 8.31 0.485 8.53 3.005 ;
      RECT 8.31 3.005 9.04 3.295 ;
      RECT 8.82 0.485 9.545 0.775 ;
      RECT 8.82 0.775 9.04 3.005 ;
      RECT 9.33 0.775 9.545 3.005 ;
      RECT 9.33 3.005 10.055 3.295 ;
      RECT 10.35 0.485 12.1 0.775 ;
      RECT 10.35 0.775 10.57 1.6 ;
      RECT 11.37 3.005 11.84 3.295 ;
      RECT 11.63 0.775 11.84 3.005 ;
      RECT 12.9 0.875 13.12 3.295 ;
      RECT 13.92 0.485 14.14 2.515 ;
      RECT 14.94 0.875 15.16 3.295 ;
    LAYER Via1 ;
      RECT 0.165 0.925 0.355 1.115 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 2.275 1.375 2.465 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.205 0.535 2.395 0.725 ;
      RECT 2.715 2.275 2.905 2.465 ;
      RECT 2.715 3.055 2.905 3.245 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.99 0.535 4.18 0.725 ;
      RECT 3.99 3.055 4.18 3.245 ;
      RECT 5.01 1.36 5.2 1.55 ;
      RECT 5.265 2.275 5.455 2.465 ;
      RECT 5.775 0.535 5.965 0.725 ;
      RECT 5.775 3.055 5.965 3.245 ;
      RECT 6.795 0.925 6.985 1.115 ;
      RECT 6.795 3.055 6.985 3.245 ;
      RECT 7.305 0.535 7.495 0.725 ;
      RECT 7.305 1.36 7.495 1.55 ;
      RECT 7.305 2.665 7.495 2.855 ;
      RECT 7.815 0.925 8.005 1.115 ;
      RECT 7.815 3.055 8.005 3.245 ;
      RECT 8.325 0.535 8.515 0.725 ;
      RECT 8.835 3.055 9.025 3.245 ;
      RECT 9.345 0.535 9.535 0.725 ;
      RECT 9.855 3.055 10.045 3.245 ;
      RECT 10.365 1.36 10.555 1.55 ;
      RECT 11.385 3.055 11.575 3.245 ;
      RECT 11.895 0.535 12.085 0.725 ;
      RECT 12.915 0.925 13.105 1.115 ;
      RECT 12.915 3.055 13.105 3.245 ;
      RECT 13.935 0.535 14.125 0.725 ;
      RECT 13.935 2.275 14.125 2.465 ;
      RECT 14.955 0.925 15.145 1.115 ;
      RECT 14.955 3.055 15.145 3.245 ;
  END
END al_detff_tglm_2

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
