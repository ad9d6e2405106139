# sable8t_mux2_1 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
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
        RECT 2.165 0.775 2.755 0.935 ;
        RECT 2.595 0.935 2.755 2.535 ;
        RECT 1.095 2.375 1.355 2.535 ;
        RECT 1.095 2.535 2.755 2.695 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5824 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.195 0.88 1.355 1.405 ;
        RECT 1.355 1.115 2.255 1.405 ;
        RECT 2.255 1.115 2.415 2.165 ;
    END
  END A1
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3887 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.505 1.51 ;
    END
  END S
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.975 0.73 4.185 2.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.34 0.335 3.14 ;
        RECT 3.445 2.61 3.605 3.14 ;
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
        RECT 0.175 0.22 0.335 0.89 ;
        RECT 3.445 0.22 3.605 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.705 0.505 1.915 0.935 ;
      RECT 2.935 0.73 3.095 2.21 ;
      RECT 0.685 0.88 0.845 2.06 ;
      RECT 3.275 0.93 3.485 1.36 ;
      RECT 0.845 1.585 2.075 1.745 ;
      RECT 3.095 1.63 3.795 1.79 ;
      RECT 1.705 1.925 1.915 2.355 ;
    LAYER Via1 ;
      RECT 1.715 0.695 1.905 0.885 ;
      RECT 3.285 0.98 3.475 1.17 ;
      RECT 1.715 1.975 1.905 2.165 ;
    LAYER Metal2 ;
      RECT 1.71 0.645 1.91 2.215 ;
      RECT 1.91 0.975 3.525 1.175 ;
  END
END sable8t_mux2_1

END LIBRARY
