# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO array8x8
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN array8x8 0 0 ;
  SIZE 11.760 BY 29.760 ;
  PIN WL0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.110 -0.105 2.545 0.105 ;
        RECT 2.110 7.335 2.545 7.545 ;
        RECT 2.110 14.775 2.545 14.985 ;
        RECT 2.110 22.215 2.545 22.425 ;
        RECT 2.110 29.655 2.545 29.865 ;
        RECT 2.475 3.615 2.910 3.825 ;
        RECT 2.475 11.055 2.910 11.265 ;
        RECT 2.475 18.495 2.910 18.705 ;
        RECT 2.475 25.935 2.910 26.145 ;
      LAYER Metal2 ;
        RECT 2.110 -0.105 2.800 0.105 ;
        RECT 2.110 7.335 2.800 7.545 ;
        RECT 2.110 14.775 2.800 14.985 ;
        RECT 2.110 22.215 2.800 22.425 ;
        RECT 2.110 29.655 2.800 29.865 ;
        RECT 2.220 3.615 2.910 3.825 ;
        RECT 2.220 11.055 2.910 11.265 ;
        RECT 2.220 18.495 2.910 18.705 ;
        RECT 2.220 25.935 2.910 26.145 ;
      LAYER Metal3 ;
        RECT 2.410 -0.145 2.610 29.905 ;
    END
  END WL0
  PIN WL1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.130 3.615 3.565 3.825 ;
        RECT 3.130 11.055 3.565 11.265 ;
        RECT 3.130 18.495 3.565 18.705 ;
        RECT 3.130 25.935 3.565 26.145 ;
        RECT 3.495 -0.105 3.930 0.105 ;
        RECT 3.495 7.335 3.930 7.545 ;
        RECT 3.495 14.775 3.930 14.985 ;
        RECT 3.495 22.215 3.930 22.425 ;
        RECT 3.495 29.655 3.930 29.865 ;
      LAYER Metal2 ;
        RECT 3.130 3.615 3.820 3.825 ;
        RECT 3.130 11.055 3.820 11.265 ;
        RECT 3.130 18.495 3.820 18.705 ;
        RECT 3.130 25.935 3.820 26.145 ;
        RECT 3.240 -0.105 3.930 0.105 ;
        RECT 3.240 7.335 3.930 7.545 ;
        RECT 3.240 14.775 3.930 14.985 ;
        RECT 3.240 22.215 3.930 22.425 ;
        RECT 3.240 29.655 3.930 29.865 ;
      LAYER Metal3 ;
        RECT 3.430 -0.145 3.630 29.905 ;
    END
  END WL1
  PIN WL2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.150 -0.105 4.585 0.105 ;
        RECT 4.150 7.335 4.585 7.545 ;
        RECT 4.150 14.775 4.585 14.985 ;
        RECT 4.150 22.215 4.585 22.425 ;
        RECT 4.150 29.655 4.585 29.865 ;
        RECT 4.515 3.615 4.950 3.825 ;
        RECT 4.515 11.055 4.950 11.265 ;
        RECT 4.515 18.495 4.950 18.705 ;
        RECT 4.515 25.935 4.950 26.145 ;
      LAYER Metal2 ;
        RECT 4.150 -0.105 4.840 0.105 ;
        RECT 4.150 7.335 4.840 7.545 ;
        RECT 4.150 14.775 4.840 14.985 ;
        RECT 4.150 22.215 4.840 22.425 ;
        RECT 4.150 29.655 4.840 29.865 ;
        RECT 4.260 3.615 4.950 3.825 ;
        RECT 4.260 11.055 4.950 11.265 ;
        RECT 4.260 18.495 4.950 18.705 ;
        RECT 4.260 25.935 4.950 26.145 ;
      LAYER Metal3 ;
        RECT 4.450 -0.145 4.650 29.905 ;
    END
  END WL2
  PIN WL3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.170 3.615 5.605 3.825 ;
        RECT 5.170 11.055 5.605 11.265 ;
        RECT 5.170 18.495 5.605 18.705 ;
        RECT 5.170 25.935 5.605 26.145 ;
        RECT 5.535 -0.105 5.970 0.105 ;
        RECT 5.535 7.335 5.970 7.545 ;
        RECT 5.535 14.775 5.970 14.985 ;
        RECT 5.535 22.215 5.970 22.425 ;
        RECT 5.535 29.655 5.970 29.865 ;
      LAYER Metal2 ;
        RECT 5.170 3.615 5.860 3.825 ;
        RECT 5.170 11.055 5.860 11.265 ;
        RECT 5.170 18.495 5.860 18.705 ;
        RECT 5.170 25.935 5.860 26.145 ;
        RECT 5.280 -0.105 5.970 0.105 ;
        RECT 5.280 7.335 5.970 7.545 ;
        RECT 5.280 14.775 5.970 14.985 ;
        RECT 5.280 22.215 5.970 22.425 ;
        RECT 5.280 29.655 5.970 29.865 ;
      LAYER Metal3 ;
        RECT 5.470 -0.145 5.670 29.905 ;
    END
  END WL3
  PIN WL4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.190 -0.105 6.625 0.105 ;
        RECT 6.190 7.335 6.625 7.545 ;
        RECT 6.190 14.775 6.625 14.985 ;
        RECT 6.190 22.215 6.625 22.425 ;
        RECT 6.190 29.655 6.625 29.865 ;
        RECT 6.555 3.615 6.990 3.825 ;
        RECT 6.555 11.055 6.990 11.265 ;
        RECT 6.555 18.495 6.990 18.705 ;
        RECT 6.555 25.935 6.990 26.145 ;
      LAYER Metal2 ;
        RECT 6.190 -0.105 6.880 0.105 ;
        RECT 6.190 7.335 6.880 7.545 ;
        RECT 6.190 14.775 6.880 14.985 ;
        RECT 6.190 22.215 6.880 22.425 ;
        RECT 6.190 29.655 6.880 29.865 ;
        RECT 6.300 3.615 6.990 3.825 ;
        RECT 6.300 11.055 6.990 11.265 ;
        RECT 6.300 18.495 6.990 18.705 ;
        RECT 6.300 25.935 6.990 26.145 ;
      LAYER Metal3 ;
        RECT 6.490 -0.145 6.690 29.905 ;
    END
  END WL4
  PIN WL5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.210 3.615 7.645 3.825 ;
        RECT 7.210 11.055 7.645 11.265 ;
        RECT 7.210 18.495 7.645 18.705 ;
        RECT 7.210 25.935 7.645 26.145 ;
        RECT 7.575 -0.105 8.010 0.105 ;
        RECT 7.575 7.335 8.010 7.545 ;
        RECT 7.575 14.775 8.010 14.985 ;
        RECT 7.575 22.215 8.010 22.425 ;
        RECT 7.575 29.655 8.010 29.865 ;
      LAYER Metal2 ;
        RECT 7.210 3.615 7.900 3.825 ;
        RECT 7.210 11.055 7.900 11.265 ;
        RECT 7.210 18.495 7.900 18.705 ;
        RECT 7.210 25.935 7.900 26.145 ;
        RECT 7.320 -0.105 8.010 0.105 ;
        RECT 7.320 7.335 8.010 7.545 ;
        RECT 7.320 14.775 8.010 14.985 ;
        RECT 7.320 22.215 8.010 22.425 ;
        RECT 7.320 29.655 8.010 29.865 ;
      LAYER Metal3 ;
        RECT 7.510 -0.145 7.710 29.905 ;
    END
  END WL5
  PIN WL6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.230 -0.105 8.665 0.105 ;
        RECT 8.230 7.335 8.665 7.545 ;
        RECT 8.230 14.775 8.665 14.985 ;
        RECT 8.230 22.215 8.665 22.425 ;
        RECT 8.230 29.655 8.665 29.865 ;
        RECT 8.595 3.615 9.030 3.825 ;
        RECT 8.595 11.055 9.030 11.265 ;
        RECT 8.595 18.495 9.030 18.705 ;
        RECT 8.595 25.935 9.030 26.145 ;
      LAYER Metal2 ;
        RECT 8.230 -0.105 8.920 0.105 ;
        RECT 8.230 7.335 8.920 7.545 ;
        RECT 8.230 14.775 8.920 14.985 ;
        RECT 8.230 22.215 8.920 22.425 ;
        RECT 8.230 29.655 8.920 29.865 ;
        RECT 8.340 3.615 9.030 3.825 ;
        RECT 8.340 11.055 9.030 11.265 ;
        RECT 8.340 18.495 9.030 18.705 ;
        RECT 8.340 25.935 9.030 26.145 ;
      LAYER Metal3 ;
        RECT 8.530 -0.145 8.730 29.905 ;
    END
  END WL6
  PIN WL7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.250 3.615 9.685 3.825 ;
        RECT 9.250 11.055 9.685 11.265 ;
        RECT 9.250 18.495 9.685 18.705 ;
        RECT 9.250 25.935 9.685 26.145 ;
        RECT 9.615 -0.105 10.050 0.105 ;
        RECT 9.615 7.335 10.050 7.545 ;
        RECT 9.615 14.775 10.050 14.985 ;
        RECT 9.615 22.215 10.050 22.425 ;
        RECT 9.615 29.655 10.050 29.865 ;
      LAYER Metal2 ;
        RECT 9.250 3.615 9.940 3.825 ;
        RECT 9.250 11.055 9.940 11.265 ;
        RECT 9.250 18.495 9.940 18.705 ;
        RECT 9.250 25.935 9.940 26.145 ;
        RECT 9.360 -0.105 10.050 0.105 ;
        RECT 9.360 7.335 10.050 7.545 ;
        RECT 9.360 14.775 10.050 14.985 ;
        RECT 9.360 22.215 10.050 22.425 ;
        RECT 9.360 29.655 10.050 29.865 ;
      LAYER Metal3 ;
        RECT 9.550 -0.145 9.750 29.905 ;
    END
  END WL7
  PIN BL0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 0.285 2.160 0.575 ;
        RECT 3.880 0.285 4.200 0.575 ;
        RECT 5.920 0.285 6.240 0.575 ;
        RECT 7.960 0.285 8.280 0.575 ;
        RECT 10.000 0.285 10.320 0.575 ;
      LAYER Metal2 ;
        RECT 0.000 0.330 11.760 0.530 ;
    END
  END BL0
  PIN BL1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 6.865 2.160 7.155 ;
        RECT 3.880 6.865 4.200 7.155 ;
        RECT 5.920 6.865 6.240 7.155 ;
        RECT 7.960 6.865 8.280 7.155 ;
        RECT 10.000 6.865 10.320 7.155 ;
      LAYER Metal2 ;
        RECT 0.000 6.910 11.760 7.110 ;
    END
  END BL1
  PIN BL2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 7.725 2.160 8.015 ;
        RECT 3.880 7.725 4.200 8.015 ;
        RECT 5.920 7.725 6.240 8.015 ;
        RECT 7.960 7.725 8.280 8.015 ;
        RECT 10.000 7.725 10.320 8.015 ;
      LAYER Metal2 ;
        RECT 0.000 7.770 11.760 7.970 ;
    END
  END BL2
  PIN BL3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 14.305 2.160 14.595 ;
        RECT 3.880 14.305 4.200 14.595 ;
        RECT 5.920 14.305 6.240 14.595 ;
        RECT 7.960 14.305 8.280 14.595 ;
        RECT 10.000 14.305 10.320 14.595 ;
      LAYER Metal2 ;
        RECT 0.000 14.350 11.760 14.550 ;
    END
  END BL3
  PIN BL4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 15.165 2.160 15.455 ;
        RECT 3.880 15.165 4.200 15.455 ;
        RECT 5.920 15.165 6.240 15.455 ;
        RECT 7.960 15.165 8.280 15.455 ;
        RECT 10.000 15.165 10.320 15.455 ;
      LAYER Metal2 ;
        RECT 0.000 15.210 11.760 15.410 ;
    END
  END BL4
  PIN BL5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 21.745 2.160 22.035 ;
        RECT 3.880 21.745 4.200 22.035 ;
        RECT 5.920 21.745 6.240 22.035 ;
        RECT 7.960 21.745 8.280 22.035 ;
        RECT 10.000 21.745 10.320 22.035 ;
      LAYER Metal2 ;
        RECT 0.000 21.790 11.760 21.990 ;
    END
  END BL5
  PIN BL6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 22.605 2.160 22.895 ;
        RECT 3.880 22.605 4.200 22.895 ;
        RECT 5.920 22.605 6.240 22.895 ;
        RECT 7.960 22.605 8.280 22.895 ;
        RECT 10.000 22.605 10.320 22.895 ;
      LAYER Metal2 ;
        RECT 0.000 22.650 11.760 22.850 ;
    END
  END BL6
  PIN BL7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.840 29.185 2.160 29.475 ;
        RECT 3.880 29.185 4.200 29.475 ;
        RECT 5.920 29.185 6.240 29.475 ;
        RECT 7.960 29.185 8.280 29.475 ;
        RECT 10.000 29.185 10.320 29.475 ;
      LAYER Metal2 ;
        RECT 0.000 29.230 11.760 29.430 ;
    END
  END BL7
  PIN BLB0
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 3.145 3.180 3.435 ;
        RECT 4.900 3.145 5.220 3.435 ;
        RECT 6.940 3.145 7.260 3.435 ;
        RECT 8.980 3.145 9.300 3.435 ;
      LAYER Metal2 ;
        RECT 0.000 3.190 11.760 3.390 ;
    END
  END BLB0
  PIN BLB1
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 4.005 3.180 4.295 ;
        RECT 4.900 4.005 5.220 4.295 ;
        RECT 6.940 4.005 7.260 4.295 ;
        RECT 8.980 4.005 9.300 4.295 ;
      LAYER Metal2 ;
        RECT 0.000 4.050 11.760 4.250 ;
    END
  END BLB1
  PIN BLB2
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 10.585 3.180 10.875 ;
        RECT 4.900 10.585 5.220 10.875 ;
        RECT 6.940 10.585 7.260 10.875 ;
        RECT 8.980 10.585 9.300 10.875 ;
      LAYER Metal2 ;
        RECT 0.000 10.630 11.760 10.830 ;
    END
  END BLB2
  PIN BLB3
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 11.445 3.180 11.735 ;
        RECT 4.900 11.445 5.220 11.735 ;
        RECT 6.940 11.445 7.260 11.735 ;
        RECT 8.980 11.445 9.300 11.735 ;
      LAYER Metal2 ;
        RECT 0.000 11.490 11.760 11.690 ;
    END
  END BLB3
  PIN BLB4
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 18.025 3.180 18.315 ;
        RECT 4.900 18.025 5.220 18.315 ;
        RECT 6.940 18.025 7.260 18.315 ;
        RECT 8.980 18.025 9.300 18.315 ;
      LAYER Metal2 ;
        RECT 0.000 18.070 11.760 18.270 ;
    END
  END BLB4
  PIN BLB5
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 18.885 3.180 19.175 ;
        RECT 4.900 18.885 5.220 19.175 ;
        RECT 6.940 18.885 7.260 19.175 ;
        RECT 8.980 18.885 9.300 19.175 ;
      LAYER Metal2 ;
        RECT 0.000 18.930 11.760 19.130 ;
    END
  END BLB5
  PIN BLB6
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 25.465 3.180 25.755 ;
        RECT 4.900 25.465 5.220 25.755 ;
        RECT 6.940 25.465 7.260 25.755 ;
        RECT 8.980 25.465 9.300 25.755 ;
      LAYER Metal2 ;
        RECT 0.000 25.510 11.760 25.710 ;
    END
  END BLB6
  PIN BLB7
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.860 26.325 3.180 26.615 ;
        RECT 4.900 26.325 5.220 26.615 ;
        RECT 6.940 26.325 7.260 26.615 ;
        RECT 8.980 26.325 9.300 26.615 ;
      LAYER Metal2 ;
        RECT 0.000 26.370 11.760 26.570 ;
    END
  END BLB7
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 2.840 1.170 3.000 ;
        RECT 0.910 4.440 1.170 4.600 ;
        RECT 0.910 10.280 1.170 10.440 ;
        RECT 0.910 11.880 1.170 12.040 ;
        RECT 0.910 17.720 1.170 17.880 ;
        RECT 0.910 19.320 1.170 19.480 ;
        RECT 0.910 25.160 1.170 25.320 ;
        RECT 0.910 26.760 1.170 26.920 ;
        RECT 0.935 1.205 1.145 2.515 ;
        RECT 0.935 4.925 1.145 6.235 ;
        RECT 0.935 8.645 1.145 9.955 ;
        RECT 0.935 12.365 1.145 13.675 ;
        RECT 0.935 16.085 1.145 17.395 ;
        RECT 0.935 19.805 1.145 21.115 ;
        RECT 0.935 23.525 1.145 24.835 ;
        RECT 0.935 27.245 1.145 28.555 ;
        RECT 0.960 2.515 1.120 2.840 ;
        RECT 0.960 4.600 1.120 4.925 ;
        RECT 0.960 9.955 1.120 10.280 ;
        RECT 0.960 12.040 1.120 12.365 ;
        RECT 0.960 17.395 1.120 17.720 ;
        RECT 0.960 19.480 1.120 19.805 ;
        RECT 0.960 24.835 1.120 25.160 ;
        RECT 0.960 26.920 1.120 27.245 ;
        RECT 1.845 2.225 2.155 2.535 ;
        RECT 1.845 4.905 2.155 5.215 ;
        RECT 1.845 9.665 2.155 9.975 ;
        RECT 1.845 12.345 2.155 12.655 ;
        RECT 1.845 17.105 2.155 17.415 ;
        RECT 1.845 19.785 2.155 20.095 ;
        RECT 1.845 24.545 2.155 24.855 ;
        RECT 1.845 27.225 2.155 27.535 ;
        RECT 2.865 1.185 3.175 1.495 ;
        RECT 2.865 5.945 3.175 6.255 ;
        RECT 2.865 8.625 3.175 8.935 ;
        RECT 2.865 13.385 3.175 13.695 ;
        RECT 2.865 16.065 3.175 16.375 ;
        RECT 2.865 20.825 3.175 21.135 ;
        RECT 2.865 23.505 3.175 23.815 ;
        RECT 2.865 28.265 3.175 28.575 ;
        RECT 3.885 2.225 4.195 2.535 ;
        RECT 3.885 4.905 4.195 5.215 ;
        RECT 3.885 9.665 4.195 9.975 ;
        RECT 3.885 12.345 4.195 12.655 ;
        RECT 3.885 17.105 4.195 17.415 ;
        RECT 3.885 19.785 4.195 20.095 ;
        RECT 3.885 24.545 4.195 24.855 ;
        RECT 3.885 27.225 4.195 27.535 ;
        RECT 4.905 1.185 5.215 1.495 ;
        RECT 4.905 5.945 5.215 6.255 ;
        RECT 4.905 8.625 5.215 8.935 ;
        RECT 4.905 13.385 5.215 13.695 ;
        RECT 4.905 16.065 5.215 16.375 ;
        RECT 4.905 20.825 5.215 21.135 ;
        RECT 4.905 23.505 5.215 23.815 ;
        RECT 4.905 28.265 5.215 28.575 ;
        RECT 5.925 2.225 6.235 2.535 ;
        RECT 5.925 4.905 6.235 5.215 ;
        RECT 5.925 9.665 6.235 9.975 ;
        RECT 5.925 12.345 6.235 12.655 ;
        RECT 5.925 17.105 6.235 17.415 ;
        RECT 5.925 19.785 6.235 20.095 ;
        RECT 5.925 24.545 6.235 24.855 ;
        RECT 5.925 27.225 6.235 27.535 ;
        RECT 6.945 1.185 7.255 1.495 ;
        RECT 6.945 5.945 7.255 6.255 ;
        RECT 6.945 8.625 7.255 8.935 ;
        RECT 6.945 13.385 7.255 13.695 ;
        RECT 6.945 16.065 7.255 16.375 ;
        RECT 6.945 20.825 7.255 21.135 ;
        RECT 6.945 23.505 7.255 23.815 ;
        RECT 6.945 28.265 7.255 28.575 ;
        RECT 7.965 2.225 8.275 2.535 ;
        RECT 7.965 4.905 8.275 5.215 ;
        RECT 7.965 9.665 8.275 9.975 ;
        RECT 7.965 12.345 8.275 12.655 ;
        RECT 7.965 17.105 8.275 17.415 ;
        RECT 7.965 19.785 8.275 20.095 ;
        RECT 7.965 24.545 8.275 24.855 ;
        RECT 7.965 27.225 8.275 27.535 ;
        RECT 8.985 1.185 9.295 1.495 ;
        RECT 8.985 5.945 9.295 6.255 ;
        RECT 8.985 8.625 9.295 8.935 ;
        RECT 8.985 13.385 9.295 13.695 ;
        RECT 8.985 16.065 9.295 16.375 ;
        RECT 8.985 20.825 9.295 21.135 ;
        RECT 8.985 23.505 9.295 23.815 ;
        RECT 8.985 28.265 9.295 28.575 ;
        RECT 10.005 2.225 10.315 2.535 ;
        RECT 10.005 4.905 10.315 5.215 ;
        RECT 10.005 9.665 10.315 9.975 ;
        RECT 10.005 12.345 10.315 12.655 ;
        RECT 10.005 17.105 10.315 17.415 ;
        RECT 10.005 19.785 10.315 20.095 ;
        RECT 10.005 24.545 10.315 24.855 ;
        RECT 10.005 27.225 10.315 27.535 ;
        RECT 10.990 2.840 11.250 3.000 ;
        RECT 10.990 4.440 11.250 4.600 ;
        RECT 10.990 10.280 11.250 10.440 ;
        RECT 10.990 11.880 11.250 12.040 ;
        RECT 10.990 17.720 11.250 17.880 ;
        RECT 10.990 19.320 11.250 19.480 ;
        RECT 10.990 25.160 11.250 25.320 ;
        RECT 10.990 26.760 11.250 26.920 ;
        RECT 11.015 1.205 11.225 2.515 ;
        RECT 11.015 4.925 11.225 6.235 ;
        RECT 11.015 8.645 11.225 9.955 ;
        RECT 11.015 12.365 11.225 13.675 ;
        RECT 11.015 16.085 11.225 17.395 ;
        RECT 11.015 19.805 11.225 21.115 ;
        RECT 11.015 23.525 11.225 24.835 ;
        RECT 11.015 27.245 11.225 28.555 ;
        RECT 11.040 2.515 11.200 2.840 ;
        RECT 11.040 4.600 11.200 4.925 ;
        RECT 11.040 9.955 11.200 10.280 ;
        RECT 11.040 12.040 11.200 12.365 ;
        RECT 11.040 17.395 11.200 17.720 ;
        RECT 11.040 19.480 11.200 19.805 ;
        RECT 11.040 24.835 11.200 25.160 ;
        RECT 11.040 26.920 11.200 27.245 ;
      LAYER Metal2 ;
        RECT 0.400 1.250 11.760 1.450 ;
        RECT 0.400 2.270 11.760 2.470 ;
        RECT 0.400 4.970 11.760 5.170 ;
        RECT 0.400 5.990 11.760 6.190 ;
        RECT 0.400 8.690 11.760 8.890 ;
        RECT 0.400 9.710 11.760 9.910 ;
        RECT 0.400 12.410 11.760 12.610 ;
        RECT 0.400 13.430 11.760 13.630 ;
        RECT 0.400 16.130 11.760 16.330 ;
        RECT 0.400 17.150 11.760 17.350 ;
        RECT 0.400 19.850 11.760 20.050 ;
        RECT 0.400 20.870 11.760 21.070 ;
        RECT 0.400 23.570 11.760 23.770 ;
        RECT 0.400 24.590 11.760 24.790 ;
        RECT 0.400 27.290 11.760 27.490 ;
        RECT 0.400 28.310 11.760 28.510 ;
      LAYER Metal3 ;
        RECT 0.600 0.000 0.800 29.760 ;
        RECT 11.360 0.000 11.560 29.760 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.570 3.215 1.430 3.375 ;
        RECT 0.570 4.065 1.430 4.225 ;
        RECT 0.570 10.655 1.430 10.815 ;
        RECT 0.570 11.505 1.430 11.665 ;
        RECT 0.570 18.095 1.430 18.255 ;
        RECT 0.570 18.945 1.430 19.105 ;
        RECT 0.570 25.535 1.430 25.695 ;
        RECT 0.570 26.385 1.430 26.545 ;
        RECT 0.745 0.300 0.955 0.995 ;
        RECT 0.745 6.445 0.955 7.140 ;
        RECT 0.745 7.740 0.955 8.435 ;
        RECT 0.745 13.885 0.955 14.580 ;
        RECT 0.745 15.180 0.955 15.875 ;
        RECT 0.745 21.325 0.955 22.020 ;
        RECT 0.745 22.620 0.955 23.315 ;
        RECT 0.745 28.765 0.955 29.460 ;
        RECT 1.430 2.725 1.640 3.375 ;
        RECT 1.430 4.065 1.640 4.715 ;
        RECT 1.430 10.165 1.640 10.815 ;
        RECT 1.430 11.505 1.640 12.155 ;
        RECT 1.430 17.605 1.640 18.255 ;
        RECT 1.430 18.945 1.640 19.595 ;
        RECT 1.430 25.045 1.640 25.695 ;
        RECT 1.430 26.385 1.640 27.035 ;
        RECT 1.895 2.725 2.105 3.420 ;
        RECT 1.895 4.020 2.105 4.715 ;
        RECT 1.895 10.165 2.105 10.860 ;
        RECT 1.895 11.460 2.105 12.155 ;
        RECT 1.895 17.605 2.105 18.300 ;
        RECT 1.895 18.900 2.105 19.595 ;
        RECT 1.895 25.045 2.105 25.740 ;
        RECT 1.895 26.340 2.105 27.035 ;
        RECT 2.915 0.300 3.125 0.995 ;
        RECT 2.915 6.445 3.125 7.140 ;
        RECT 2.915 7.740 3.125 8.435 ;
        RECT 2.915 13.885 3.125 14.580 ;
        RECT 2.915 15.180 3.125 15.875 ;
        RECT 2.915 21.325 3.125 22.020 ;
        RECT 2.915 22.620 3.125 23.315 ;
        RECT 2.915 28.765 3.125 29.460 ;
        RECT 3.935 2.725 4.145 3.420 ;
        RECT 3.935 4.020 4.145 4.715 ;
        RECT 3.935 10.165 4.145 10.860 ;
        RECT 3.935 11.460 4.145 12.155 ;
        RECT 3.935 17.605 4.145 18.300 ;
        RECT 3.935 18.900 4.145 19.595 ;
        RECT 3.935 25.045 4.145 25.740 ;
        RECT 3.935 26.340 4.145 27.035 ;
        RECT 4.955 0.300 5.165 0.995 ;
        RECT 4.955 6.445 5.165 7.140 ;
        RECT 4.955 7.740 5.165 8.435 ;
        RECT 4.955 13.885 5.165 14.580 ;
        RECT 4.955 15.180 5.165 15.875 ;
        RECT 4.955 21.325 5.165 22.020 ;
        RECT 4.955 22.620 5.165 23.315 ;
        RECT 4.955 28.765 5.165 29.460 ;
        RECT 5.975 2.725 6.185 3.420 ;
        RECT 5.975 4.020 6.185 4.715 ;
        RECT 5.975 10.165 6.185 10.860 ;
        RECT 5.975 11.460 6.185 12.155 ;
        RECT 5.975 17.605 6.185 18.300 ;
        RECT 5.975 18.900 6.185 19.595 ;
        RECT 5.975 25.045 6.185 25.740 ;
        RECT 5.975 26.340 6.185 27.035 ;
        RECT 6.995 0.300 7.205 0.995 ;
        RECT 6.995 6.445 7.205 7.140 ;
        RECT 6.995 7.740 7.205 8.435 ;
        RECT 6.995 13.885 7.205 14.580 ;
        RECT 6.995 15.180 7.205 15.875 ;
        RECT 6.995 21.325 7.205 22.020 ;
        RECT 6.995 22.620 7.205 23.315 ;
        RECT 6.995 28.765 7.205 29.460 ;
        RECT 8.015 2.725 8.225 3.420 ;
        RECT 8.015 4.020 8.225 4.715 ;
        RECT 8.015 10.165 8.225 10.860 ;
        RECT 8.015 11.460 8.225 12.155 ;
        RECT 8.015 17.605 8.225 18.300 ;
        RECT 8.015 18.900 8.225 19.595 ;
        RECT 8.015 25.045 8.225 25.740 ;
        RECT 8.015 26.340 8.225 27.035 ;
        RECT 9.035 0.300 9.245 0.995 ;
        RECT 9.035 6.445 9.245 7.140 ;
        RECT 9.035 7.740 9.245 8.435 ;
        RECT 9.035 13.885 9.245 14.580 ;
        RECT 9.035 15.180 9.245 15.875 ;
        RECT 9.035 21.325 9.245 22.020 ;
        RECT 9.035 22.620 9.245 23.315 ;
        RECT 9.035 28.765 9.245 29.460 ;
        RECT 10.055 2.725 10.265 3.420 ;
        RECT 10.055 4.020 10.265 4.715 ;
        RECT 10.055 10.165 10.265 10.860 ;
        RECT 10.055 11.460 10.265 12.155 ;
        RECT 10.055 17.605 10.265 18.300 ;
        RECT 10.055 18.900 10.265 19.595 ;
        RECT 10.055 25.045 10.265 25.740 ;
        RECT 10.055 26.340 10.265 27.035 ;
        RECT 10.520 2.725 10.730 3.375 ;
        RECT 10.520 4.065 10.730 4.715 ;
        RECT 10.520 10.165 10.730 10.815 ;
        RECT 10.520 11.505 10.730 12.155 ;
        RECT 10.520 17.605 10.730 18.255 ;
        RECT 10.520 18.945 10.730 19.595 ;
        RECT 10.520 25.045 10.730 25.695 ;
        RECT 10.520 26.385 10.730 27.035 ;
        RECT 10.730 3.215 11.590 3.375 ;
        RECT 10.730 4.065 11.590 4.225 ;
        RECT 10.730 10.655 11.590 10.815 ;
        RECT 10.730 11.505 11.590 11.665 ;
        RECT 10.730 18.095 11.590 18.255 ;
        RECT 10.730 18.945 11.590 19.105 ;
        RECT 10.730 25.535 11.590 25.695 ;
        RECT 10.730 26.385 11.590 26.545 ;
        RECT 11.205 0.300 11.415 0.995 ;
        RECT 11.205 6.445 11.415 7.140 ;
        RECT 11.205 7.740 11.415 8.435 ;
        RECT 11.205 13.885 11.415 14.580 ;
        RECT 11.205 15.180 11.415 15.875 ;
        RECT 11.205 21.325 11.415 22.020 ;
        RECT 11.205 22.620 11.415 23.315 ;
        RECT 11.205 28.765 11.415 29.460 ;
      LAYER Metal2 ;
        RECT 0.400 0.750 11.760 0.950 ;
        RECT 0.400 2.770 11.760 2.970 ;
        RECT 0.400 4.470 11.760 4.670 ;
        RECT 0.400 6.490 11.760 6.690 ;
        RECT 0.400 8.190 11.760 8.390 ;
        RECT 0.400 10.210 11.760 10.410 ;
        RECT 0.400 11.910 11.760 12.110 ;
        RECT 0.400 13.930 11.760 14.130 ;
        RECT 0.400 15.630 11.760 15.830 ;
        RECT 0.400 17.650 11.760 17.850 ;
        RECT 0.400 19.350 11.760 19.550 ;
        RECT 0.400 21.370 11.760 21.570 ;
        RECT 0.400 23.070 11.760 23.270 ;
        RECT 0.400 25.090 11.760 25.290 ;
        RECT 0.400 26.790 11.760 26.990 ;
        RECT 0.400 28.810 11.760 29.010 ;
      LAYER Metal3 ;
        RECT 1.600 0.000 1.800 29.760 ;
        RECT 10.360 0.000 10.560 29.760 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.175 1.270 2.640 1.430 ;
      RECT 2.175 1.430 2.335 1.990 ;
      RECT 2.175 5.450 2.335 6.010 ;
      RECT 2.175 6.010 2.640 6.170 ;
      RECT 2.175 8.710 2.640 8.870 ;
      RECT 2.175 8.870 2.335 9.430 ;
      RECT 2.175 12.890 2.335 13.450 ;
      RECT 2.175 13.450 2.640 13.610 ;
      RECT 2.175 16.150 2.640 16.310 ;
      RECT 2.175 16.310 2.335 16.870 ;
      RECT 2.175 20.330 2.335 20.890 ;
      RECT 2.175 20.890 2.640 21.050 ;
      RECT 2.175 23.590 2.640 23.750 ;
      RECT 2.175 23.750 2.335 24.310 ;
      RECT 2.175 27.770 2.335 28.330 ;
      RECT 2.175 28.330 2.640 28.490 ;
      RECT 2.380 2.290 2.845 2.450 ;
      RECT 2.380 4.990 2.845 5.150 ;
      RECT 2.380 9.730 2.845 9.890 ;
      RECT 2.380 12.430 2.845 12.590 ;
      RECT 2.380 17.170 2.845 17.330 ;
      RECT 2.380 19.870 2.845 20.030 ;
      RECT 2.380 24.610 2.845 24.770 ;
      RECT 2.380 27.310 2.845 27.470 ;
      RECT 2.430 0.300 2.590 1.270 ;
      RECT 2.430 2.450 2.590 3.420 ;
      RECT 2.430 4.020 2.590 4.990 ;
      RECT 2.430 6.170 2.590 7.140 ;
      RECT 2.430 7.740 2.590 8.710 ;
      RECT 2.430 9.890 2.590 10.860 ;
      RECT 2.430 11.460 2.590 12.430 ;
      RECT 2.430 13.610 2.590 14.580 ;
      RECT 2.430 15.180 2.590 16.150 ;
      RECT 2.430 17.330 2.590 18.300 ;
      RECT 2.430 18.900 2.590 19.870 ;
      RECT 2.430 21.050 2.590 22.020 ;
      RECT 2.430 22.620 2.590 23.590 ;
      RECT 2.430 24.770 2.590 25.740 ;
      RECT 2.430 26.340 2.590 27.310 ;
      RECT 2.430 28.490 2.590 29.460 ;
      RECT 2.685 1.730 2.845 2.290 ;
      RECT 2.685 5.150 2.845 5.710 ;
      RECT 2.685 9.170 2.845 9.730 ;
      RECT 2.685 12.590 2.845 13.150 ;
      RECT 2.685 16.610 2.845 17.170 ;
      RECT 2.685 20.030 2.845 20.590 ;
      RECT 2.685 24.050 2.845 24.610 ;
      RECT 2.685 27.470 2.845 28.030 ;
      RECT 3.195 1.730 3.355 2.290 ;
      RECT 3.195 2.290 3.660 2.450 ;
      RECT 3.195 4.990 3.660 5.150 ;
      RECT 3.195 5.150 3.355 5.710 ;
      RECT 3.195 9.170 3.355 9.730 ;
      RECT 3.195 9.730 3.660 9.890 ;
      RECT 3.195 12.430 3.660 12.590 ;
      RECT 3.195 12.590 3.355 13.150 ;
      RECT 3.195 16.610 3.355 17.170 ;
      RECT 3.195 17.170 3.660 17.330 ;
      RECT 3.195 19.870 3.660 20.030 ;
      RECT 3.195 20.030 3.355 20.590 ;
      RECT 3.195 24.050 3.355 24.610 ;
      RECT 3.195 24.610 3.660 24.770 ;
      RECT 3.195 27.310 3.660 27.470 ;
      RECT 3.195 27.470 3.355 28.030 ;
      RECT 3.400 1.270 3.865 1.430 ;
      RECT 3.400 6.010 3.865 6.170 ;
      RECT 3.400 8.710 3.865 8.870 ;
      RECT 3.400 13.450 3.865 13.610 ;
      RECT 3.400 16.150 3.865 16.310 ;
      RECT 3.400 20.890 3.865 21.050 ;
      RECT 3.400 23.590 3.865 23.750 ;
      RECT 3.400 28.330 3.865 28.490 ;
      RECT 3.450 0.300 3.610 1.270 ;
      RECT 3.450 2.450 3.610 3.420 ;
      RECT 3.450 4.020 3.610 4.990 ;
      RECT 3.450 6.170 3.610 7.140 ;
      RECT 3.450 7.740 3.610 8.710 ;
      RECT 3.450 9.890 3.610 10.860 ;
      RECT 3.450 11.460 3.610 12.430 ;
      RECT 3.450 13.610 3.610 14.580 ;
      RECT 3.450 15.180 3.610 16.150 ;
      RECT 3.450 17.330 3.610 18.300 ;
      RECT 3.450 18.900 3.610 19.870 ;
      RECT 3.450 21.050 3.610 22.020 ;
      RECT 3.450 22.620 3.610 23.590 ;
      RECT 3.450 24.770 3.610 25.740 ;
      RECT 3.450 26.340 3.610 27.310 ;
      RECT 3.450 28.490 3.610 29.460 ;
      RECT 3.705 1.430 3.865 1.990 ;
      RECT 3.705 5.450 3.865 6.010 ;
      RECT 3.705 8.870 3.865 9.430 ;
      RECT 3.705 12.890 3.865 13.450 ;
      RECT 3.705 16.310 3.865 16.870 ;
      RECT 3.705 20.330 3.865 20.890 ;
      RECT 3.705 23.750 3.865 24.310 ;
      RECT 3.705 27.770 3.865 28.330 ;
      RECT 4.215 1.270 4.680 1.430 ;
      RECT 4.215 1.430 4.375 1.990 ;
      RECT 4.215 5.450 4.375 6.010 ;
      RECT 4.215 6.010 4.680 6.170 ;
      RECT 4.215 8.710 4.680 8.870 ;
      RECT 4.215 8.870 4.375 9.430 ;
      RECT 4.215 12.890 4.375 13.450 ;
      RECT 4.215 13.450 4.680 13.610 ;
      RECT 4.215 16.150 4.680 16.310 ;
      RECT 4.215 16.310 4.375 16.870 ;
      RECT 4.215 20.330 4.375 20.890 ;
      RECT 4.215 20.890 4.680 21.050 ;
      RECT 4.215 23.590 4.680 23.750 ;
      RECT 4.215 23.750 4.375 24.310 ;
      RECT 4.215 27.770 4.375 28.330 ;
      RECT 4.215 28.330 4.680 28.490 ;
      RECT 4.420 2.290 4.885 2.450 ;
      RECT 4.420 4.990 4.885 5.150 ;
      RECT 4.420 9.730 4.885 9.890 ;
      RECT 4.420 12.430 4.885 12.590 ;
      RECT 4.420 17.170 4.885 17.330 ;
      RECT 4.420 19.870 4.885 20.030 ;
      RECT 4.420 24.610 4.885 24.770 ;
      RECT 4.420 27.310 4.885 27.470 ;
      RECT 4.470 0.300 4.630 1.270 ;
      RECT 4.470 2.450 4.630 3.420 ;
      RECT 4.470 4.020 4.630 4.990 ;
      RECT 4.470 6.170 4.630 7.140 ;
      RECT 4.470 7.740 4.630 8.710 ;
      RECT 4.470 9.890 4.630 10.860 ;
      RECT 4.470 11.460 4.630 12.430 ;
      RECT 4.470 13.610 4.630 14.580 ;
      RECT 4.470 15.180 4.630 16.150 ;
      RECT 4.470 17.330 4.630 18.300 ;
      RECT 4.470 18.900 4.630 19.870 ;
      RECT 4.470 21.050 4.630 22.020 ;
      RECT 4.470 22.620 4.630 23.590 ;
      RECT 4.470 24.770 4.630 25.740 ;
      RECT 4.470 26.340 4.630 27.310 ;
      RECT 4.470 28.490 4.630 29.460 ;
      RECT 4.725 1.730 4.885 2.290 ;
      RECT 4.725 5.150 4.885 5.710 ;
      RECT 4.725 9.170 4.885 9.730 ;
      RECT 4.725 12.590 4.885 13.150 ;
      RECT 4.725 16.610 4.885 17.170 ;
      RECT 4.725 20.030 4.885 20.590 ;
      RECT 4.725 24.050 4.885 24.610 ;
      RECT 4.725 27.470 4.885 28.030 ;
      RECT 5.235 1.730 5.395 2.290 ;
      RECT 5.235 2.290 5.700 2.450 ;
      RECT 5.235 4.990 5.700 5.150 ;
      RECT 5.235 5.150 5.395 5.710 ;
      RECT 5.235 9.170 5.395 9.730 ;
      RECT 5.235 9.730 5.700 9.890 ;
      RECT 5.235 12.430 5.700 12.590 ;
      RECT 5.235 12.590 5.395 13.150 ;
      RECT 5.235 16.610 5.395 17.170 ;
      RECT 5.235 17.170 5.700 17.330 ;
      RECT 5.235 19.870 5.700 20.030 ;
      RECT 5.235 20.030 5.395 20.590 ;
      RECT 5.235 24.050 5.395 24.610 ;
      RECT 5.235 24.610 5.700 24.770 ;
      RECT 5.235 27.310 5.700 27.470 ;
      RECT 5.235 27.470 5.395 28.030 ;
      RECT 5.440 1.270 5.905 1.430 ;
      RECT 5.440 6.010 5.905 6.170 ;
      RECT 5.440 8.710 5.905 8.870 ;
      RECT 5.440 13.450 5.905 13.610 ;
      RECT 5.440 16.150 5.905 16.310 ;
      RECT 5.440 20.890 5.905 21.050 ;
      RECT 5.440 23.590 5.905 23.750 ;
      RECT 5.440 28.330 5.905 28.490 ;
      RECT 5.490 0.300 5.650 1.270 ;
      RECT 5.490 2.450 5.650 3.420 ;
      RECT 5.490 4.020 5.650 4.990 ;
      RECT 5.490 6.170 5.650 7.140 ;
      RECT 5.490 7.740 5.650 8.710 ;
      RECT 5.490 9.890 5.650 10.860 ;
      RECT 5.490 11.460 5.650 12.430 ;
      RECT 5.490 13.610 5.650 14.580 ;
      RECT 5.490 15.180 5.650 16.150 ;
      RECT 5.490 17.330 5.650 18.300 ;
      RECT 5.490 18.900 5.650 19.870 ;
      RECT 5.490 21.050 5.650 22.020 ;
      RECT 5.490 22.620 5.650 23.590 ;
      RECT 5.490 24.770 5.650 25.740 ;
      RECT 5.490 26.340 5.650 27.310 ;
      RECT 5.490 28.490 5.650 29.460 ;
      RECT 5.745 1.430 5.905 1.990 ;
      RECT 5.745 5.450 5.905 6.010 ;
      RECT 5.745 8.870 5.905 9.430 ;
      RECT 5.745 12.890 5.905 13.450 ;
      RECT 5.745 16.310 5.905 16.870 ;
      RECT 5.745 20.330 5.905 20.890 ;
      RECT 5.745 23.750 5.905 24.310 ;
      RECT 5.745 27.770 5.905 28.330 ;
      RECT 6.255 1.270 6.720 1.430 ;
      RECT 6.255 1.430 6.415 1.990 ;
      RECT 6.255 5.450 6.415 6.010 ;
      RECT 6.255 6.010 6.720 6.170 ;
      RECT 6.255 8.710 6.720 8.870 ;
      RECT 6.255 8.870 6.415 9.430 ;
      RECT 6.255 12.890 6.415 13.450 ;
      RECT 6.255 13.450 6.720 13.610 ;
      RECT 6.255 16.150 6.720 16.310 ;
      RECT 6.255 16.310 6.415 16.870 ;
      RECT 6.255 20.330 6.415 20.890 ;
      RECT 6.255 20.890 6.720 21.050 ;
      RECT 6.255 23.590 6.720 23.750 ;
      RECT 6.255 23.750 6.415 24.310 ;
      RECT 6.255 27.770 6.415 28.330 ;
      RECT 6.255 28.330 6.720 28.490 ;
      RECT 6.460 2.290 6.925 2.450 ;
      RECT 6.460 4.990 6.925 5.150 ;
      RECT 6.460 9.730 6.925 9.890 ;
      RECT 6.460 12.430 6.925 12.590 ;
      RECT 6.460 17.170 6.925 17.330 ;
      RECT 6.460 19.870 6.925 20.030 ;
      RECT 6.460 24.610 6.925 24.770 ;
      RECT 6.460 27.310 6.925 27.470 ;
      RECT 6.510 0.300 6.670 1.270 ;
      RECT 6.510 2.450 6.670 3.420 ;
      RECT 6.510 4.020 6.670 4.990 ;
      RECT 6.510 6.170 6.670 7.140 ;
      RECT 6.510 7.740 6.670 8.710 ;
      RECT 6.510 9.890 6.670 10.860 ;
      RECT 6.510 11.460 6.670 12.430 ;
      RECT 6.510 13.610 6.670 14.580 ;
      RECT 6.510 15.180 6.670 16.150 ;
      RECT 6.510 17.330 6.670 18.300 ;
      RECT 6.510 18.900 6.670 19.870 ;
      RECT 6.510 21.050 6.670 22.020 ;
      RECT 6.510 22.620 6.670 23.590 ;
      RECT 6.510 24.770 6.670 25.740 ;
      RECT 6.510 26.340 6.670 27.310 ;
      RECT 6.510 28.490 6.670 29.460 ;
      RECT 6.765 1.730 6.925 2.290 ;
      RECT 6.765 5.150 6.925 5.710 ;
      RECT 6.765 9.170 6.925 9.730 ;
      RECT 6.765 12.590 6.925 13.150 ;
      RECT 6.765 16.610 6.925 17.170 ;
      RECT 6.765 20.030 6.925 20.590 ;
      RECT 6.765 24.050 6.925 24.610 ;
      RECT 6.765 27.470 6.925 28.030 ;
      RECT 7.275 1.730 7.435 2.290 ;
      RECT 7.275 2.290 7.740 2.450 ;
      RECT 7.275 4.990 7.740 5.150 ;
      RECT 7.275 5.150 7.435 5.710 ;
      RECT 7.275 9.170 7.435 9.730 ;
      RECT 7.275 9.730 7.740 9.890 ;
      RECT 7.275 12.430 7.740 12.590 ;
      RECT 7.275 12.590 7.435 13.150 ;
      RECT 7.275 16.610 7.435 17.170 ;
      RECT 7.275 17.170 7.740 17.330 ;
      RECT 7.275 19.870 7.740 20.030 ;
      RECT 7.275 20.030 7.435 20.590 ;
      RECT 7.275 24.050 7.435 24.610 ;
      RECT 7.275 24.610 7.740 24.770 ;
      RECT 7.275 27.310 7.740 27.470 ;
      RECT 7.275 27.470 7.435 28.030 ;
      RECT 7.480 1.270 7.945 1.430 ;
      RECT 7.480 6.010 7.945 6.170 ;
      RECT 7.480 8.710 7.945 8.870 ;
      RECT 7.480 13.450 7.945 13.610 ;
      RECT 7.480 16.150 7.945 16.310 ;
      RECT 7.480 20.890 7.945 21.050 ;
      RECT 7.480 23.590 7.945 23.750 ;
      RECT 7.480 28.330 7.945 28.490 ;
      RECT 7.530 0.300 7.690 1.270 ;
      RECT 7.530 2.450 7.690 3.420 ;
      RECT 7.530 4.020 7.690 4.990 ;
      RECT 7.530 6.170 7.690 7.140 ;
      RECT 7.530 7.740 7.690 8.710 ;
      RECT 7.530 9.890 7.690 10.860 ;
      RECT 7.530 11.460 7.690 12.430 ;
      RECT 7.530 13.610 7.690 14.580 ;
      RECT 7.530 15.180 7.690 16.150 ;
      RECT 7.530 17.330 7.690 18.300 ;
      RECT 7.530 18.900 7.690 19.870 ;
      RECT 7.530 21.050 7.690 22.020 ;
      RECT 7.530 22.620 7.690 23.590 ;
      RECT 7.530 24.770 7.690 25.740 ;
      RECT 7.530 26.340 7.690 27.310 ;
      RECT 7.530 28.490 7.690 29.460 ;
      RECT 7.785 1.430 7.945 1.990 ;
      RECT 7.785 5.450 7.945 6.010 ;
      RECT 7.785 8.870 7.945 9.430 ;
      RECT 7.785 12.890 7.945 13.450 ;
      RECT 7.785 16.310 7.945 16.870 ;
      RECT 7.785 20.330 7.945 20.890 ;
      RECT 7.785 23.750 7.945 24.310 ;
      RECT 7.785 27.770 7.945 28.330 ;
      RECT 8.295 1.270 8.760 1.430 ;
      RECT 8.295 1.430 8.455 1.990 ;
      RECT 8.295 5.450 8.455 6.010 ;
      RECT 8.295 6.010 8.760 6.170 ;
      RECT 8.295 8.710 8.760 8.870 ;
      RECT 8.295 8.870 8.455 9.430 ;
      RECT 8.295 12.890 8.455 13.450 ;
      RECT 8.295 13.450 8.760 13.610 ;
      RECT 8.295 16.150 8.760 16.310 ;
      RECT 8.295 16.310 8.455 16.870 ;
      RECT 8.295 20.330 8.455 20.890 ;
      RECT 8.295 20.890 8.760 21.050 ;
      RECT 8.295 23.590 8.760 23.750 ;
      RECT 8.295 23.750 8.455 24.310 ;
      RECT 8.295 27.770 8.455 28.330 ;
      RECT 8.295 28.330 8.760 28.490 ;
      RECT 8.500 2.290 8.965 2.450 ;
      RECT 8.500 4.990 8.965 5.150 ;
      RECT 8.500 9.730 8.965 9.890 ;
      RECT 8.500 12.430 8.965 12.590 ;
      RECT 8.500 17.170 8.965 17.330 ;
      RECT 8.500 19.870 8.965 20.030 ;
      RECT 8.500 24.610 8.965 24.770 ;
      RECT 8.500 27.310 8.965 27.470 ;
      RECT 8.550 0.300 8.710 1.270 ;
      RECT 8.550 2.450 8.710 3.420 ;
      RECT 8.550 4.020 8.710 4.990 ;
      RECT 8.550 6.170 8.710 7.140 ;
      RECT 8.550 7.740 8.710 8.710 ;
      RECT 8.550 9.890 8.710 10.860 ;
      RECT 8.550 11.460 8.710 12.430 ;
      RECT 8.550 13.610 8.710 14.580 ;
      RECT 8.550 15.180 8.710 16.150 ;
      RECT 8.550 17.330 8.710 18.300 ;
      RECT 8.550 18.900 8.710 19.870 ;
      RECT 8.550 21.050 8.710 22.020 ;
      RECT 8.550 22.620 8.710 23.590 ;
      RECT 8.550 24.770 8.710 25.740 ;
      RECT 8.550 26.340 8.710 27.310 ;
      RECT 8.550 28.490 8.710 29.460 ;
      RECT 8.805 1.730 8.965 2.290 ;
      RECT 8.805 5.150 8.965 5.710 ;
      RECT 8.805 9.170 8.965 9.730 ;
      RECT 8.805 12.590 8.965 13.150 ;
      RECT 8.805 16.610 8.965 17.170 ;
      RECT 8.805 20.030 8.965 20.590 ;
      RECT 8.805 24.050 8.965 24.610 ;
      RECT 8.805 27.470 8.965 28.030 ;
      RECT 9.315 1.730 9.475 2.290 ;
      RECT 9.315 2.290 9.780 2.450 ;
      RECT 9.315 4.990 9.780 5.150 ;
      RECT 9.315 5.150 9.475 5.710 ;
      RECT 9.315 9.170 9.475 9.730 ;
      RECT 9.315 9.730 9.780 9.890 ;
      RECT 9.315 12.430 9.780 12.590 ;
      RECT 9.315 12.590 9.475 13.150 ;
      RECT 9.315 16.610 9.475 17.170 ;
      RECT 9.315 17.170 9.780 17.330 ;
      RECT 9.315 19.870 9.780 20.030 ;
      RECT 9.315 20.030 9.475 20.590 ;
      RECT 9.315 24.050 9.475 24.610 ;
      RECT 9.315 24.610 9.780 24.770 ;
      RECT 9.315 27.310 9.780 27.470 ;
      RECT 9.315 27.470 9.475 28.030 ;
      RECT 9.520 1.270 9.985 1.430 ;
      RECT 9.520 6.010 9.985 6.170 ;
      RECT 9.520 8.710 9.985 8.870 ;
      RECT 9.520 13.450 9.985 13.610 ;
      RECT 9.520 16.150 9.985 16.310 ;
      RECT 9.520 20.890 9.985 21.050 ;
      RECT 9.520 23.590 9.985 23.750 ;
      RECT 9.520 28.330 9.985 28.490 ;
      RECT 9.570 0.300 9.730 1.270 ;
      RECT 9.570 2.450 9.730 3.420 ;
      RECT 9.570 4.020 9.730 4.990 ;
      RECT 9.570 6.170 9.730 7.140 ;
      RECT 9.570 7.740 9.730 8.710 ;
      RECT 9.570 9.890 9.730 10.860 ;
      RECT 9.570 11.460 9.730 12.430 ;
      RECT 9.570 13.610 9.730 14.580 ;
      RECT 9.570 15.180 9.730 16.150 ;
      RECT 9.570 17.330 9.730 18.300 ;
      RECT 9.570 18.900 9.730 19.870 ;
      RECT 9.570 21.050 9.730 22.020 ;
      RECT 9.570 22.620 9.730 23.590 ;
      RECT 9.570 24.770 9.730 25.740 ;
      RECT 9.570 26.340 9.730 27.310 ;
      RECT 9.570 28.490 9.730 29.460 ;
      RECT 9.825 1.430 9.985 1.990 ;
      RECT 9.825 5.450 9.985 6.010 ;
      RECT 9.825 8.870 9.985 9.430 ;
      RECT 9.825 12.890 9.985 13.450 ;
      RECT 9.825 16.310 9.985 16.870 ;
      RECT 9.825 20.330 9.985 20.890 ;
      RECT 9.825 23.750 9.985 24.310 ;
      RECT 9.825 27.770 9.985 28.330 ;
  END
END array8x8

END LIBRARY
