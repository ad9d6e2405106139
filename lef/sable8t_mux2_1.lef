VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_mux2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_mux2_1 0 0 ;
  SIZE 4.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.544 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.045 0.44 2.735 0.6 ;
        RECT 2.575 0.6 2.735 2.665 ;
        RECT 1.055 1.925 1.355 2.405 ;
        RECT 1.055 2.405 2.575 2.665 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5632 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 0.44 1.355 1.405 ;
        RECT 1.355 1.105 2.235 1.405 ;
        RECT 2.235 1.105 2.395 2.165 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3887 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.73 0.37 1.405 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.955 0.44 4.185 2.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.585 0.335 3.14 ;
        RECT 3.285 1.97 3.585 3.14 ;
        RECT 0 3.14 4.32 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.09 0.22 0.335 0.55 ;
        RECT 3.285 0.22 3.585 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.55 0.44 0.845 2.06 ;
      RECT 1.565 0.44 1.865 0.74 ;
      RECT 2.915 0.44 3.075 2.21 ;
      RECT 3.255 0.73 3.465 1.36 ;
      RECT 3.075 1.54 3.775 1.79 ;
      RECT 0.845 1.585 2.055 1.745 ;
      RECT 1.565 1.925 1.865 2.225 ;
    LAYER Via1 ;
      RECT 1.575 0.49 1.765 0.68 ;
      RECT 3.265 0.78 3.455 0.97 ;
      RECT 1.575 1.975 1.765 2.165 ;
    LAYER Metal2 ;
      RECT 1.38 0.105 1.77 2.215 ;
      RECT 1.77 0.585 3.505 0.975 ;
  END
END sable8t_mux2_1

END LIBRARY
