# sable8t_inv_1 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_inv_1 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.435 1.51 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.54 0.845 2.4 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 2.28 0.335 3.14 ;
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
        RECT 0.175 0.22 0.335 0.7 ;
    END
  END VSS
END sable8t_inv_1

END LIBRARY
