# sable8t_einvn_1 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_einvn_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_einvn_1 0 0 ;
  SIZE 2.4 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.221 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.075 1.365 1.425 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2678 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 1.475 0.825 1.825 ;
        RECT 0.825 1.605 1.68 1.825 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.037 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.98 0.695 2.265 2.525 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.785 2.625 0.945 3.14 ;
        RECT 0 3.14 2.4 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.815 0.22 0.975 0.555 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.225 0.635 0.435 0.895 ;
      RECT 0.435 0.735 1.64 0.895 ;
      RECT 1.64 0.735 1.8 1.325 ;
      RECT 0.225 0.895 0.385 2.545 ;
  END
END sable8t_einvn_1

END LIBRARY
