VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
        RECT 0.625 2.04 0.915 2.475 ;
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
      RECT 0.115 2.655 1.68 2.865 ;
      RECT 0.115 2.865 0.405 3.255 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 1.135 0.4 1.425 0.735 ;
      RECT 1.135 3.045 1.425 3.38 ;
      RECT 1.39 2.265 1.68 2.655 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 1.645 3.045 1.935 3.38 ;
      RECT 1.9 1.125 2.19 1.56 ;
      RECT 1.9 2.265 3.465 2.475 ;
      RECT 2.155 0.4 2.445 0.735 ;
      RECT 2.155 2.655 2.7 2.865 ;
      RECT 2.155 2.865 2.445 3.255 ;
      RECT 2.41 0.915 3.465 1.125 ;
      RECT 2.41 1.125 2.7 1.56 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 3.175 0.525 3.465 0.915 ;
      RECT 3.175 1.83 4.23 2.04 ;
      RECT 3.175 2.04 3.465 2.265 ;
      RECT 3.175 3.045 3.465 3.38 ;
      RECT 4.195 0.22 4.485 1.125 ;
      RECT 4.195 2.265 4.485 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 1.175 0.485 1.39 3.295 ;
      RECT 1.68 0.485 1.9 2.225 ;
      RECT 1.68 2.225 2.15 2.515 ;
      RECT 1.68 2.515 1.9 3.295 ;
      RECT 2.19 0.485 2.405 1.31 ;
      RECT 2.19 1.31 2.66 1.6 ;
      RECT 2.45 1.6 2.66 2.905 ;
      RECT 3.21 0.875 3.425 3.295 ;
      RECT 3.72 1.31 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 1.95 2.275 2.14 2.465 ;
      RECT 2.205 0.535 2.395 0.725 ;
      RECT 2.46 2.665 2.65 2.855 ;
      RECT 3.225 0.925 3.415 1.115 ;
      RECT 3.225 3.055 3.415 3.245 ;
      RECT 3.735 1.36 3.925 1.55 ;
      RECT 3.735 2.275 3.925 2.465 ;
  END
END al_dlat_tg_1

END LIBRARY
