# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell 0 0 ;
  SIZE 1.020 BY 4.020 ;
  SYMMETRY X Y ;
  SITE kelbit_col ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.160 0.285 0.160 0.575 ;
      LAYER Metal2 ;
        RECT -0.145 0.330 1.165 0.530 ;
    END
  END BL
  PIN BLB
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.860 3.445 1.180 3.735 ;
      LAYER Metal2 ;
        RECT -0.145 3.490 1.165 3.690 ;
    END
  END BLB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 -0.105 0.545 0.105 ;
        RECT 0.475 3.915 0.910 4.125 ;
      LAYER Metal2 ;
        RECT 0.110 -0.105 0.800 0.105 ;
        RECT 0.220 3.915 0.910 4.125 ;
      LAYER Metal3 ;
        RECT 0.410 -0.145 0.610 4.165 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.155 2.375 0.155 2.685 ;
        RECT 0.865 1.335 1.175 1.645 ;
      LAYER Metal2 ;
        RECT -0.145 1.400 1.165 1.600 ;
        RECT -0.145 2.420 1.165 2.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 2.950 0.105 3.720 ;
        RECT 0.915 0.300 1.125 1.070 ;
      LAYER Metal2 ;
        RECT -0.145 0.825 1.165 1.025 ;
        RECT -0.145 2.995 1.165 3.195 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.420 0.640 1.580 ;
      RECT 0.175 1.580 0.335 2.140 ;
      RECT 0.380 2.440 0.845 2.600 ;
      RECT 0.430 0.300 0.590 1.420 ;
      RECT 0.430 2.600 0.590 3.720 ;
      RECT 0.685 1.880 0.845 2.440 ;
  END
END bitcell

END LIBRARY
