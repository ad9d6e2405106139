# sable8t_tielo abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_tielo 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 0.875 0.345 1.545 ;
        RECT 0.345 0.875 0.5 1.14 ;
        RECT 0.135 0.88 0.325 1.545 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.44 2.435 0.6 3.14 ;
        RECT 0 3.14 0.96 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.34 0.22 0.5 0.63 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.64 1.32 0.8 1.8 ;
      RECT 0.44 1.8 0.8 1.96 ;
      RECT 0.44 1.96 0.6 2.255 ;
  END
END sable8t_tielo

END LIBRARY
