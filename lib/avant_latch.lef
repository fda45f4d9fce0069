VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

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
        RECT 1.39 1.35 1.935 1.56 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 1.17 1.56 ;
        RECT 0.37 1.56 0.66 2.265 ;
        RECT 0.37 2.265 2.7 2.475 ;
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
      RECT 0.115 0.525 0.405 0.915 ;
      RECT 0.115 0.915 2.7 1.125 ;
      RECT 0.115 3.045 0.405 3.38 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 0.88 1.83 1.425 2.04 ;
      RECT 1.645 0.4 1.935 0.735 ;
      RECT 1.645 3.045 2.445 3.255 ;
      RECT 1.9 1.83 2.445 2.04 ;
      RECT 2.155 0.4 2.445 0.735 ;
      RECT 2.155 2.655 3.21 2.865 ;
      RECT 2.155 2.865 2.445 3.045 ;
      RECT 2.41 1.125 2.7 1.56 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 2.92 1.83 4.23 2.04 ;
      RECT 2.92 2.04 3.21 2.655 ;
      RECT 3.175 0.4 3.465 0.735 ;
      RECT 3.175 3.045 3.465 3.38 ;
      RECT 4.195 0.22 4.485 1.125 ;
      RECT 4.195 2.265 4.485 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 0.915 0.875 1.13 2.08 ;
      RECT 1.68 0.485 1.9 3.295 ;
      RECT 2.19 0.485 3.425 0.775 ;
      RECT 2.19 0.775 2.66 1.165 ;
      RECT 2.19 1.165 2.405 2.08 ;
      RECT 2.96 0.775 3.425 1.165 ;
      RECT 3.21 1.165 3.425 3.295 ;
      RECT 3.72 0.875 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 0.93 0.925 1.12 1.115 ;
      RECT 0.93 1.84 1.12 2.03 ;
      RECT 1.695 0.535 1.885 0.725 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.205 0.535 2.395 0.725 ;
      RECT 2.205 1.84 2.395 2.03 ;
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
        RECT 0.625 1.83 1.17 2.04 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 1.35 1.68 1.56 ;
        RECT 0.625 2.655 2.19 2.865 ;
        RECT 1.9 2.265 2.19 2.655 ;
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
      RECT 0.115 2.265 1.68 2.475 ;
      RECT 0.115 2.475 0.405 3.255 ;
      RECT 0.625 0.22 0.915 0.735 ;
      RECT 0.625 3.045 0.915 3.56 ;
      RECT 1.135 0.4 1.425 0.735 ;
      RECT 1.135 3.045 1.425 3.38 ;
      RECT 1.39 1.83 2.19 2.04 ;
      RECT 1.39 2.04 1.68 2.265 ;
      RECT 1.645 0.525 1.935 0.915 ;
      RECT 1.645 0.915 3.21 1.125 ;
      RECT 1.645 3.045 1.935 3.38 ;
      RECT 1.9 1.35 2.19 1.83 ;
      RECT 2.155 0.4 2.445 0.735 ;
      RECT 2.155 3.045 2.445 3.38 ;
      RECT 2.41 1.83 3.465 2.04 ;
      RECT 2.665 0.22 2.955 0.735 ;
      RECT 2.665 3.045 2.955 3.56 ;
      RECT 2.92 1.125 3.21 1.35 ;
      RECT 2.92 1.35 4.23 1.56 ;
      RECT 3.175 0.4 3.465 0.735 ;
      RECT 3.175 2.04 3.465 3.255 ;
      RECT 4.195 0.22 4.485 1.125 ;
      RECT 4.195 2.265 4.485 3.56 ;
    LAYER Metal2 ;
      RECT 0.155 0.485 0.37 3.295 ;
      RECT 0.66 1.31 0.88 2.905 ;
      RECT 1.175 0.485 1.39 3.295 ;
      RECT 1.68 0.875 1.9 3.295 ;
      RECT 2.19 0.485 2.405 3.295 ;
      RECT 3.21 0.485 3.425 2.08 ;
      RECT 3.72 0.875 3.94 2.515 ;
    LAYER Via1 ;
      RECT 0.165 0.535 0.355 0.725 ;
      RECT 0.165 3.055 0.355 3.245 ;
      RECT 0.675 1.36 0.865 1.55 ;
      RECT 0.675 2.665 0.865 2.855 ;
      RECT 1.185 0.535 1.375 0.725 ;
      RECT 1.185 3.055 1.375 3.245 ;
      RECT 1.695 0.925 1.885 1.115 ;
      RECT 1.695 3.055 1.885 3.245 ;
      RECT 2.205 0.535 2.395 0.725 ;
      RECT 2.205 3.055 2.395 3.245 ;
      RECT 3.225 0.535 3.415 0.725 ;
      RECT 3.225 1.84 3.415 2.03 ;
      RECT 3.735 0.925 3.925 1.115 ;
      RECT 3.735 2.275 3.925 2.465 ;
  END
END al_dlat_tg_1

END LIBRARY
