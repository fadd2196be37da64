# written by the hoist-charge generator, ecrl/lef.py through magic's lef write, from mag/ecrl_and2_1.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ecrl_and2_1
  CLASS CORE ;
  FOREIGN ecrl_and2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ecrl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.755 1.380 3.925 1.565 ;
        RECT 3.515 1.210 4.165 1.380 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.380 1.045 1.565 ;
        RECT 0.635 1.210 1.285 1.380 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.995 1.950 4.645 2.120 ;
        RECT 4.235 1.705 4.405 1.950 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.950 1.765 2.120 ;
        RECT 1.355 1.705 1.525 1.950 ;
    END
  END B_N
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 2.555 2.320 2.725 2.860 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.645 ;
        RECT 1.595 0.085 1.765 0.645 ;
        RECT 4.475 0.085 4.645 0.645 ;
        RECT 0.000 -0.085 5.280 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.190 5.280 1.250 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.600 5.470 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 5.280 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 5.280 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.260400 ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.490 2.245 2.860 ;
        RECT 1.975 2.320 2.245 2.490 ;
        RECT 1.975 1.650 2.145 2.320 ;
        RECT 1.975 1.180 2.245 1.650 ;
        RECT 2.075 0.985 2.245 1.180 ;
        RECT 1.115 0.815 2.245 0.985 ;
        RECT 1.115 0.315 1.285 0.815 ;
        RECT 2.075 0.315 2.245 0.815 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 3.035 2.150 3.205 2.860 ;
        RECT 2.315 1.820 3.205 2.150 ;
        RECT 3.035 0.565 3.205 1.820 ;
        RECT 3.515 0.565 3.685 0.645 ;
        RECT 3.035 0.395 3.685 0.565 ;
        RECT 3.035 0.315 3.205 0.395 ;
        RECT 3.515 0.315 3.685 0.395 ;
    END
  END X_N
END ecrl_and2_1
END LIBRARY

