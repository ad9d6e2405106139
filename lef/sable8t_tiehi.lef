VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_tiehi
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_tiehi 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 0.88 0.845 2.4 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 1.25 0.335 3.14 ;
        RECT 0 3.14 1.44 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.545 0.22 0.845 0.7 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.095 0.44 0.335 0.445 ;
      RECT 0.09 0.445 0.34 1.07 ;
  END
END sable8t_tiehi

END LIBRARY
