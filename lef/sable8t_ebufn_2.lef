# sable8t_ebufn_2 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_ebufn_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_ebufn_2 0 0 ;
  SIZE 4.32 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2132 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.535 1.515 0.825 1.83 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5044 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.435 2.215 1.665 ;
        RECT 3.495 1.535 3.705 1.825 ;
        RECT 2.055 1.665 3.495 1.825 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.0583 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 0.415 1.875 2.405 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.755 2.625 0.915 3.14 ;
        RECT 3.185 2.625 3.345 3.14 ;
        RECT 0 3.14 4.32 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.755 0.22 0.915 0.575 ;
        RECT 3.185 0.22 3.345 0.575 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.655 0.405 1.125 ;
      RECT 3.745 0.655 4.045 0.915 ;
      RECT 2.535 0.755 3.745 0.915 ;
      RECT 2.535 0.915 2.695 1.385 ;
      RECT 3.885 0.915 4.045 2.525 ;
      RECT 2.875 1.095 3.225 1.41 ;
      RECT 1.07 1.115 1.115 1.335 ;
      RECT 1.115 1.115 1.275 1.34 ;
      RECT 0.195 1.125 1.07 1.335 ;
      RECT 0.195 1.335 0.355 2.525 ;
    LAYER Via1 ;
      RECT 1.035 1.135 1.225 1.325 ;
      RECT 2.925 1.135 3.115 1.325 ;
    LAYER Metal2 ;
      RECT 0.985 1.13 3.165 1.33 ;
  END
END sable8t_ebufn_2

END LIBRARY
