# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell 0 0 ;
  SIZE 1.020 BY 3.720 ;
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
        RECT 0.860 3.145 1.180 3.435 ;
      LAYER Metal2 ;
        RECT -0.145 3.190 1.165 3.390 ;
    END
  END BLB
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.110 -0.105 0.545 0.105 ;
        RECT 0.475 3.615 0.910 3.825 ;
      LAYER Metal2 ;
        RECT 0.110 -0.105 0.800 0.105 ;
        RECT 0.220 3.615 0.910 3.825 ;
      LAYER Metal3 ;
        RECT 0.410 -0.145 0.610 3.865 ;
    END
  END WL
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.155 2.225 0.155 2.535 ;
        RECT 0.865 1.185 1.175 1.495 ;
      LAYER Metal2 ;
        RECT -0.145 1.250 1.165 1.450 ;
        RECT -0.145 2.270 1.165 2.470 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT -0.105 2.725 0.105 3.420 ;
        RECT 0.915 0.300 1.125 0.995 ;
      LAYER Metal2 ;
        RECT -0.145 0.750 1.165 0.950 ;
        RECT -0.145 2.770 1.165 2.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.175 1.270 0.640 1.430 ;
      RECT 0.175 1.430 0.335 1.990 ;
      RECT 0.380 2.290 0.845 2.450 ;
      RECT 0.430 0.300 0.590 1.270 ;
      RECT 0.430 2.450 0.590 3.420 ;
      RECT 0.685 1.730 0.845 2.290 ;
  END
END bitcell

END LIBRARY
