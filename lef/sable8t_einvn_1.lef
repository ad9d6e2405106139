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
        RECT 1.005 1.07 1.305 1.405 ;
    END
  END A
  PIN TE_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2678 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.525 1.07 0.825 1.825 ;
        RECT 0.825 1.585 1.575 1.825 ;
    END
  END TE_B
  PIN Z
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1815 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.965 0.44 2.265 2.52 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.545 2.005 0.845 3.14 ;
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
        RECT 0.575 0.22 0.875 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.09 0.44 0.335 2.54 ;
      RECT 0.335 0.73 1.485 0.89 ;
      RECT 1.485 0.73 1.695 1.32 ;
  END
END sable8t_einvn_1

END LIBRARY
