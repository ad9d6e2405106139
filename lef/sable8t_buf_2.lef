# sable8t_buf_2 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_buf_2 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.115 0.875 1.465 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.023 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.435 1.705 2.74 ;
        RECT 1.705 1.115 1.785 1.405 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.94 2.215 3.14 ;
        RECT 0.865 2.28 1.025 3.14 ;
        RECT 0 3.14 2.4 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.865 0.22 1.025 0.935 ;
        RECT 2.055 0.22 2.215 0.935 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.535 0.435 1.94 ;
      RECT 1.205 1.43 1.365 2.1 ;
      RECT 0.275 1.94 0.485 2.78 ;
      RECT 0.485 1.94 1.205 2.1 ;
  END
END sable8t_buf_2

END LIBRARY
