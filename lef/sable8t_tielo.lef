VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_tielo
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_tielo 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2992 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 0.44 0.845 1.405 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 1.585 0.845 3.14 ;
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
        RECT 0.09 0.22 0.335 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 0.73 0.34 0.89 ;
      RECT 0.095 0.89 0.34 1.5 ;
      RECT 0.095 1.5 0.335 2.06 ;
  END
END sable8t_tielo

END LIBRARY
