# written by the hoist-charge generator, ecrl/lef.py through magic's lef write, from mag/ecrl_tap.mag
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ecrl_tap
  CLASS CORE WELLTAP ;
  FOREIGN ecrl_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE ecrl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.190 0.480 1.250 ;
      LAYER li1 ;
        RECT 0.155 0.085 0.325 0.720 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.600 0.670 3.520 ;
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 2.610 0.325 3.245 ;
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
END ecrl_tap
END LIBRARY

