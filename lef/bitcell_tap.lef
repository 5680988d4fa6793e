# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.600 BY 3.720 ;
  SYMMETRY X Y ;
  SITE kelbit_col ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 2.840 0.770 3.000 ;
        RECT 0.535 1.205 0.745 2.515 ;
        RECT 0.560 2.515 0.720 2.840 ;
      LAYER Metal2 ;
        RECT 0.000 1.250 1.600 1.450 ;
        RECT 0.000 2.270 1.600 2.470 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.170 3.215 1.030 3.375 ;
        RECT 0.345 0.300 0.555 0.995 ;
        RECT 1.030 2.725 1.240 3.375 ;
      LAYER Metal2 ;
        RECT 0.000 0.750 1.600 0.950 ;
        RECT 0.000 2.770 1.600 2.970 ;
      LAYER Metal3 ;
        RECT 1.200 0.705 1.400 3.015 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.000 0.330 1.600 0.530 ;
      RECT 0.000 3.190 1.600 3.390 ;
  END
END bitcell_tap

END LIBRARY
