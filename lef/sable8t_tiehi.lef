# sable8t_tiehi abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_tiehi 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.345 1.875 ;
        RECT 0.345 1.54 0.5 2.06 ;
        RECT 0.19 1.875 0.345 2.06 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.34 2.31 0.5 3.14 ;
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
        RECT 0.44 0.22 0.6 0.525 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.44 0.775 0.6 1.355 ;
      RECT 0.6 1.095 0.85 1.355 ;
  END
END sable8t_tiehi

END LIBRARY
