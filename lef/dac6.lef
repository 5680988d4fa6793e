# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dac6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dac6 0 0 ;
  SIZE 57.265 BY 27.640 ;
  PIN D[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 8.205 1.115 8.415 ;
      LAYER Metal2 ;
        RECT 0.870 1.445 1.070 8.455 ;
      LAYER Metal3 ;
        RECT 0.000 1.490 1.115 1.690 ;
    END
  END D[5]
  PIN D[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.115 7.815 2.645 8.025 ;
      LAYER Metal2 ;
        RECT 2.400 1.855 2.600 8.065 ;
      LAYER Metal3 ;
        RECT 0.000 1.900 2.645 2.100 ;
    END
  END D[4]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.645 7.425 4.175 7.635 ;
      LAYER Metal2 ;
        RECT 3.930 2.265 4.130 7.675 ;
      LAYER Metal3 ;
        RECT 0.000 2.310 4.175 2.510 ;
    END
  END D[3]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 7.035 5.705 7.245 ;
      LAYER Metal2 ;
        RECT 5.460 2.675 5.660 7.285 ;
      LAYER Metal3 ;
        RECT 0.000 2.720 5.705 2.920 ;
    END
  END D[2]
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.705 6.645 7.235 6.855 ;
      LAYER Metal2 ;
        RECT 6.990 3.085 7.190 6.895 ;
      LAYER Metal3 ;
        RECT 0.000 3.130 7.235 3.330 ;
    END
  END D[1]
  PIN D[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.705 16.725 7.235 16.935 ;
      LAYER Metal2 ;
        RECT 6.990 16.685 7.190 19.845 ;
      LAYER Metal3 ;
        RECT 0.000 19.600 7.235 19.800 ;
    END
  END D[0]
  PIN VOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 31.465 0.805 31.675 4.155 ;
        RECT 31.465 8.595 31.675 11.945 ;
      LAYER Metal2 ;
        RECT 31.470 1.145 31.670 11.605 ;
      LAYER Metal3 ;
        RECT 31.425 6.340 57.265 6.540 ;
    END
  END VOUT
  PIN VREFH
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 12.440 6.985 12.700 ;
        RECT 0.865 8.595 1.075 12.440 ;
        RECT 2.395 8.595 2.605 12.440 ;
        RECT 3.925 8.595 4.135 12.440 ;
        RECT 5.455 8.595 5.665 12.440 ;
        RECT 6.985 8.595 7.195 16.545 ;
        RECT 7.195 12.440 56.780 12.700 ;
        RECT 55.920 27.205 57.115 27.415 ;
        RECT 56.455 13.195 56.665 16.545 ;
        RECT 56.455 17.955 56.665 21.305 ;
        RECT 56.685 22.645 57.115 22.855 ;
      LAYER Metal2 ;
        RECT 56.460 12.425 56.660 27.455 ;
        RECT 56.870 22.605 57.070 27.455 ;
    END
  END VREFH
  PIN VREFL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 7.555 22.645 8.750 22.855 ;
        RECT 7.555 27.205 7.985 27.415 ;
        RECT 8.005 13.195 8.215 16.545 ;
        RECT 8.005 17.955 8.215 21.305 ;
      LAYER Metal2 ;
        RECT 7.600 22.605 7.800 27.455 ;
        RECT 8.010 13.535 8.210 22.895 ;
    END
  END VREFL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.050 57.235 0.310 ;
        RECT 0.030 21.800 57.235 22.060 ;
        RECT 0.865 0.310 1.075 4.155 ;
        RECT 2.395 0.310 2.605 4.155 ;
        RECT 3.925 0.310 4.135 4.155 ;
        RECT 5.455 0.310 5.665 4.155 ;
        RECT 6.985 0.310 7.195 4.155 ;
        RECT 6.985 17.955 7.195 21.800 ;
      LAYER Metal2 ;
        RECT 56.870 0.035 57.070 22.075 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.315 6.255 55.415 6.465 ;
      RECT 0.355 3.185 0.565 4.155 ;
      RECT 0.355 8.595 0.565 10.585 ;
      RECT 1.335 8.205 55.415 8.415 ;
      RECT 1.375 3.185 1.585 4.155 ;
      RECT 1.375 8.595 1.585 10.585 ;
      RECT 1.845 5.865 55.415 6.075 ;
      RECT 1.885 3.185 2.095 4.155 ;
      RECT 1.885 8.595 2.095 10.585 ;
      RECT 2.865 7.815 55.415 8.025 ;
      RECT 2.905 3.185 3.115 4.155 ;
      RECT 2.905 8.595 3.115 10.585 ;
      RECT 3.375 5.475 55.415 5.685 ;
      RECT 3.415 3.185 3.625 4.155 ;
      RECT 3.415 8.595 3.625 10.585 ;
      RECT 4.395 7.425 55.415 7.635 ;
      RECT 4.435 3.185 4.645 4.155 ;
      RECT 4.435 8.595 4.645 10.585 ;
      RECT 4.905 5.085 55.415 5.295 ;
      RECT 4.945 3.185 5.155 4.155 ;
      RECT 4.945 8.595 5.155 10.585 ;
      RECT 5.925 7.035 55.415 7.245 ;
      RECT 5.965 3.185 6.175 4.155 ;
      RECT 5.965 8.595 6.175 10.585 ;
      RECT 6.435 4.695 55.415 4.905 ;
      RECT 6.435 17.205 56.945 17.415 ;
      RECT 6.475 3.185 6.685 4.155 ;
      RECT 6.475 8.595 6.685 10.585 ;
      RECT 6.475 14.555 6.685 16.545 ;
      RECT 6.475 17.955 6.685 18.925 ;
      RECT 7.455 6.645 55.415 6.855 ;
      RECT 7.455 16.725 56.945 16.935 ;
      RECT 7.495 3.185 7.705 4.155 ;
      RECT 7.495 8.595 7.705 10.585 ;
      RECT 7.495 14.555 7.705 16.545 ;
      RECT 7.495 17.955 7.705 18.925 ;
      RECT 8.005 0.805 8.215 4.155 ;
      RECT 8.005 8.595 8.215 11.945 ;
      RECT 8.490 27.205 9.515 27.415 ;
      RECT 8.515 0.805 8.725 4.155 ;
      RECT 8.515 8.595 8.725 11.945 ;
      RECT 8.515 13.195 8.725 16.545 ;
      RECT 8.515 17.955 8.725 21.305 ;
      RECT 9.025 0.805 9.235 4.155 ;
      RECT 9.025 8.595 9.235 11.945 ;
      RECT 9.025 13.195 9.235 16.545 ;
      RECT 9.025 17.955 9.235 21.305 ;
      RECT 9.255 22.645 10.280 22.855 ;
      RECT 9.535 0.805 9.745 4.155 ;
      RECT 9.535 8.595 9.745 11.945 ;
      RECT 9.535 13.195 9.745 16.545 ;
      RECT 9.535 17.955 9.745 21.305 ;
      RECT 10.020 27.205 11.045 27.415 ;
      RECT 10.045 0.805 10.255 4.155 ;
      RECT 10.045 8.595 10.255 11.945 ;
      RECT 10.045 13.195 10.255 16.545 ;
      RECT 10.045 17.955 10.255 21.305 ;
      RECT 10.555 0.805 10.765 4.155 ;
      RECT 10.555 8.595 10.765 11.945 ;
      RECT 10.555 13.195 10.765 16.545 ;
      RECT 10.555 17.955 10.765 21.305 ;
      RECT 10.785 22.645 11.810 22.855 ;
      RECT 11.065 0.805 11.275 4.155 ;
      RECT 11.065 8.595 11.275 11.945 ;
      RECT 11.065 13.195 11.275 16.545 ;
      RECT 11.065 17.955 11.275 21.305 ;
      RECT 11.550 27.205 12.575 27.415 ;
      RECT 11.575 0.805 11.785 4.155 ;
      RECT 11.575 8.595 11.785 11.945 ;
      RECT 11.575 13.195 11.785 16.545 ;
      RECT 11.575 17.955 11.785 21.305 ;
      RECT 12.085 0.805 12.295 4.155 ;
      RECT 12.085 8.595 12.295 11.945 ;
      RECT 12.085 13.195 12.295 16.545 ;
      RECT 12.085 17.955 12.295 21.305 ;
      RECT 12.315 22.645 13.340 22.855 ;
      RECT 12.595 0.805 12.805 4.155 ;
      RECT 12.595 8.595 12.805 11.945 ;
      RECT 12.595 13.195 12.805 16.545 ;
      RECT 12.595 17.955 12.805 21.305 ;
      RECT 13.080 27.205 14.105 27.415 ;
      RECT 13.105 0.805 13.315 4.155 ;
      RECT 13.105 8.595 13.315 11.945 ;
      RECT 13.105 13.195 13.315 16.545 ;
      RECT 13.105 17.955 13.315 21.305 ;
      RECT 13.615 0.805 13.825 4.155 ;
      RECT 13.615 8.595 13.825 11.945 ;
      RECT 13.615 13.195 13.825 16.545 ;
      RECT 13.615 17.955 13.825 21.305 ;
      RECT 13.845 22.645 14.870 22.855 ;
      RECT 14.125 0.805 14.335 4.155 ;
      RECT 14.125 8.595 14.335 11.945 ;
      RECT 14.125 13.195 14.335 16.545 ;
      RECT 14.125 17.955 14.335 21.305 ;
      RECT 14.610 27.205 15.635 27.415 ;
      RECT 14.635 0.805 14.845 4.155 ;
      RECT 14.635 8.595 14.845 11.945 ;
      RECT 14.635 13.195 14.845 16.545 ;
      RECT 14.635 17.955 14.845 21.305 ;
      RECT 15.145 0.805 15.355 4.155 ;
      RECT 15.145 8.595 15.355 11.945 ;
      RECT 15.145 13.195 15.355 16.545 ;
      RECT 15.145 17.955 15.355 21.305 ;
      RECT 15.375 22.645 16.400 22.855 ;
      RECT 15.655 0.805 15.865 4.155 ;
      RECT 15.655 8.595 15.865 11.945 ;
      RECT 15.655 13.195 15.865 16.545 ;
      RECT 15.655 17.955 15.865 21.305 ;
      RECT 16.140 27.205 17.165 27.415 ;
      RECT 16.165 0.805 16.375 4.155 ;
      RECT 16.165 8.595 16.375 11.945 ;
      RECT 16.165 13.195 16.375 16.545 ;
      RECT 16.165 17.955 16.375 21.305 ;
      RECT 16.675 0.805 16.885 4.155 ;
      RECT 16.675 8.595 16.885 11.945 ;
      RECT 16.675 13.195 16.885 16.545 ;
      RECT 16.675 17.955 16.885 21.305 ;
      RECT 16.905 22.645 17.930 22.855 ;
      RECT 17.185 0.805 17.395 4.155 ;
      RECT 17.185 8.595 17.395 11.945 ;
      RECT 17.185 13.195 17.395 16.545 ;
      RECT 17.185 17.955 17.395 21.305 ;
      RECT 17.670 27.205 18.695 27.415 ;
      RECT 17.695 0.805 17.905 4.155 ;
      RECT 17.695 8.595 17.905 11.945 ;
      RECT 17.695 13.195 17.905 16.545 ;
      RECT 17.695 17.955 17.905 21.305 ;
      RECT 18.205 0.805 18.415 4.155 ;
      RECT 18.205 8.595 18.415 11.945 ;
      RECT 18.205 13.195 18.415 16.545 ;
      RECT 18.205 17.955 18.415 21.305 ;
      RECT 18.435 22.645 19.460 22.855 ;
      RECT 18.715 0.805 18.925 4.155 ;
      RECT 18.715 8.595 18.925 11.945 ;
      RECT 18.715 13.195 18.925 16.545 ;
      RECT 18.715 17.955 18.925 21.305 ;
      RECT 19.200 27.205 20.225 27.415 ;
      RECT 19.225 0.805 19.435 4.155 ;
      RECT 19.225 8.595 19.435 11.945 ;
      RECT 19.225 13.195 19.435 16.545 ;
      RECT 19.225 17.955 19.435 21.305 ;
      RECT 19.735 0.805 19.945 4.155 ;
      RECT 19.735 8.595 19.945 11.945 ;
      RECT 19.735 13.195 19.945 16.545 ;
      RECT 19.735 17.955 19.945 21.305 ;
      RECT 19.965 22.645 20.990 22.855 ;
      RECT 20.245 0.805 20.455 4.155 ;
      RECT 20.245 8.595 20.455 11.945 ;
      RECT 20.245 13.195 20.455 16.545 ;
      RECT 20.245 17.955 20.455 21.305 ;
      RECT 20.730 27.205 21.755 27.415 ;
      RECT 20.755 0.805 20.965 4.155 ;
      RECT 20.755 8.595 20.965 11.945 ;
      RECT 20.755 13.195 20.965 16.545 ;
      RECT 20.755 17.955 20.965 21.305 ;
      RECT 21.265 0.805 21.475 4.155 ;
      RECT 21.265 8.595 21.475 11.945 ;
      RECT 21.265 13.195 21.475 16.545 ;
      RECT 21.265 17.955 21.475 21.305 ;
      RECT 21.495 22.645 22.520 22.855 ;
      RECT 21.775 0.805 21.985 4.155 ;
      RECT 21.775 8.595 21.985 11.945 ;
      RECT 21.775 13.195 21.985 16.545 ;
      RECT 21.775 17.955 21.985 21.305 ;
      RECT 22.260 27.205 23.285 27.415 ;
      RECT 22.285 0.805 22.495 4.155 ;
      RECT 22.285 8.595 22.495 11.945 ;
      RECT 22.285 13.195 22.495 16.545 ;
      RECT 22.285 17.955 22.495 21.305 ;
      RECT 22.795 0.805 23.005 4.155 ;
      RECT 22.795 8.595 23.005 11.945 ;
      RECT 22.795 13.195 23.005 16.545 ;
      RECT 22.795 17.955 23.005 21.305 ;
      RECT 23.025 22.645 24.050 22.855 ;
      RECT 23.305 0.805 23.515 4.155 ;
      RECT 23.305 8.595 23.515 11.945 ;
      RECT 23.305 13.195 23.515 16.545 ;
      RECT 23.305 17.955 23.515 21.305 ;
      RECT 23.790 27.205 24.815 27.415 ;
      RECT 23.815 0.805 24.025 4.155 ;
      RECT 23.815 8.595 24.025 11.945 ;
      RECT 23.815 13.195 24.025 16.545 ;
      RECT 23.815 17.955 24.025 21.305 ;
      RECT 24.325 0.805 24.535 4.155 ;
      RECT 24.325 8.595 24.535 11.945 ;
      RECT 24.325 13.195 24.535 16.545 ;
      RECT 24.325 17.955 24.535 21.305 ;
      RECT 24.555 22.645 25.580 22.855 ;
      RECT 24.835 0.805 25.045 4.155 ;
      RECT 24.835 8.595 25.045 11.945 ;
      RECT 24.835 13.195 25.045 16.545 ;
      RECT 24.835 17.955 25.045 21.305 ;
      RECT 25.320 27.205 26.345 27.415 ;
      RECT 25.345 0.805 25.555 4.155 ;
      RECT 25.345 8.595 25.555 11.945 ;
      RECT 25.345 13.195 25.555 16.545 ;
      RECT 25.345 17.955 25.555 21.305 ;
      RECT 25.855 0.805 26.065 4.155 ;
      RECT 25.855 8.595 26.065 11.945 ;
      RECT 25.855 13.195 26.065 16.545 ;
      RECT 25.855 17.955 26.065 21.305 ;
      RECT 26.085 22.645 27.110 22.855 ;
      RECT 26.365 0.805 26.575 4.155 ;
      RECT 26.365 8.595 26.575 11.945 ;
      RECT 26.365 13.195 26.575 16.545 ;
      RECT 26.365 17.955 26.575 21.305 ;
      RECT 26.850 27.205 27.875 27.415 ;
      RECT 26.875 0.805 27.085 4.155 ;
      RECT 26.875 8.595 27.085 11.945 ;
      RECT 26.875 13.195 27.085 16.545 ;
      RECT 26.875 17.955 27.085 21.305 ;
      RECT 27.385 0.805 27.595 4.155 ;
      RECT 27.385 8.595 27.595 11.945 ;
      RECT 27.385 13.195 27.595 16.545 ;
      RECT 27.385 17.955 27.595 21.305 ;
      RECT 27.615 22.645 28.640 22.855 ;
      RECT 27.895 0.805 28.105 4.155 ;
      RECT 27.895 8.595 28.105 11.945 ;
      RECT 27.895 13.195 28.105 16.545 ;
      RECT 27.895 17.955 28.105 21.305 ;
      RECT 28.380 27.205 29.405 27.415 ;
      RECT 28.405 0.805 28.615 4.155 ;
      RECT 28.405 8.595 28.615 11.945 ;
      RECT 28.405 13.195 28.615 16.545 ;
      RECT 28.405 17.955 28.615 21.305 ;
      RECT 28.915 0.805 29.125 4.155 ;
      RECT 28.915 8.595 29.125 11.945 ;
      RECT 28.915 13.195 29.125 16.545 ;
      RECT 28.915 17.955 29.125 21.305 ;
      RECT 29.145 22.645 30.170 22.855 ;
      RECT 29.425 0.805 29.635 4.155 ;
      RECT 29.425 8.595 29.635 11.945 ;
      RECT 29.425 13.195 29.635 16.545 ;
      RECT 29.425 17.955 29.635 21.305 ;
      RECT 29.910 27.205 30.935 27.415 ;
      RECT 29.935 0.805 30.145 4.155 ;
      RECT 29.935 8.595 30.145 11.945 ;
      RECT 29.935 13.195 30.145 16.545 ;
      RECT 29.935 17.955 30.145 21.305 ;
      RECT 30.445 0.805 30.655 4.155 ;
      RECT 30.445 8.595 30.655 11.945 ;
      RECT 30.445 13.195 30.655 16.545 ;
      RECT 30.445 17.955 30.655 21.305 ;
      RECT 30.675 22.645 31.700 22.855 ;
      RECT 30.955 0.805 31.165 4.155 ;
      RECT 30.955 8.595 31.165 11.945 ;
      RECT 30.955 13.195 31.165 16.545 ;
      RECT 30.955 17.955 31.165 21.305 ;
      RECT 31.440 27.205 32.465 27.415 ;
      RECT 31.465 13.195 31.675 16.545 ;
      RECT 31.465 17.955 31.675 21.305 ;
      RECT 31.975 0.805 32.185 4.155 ;
      RECT 31.975 8.595 32.185 11.945 ;
      RECT 31.975 13.195 32.185 16.545 ;
      RECT 31.975 17.955 32.185 21.305 ;
      RECT 32.205 22.645 33.230 22.855 ;
      RECT 32.485 0.805 32.695 4.155 ;
      RECT 32.485 8.595 32.695 11.945 ;
      RECT 32.485 13.195 32.695 16.545 ;
      RECT 32.485 17.955 32.695 21.305 ;
      RECT 32.970 27.205 33.995 27.415 ;
      RECT 32.995 0.805 33.205 4.155 ;
      RECT 32.995 8.595 33.205 11.945 ;
      RECT 32.995 13.195 33.205 16.545 ;
      RECT 32.995 17.955 33.205 21.305 ;
      RECT 33.505 0.805 33.715 4.155 ;
      RECT 33.505 8.595 33.715 11.945 ;
      RECT 33.505 13.195 33.715 16.545 ;
      RECT 33.505 17.955 33.715 21.305 ;
      RECT 33.735 22.645 34.760 22.855 ;
      RECT 34.015 0.805 34.225 4.155 ;
      RECT 34.015 8.595 34.225 11.945 ;
      RECT 34.015 13.195 34.225 16.545 ;
      RECT 34.015 17.955 34.225 21.305 ;
      RECT 34.500 27.205 35.525 27.415 ;
      RECT 34.525 0.805 34.735 4.155 ;
      RECT 34.525 8.595 34.735 11.945 ;
      RECT 34.525 13.195 34.735 16.545 ;
      RECT 34.525 17.955 34.735 21.305 ;
      RECT 35.035 0.805 35.245 4.155 ;
      RECT 35.035 8.595 35.245 11.945 ;
      RECT 35.035 13.195 35.245 16.545 ;
      RECT 35.035 17.955 35.245 21.305 ;
      RECT 35.265 22.645 36.290 22.855 ;
      RECT 35.545 0.805 35.755 4.155 ;
      RECT 35.545 8.595 35.755 11.945 ;
      RECT 35.545 13.195 35.755 16.545 ;
      RECT 35.545 17.955 35.755 21.305 ;
      RECT 36.030 27.205 37.055 27.415 ;
      RECT 36.055 0.805 36.265 4.155 ;
      RECT 36.055 8.595 36.265 11.945 ;
      RECT 36.055 13.195 36.265 16.545 ;
      RECT 36.055 17.955 36.265 21.305 ;
      RECT 36.565 0.805 36.775 4.155 ;
      RECT 36.565 8.595 36.775 11.945 ;
      RECT 36.565 13.195 36.775 16.545 ;
      RECT 36.565 17.955 36.775 21.305 ;
      RECT 36.795 22.645 37.820 22.855 ;
      RECT 37.075 0.805 37.285 4.155 ;
      RECT 37.075 8.595 37.285 11.945 ;
      RECT 37.075 13.195 37.285 16.545 ;
      RECT 37.075 17.955 37.285 21.305 ;
      RECT 37.560 27.205 38.585 27.415 ;
      RECT 37.585 0.805 37.795 4.155 ;
      RECT 37.585 8.595 37.795 11.945 ;
      RECT 37.585 13.195 37.795 16.545 ;
      RECT 37.585 17.955 37.795 21.305 ;
      RECT 38.095 0.805 38.305 4.155 ;
      RECT 38.095 8.595 38.305 11.945 ;
      RECT 38.095 13.195 38.305 16.545 ;
      RECT 38.095 17.955 38.305 21.305 ;
      RECT 38.325 22.645 39.350 22.855 ;
      RECT 38.605 0.805 38.815 4.155 ;
      RECT 38.605 8.595 38.815 11.945 ;
      RECT 38.605 13.195 38.815 16.545 ;
      RECT 38.605 17.955 38.815 21.305 ;
      RECT 39.090 27.205 40.115 27.415 ;
      RECT 39.115 0.805 39.325 4.155 ;
      RECT 39.115 8.595 39.325 11.945 ;
      RECT 39.115 13.195 39.325 16.545 ;
      RECT 39.115 17.955 39.325 21.305 ;
      RECT 39.625 0.805 39.835 4.155 ;
      RECT 39.625 8.595 39.835 11.945 ;
      RECT 39.625 13.195 39.835 16.545 ;
      RECT 39.625 17.955 39.835 21.305 ;
      RECT 39.855 22.645 40.880 22.855 ;
      RECT 40.135 0.805 40.345 4.155 ;
      RECT 40.135 8.595 40.345 11.945 ;
      RECT 40.135 13.195 40.345 16.545 ;
      RECT 40.135 17.955 40.345 21.305 ;
      RECT 40.620 27.205 41.645 27.415 ;
      RECT 40.645 0.805 40.855 4.155 ;
      RECT 40.645 8.595 40.855 11.945 ;
      RECT 40.645 13.195 40.855 16.545 ;
      RECT 40.645 17.955 40.855 21.305 ;
      RECT 41.155 0.805 41.365 4.155 ;
      RECT 41.155 8.595 41.365 11.945 ;
      RECT 41.155 13.195 41.365 16.545 ;
      RECT 41.155 17.955 41.365 21.305 ;
      RECT 41.385 22.645 42.410 22.855 ;
      RECT 41.665 0.805 41.875 4.155 ;
      RECT 41.665 8.595 41.875 11.945 ;
      RECT 41.665 13.195 41.875 16.545 ;
      RECT 41.665 17.955 41.875 21.305 ;
      RECT 42.150 27.205 43.175 27.415 ;
      RECT 42.175 0.805 42.385 4.155 ;
      RECT 42.175 8.595 42.385 11.945 ;
      RECT 42.175 13.195 42.385 16.545 ;
      RECT 42.175 17.955 42.385 21.305 ;
      RECT 42.685 0.805 42.895 4.155 ;
      RECT 42.685 8.595 42.895 11.945 ;
      RECT 42.685 13.195 42.895 16.545 ;
      RECT 42.685 17.955 42.895 21.305 ;
      RECT 42.915 22.645 43.940 22.855 ;
      RECT 43.195 0.805 43.405 4.155 ;
      RECT 43.195 8.595 43.405 11.945 ;
      RECT 43.195 13.195 43.405 16.545 ;
      RECT 43.195 17.955 43.405 21.305 ;
      RECT 43.680 27.205 44.705 27.415 ;
      RECT 43.705 0.805 43.915 4.155 ;
      RECT 43.705 8.595 43.915 11.945 ;
      RECT 43.705 13.195 43.915 16.545 ;
      RECT 43.705 17.955 43.915 21.305 ;
      RECT 44.215 0.805 44.425 4.155 ;
      RECT 44.215 8.595 44.425 11.945 ;
      RECT 44.215 13.195 44.425 16.545 ;
      RECT 44.215 17.955 44.425 21.305 ;
      RECT 44.445 22.645 45.470 22.855 ;
      RECT 44.725 0.805 44.935 4.155 ;
      RECT 44.725 8.595 44.935 11.945 ;
      RECT 44.725 13.195 44.935 16.545 ;
      RECT 44.725 17.955 44.935 21.305 ;
      RECT 45.210 27.205 46.235 27.415 ;
      RECT 45.235 0.805 45.445 4.155 ;
      RECT 45.235 8.595 45.445 11.945 ;
      RECT 45.235 13.195 45.445 16.545 ;
      RECT 45.235 17.955 45.445 21.305 ;
      RECT 45.745 0.805 45.955 4.155 ;
      RECT 45.745 8.595 45.955 11.945 ;
      RECT 45.745 13.195 45.955 16.545 ;
      RECT 45.745 17.955 45.955 21.305 ;
      RECT 45.975 22.645 47.000 22.855 ;
      RECT 46.255 0.805 46.465 4.155 ;
      RECT 46.255 8.595 46.465 11.945 ;
      RECT 46.255 13.195 46.465 16.545 ;
      RECT 46.255 17.955 46.465 21.305 ;
      RECT 46.740 27.205 47.765 27.415 ;
      RECT 46.765 0.805 46.975 4.155 ;
      RECT 46.765 8.595 46.975 11.945 ;
      RECT 46.765 13.195 46.975 16.545 ;
      RECT 46.765 17.955 46.975 21.305 ;
      RECT 47.275 0.805 47.485 4.155 ;
      RECT 47.275 8.595 47.485 11.945 ;
      RECT 47.275 13.195 47.485 16.545 ;
      RECT 47.275 17.955 47.485 21.305 ;
      RECT 47.505 22.645 48.530 22.855 ;
      RECT 47.785 0.805 47.995 4.155 ;
      RECT 47.785 8.595 47.995 11.945 ;
      RECT 47.785 13.195 47.995 16.545 ;
      RECT 47.785 17.955 47.995 21.305 ;
      RECT 48.270 27.205 49.295 27.415 ;
      RECT 48.295 0.805 48.505 4.155 ;
      RECT 48.295 8.595 48.505 11.945 ;
      RECT 48.295 13.195 48.505 16.545 ;
      RECT 48.295 17.955 48.505 21.305 ;
      RECT 48.805 0.805 49.015 4.155 ;
      RECT 48.805 8.595 49.015 11.945 ;
      RECT 48.805 13.195 49.015 16.545 ;
      RECT 48.805 17.955 49.015 21.305 ;
      RECT 49.035 22.645 50.060 22.855 ;
      RECT 49.315 0.805 49.525 4.155 ;
      RECT 49.315 8.595 49.525 11.945 ;
      RECT 49.315 13.195 49.525 16.545 ;
      RECT 49.315 17.955 49.525 21.305 ;
      RECT 49.800 27.205 50.825 27.415 ;
      RECT 49.825 0.805 50.035 4.155 ;
      RECT 49.825 8.595 50.035 11.945 ;
      RECT 49.825 13.195 50.035 16.545 ;
      RECT 49.825 17.955 50.035 21.305 ;
      RECT 50.335 0.805 50.545 4.155 ;
      RECT 50.335 8.595 50.545 11.945 ;
      RECT 50.335 13.195 50.545 16.545 ;
      RECT 50.335 17.955 50.545 21.305 ;
      RECT 50.565 22.645 51.590 22.855 ;
      RECT 50.845 0.805 51.055 4.155 ;
      RECT 50.845 8.595 51.055 11.945 ;
      RECT 50.845 13.195 51.055 16.545 ;
      RECT 50.845 17.955 51.055 21.305 ;
      RECT 51.330 27.205 52.355 27.415 ;
      RECT 51.355 0.805 51.565 4.155 ;
      RECT 51.355 8.595 51.565 11.945 ;
      RECT 51.355 13.195 51.565 16.545 ;
      RECT 51.355 17.955 51.565 21.305 ;
      RECT 51.865 0.805 52.075 4.155 ;
      RECT 51.865 8.595 52.075 11.945 ;
      RECT 51.865 13.195 52.075 16.545 ;
      RECT 51.865 17.955 52.075 21.305 ;
      RECT 52.095 22.645 53.120 22.855 ;
      RECT 52.375 0.805 52.585 4.155 ;
      RECT 52.375 8.595 52.585 11.945 ;
      RECT 52.375 13.195 52.585 16.545 ;
      RECT 52.375 17.955 52.585 21.305 ;
      RECT 52.860 27.205 53.885 27.415 ;
      RECT 52.885 0.805 53.095 4.155 ;
      RECT 52.885 8.595 53.095 11.945 ;
      RECT 52.885 13.195 53.095 16.545 ;
      RECT 52.885 17.955 53.095 21.305 ;
      RECT 53.395 0.805 53.605 4.155 ;
      RECT 53.395 8.595 53.605 11.945 ;
      RECT 53.395 13.195 53.605 16.545 ;
      RECT 53.395 17.955 53.605 21.305 ;
      RECT 53.625 22.645 54.650 22.855 ;
      RECT 53.905 0.805 54.115 4.155 ;
      RECT 53.905 8.595 54.115 11.945 ;
      RECT 53.905 13.195 54.115 16.545 ;
      RECT 53.905 17.955 54.115 21.305 ;
      RECT 54.390 27.205 55.415 27.415 ;
      RECT 54.415 0.805 54.625 4.155 ;
      RECT 54.415 8.595 54.625 11.945 ;
      RECT 54.415 13.195 54.625 16.545 ;
      RECT 54.415 17.955 54.625 21.305 ;
      RECT 54.925 0.805 55.135 4.155 ;
      RECT 54.925 8.595 55.135 11.945 ;
      RECT 54.925 13.195 55.135 16.545 ;
      RECT 54.925 17.955 55.135 21.305 ;
      RECT 55.155 22.645 56.180 22.855 ;
      RECT 55.435 13.195 55.645 16.545 ;
      RECT 55.435 17.955 55.645 21.305 ;
      RECT 55.945 13.195 56.155 16.545 ;
      RECT 55.945 17.955 56.155 21.305 ;
    LAYER Metal2 ;
      RECT 0.360 3.185 0.560 10.245 ;
      RECT 1.380 3.185 1.580 10.245 ;
      RECT 1.890 3.185 2.090 10.245 ;
      RECT 2.910 3.185 3.110 10.245 ;
      RECT 3.420 3.185 3.620 10.245 ;
      RECT 4.440 3.185 4.640 10.245 ;
      RECT 4.950 3.185 5.150 10.245 ;
      RECT 5.970 3.185 6.170 10.245 ;
      RECT 6.480 3.185 6.680 10.245 ;
      RECT 6.480 14.895 6.680 18.925 ;
      RECT 7.500 3.185 7.700 10.245 ;
      RECT 7.500 14.895 7.700 18.925 ;
      RECT 8.010 1.145 8.210 12.470 ;
      RECT 8.010 12.470 8.520 12.670 ;
      RECT 8.010 12.670 8.210 12.715 ;
      RECT 8.520 1.145 8.720 11.605 ;
      RECT 8.520 12.425 8.720 20.965 ;
      RECT 9.030 1.145 9.230 12.470 ;
      RECT 9.030 12.470 10.050 12.670 ;
      RECT 9.030 12.670 9.230 12.715 ;
      RECT 9.030 13.535 9.230 27.455 ;
      RECT 9.540 1.145 9.740 11.605 ;
      RECT 9.540 13.535 9.740 22.895 ;
      RECT 10.050 1.145 10.250 11.605 ;
      RECT 10.050 12.425 10.250 20.965 ;
      RECT 10.560 1.145 10.760 11.605 ;
      RECT 10.560 13.535 10.760 27.455 ;
      RECT 11.070 1.145 11.270 12.470 ;
      RECT 11.070 12.470 11.580 12.670 ;
      RECT 11.070 12.670 11.270 12.715 ;
      RECT 11.070 13.535 11.270 22.895 ;
      RECT 11.580 1.145 11.780 11.605 ;
      RECT 11.580 12.425 11.780 20.965 ;
      RECT 12.090 1.145 12.290 12.470 ;
      RECT 12.090 12.470 13.110 12.670 ;
      RECT 12.090 12.670 12.290 12.715 ;
      RECT 12.090 13.535 12.290 27.455 ;
      RECT 12.600 1.145 12.800 11.605 ;
      RECT 12.600 13.535 12.800 22.895 ;
      RECT 13.110 1.145 13.310 11.605 ;
      RECT 13.110 12.425 13.310 20.965 ;
      RECT 13.620 1.145 13.820 11.605 ;
      RECT 13.620 13.535 13.820 27.455 ;
      RECT 14.130 1.145 14.330 12.470 ;
      RECT 14.130 12.470 14.640 12.670 ;
      RECT 14.130 12.670 14.330 12.715 ;
      RECT 14.130 13.535 14.330 22.895 ;
      RECT 14.640 1.145 14.840 11.605 ;
      RECT 14.640 12.425 14.840 20.965 ;
      RECT 15.150 1.145 15.350 12.470 ;
      RECT 15.150 12.470 16.170 12.670 ;
      RECT 15.150 12.670 15.350 12.715 ;
      RECT 15.150 13.535 15.350 27.455 ;
      RECT 15.660 1.145 15.860 11.605 ;
      RECT 15.660 13.535 15.860 22.895 ;
      RECT 16.170 1.145 16.370 11.605 ;
      RECT 16.170 12.425 16.370 20.965 ;
      RECT 16.680 1.145 16.880 11.605 ;
      RECT 16.680 13.535 16.880 27.455 ;
      RECT 17.190 1.145 17.390 12.470 ;
      RECT 17.190 12.470 17.700 12.670 ;
      RECT 17.190 12.670 17.390 12.715 ;
      RECT 17.190 13.535 17.390 22.895 ;
      RECT 17.700 1.145 17.900 11.605 ;
      RECT 17.700 12.425 17.900 20.965 ;
      RECT 18.210 1.145 18.410 12.470 ;
      RECT 18.210 12.470 19.230 12.670 ;
      RECT 18.210 12.670 18.410 12.715 ;
      RECT 18.210 13.535 18.410 27.455 ;
      RECT 18.720 1.145 18.920 11.605 ;
      RECT 18.720 13.535 18.920 22.895 ;
      RECT 19.230 1.145 19.430 11.605 ;
      RECT 19.230 12.425 19.430 20.965 ;
      RECT 19.740 1.145 19.940 11.605 ;
      RECT 19.740 13.535 19.940 27.455 ;
      RECT 20.250 1.145 20.450 12.470 ;
      RECT 20.250 12.470 20.760 12.670 ;
      RECT 20.250 12.670 20.450 12.715 ;
      RECT 20.250 13.535 20.450 22.895 ;
      RECT 20.760 1.145 20.960 11.605 ;
      RECT 20.760 12.425 20.960 20.965 ;
      RECT 21.270 1.145 21.470 12.470 ;
      RECT 21.270 12.470 22.290 12.670 ;
      RECT 21.270 12.670 21.470 12.715 ;
      RECT 21.270 13.535 21.470 27.455 ;
      RECT 21.780 1.145 21.980 11.605 ;
      RECT 21.780 13.535 21.980 22.895 ;
      RECT 22.290 1.145 22.490 11.605 ;
      RECT 22.290 12.425 22.490 20.965 ;
      RECT 22.800 1.145 23.000 11.605 ;
      RECT 22.800 13.535 23.000 27.455 ;
      RECT 23.310 1.145 23.510 12.470 ;
      RECT 23.310 12.470 23.820 12.670 ;
      RECT 23.310 12.670 23.510 12.715 ;
      RECT 23.310 13.535 23.510 22.895 ;
      RECT 23.820 1.145 24.020 11.605 ;
      RECT 23.820 12.425 24.020 20.965 ;
      RECT 24.330 1.145 24.530 12.470 ;
      RECT 24.330 12.470 25.350 12.670 ;
      RECT 24.330 12.670 24.530 12.715 ;
      RECT 24.330 13.535 24.530 27.455 ;
      RECT 24.840 1.145 25.040 11.605 ;
      RECT 24.840 13.535 25.040 22.895 ;
      RECT 25.350 1.145 25.550 11.605 ;
      RECT 25.350 12.425 25.550 20.965 ;
      RECT 25.860 1.145 26.060 11.605 ;
      RECT 25.860 13.535 26.060 27.455 ;
      RECT 26.370 1.145 26.570 12.470 ;
      RECT 26.370 12.470 26.880 12.670 ;
      RECT 26.370 12.670 26.570 12.715 ;
      RECT 26.370 13.535 26.570 22.895 ;
      RECT 26.880 1.145 27.080 11.605 ;
      RECT 26.880 12.425 27.080 20.965 ;
      RECT 27.390 1.145 27.590 12.470 ;
      RECT 27.390 12.470 28.410 12.670 ;
      RECT 27.390 12.670 27.590 12.715 ;
      RECT 27.390 13.535 27.590 27.455 ;
      RECT 27.900 1.145 28.100 11.605 ;
      RECT 27.900 13.535 28.100 22.895 ;
      RECT 28.410 1.145 28.610 11.605 ;
      RECT 28.410 12.425 28.610 20.965 ;
      RECT 28.920 1.145 29.120 11.605 ;
      RECT 28.920 13.535 29.120 27.455 ;
      RECT 29.430 1.145 29.630 12.470 ;
      RECT 29.430 12.470 29.940 12.670 ;
      RECT 29.430 12.670 29.630 12.715 ;
      RECT 29.430 13.535 29.630 22.895 ;
      RECT 29.940 1.145 30.140 11.605 ;
      RECT 29.940 12.425 30.140 20.965 ;
      RECT 30.450 1.145 30.650 12.470 ;
      RECT 30.450 12.470 31.470 12.670 ;
      RECT 30.450 12.670 30.650 12.715 ;
      RECT 30.450 13.535 30.650 27.455 ;
      RECT 30.960 1.145 31.160 11.605 ;
      RECT 30.960 13.535 31.160 22.895 ;
      RECT 31.470 12.425 31.670 20.965 ;
      RECT 31.980 1.145 32.180 11.605 ;
      RECT 31.980 13.535 32.180 27.455 ;
      RECT 32.490 1.145 32.690 12.470 ;
      RECT 32.490 12.470 33.000 12.670 ;
      RECT 32.490 12.670 32.690 12.715 ;
      RECT 32.490 13.535 32.690 22.895 ;
      RECT 33.000 1.145 33.200 11.605 ;
      RECT 33.000 12.425 33.200 20.965 ;
      RECT 33.510 1.145 33.710 12.470 ;
      RECT 33.510 12.470 34.530 12.670 ;
      RECT 33.510 12.670 33.710 12.715 ;
      RECT 33.510 13.535 33.710 27.455 ;
      RECT 34.020 1.145 34.220 11.605 ;
      RECT 34.020 13.535 34.220 22.895 ;
      RECT 34.530 1.145 34.730 11.605 ;
      RECT 34.530 12.425 34.730 20.965 ;
      RECT 35.040 1.145 35.240 11.605 ;
      RECT 35.040 13.535 35.240 27.455 ;
      RECT 35.550 1.145 35.750 12.470 ;
      RECT 35.550 12.470 36.060 12.670 ;
      RECT 35.550 12.670 35.750 12.715 ;
      RECT 35.550 13.535 35.750 22.895 ;
      RECT 36.060 1.145 36.260 11.605 ;
      RECT 36.060 12.425 36.260 20.965 ;
      RECT 36.570 1.145 36.770 12.470 ;
      RECT 36.570 12.470 37.590 12.670 ;
      RECT 36.570 12.670 36.770 12.715 ;
      RECT 36.570 13.535 36.770 27.455 ;
      RECT 37.080 1.145 37.280 11.605 ;
      RECT 37.080 13.535 37.280 22.895 ;
      RECT 37.590 1.145 37.790 11.605 ;
      RECT 37.590 12.425 37.790 20.965 ;
      RECT 38.100 1.145 38.300 11.605 ;
      RECT 38.100 13.535 38.300 27.455 ;
      RECT 38.610 1.145 38.810 12.470 ;
      RECT 38.610 12.470 39.120 12.670 ;
      RECT 38.610 12.670 38.810 12.715 ;
      RECT 38.610 13.535 38.810 22.895 ;
      RECT 39.120 1.145 39.320 11.605 ;
      RECT 39.120 12.425 39.320 20.965 ;
      RECT 39.630 1.145 39.830 12.470 ;
      RECT 39.630 12.470 40.650 12.670 ;
      RECT 39.630 12.670 39.830 12.715 ;
      RECT 39.630 13.535 39.830 27.455 ;
      RECT 40.140 1.145 40.340 11.605 ;
      RECT 40.140 13.535 40.340 22.895 ;
      RECT 40.650 1.145 40.850 11.605 ;
      RECT 40.650 12.425 40.850 20.965 ;
      RECT 41.160 1.145 41.360 11.605 ;
      RECT 41.160 13.535 41.360 27.455 ;
      RECT 41.670 1.145 41.870 12.470 ;
      RECT 41.670 12.470 42.180 12.670 ;
      RECT 41.670 12.670 41.870 12.715 ;
      RECT 41.670 13.535 41.870 22.895 ;
      RECT 42.180 1.145 42.380 11.605 ;
      RECT 42.180 12.425 42.380 20.965 ;
      RECT 42.690 1.145 42.890 12.470 ;
      RECT 42.690 12.470 43.710 12.670 ;
      RECT 42.690 12.670 42.890 12.715 ;
      RECT 42.690 13.535 42.890 27.455 ;
      RECT 43.200 1.145 43.400 11.605 ;
      RECT 43.200 13.535 43.400 22.895 ;
      RECT 43.710 1.145 43.910 11.605 ;
      RECT 43.710 12.425 43.910 20.965 ;
      RECT 44.220 1.145 44.420 11.605 ;
      RECT 44.220 13.535 44.420 27.455 ;
      RECT 44.730 1.145 44.930 12.470 ;
      RECT 44.730 12.470 45.240 12.670 ;
      RECT 44.730 12.670 44.930 12.715 ;
      RECT 44.730 13.535 44.930 22.895 ;
      RECT 45.240 1.145 45.440 11.605 ;
      RECT 45.240 12.425 45.440 20.965 ;
      RECT 45.750 1.145 45.950 12.470 ;
      RECT 45.750 12.470 46.770 12.670 ;
      RECT 45.750 12.670 45.950 12.715 ;
      RECT 45.750 13.535 45.950 27.455 ;
      RECT 46.260 1.145 46.460 11.605 ;
      RECT 46.260 13.535 46.460 22.895 ;
      RECT 46.770 1.145 46.970 11.605 ;
      RECT 46.770 12.425 46.970 20.965 ;
      RECT 47.280 1.145 47.480 11.605 ;
      RECT 47.280 13.535 47.480 27.455 ;
      RECT 47.790 1.145 47.990 12.470 ;
      RECT 47.790 12.470 48.300 12.670 ;
      RECT 47.790 12.670 47.990 12.715 ;
      RECT 47.790 13.535 47.990 22.895 ;
      RECT 48.300 1.145 48.500 11.605 ;
      RECT 48.300 12.425 48.500 20.965 ;
      RECT 48.810 1.145 49.010 12.470 ;
      RECT 48.810 12.470 49.830 12.670 ;
      RECT 48.810 12.670 49.010 12.715 ;
      RECT 48.810 13.535 49.010 27.455 ;
      RECT 49.320 1.145 49.520 11.605 ;
      RECT 49.320 13.535 49.520 22.895 ;
      RECT 49.830 1.145 50.030 11.605 ;
      RECT 49.830 12.425 50.030 20.965 ;
      RECT 50.340 1.145 50.540 11.605 ;
      RECT 50.340 13.535 50.540 27.455 ;
      RECT 50.850 1.145 51.050 12.470 ;
      RECT 50.850 12.470 51.360 12.670 ;
      RECT 50.850 12.670 51.050 12.715 ;
      RECT 50.850 13.535 51.050 22.895 ;
      RECT 51.360 1.145 51.560 11.605 ;
      RECT 51.360 12.425 51.560 20.965 ;
      RECT 51.870 1.145 52.070 12.470 ;
      RECT 51.870 12.470 52.890 12.670 ;
      RECT 51.870 12.670 52.070 12.715 ;
      RECT 51.870 13.535 52.070 27.455 ;
      RECT 52.380 1.145 52.580 11.605 ;
      RECT 52.380 13.535 52.580 22.895 ;
      RECT 52.890 1.145 53.090 11.605 ;
      RECT 52.890 12.425 53.090 20.965 ;
      RECT 53.400 1.145 53.600 11.605 ;
      RECT 53.400 13.535 53.600 27.455 ;
      RECT 53.910 1.145 54.110 12.470 ;
      RECT 53.910 12.470 54.420 12.670 ;
      RECT 53.910 12.670 54.110 12.715 ;
      RECT 53.910 13.535 54.110 22.895 ;
      RECT 54.420 1.145 54.620 11.605 ;
      RECT 54.420 12.425 54.620 20.965 ;
      RECT 54.930 1.145 55.130 12.470 ;
      RECT 54.930 12.470 55.950 12.670 ;
      RECT 54.930 12.670 55.130 12.715 ;
      RECT 54.930 13.535 55.130 27.455 ;
      RECT 55.440 13.535 55.640 22.895 ;
      RECT 55.950 12.425 56.150 20.965 ;
    LAYER Metal3 ;
      RECT 8.475 4.700 9.785 4.900 ;
      RECT 10.005 5.110 12.845 5.310 ;
      RECT 10.515 4.700 11.825 4.900 ;
      RECT 13.065 5.520 18.965 5.720 ;
      RECT 13.575 5.110 16.415 5.310 ;
      RECT 14.595 4.700 15.905 4.900 ;
      RECT 16.635 4.700 17.945 4.900 ;
      RECT 19.185 5.930 31.205 6.130 ;
      RECT 19.695 5.520 25.595 5.720 ;
      RECT 20.715 4.700 22.025 4.900 ;
      RECT 22.245 5.110 25.085 5.310 ;
      RECT 22.755 4.700 24.065 4.900 ;
      RECT 25.815 5.110 28.655 5.310 ;
      RECT 26.835 4.700 28.145 4.900 ;
      RECT 28.875 4.700 30.185 4.900 ;
      RECT 31.935 5.930 43.955 6.130 ;
      RECT 32.955 4.700 34.265 4.900 ;
      RECT 34.485 5.110 37.325 5.310 ;
      RECT 34.995 4.700 36.305 4.900 ;
      RECT 37.545 5.520 43.445 5.720 ;
      RECT 38.055 5.110 40.895 5.310 ;
      RECT 39.075 4.700 40.385 4.900 ;
      RECT 41.115 4.700 42.425 4.900 ;
      RECT 44.175 5.520 50.075 5.720 ;
      RECT 45.195 4.700 46.505 4.900 ;
      RECT 46.725 5.110 49.565 5.310 ;
      RECT 47.235 4.700 48.545 4.900 ;
      RECT 50.295 5.110 53.135 5.310 ;
      RECT 51.315 4.700 52.625 4.900 ;
      RECT 53.355 4.700 54.665 4.900 ;
  END
END dac6

END LIBRARY
