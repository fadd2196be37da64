# written by the hoist-charge generator, ecrl/lef.py through magic's lef write, from mag/ecrl_ao21_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ecrl_ao21_1
  CLASS CORE ;
  FOREIGN ecrl_ao21_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ecrl_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.475 1.950 5.125 2.120 ;
        RECT 4.715 1.705 4.885 1.950 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.950 1.765 2.120 ;
        RECT 1.355 1.705 1.525 1.950 ;
    END
  END A1_N
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 5.195 1.380 5.365 1.565 ;
        RECT 4.955 1.210 5.605 1.380 ;
    END
  END A2
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.835 1.380 2.005 1.565 ;
        RECT 1.595 1.210 2.245 1.380 ;
    END
  END A2_N
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 4.235 1.380 4.405 1.565 ;
        RECT 3.995 1.210 4.645 1.380 ;
    END
  END B1
  PIN B1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.380 1.045 1.565 ;
        RECT 0.635 1.210 1.285 1.380 ;
    END
  END B1_N
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 3.035 2.320 3.205 2.860 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.645 ;
        RECT 3.995 0.085 4.165 0.645 ;
        RECT 5.435 0.085 5.605 0.645 ;
        RECT 0.000 -0.085 6.240 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.240 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.190 6.240 1.250 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.600 6.430 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 6.240 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 6.240 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER li1 ;
        RECT 2.555 2.490 2.725 2.860 ;
        RECT 2.455 2.320 2.725 2.490 ;
        RECT 2.455 1.650 2.625 2.320 ;
        RECT 2.455 1.180 2.725 1.650 ;
        RECT 2.555 0.985 2.725 1.180 ;
        RECT 1.595 0.815 2.725 0.985 ;
        RECT 1.595 0.315 1.765 0.815 ;
        RECT 2.555 0.315 2.725 0.815 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER li1 ;
        RECT 3.515 2.150 3.685 2.860 ;
        RECT 2.795 1.820 3.685 2.150 ;
        RECT 3.515 0.985 3.685 1.820 ;
        RECT 3.515 0.815 4.645 0.985 ;
        RECT 3.515 0.315 3.685 0.815 ;
        RECT 4.475 0.315 4.645 0.815 ;
    END
  END X_N
  OBS
      LAYER li1 ;
        RECT 1.115 0.315 1.285 0.645 ;
        RECT 2.075 0.315 2.245 0.645 ;
      LAYER met1 ;
        RECT 1.055 0.380 2.305 0.610 ;
  END
END ecrl_ao21_1
END LIBRARY

