# sable8t_fill_1 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_fill_1 0 0 ;
  SIZE 0.48 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.14 0.48 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END sable8t_fill_1

END LIBRARY
