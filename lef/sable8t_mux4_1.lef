# sable8t_mux4_1 abstract, generated from its GDS by retarget/lef.py; refresh it with make views
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sable8t_mux4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN sable8t_mux4_1 0 0 ;
  SIZE 9.12 BY 3.36 ;
  SYMMETRY X Y ;
  SITE sable8t_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.09 0.695 0.685 0.985 ;
        RECT 0.09 0.985 0.25 2.64 ;
        RECT 1.495 2.54 1.655 2.8 ;
        RECT 0.09 2.64 1.495 2.8 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5104 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.495 0.88 1.655 1.405 ;
        RECT 1.095 1.115 1.495 1.405 ;
        RECT 0.43 1.245 1.095 1.405 ;
        RECT 0.43 1.405 0.59 2.27 ;
    END
  END A1
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5421 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 1.115 2.385 1.51 ;
    END
  END S0
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4726 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.045 0.775 4.665 0.935 ;
        RECT 4.455 0.935 4.665 2.64 ;
        RECT 3.075 2.445 3.235 2.64 ;
        RECT 3.075 2.64 4.665 2.8 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4894 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.075 0.88 3.235 1.405 ;
        RECT 3.235 1.115 4.115 1.405 ;
        RECT 4.115 1.115 4.275 2.165 ;
    END
  END A3
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 1.115 5.225 1.51 ;
    END
  END S1
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.663 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.735 0.73 8.985 2.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.005 2.34 2.165 3.14 ;
        RECT 4.845 2.34 5.005 3.14 ;
        RECT 8.175 2.61 8.335 3.14 ;
        RECT 0 3.14 9.12 3.58 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
        RECT 2.055 0.22 2.215 0.89 ;
        RECT 4.895 0.22 5.055 0.89 ;
        RECT 8.175 0.22 8.335 0.55 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.985 0.505 1.195 0.935 ;
      RECT 6.425 0.53 6.635 0.96 ;
      RECT 7.665 0.54 7.825 2.33 ;
      RECT 3.585 0.58 3.84 0.935 ;
      RECT 6.885 0.8 7.485 0.96 ;
      RECT 5.915 0.835 6.125 1.3 ;
      RECT 2.565 0.88 2.675 2.06 ;
      RECT 2.675 0.88 2.725 1.85 ;
      RECT 5.405 0.88 5.565 2.06 ;
      RECT 8.005 0.93 8.215 1.36 ;
      RECT 7.325 0.96 7.485 2.615 ;
      RECT 6.125 1.14 6.985 1.3 ;
      RECT 6.985 1.14 7.145 2.06 ;
      RECT 5.565 1.48 6.805 1.64 ;
      RECT 2.725 1.585 3.935 1.85 ;
      RECT 7.825 1.63 8.555 1.79 ;
      RECT 0.77 1.69 2.515 1.85 ;
      RECT 2.515 1.69 2.565 2.06 ;
      RECT 6.425 1.82 6.635 2.25 ;
      RECT 0.985 2.03 1.195 2.46 ;
      RECT 3.585 2.03 3.795 2.46 ;
      RECT 5.865 2.34 6.075 2.615 ;
      RECT 5.865 2.615 7.485 2.775 ;
    LAYER Via1 ;
      RECT 0.995 0.695 1.185 0.885 ;
      RECT 3.64 0.695 3.83 0.885 ;
      RECT 6.435 0.72 6.625 0.91 ;
      RECT 5.925 0.885 6.115 1.075 ;
      RECT 8.015 0.98 8.205 1.17 ;
      RECT 6.435 1.87 6.625 2.06 ;
      RECT 0.995 2.08 1.185 2.27 ;
      RECT 3.595 2.08 3.785 2.27 ;
      RECT 5.875 2.535 6.065 2.725 ;
    LAYER Metal2 ;
      RECT 0.99 0.645 1.19 2.73 ;
      RECT 6.43 0.67 6.63 2.11 ;
      RECT 3.59 0.69 3.79 2.32 ;
      RECT 3.79 0.69 6.165 1.08 ;
      RECT 6.63 0.975 8.255 1.175 ;
      RECT 1.19 2.53 6.115 2.73 ;
  END
END sable8t_mux4_1

END LIBRARY
