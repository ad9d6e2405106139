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
        RECT 0.2 0.565 0.5 0.895 ;
        RECT 0.09 0.595 0.2 0.895 ;
        RECT 0.09 0.895 0.345 1.405 ;
    END
  END L_LO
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
      RECT 0.525 1.075 0.685 1.585 ;
      RECT 0.2 1.585 0.685 1.745 ;
      RECT 0.2 1.745 0.5 2.06 ;
  END
END sable8t_tielo

END LIBRARY
