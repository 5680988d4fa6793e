# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO bitcell_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN bitcell_tap 0 0 ;
  SIZE 1.600 BY 4.020 ;
  SYMMETRY X Y ;
  SITE kelbit_col ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.510 2.990 0.770 3.150 ;
        RECT 0.535 1.355 0.745 2.665 ;
        RECT 0.560 2.665 0.720 2.990 ;
      LAYER Metal2 ;
        RECT 0.000 1.400 1.600 1.600 ;
        RECT 0.000 2.420 1.600 2.620 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.170 3.440 1.030 3.600 ;
        RECT 0.345 0.300 0.555 1.070 ;
        RECT 1.030 2.950 1.240 3.600 ;
      LAYER Metal2 ;
        RECT 0.000 0.825 1.600 1.025 ;
        RECT 0.000 2.995 1.600 3.195 ;
      LAYER Metal3 ;
        RECT 1.200 0.780 1.400 3.240 ;
    END
  END VSS
END bitcell_tap

END LIBRARY
