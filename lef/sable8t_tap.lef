# sable8t_tap abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_tap 0 0 ;
  SIZE 0.96 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 2.85 0.46 3.14 ;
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
        RECT 0.3 0.22 0.46 0.51 ;
    END
  END VSS
END sable8t_tap

END LIBRARY
