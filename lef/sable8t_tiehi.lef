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
        RECT 0.09 1.395 0.2 1.825 ;
        RECT 0.2 1.395 0.345 2.06 ;
        RECT 0.345 1.525 0.5 2.06 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.2 2.24 0.5 3.14 ;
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
        RECT 0.2 0.22 0.5 0.385 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.2 0.565 0.5 0.915 ;
      RECT 0.2 0.915 0.505 1.215 ;
  END
END sable8t_tiehi

END LIBRARY
