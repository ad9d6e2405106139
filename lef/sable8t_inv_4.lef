# sable8t_inv_4 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_inv_4 0 0 ;
  SIZE 2.88 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.115 0.435 1.415 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 0.435 0.845 1.115 ;
        RECT 1.705 0.435 1.865 2.74 ;
        RECT 0.615 1.115 1.705 1.275 ;
        RECT 0.615 1.275 0.845 2.74 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.175 1.94 0.335 3.14 ;
        RECT 1.195 1.94 1.355 3.14 ;
        RECT 2.215 1.94 2.375 3.14 ;
        RECT 0 3.14 2.88 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.175 0.22 0.335 0.935 ;
        RECT 1.195 0.22 1.355 0.935 ;
        RECT 2.215 0.22 2.375 0.935 ;
    END
  END VSS
END sable8t_inv_4

END LIBRARY
