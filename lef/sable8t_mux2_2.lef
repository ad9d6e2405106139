# sable8t_mux2_2 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_mux2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_mux2_2 0 0 ;
  SIZE 5.28 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.208 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.08 1.475 1.34 1.825 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.208 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.315 1.485 3.705 1.825 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3887 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.6 1.475 0.86 1.825 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.116 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.435 0.47 4.665 2.745 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.945 1.945 5.105 3.14 ;
        RECT 0.82 2.005 0.98 3.14 ;
        RECT 3.705 2.125 3.865 3.14 ;
        RECT 0 3.14 5.28 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.82 0.22 0.98 0.63 ;
        RECT 3.705 0.22 3.865 0.97 ;
        RECT 4.945 0.22 5.105 0.97 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.26 0.62 0.47 1.295 ;
      RECT 2.185 0.64 2.475 0.955 ;
      RECT 0.47 1.135 2.305 1.295 ;
      RECT 3.965 1.15 4.255 1.465 ;
      RECT 0.26 1.295 0.42 2.065 ;
      RECT 1.565 1.475 3.095 1.645 ;
      RECT 2.185 1.825 2.475 2.14 ;
    LAYER Via1 ;
      RECT 2.235 0.715 2.425 0.905 ;
      RECT 4.015 1.16 4.205 1.35 ;
      RECT 2.235 1.875 2.425 2.065 ;
    LAYER Metal2 ;
      RECT 2.23 0.665 4.01 0.955 ;
      RECT 4.01 0.665 4.21 1.4 ;
      RECT 2.23 0.955 2.43 2.115 ;
  END
END sable8t_mux2_2

END LIBRARY
