# case abstract of the pin access test: lef/ecrl_buf_1.lef with pin A cut to a li1 pad over one li1 track and one met1 track, one crossing
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ecrl_buf_1
  CLASS CORE ;
  FOREIGN ecrl_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ecrl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 3.035 1.210 3.205 1.380 ;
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
  PIN PC
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.138600 ;
    PORT
      LAYER li1 ;
        RECT 2.075 2.320 2.245 2.860 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.085 0.805 0.645 ;
        RECT 3.515 0.085 3.685 0.645 ;
        RECT 0.000 -0.085 4.320 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.320 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.190 4.320 1.250 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.600 4.510 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.245 4.320 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.090 4.320 3.570 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 1.595 2.490 1.765 2.860 ;
        RECT 1.495 2.320 1.765 2.490 ;
        RECT 1.495 1.650 1.665 2.320 ;
        RECT 1.495 1.180 1.765 1.650 ;
        RECT 1.115 0.565 1.285 0.645 ;
        RECT 1.595 0.565 1.765 1.180 ;
        RECT 1.115 0.395 1.765 0.565 ;
        RECT 1.115 0.315 1.285 0.395 ;
        RECT 1.595 0.315 1.765 0.395 ;
    END
  END X
  PIN X_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.243600 ;
    PORT
      LAYER li1 ;
        RECT 2.555 2.150 2.725 2.860 ;
        RECT 1.835 1.820 2.725 2.150 ;
        RECT 2.555 0.565 2.725 1.820 ;
        RECT 3.035 0.565 3.205 0.645 ;
        RECT 2.555 0.395 3.205 0.565 ;
        RECT 2.555 0.315 2.725 0.395 ;
        RECT 3.035 0.315 3.205 0.395 ;
    END
  END X_N
END ecrl_buf_1
END LIBRARY

