# written by kelbit.layout.build from the design point; make views copies it into lef/
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dac6
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dac6 0 0 ;
  SIZE 57.265 BY 30.320 ;
  PIN D[5]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.585 8.905 1.115 9.115 ;
      LAYER Metal2 ;
        RECT 0.870 1.795 1.070 9.155 ;
      LAYER Metal3 ;
        RECT 0.000 1.840 1.115 2.040 ;
    END
  END D[5]
  PIN D[4]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.115 8.515 2.645 8.725 ;
      LAYER Metal2 ;
        RECT 2.400 2.205 2.600 8.765 ;
      LAYER Metal3 ;
        RECT 0.000 2.250 2.645 2.450 ;
    END
  END D[4]
  PIN D[3]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.645 8.125 4.175 8.335 ;
      LAYER Metal2 ;
        RECT 3.930 2.615 4.130 8.375 ;
      LAYER Metal3 ;
        RECT 0.000 2.660 4.175 2.860 ;
    END
  END D[3]
  PIN D[2]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.175 7.735 5.705 7.945 ;
      LAYER Metal2 ;
        RECT 5.460 3.025 5.660 7.985 ;
      LAYER Metal3 ;
        RECT 0.000 3.070 5.705 3.270 ;
    END
  END D[2]
  PIN D[1]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.705 7.345 7.235 7.555 ;
      LAYER Metal2 ;
        RECT 6.990 3.435 7.190 7.595 ;
      LAYER Metal3 ;
        RECT 0.000 3.480 7.235 3.680 ;
    END
  END D[1]
  PIN D[0]
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.705 18.825 7.235 19.035 ;
      LAYER Metal2 ;
        RECT 6.990 18.785 7.190 22.295 ;
      LAYER Metal3 ;
        RECT 0.000 22.050 7.235 22.250 ;
    END
  END D[0]
  PIN VOUT
    DIRECTION OUTPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 31.465 0.825 31.675 4.855 ;
        RECT 31.465 9.295 31.675 13.325 ;
      LAYER Metal2 ;
        RECT 31.470 1.165 31.670 12.985 ;
      LAYER Metal3 ;
        RECT 31.425 7.040 57.265 7.240 ;
    END
  END VOUT
  PIN VREFH
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 13.840 6.985 14.100 ;
        RECT 0.865 9.295 1.075 13.840 ;
        RECT 2.395 9.295 2.605 13.840 ;
        RECT 3.925 9.295 4.135 13.840 ;
        RECT 5.455 9.295 5.665 13.840 ;
        RECT 6.985 9.295 7.195 18.645 ;
        RECT 7.195 13.840 56.780 14.100 ;
        RECT 55.920 29.885 57.115 30.095 ;
        RECT 56.455 14.615 56.665 18.645 ;
        RECT 56.455 20.055 56.665 24.085 ;
        RECT 56.685 25.445 57.115 25.655 ;
      LAYER Metal2 ;
        RECT 56.460 13.825 56.660 30.135 ;
        RECT 56.870 25.405 57.070 30.135 ;
    END
  END VREFH
  PIN VREFL
    DIRECTION INOUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 7.555 25.445 8.750 25.655 ;
        RECT 7.555 29.885 7.985 30.095 ;
        RECT 8.005 14.615 8.215 18.645 ;
        RECT 8.005 20.055 8.215 24.085 ;
      LAYER Metal2 ;
        RECT 7.600 25.405 7.800 30.135 ;
        RECT 8.010 14.955 8.210 25.695 ;
    END
  END VREFL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.030 0.050 57.235 0.310 ;
        RECT 0.030 24.600 57.235 24.860 ;
        RECT 0.865 0.310 1.075 4.855 ;
        RECT 2.395 0.310 2.605 4.855 ;
        RECT 3.925 0.310 4.135 4.855 ;
        RECT 5.455 0.310 5.665 4.855 ;
        RECT 6.985 0.310 7.195 4.855 ;
        RECT 6.985 20.055 7.195 24.600 ;
      LAYER Metal2 ;
        RECT 56.870 0.035 57.070 24.875 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.315 6.955 55.415 7.165 ;
      RECT 0.355 3.885 0.565 4.855 ;
      RECT 0.355 9.295 0.565 11.285 ;
      RECT 1.335 8.905 55.415 9.115 ;
      RECT 1.375 3.885 1.585 4.855 ;
      RECT 1.375 9.295 1.585 11.285 ;
      RECT 1.845 6.565 55.415 6.775 ;
      RECT 1.885 3.885 2.095 4.855 ;
      RECT 1.885 9.295 2.095 11.285 ;
      RECT 2.865 8.515 55.415 8.725 ;
      RECT 2.905 3.885 3.115 4.855 ;
      RECT 2.905 9.295 3.115 11.285 ;
      RECT 3.375 6.175 55.415 6.385 ;
      RECT 3.415 3.885 3.625 4.855 ;
      RECT 3.415 9.295 3.625 11.285 ;
      RECT 4.395 8.125 55.415 8.335 ;
      RECT 4.435 3.885 4.645 4.855 ;
      RECT 4.435 9.295 4.645 11.285 ;
      RECT 4.905 5.785 55.415 5.995 ;
      RECT 4.945 3.885 5.155 4.855 ;
      RECT 4.945 9.295 5.155 11.285 ;
      RECT 5.925 7.735 55.415 7.945 ;
      RECT 5.965 3.885 6.175 4.855 ;
      RECT 5.965 9.295 6.175 11.285 ;
      RECT 6.435 5.395 55.415 5.605 ;
      RECT 6.435 19.305 56.945 19.515 ;
      RECT 6.475 3.885 6.685 4.855 ;
      RECT 6.475 9.295 6.685 11.285 ;
      RECT 6.475 16.655 6.685 18.645 ;
      RECT 6.475 20.055 6.685 21.025 ;
      RECT 7.455 7.345 55.415 7.555 ;
      RECT 7.455 18.825 56.945 19.035 ;
      RECT 7.495 3.885 7.705 4.855 ;
      RECT 7.495 9.295 7.705 11.285 ;
      RECT 7.495 16.655 7.705 18.645 ;
      RECT 7.495 20.055 7.705 21.025 ;
      RECT 8.005 0.825 8.215 4.855 ;
      RECT 8.005 9.295 8.215 13.325 ;
      RECT 8.490 29.885 9.515 30.095 ;
      RECT 8.515 0.825 8.725 4.855 ;
      RECT 8.515 9.295 8.725 13.325 ;
      RECT 8.515 14.615 8.725 18.645 ;
      RECT 8.515 20.055 8.725 24.085 ;
      RECT 9.025 0.825 9.235 4.855 ;
      RECT 9.025 9.295 9.235 13.325 ;
      RECT 9.025 14.615 9.235 18.645 ;
      RECT 9.025 20.055 9.235 24.085 ;
      RECT 9.255 25.445 10.280 25.655 ;
      RECT 9.535 0.825 9.745 4.855 ;
      RECT 9.535 9.295 9.745 13.325 ;
      RECT 9.535 14.615 9.745 18.645 ;
      RECT 9.535 20.055 9.745 24.085 ;
      RECT 10.020 29.885 11.045 30.095 ;
      RECT 10.045 0.825 10.255 4.855 ;
      RECT 10.045 9.295 10.255 13.325 ;
      RECT 10.045 14.615 10.255 18.645 ;
      RECT 10.045 20.055 10.255 24.085 ;
      RECT 10.555 0.825 10.765 4.855 ;
      RECT 10.555 9.295 10.765 13.325 ;
      RECT 10.555 14.615 10.765 18.645 ;
      RECT 10.555 20.055 10.765 24.085 ;
      RECT 10.785 25.445 11.810 25.655 ;
      RECT 11.065 0.825 11.275 4.855 ;
      RECT 11.065 9.295 11.275 13.325 ;
      RECT 11.065 14.615 11.275 18.645 ;
      RECT 11.065 20.055 11.275 24.085 ;
      RECT 11.550 29.885 12.575 30.095 ;
      RECT 11.575 0.825 11.785 4.855 ;
      RECT 11.575 9.295 11.785 13.325 ;
      RECT 11.575 14.615 11.785 18.645 ;
      RECT 11.575 20.055 11.785 24.085 ;
      RECT 12.085 0.825 12.295 4.855 ;
      RECT 12.085 9.295 12.295 13.325 ;
      RECT 12.085 14.615 12.295 18.645 ;
      RECT 12.085 20.055 12.295 24.085 ;
      RECT 12.315 25.445 13.340 25.655 ;
      RECT 12.595 0.825 12.805 4.855 ;
      RECT 12.595 9.295 12.805 13.325 ;
      RECT 12.595 14.615 12.805 18.645 ;
      RECT 12.595 20.055 12.805 24.085 ;
      RECT 13.080 29.885 14.105 30.095 ;
      RECT 13.105 0.825 13.315 4.855 ;
      RECT 13.105 9.295 13.315 13.325 ;
      RECT 13.105 14.615 13.315 18.645 ;
      RECT 13.105 20.055 13.315 24.085 ;
      RECT 13.615 0.825 13.825 4.855 ;
      RECT 13.615 9.295 13.825 13.325 ;
      RECT 13.615 14.615 13.825 18.645 ;
      RECT 13.615 20.055 13.825 24.085 ;
      RECT 13.845 25.445 14.870 25.655 ;
      RECT 14.125 0.825 14.335 4.855 ;
      RECT 14.125 9.295 14.335 13.325 ;
      RECT 14.125 14.615 14.335 18.645 ;
      RECT 14.125 20.055 14.335 24.085 ;
      RECT 14.610 29.885 15.635 30.095 ;
      RECT 14.635 0.825 14.845 4.855 ;
      RECT 14.635 9.295 14.845 13.325 ;
      RECT 14.635 14.615 14.845 18.645 ;
      RECT 14.635 20.055 14.845 24.085 ;
      RECT 15.145 0.825 15.355 4.855 ;
      RECT 15.145 9.295 15.355 13.325 ;
      RECT 15.145 14.615 15.355 18.645 ;
      RECT 15.145 20.055 15.355 24.085 ;
      RECT 15.375 25.445 16.400 25.655 ;
      RECT 15.655 0.825 15.865 4.855 ;
      RECT 15.655 9.295 15.865 13.325 ;
      RECT 15.655 14.615 15.865 18.645 ;
      RECT 15.655 20.055 15.865 24.085 ;
      RECT 16.140 29.885 17.165 30.095 ;
      RECT 16.165 0.825 16.375 4.855 ;
      RECT 16.165 9.295 16.375 13.325 ;
      RECT 16.165 14.615 16.375 18.645 ;
      RECT 16.165 20.055 16.375 24.085 ;
      RECT 16.675 0.825 16.885 4.855 ;
      RECT 16.675 9.295 16.885 13.325 ;
      RECT 16.675 14.615 16.885 18.645 ;
      RECT 16.675 20.055 16.885 24.085 ;
      RECT 16.905 25.445 17.930 25.655 ;
      RECT 17.185 0.825 17.395 4.855 ;
      RECT 17.185 9.295 17.395 13.325 ;
      RECT 17.185 14.615 17.395 18.645 ;
      RECT 17.185 20.055 17.395 24.085 ;
      RECT 17.670 29.885 18.695 30.095 ;
      RECT 17.695 0.825 17.905 4.855 ;
      RECT 17.695 9.295 17.905 13.325 ;
      RECT 17.695 14.615 17.905 18.645 ;
      RECT 17.695 20.055 17.905 24.085 ;
      RECT 18.205 0.825 18.415 4.855 ;
      RECT 18.205 9.295 18.415 13.325 ;
      RECT 18.205 14.615 18.415 18.645 ;
      RECT 18.205 20.055 18.415 24.085 ;
      RECT 18.435 25.445 19.460 25.655 ;
      RECT 18.715 0.825 18.925 4.855 ;
      RECT 18.715 9.295 18.925 13.325 ;
      RECT 18.715 14.615 18.925 18.645 ;
      RECT 18.715 20.055 18.925 24.085 ;
      RECT 19.200 29.885 20.225 30.095 ;
      RECT 19.225 0.825 19.435 4.855 ;
      RECT 19.225 9.295 19.435 13.325 ;
      RECT 19.225 14.615 19.435 18.645 ;
      RECT 19.225 20.055 19.435 24.085 ;
      RECT 19.735 0.825 19.945 4.855 ;
      RECT 19.735 9.295 19.945 13.325 ;
      RECT 19.735 14.615 19.945 18.645 ;
      RECT 19.735 20.055 19.945 24.085 ;
      RECT 19.965 25.445 20.990 25.655 ;
      RECT 20.245 0.825 20.455 4.855 ;
      RECT 20.245 9.295 20.455 13.325 ;
      RECT 20.245 14.615 20.455 18.645 ;
      RECT 20.245 20.055 20.455 24.085 ;
      RECT 20.730 29.885 21.755 30.095 ;
      RECT 20.755 0.825 20.965 4.855 ;
      RECT 20.755 9.295 20.965 13.325 ;
      RECT 20.755 14.615 20.965 18.645 ;
      RECT 20.755 20.055 20.965 24.085 ;
      RECT 21.265 0.825 21.475 4.855 ;
      RECT 21.265 9.295 21.475 13.325 ;
      RECT 21.265 14.615 21.475 18.645 ;
      RECT 21.265 20.055 21.475 24.085 ;
      RECT 21.495 25.445 22.520 25.655 ;
      RECT 21.775 0.825 21.985 4.855 ;
      RECT 21.775 9.295 21.985 13.325 ;
      RECT 21.775 14.615 21.985 18.645 ;
      RECT 21.775 20.055 21.985 24.085 ;
      RECT 22.260 29.885 23.285 30.095 ;
      RECT 22.285 0.825 22.495 4.855 ;
      RECT 22.285 9.295 22.495 13.325 ;
      RECT 22.285 14.615 22.495 18.645 ;
      RECT 22.285 20.055 22.495 24.085 ;
      RECT 22.795 0.825 23.005 4.855 ;
      RECT 22.795 9.295 23.005 13.325 ;
      RECT 22.795 14.615 23.005 18.645 ;
      RECT 22.795 20.055 23.005 24.085 ;
      RECT 23.025 25.445 24.050 25.655 ;
      RECT 23.305 0.825 23.515 4.855 ;
      RECT 23.305 9.295 23.515 13.325 ;
      RECT 23.305 14.615 23.515 18.645 ;
      RECT 23.305 20.055 23.515 24.085 ;
      RECT 23.790 29.885 24.815 30.095 ;
      RECT 23.815 0.825 24.025 4.855 ;
      RECT 23.815 9.295 24.025 13.325 ;
      RECT 23.815 14.615 24.025 18.645 ;
      RECT 23.815 20.055 24.025 24.085 ;
      RECT 24.325 0.825 24.535 4.855 ;
      RECT 24.325 9.295 24.535 13.325 ;
      RECT 24.325 14.615 24.535 18.645 ;
      RECT 24.325 20.055 24.535 24.085 ;
      RECT 24.555 25.445 25.580 25.655 ;
      RECT 24.835 0.825 25.045 4.855 ;
      RECT 24.835 9.295 25.045 13.325 ;
      RECT 24.835 14.615 25.045 18.645 ;
      RECT 24.835 20.055 25.045 24.085 ;
      RECT 25.320 29.885 26.345 30.095 ;
      RECT 25.345 0.825 25.555 4.855 ;
      RECT 25.345 9.295 25.555 13.325 ;
      RECT 25.345 14.615 25.555 18.645 ;
      RECT 25.345 20.055 25.555 24.085 ;
      RECT 25.855 0.825 26.065 4.855 ;
      RECT 25.855 9.295 26.065 13.325 ;
      RECT 25.855 14.615 26.065 18.645 ;
      RECT 25.855 20.055 26.065 24.085 ;
      RECT 26.085 25.445 27.110 25.655 ;
      RECT 26.365 0.825 26.575 4.855 ;
      RECT 26.365 9.295 26.575 13.325 ;
      RECT 26.365 14.615 26.575 18.645 ;
      RECT 26.365 20.055 26.575 24.085 ;
      RECT 26.850 29.885 27.875 30.095 ;
      RECT 26.875 0.825 27.085 4.855 ;
      RECT 26.875 9.295 27.085 13.325 ;
      RECT 26.875 14.615 27.085 18.645 ;
      RECT 26.875 20.055 27.085 24.085 ;
      RECT 27.385 0.825 27.595 4.855 ;
      RECT 27.385 9.295 27.595 13.325 ;
      RECT 27.385 14.615 27.595 18.645 ;
      RECT 27.385 20.055 27.595 24.085 ;
      RECT 27.615 25.445 28.640 25.655 ;
      RECT 27.895 0.825 28.105 4.855 ;
      RECT 27.895 9.295 28.105 13.325 ;
      RECT 27.895 14.615 28.105 18.645 ;
      RECT 27.895 20.055 28.105 24.085 ;
      RECT 28.380 29.885 29.405 30.095 ;
      RECT 28.405 0.825 28.615 4.855 ;
      RECT 28.405 9.295 28.615 13.325 ;
      RECT 28.405 14.615 28.615 18.645 ;
      RECT 28.405 20.055 28.615 24.085 ;
      RECT 28.915 0.825 29.125 4.855 ;
      RECT 28.915 9.295 29.125 13.325 ;
      RECT 28.915 14.615 29.125 18.645 ;
      RECT 28.915 20.055 29.125 24.085 ;
      RECT 29.145 25.445 30.170 25.655 ;
      RECT 29.425 0.825 29.635 4.855 ;
      RECT 29.425 9.295 29.635 13.325 ;
      RECT 29.425 14.615 29.635 18.645 ;
      RECT 29.425 20.055 29.635 24.085 ;
      RECT 29.910 29.885 30.935 30.095 ;
      RECT 29.935 0.825 30.145 4.855 ;
      RECT 29.935 9.295 30.145 13.325 ;
      RECT 29.935 14.615 30.145 18.645 ;
      RECT 29.935 20.055 30.145 24.085 ;
      RECT 30.445 0.825 30.655 4.855 ;
      RECT 30.445 9.295 30.655 13.325 ;
      RECT 30.445 14.615 30.655 18.645 ;
      RECT 30.445 20.055 30.655 24.085 ;
      RECT 30.675 25.445 31.700 25.655 ;
      RECT 30.955 0.825 31.165 4.855 ;
      RECT 30.955 9.295 31.165 13.325 ;
      RECT 30.955 14.615 31.165 18.645 ;
      RECT 30.955 20.055 31.165 24.085 ;
      RECT 31.440 29.885 32.465 30.095 ;
      RECT 31.465 14.615 31.675 18.645 ;
      RECT 31.465 20.055 31.675 24.085 ;
      RECT 31.975 0.825 32.185 4.855 ;
      RECT 31.975 9.295 32.185 13.325 ;
      RECT 31.975 14.615 32.185 18.645 ;
      RECT 31.975 20.055 32.185 24.085 ;
      RECT 32.205 25.445 33.230 25.655 ;
      RECT 32.485 0.825 32.695 4.855 ;
      RECT 32.485 9.295 32.695 13.325 ;
      RECT 32.485 14.615 32.695 18.645 ;
      RECT 32.485 20.055 32.695 24.085 ;
      RECT 32.970 29.885 33.995 30.095 ;
      RECT 32.995 0.825 33.205 4.855 ;
      RECT 32.995 9.295 33.205 13.325 ;
      RECT 32.995 14.615 33.205 18.645 ;
      RECT 32.995 20.055 33.205 24.085 ;
      RECT 33.505 0.825 33.715 4.855 ;
      RECT 33.505 9.295 33.715 13.325 ;
      RECT 33.505 14.615 33.715 18.645 ;
      RECT 33.505 20.055 33.715 24.085 ;
      RECT 33.735 25.445 34.760 25.655 ;
      RECT 34.015 0.825 34.225 4.855 ;
      RECT 34.015 9.295 34.225 13.325 ;
      RECT 34.015 14.615 34.225 18.645 ;
      RECT 34.015 20.055 34.225 24.085 ;
      RECT 34.500 29.885 35.525 30.095 ;
      RECT 34.525 0.825 34.735 4.855 ;
      RECT 34.525 9.295 34.735 13.325 ;
      RECT 34.525 14.615 34.735 18.645 ;
      RECT 34.525 20.055 34.735 24.085 ;
      RECT 35.035 0.825 35.245 4.855 ;
      RECT 35.035 9.295 35.245 13.325 ;
      RECT 35.035 14.615 35.245 18.645 ;
      RECT 35.035 20.055 35.245 24.085 ;
      RECT 35.265 25.445 36.290 25.655 ;
      RECT 35.545 0.825 35.755 4.855 ;
      RECT 35.545 9.295 35.755 13.325 ;
      RECT 35.545 14.615 35.755 18.645 ;
      RECT 35.545 20.055 35.755 24.085 ;
      RECT 36.030 29.885 37.055 30.095 ;
      RECT 36.055 0.825 36.265 4.855 ;
      RECT 36.055 9.295 36.265 13.325 ;
      RECT 36.055 14.615 36.265 18.645 ;
      RECT 36.055 20.055 36.265 24.085 ;
      RECT 36.565 0.825 36.775 4.855 ;
      RECT 36.565 9.295 36.775 13.325 ;
      RECT 36.565 14.615 36.775 18.645 ;
      RECT 36.565 20.055 36.775 24.085 ;
      RECT 36.795 25.445 37.820 25.655 ;
      RECT 37.075 0.825 37.285 4.855 ;
      RECT 37.075 9.295 37.285 13.325 ;
      RECT 37.075 14.615 37.285 18.645 ;
      RECT 37.075 20.055 37.285 24.085 ;
      RECT 37.560 29.885 38.585 30.095 ;
      RECT 37.585 0.825 37.795 4.855 ;
      RECT 37.585 9.295 37.795 13.325 ;
      RECT 37.585 14.615 37.795 18.645 ;
      RECT 37.585 20.055 37.795 24.085 ;
      RECT 38.095 0.825 38.305 4.855 ;
      RECT 38.095 9.295 38.305 13.325 ;
      RECT 38.095 14.615 38.305 18.645 ;
      RECT 38.095 20.055 38.305 24.085 ;
      RECT 38.325 25.445 39.350 25.655 ;
      RECT 38.605 0.825 38.815 4.855 ;
      RECT 38.605 9.295 38.815 13.325 ;
      RECT 38.605 14.615 38.815 18.645 ;
      RECT 38.605 20.055 38.815 24.085 ;
      RECT 39.090 29.885 40.115 30.095 ;
      RECT 39.115 0.825 39.325 4.855 ;
      RECT 39.115 9.295 39.325 13.325 ;
      RECT 39.115 14.615 39.325 18.645 ;
      RECT 39.115 20.055 39.325 24.085 ;
      RECT 39.625 0.825 39.835 4.855 ;
      RECT 39.625 9.295 39.835 13.325 ;
      RECT 39.625 14.615 39.835 18.645 ;
      RECT 39.625 20.055 39.835 24.085 ;
      RECT 39.855 25.445 40.880 25.655 ;
      RECT 40.135 0.825 40.345 4.855 ;
      RECT 40.135 9.295 40.345 13.325 ;
      RECT 40.135 14.615 40.345 18.645 ;
      RECT 40.135 20.055 40.345 24.085 ;
      RECT 40.620 29.885 41.645 30.095 ;
      RECT 40.645 0.825 40.855 4.855 ;
      RECT 40.645 9.295 40.855 13.325 ;
      RECT 40.645 14.615 40.855 18.645 ;
      RECT 40.645 20.055 40.855 24.085 ;
      RECT 41.155 0.825 41.365 4.855 ;
      RECT 41.155 9.295 41.365 13.325 ;
      RECT 41.155 14.615 41.365 18.645 ;
      RECT 41.155 20.055 41.365 24.085 ;
      RECT 41.385 25.445 42.410 25.655 ;
      RECT 41.665 0.825 41.875 4.855 ;
      RECT 41.665 9.295 41.875 13.325 ;
      RECT 41.665 14.615 41.875 18.645 ;
      RECT 41.665 20.055 41.875 24.085 ;
      RECT 42.150 29.885 43.175 30.095 ;
      RECT 42.175 0.825 42.385 4.855 ;
      RECT 42.175 9.295 42.385 13.325 ;
      RECT 42.175 14.615 42.385 18.645 ;
      RECT 42.175 20.055 42.385 24.085 ;
      RECT 42.685 0.825 42.895 4.855 ;
      RECT 42.685 9.295 42.895 13.325 ;
      RECT 42.685 14.615 42.895 18.645 ;
      RECT 42.685 20.055 42.895 24.085 ;
      RECT 42.915 25.445 43.940 25.655 ;
      RECT 43.195 0.825 43.405 4.855 ;
      RECT 43.195 9.295 43.405 13.325 ;
      RECT 43.195 14.615 43.405 18.645 ;
      RECT 43.195 20.055 43.405 24.085 ;
      RECT 43.680 29.885 44.705 30.095 ;
      RECT 43.705 0.825 43.915 4.855 ;
      RECT 43.705 9.295 43.915 13.325 ;
      RECT 43.705 14.615 43.915 18.645 ;
      RECT 43.705 20.055 43.915 24.085 ;
      RECT 44.215 0.825 44.425 4.855 ;
      RECT 44.215 9.295 44.425 13.325 ;
      RECT 44.215 14.615 44.425 18.645 ;
      RECT 44.215 20.055 44.425 24.085 ;
      RECT 44.445 25.445 45.470 25.655 ;
      RECT 44.725 0.825 44.935 4.855 ;
      RECT 44.725 9.295 44.935 13.325 ;
      RECT 44.725 14.615 44.935 18.645 ;
      RECT 44.725 20.055 44.935 24.085 ;
      RECT 45.210 29.885 46.235 30.095 ;
      RECT 45.235 0.825 45.445 4.855 ;
      RECT 45.235 9.295 45.445 13.325 ;
      RECT 45.235 14.615 45.445 18.645 ;
      RECT 45.235 20.055 45.445 24.085 ;
      RECT 45.745 0.825 45.955 4.855 ;
      RECT 45.745 9.295 45.955 13.325 ;
      RECT 45.745 14.615 45.955 18.645 ;
      RECT 45.745 20.055 45.955 24.085 ;
      RECT 45.975 25.445 47.000 25.655 ;
      RECT 46.255 0.825 46.465 4.855 ;
      RECT 46.255 9.295 46.465 13.325 ;
      RECT 46.255 14.615 46.465 18.645 ;
      RECT 46.255 20.055 46.465 24.085 ;
      RECT 46.740 29.885 47.765 30.095 ;
      RECT 46.765 0.825 46.975 4.855 ;
      RECT 46.765 9.295 46.975 13.325 ;
      RECT 46.765 14.615 46.975 18.645 ;
      RECT 46.765 20.055 46.975 24.085 ;
      RECT 47.275 0.825 47.485 4.855 ;
      RECT 47.275 9.295 47.485 13.325 ;
      RECT 47.275 14.615 47.485 18.645 ;
      RECT 47.275 20.055 47.485 24.085 ;
      RECT 47.505 25.445 48.530 25.655 ;
      RECT 47.785 0.825 47.995 4.855 ;
      RECT 47.785 9.295 47.995 13.325 ;
      RECT 47.785 14.615 47.995 18.645 ;
      RECT 47.785 20.055 47.995 24.085 ;
      RECT 48.270 29.885 49.295 30.095 ;
      RECT 48.295 0.825 48.505 4.855 ;
      RECT 48.295 9.295 48.505 13.325 ;
      RECT 48.295 14.615 48.505 18.645 ;
      RECT 48.295 20.055 48.505 24.085 ;
      RECT 48.805 0.825 49.015 4.855 ;
      RECT 48.805 9.295 49.015 13.325 ;
      RECT 48.805 14.615 49.015 18.645 ;
      RECT 48.805 20.055 49.015 24.085 ;
      RECT 49.035 25.445 50.060 25.655 ;
      RECT 49.315 0.825 49.525 4.855 ;
      RECT 49.315 9.295 49.525 13.325 ;
      RECT 49.315 14.615 49.525 18.645 ;
      RECT 49.315 20.055 49.525 24.085 ;
      RECT 49.800 29.885 50.825 30.095 ;
      RECT 49.825 0.825 50.035 4.855 ;
      RECT 49.825 9.295 50.035 13.325 ;
      RECT 49.825 14.615 50.035 18.645 ;
      RECT 49.825 20.055 50.035 24.085 ;
      RECT 50.335 0.825 50.545 4.855 ;
      RECT 50.335 9.295 50.545 13.325 ;
      RECT 50.335 14.615 50.545 18.645 ;
      RECT 50.335 20.055 50.545 24.085 ;
      RECT 50.565 25.445 51.590 25.655 ;
      RECT 50.845 0.825 51.055 4.855 ;
      RECT 50.845 9.295 51.055 13.325 ;
      RECT 50.845 14.615 51.055 18.645 ;
      RECT 50.845 20.055 51.055 24.085 ;
      RECT 51.330 29.885 52.355 30.095 ;
      RECT 51.355 0.825 51.565 4.855 ;
      RECT 51.355 9.295 51.565 13.325 ;
      RECT 51.355 14.615 51.565 18.645 ;
      RECT 51.355 20.055 51.565 24.085 ;
      RECT 51.865 0.825 52.075 4.855 ;
      RECT 51.865 9.295 52.075 13.325 ;
      RECT 51.865 14.615 52.075 18.645 ;
      RECT 51.865 20.055 52.075 24.085 ;
      RECT 52.095 25.445 53.120 25.655 ;
      RECT 52.375 0.825 52.585 4.855 ;
      RECT 52.375 9.295 52.585 13.325 ;
      RECT 52.375 14.615 52.585 18.645 ;
      RECT 52.375 20.055 52.585 24.085 ;
      RECT 52.860 29.885 53.885 30.095 ;
      RECT 52.885 0.825 53.095 4.855 ;
      RECT 52.885 9.295 53.095 13.325 ;
      RECT 52.885 14.615 53.095 18.645 ;
      RECT 52.885 20.055 53.095 24.085 ;
      RECT 53.395 0.825 53.605 4.855 ;
      RECT 53.395 9.295 53.605 13.325 ;
      RECT 53.395 14.615 53.605 18.645 ;
      RECT 53.395 20.055 53.605 24.085 ;
      RECT 53.625 25.445 54.650 25.655 ;
      RECT 53.905 0.825 54.115 4.855 ;
      RECT 53.905 9.295 54.115 13.325 ;
      RECT 53.905 14.615 54.115 18.645 ;
      RECT 53.905 20.055 54.115 24.085 ;
      RECT 54.390 29.885 55.415 30.095 ;
      RECT 54.415 0.825 54.625 4.855 ;
      RECT 54.415 9.295 54.625 13.325 ;
      RECT 54.415 14.615 54.625 18.645 ;
      RECT 54.415 20.055 54.625 24.085 ;
      RECT 54.925 0.825 55.135 4.855 ;
      RECT 54.925 9.295 55.135 13.325 ;
      RECT 54.925 14.615 55.135 18.645 ;
      RECT 54.925 20.055 55.135 24.085 ;
      RECT 55.155 25.445 56.180 25.655 ;
      RECT 55.435 14.615 55.645 18.645 ;
      RECT 55.435 20.055 55.645 24.085 ;
      RECT 55.945 14.615 56.155 18.645 ;
      RECT 55.945 20.055 56.155 24.085 ;
    LAYER Metal2 ;
      RECT 0.360 3.885 0.560 10.945 ;
      RECT 1.380 3.885 1.580 10.945 ;
      RECT 1.890 3.885 2.090 10.945 ;
      RECT 2.910 3.885 3.110 10.945 ;
      RECT 3.420 3.885 3.620 10.945 ;
      RECT 4.440 3.885 4.640 10.945 ;
      RECT 4.950 3.885 5.150 10.945 ;
      RECT 5.970 3.885 6.170 10.945 ;
      RECT 6.480 3.885 6.680 10.945 ;
      RECT 6.480 16.995 6.680 21.025 ;
      RECT 7.500 3.885 7.700 10.945 ;
      RECT 7.500 16.995 7.700 21.025 ;
      RECT 8.010 1.165 8.210 13.870 ;
      RECT 8.010 13.870 8.520 14.070 ;
      RECT 8.010 14.070 8.210 14.115 ;
      RECT 8.520 1.165 8.720 12.985 ;
      RECT 8.520 13.825 8.720 23.745 ;
      RECT 9.030 1.165 9.230 13.870 ;
      RECT 9.030 13.870 10.050 14.070 ;
      RECT 9.030 14.070 9.230 14.115 ;
      RECT 9.030 14.955 9.230 30.135 ;
      RECT 9.540 1.165 9.740 12.985 ;
      RECT 9.540 14.955 9.740 25.695 ;
      RECT 10.050 1.165 10.250 12.985 ;
      RECT 10.050 13.825 10.250 23.745 ;
      RECT 10.560 1.165 10.760 12.985 ;
      RECT 10.560 14.955 10.760 30.135 ;
      RECT 11.070 1.165 11.270 13.870 ;
      RECT 11.070 13.870 11.580 14.070 ;
      RECT 11.070 14.070 11.270 14.115 ;
      RECT 11.070 14.955 11.270 25.695 ;
      RECT 11.580 1.165 11.780 12.985 ;
      RECT 11.580 13.825 11.780 23.745 ;
      RECT 12.090 1.165 12.290 13.870 ;
      RECT 12.090 13.870 13.110 14.070 ;
      RECT 12.090 14.070 12.290 14.115 ;
      RECT 12.090 14.955 12.290 30.135 ;
      RECT 12.600 1.165 12.800 12.985 ;
      RECT 12.600 14.955 12.800 25.695 ;
      RECT 13.110 1.165 13.310 12.985 ;
      RECT 13.110 13.825 13.310 23.745 ;
      RECT 13.620 1.165 13.820 12.985 ;
      RECT 13.620 14.955 13.820 30.135 ;
      RECT 14.130 1.165 14.330 13.870 ;
      RECT 14.130 13.870 14.640 14.070 ;
      RECT 14.130 14.070 14.330 14.115 ;
      RECT 14.130 14.955 14.330 25.695 ;
      RECT 14.640 1.165 14.840 12.985 ;
      RECT 14.640 13.825 14.840 23.745 ;
      RECT 15.150 1.165 15.350 13.870 ;
      RECT 15.150 13.870 16.170 14.070 ;
      RECT 15.150 14.070 15.350 14.115 ;
      RECT 15.150 14.955 15.350 30.135 ;
      RECT 15.660 1.165 15.860 12.985 ;
      RECT 15.660 14.955 15.860 25.695 ;
      RECT 16.170 1.165 16.370 12.985 ;
      RECT 16.170 13.825 16.370 23.745 ;
      RECT 16.680 1.165 16.880 12.985 ;
      RECT 16.680 14.955 16.880 30.135 ;
      RECT 17.190 1.165 17.390 13.870 ;
      RECT 17.190 13.870 17.700 14.070 ;
      RECT 17.190 14.070 17.390 14.115 ;
      RECT 17.190 14.955 17.390 25.695 ;
      RECT 17.700 1.165 17.900 12.985 ;
      RECT 17.700 13.825 17.900 23.745 ;
      RECT 18.210 1.165 18.410 13.870 ;
      RECT 18.210 13.870 19.230 14.070 ;
      RECT 18.210 14.070 18.410 14.115 ;
      RECT 18.210 14.955 18.410 30.135 ;
      RECT 18.720 1.165 18.920 12.985 ;
      RECT 18.720 14.955 18.920 25.695 ;
      RECT 19.230 1.165 19.430 12.985 ;
      RECT 19.230 13.825 19.430 23.745 ;
      RECT 19.740 1.165 19.940 12.985 ;
      RECT 19.740 14.955 19.940 30.135 ;
      RECT 20.250 1.165 20.450 13.870 ;
      RECT 20.250 13.870 20.760 14.070 ;
      RECT 20.250 14.070 20.450 14.115 ;
      RECT 20.250 14.955 20.450 25.695 ;
      RECT 20.760 1.165 20.960 12.985 ;
      RECT 20.760 13.825 20.960 23.745 ;
      RECT 21.270 1.165 21.470 13.870 ;
      RECT 21.270 13.870 22.290 14.070 ;
      RECT 21.270 14.070 21.470 14.115 ;
      RECT 21.270 14.955 21.470 30.135 ;
      RECT 21.780 1.165 21.980 12.985 ;
      RECT 21.780 14.955 21.980 25.695 ;
      RECT 22.290 1.165 22.490 12.985 ;
      RECT 22.290 13.825 22.490 23.745 ;
      RECT 22.800 1.165 23.000 12.985 ;
      RECT 22.800 14.955 23.000 30.135 ;
      RECT 23.310 1.165 23.510 13.870 ;
      RECT 23.310 13.870 23.820 14.070 ;
      RECT 23.310 14.070 23.510 14.115 ;
      RECT 23.310 14.955 23.510 25.695 ;
      RECT 23.820 1.165 24.020 12.985 ;
      RECT 23.820 13.825 24.020 23.745 ;
      RECT 24.330 1.165 24.530 13.870 ;
      RECT 24.330 13.870 25.350 14.070 ;
      RECT 24.330 14.070 24.530 14.115 ;
      RECT 24.330 14.955 24.530 30.135 ;
      RECT 24.840 1.165 25.040 12.985 ;
      RECT 24.840 14.955 25.040 25.695 ;
      RECT 25.350 1.165 25.550 12.985 ;
      RECT 25.350 13.825 25.550 23.745 ;
      RECT 25.860 1.165 26.060 12.985 ;
      RECT 25.860 14.955 26.060 30.135 ;
      RECT 26.370 1.165 26.570 13.870 ;
      RECT 26.370 13.870 26.880 14.070 ;
      RECT 26.370 14.070 26.570 14.115 ;
      RECT 26.370 14.955 26.570 25.695 ;
      RECT 26.880 1.165 27.080 12.985 ;
      RECT 26.880 13.825 27.080 23.745 ;
      RECT 27.390 1.165 27.590 13.870 ;
      RECT 27.390 13.870 28.410 14.070 ;
      RECT 27.390 14.070 27.590 14.115 ;
      RECT 27.390 14.955 27.590 30.135 ;
      RECT 27.900 1.165 28.100 12.985 ;
      RECT 27.900 14.955 28.100 25.695 ;
      RECT 28.410 1.165 28.610 12.985 ;
      RECT 28.410 13.825 28.610 23.745 ;
      RECT 28.920 1.165 29.120 12.985 ;
      RECT 28.920 14.955 29.120 30.135 ;
      RECT 29.430 1.165 29.630 13.870 ;
      RECT 29.430 13.870 29.940 14.070 ;
      RECT 29.430 14.070 29.630 14.115 ;
      RECT 29.430 14.955 29.630 25.695 ;
      RECT 29.940 1.165 30.140 12.985 ;
      RECT 29.940 13.825 30.140 23.745 ;
      RECT 30.450 1.165 30.650 13.870 ;
      RECT 30.450 13.870 31.470 14.070 ;
      RECT 30.450 14.070 30.650 14.115 ;
      RECT 30.450 14.955 30.650 30.135 ;
      RECT 30.960 1.165 31.160 12.985 ;
      RECT 30.960 14.955 31.160 25.695 ;
      RECT 31.470 13.825 31.670 23.745 ;
      RECT 31.980 1.165 32.180 12.985 ;
      RECT 31.980 14.955 32.180 30.135 ;
      RECT 32.490 1.165 32.690 13.870 ;
      RECT 32.490 13.870 33.000 14.070 ;
      RECT 32.490 14.070 32.690 14.115 ;
      RECT 32.490 14.955 32.690 25.695 ;
      RECT 33.000 1.165 33.200 12.985 ;
      RECT 33.000 13.825 33.200 23.745 ;
      RECT 33.510 1.165 33.710 13.870 ;
      RECT 33.510 13.870 34.530 14.070 ;
      RECT 33.510 14.070 33.710 14.115 ;
      RECT 33.510 14.955 33.710 30.135 ;
      RECT 34.020 1.165 34.220 12.985 ;
      RECT 34.020 14.955 34.220 25.695 ;
      RECT 34.530 1.165 34.730 12.985 ;
      RECT 34.530 13.825 34.730 23.745 ;
      RECT 35.040 1.165 35.240 12.985 ;
      RECT 35.040 14.955 35.240 30.135 ;
      RECT 35.550 1.165 35.750 13.870 ;
      RECT 35.550 13.870 36.060 14.070 ;
      RECT 35.550 14.070 35.750 14.115 ;
      RECT 35.550 14.955 35.750 25.695 ;
      RECT 36.060 1.165 36.260 12.985 ;
      RECT 36.060 13.825 36.260 23.745 ;
      RECT 36.570 1.165 36.770 13.870 ;
      RECT 36.570 13.870 37.590 14.070 ;
      RECT 36.570 14.070 36.770 14.115 ;
      RECT 36.570 14.955 36.770 30.135 ;
      RECT 37.080 1.165 37.280 12.985 ;
      RECT 37.080 14.955 37.280 25.695 ;
      RECT 37.590 1.165 37.790 12.985 ;
      RECT 37.590 13.825 37.790 23.745 ;
      RECT 38.100 1.165 38.300 12.985 ;
      RECT 38.100 14.955 38.300 30.135 ;
      RECT 38.610 1.165 38.810 13.870 ;
      RECT 38.610 13.870 39.120 14.070 ;
      RECT 38.610 14.070 38.810 14.115 ;
      RECT 38.610 14.955 38.810 25.695 ;
      RECT 39.120 1.165 39.320 12.985 ;
      RECT 39.120 13.825 39.320 23.745 ;
      RECT 39.630 1.165 39.830 13.870 ;
      RECT 39.630 13.870 40.650 14.070 ;
      RECT 39.630 14.070 39.830 14.115 ;
      RECT 39.630 14.955 39.830 30.135 ;
      RECT 40.140 1.165 40.340 12.985 ;
      RECT 40.140 14.955 40.340 25.695 ;
      RECT 40.650 1.165 40.850 12.985 ;
      RECT 40.650 13.825 40.850 23.745 ;
      RECT 41.160 1.165 41.360 12.985 ;
      RECT 41.160 14.955 41.360 30.135 ;
      RECT 41.670 1.165 41.870 13.870 ;
      RECT 41.670 13.870 42.180 14.070 ;
      RECT 41.670 14.070 41.870 14.115 ;
      RECT 41.670 14.955 41.870 25.695 ;
      RECT 42.180 1.165 42.380 12.985 ;
      RECT 42.180 13.825 42.380 23.745 ;
      RECT 42.690 1.165 42.890 13.870 ;
      RECT 42.690 13.870 43.710 14.070 ;
      RECT 42.690 14.070 42.890 14.115 ;
      RECT 42.690 14.955 42.890 30.135 ;
      RECT 43.200 1.165 43.400 12.985 ;
      RECT 43.200 14.955 43.400 25.695 ;
      RECT 43.710 1.165 43.910 12.985 ;
      RECT 43.710 13.825 43.910 23.745 ;
      RECT 44.220 1.165 44.420 12.985 ;
      RECT 44.220 14.955 44.420 30.135 ;
      RECT 44.730 1.165 44.930 13.870 ;
      RECT 44.730 13.870 45.240 14.070 ;
      RECT 44.730 14.070 44.930 14.115 ;
      RECT 44.730 14.955 44.930 25.695 ;
      RECT 45.240 1.165 45.440 12.985 ;
      RECT 45.240 13.825 45.440 23.745 ;
      RECT 45.750 1.165 45.950 13.870 ;
      RECT 45.750 13.870 46.770 14.070 ;
      RECT 45.750 14.070 45.950 14.115 ;
      RECT 45.750 14.955 45.950 30.135 ;
      RECT 46.260 1.165 46.460 12.985 ;
      RECT 46.260 14.955 46.460 25.695 ;
      RECT 46.770 1.165 46.970 12.985 ;
      RECT 46.770 13.825 46.970 23.745 ;
      RECT 47.280 1.165 47.480 12.985 ;
      RECT 47.280 14.955 47.480 30.135 ;
      RECT 47.790 1.165 47.990 13.870 ;
      RECT 47.790 13.870 48.300 14.070 ;
      RECT 47.790 14.070 47.990 14.115 ;
      RECT 47.790 14.955 47.990 25.695 ;
      RECT 48.300 1.165 48.500 12.985 ;
      RECT 48.300 13.825 48.500 23.745 ;
      RECT 48.810 1.165 49.010 13.870 ;
      RECT 48.810 13.870 49.830 14.070 ;
      RECT 48.810 14.070 49.010 14.115 ;
      RECT 48.810 14.955 49.010 30.135 ;
      RECT 49.320 1.165 49.520 12.985 ;
      RECT 49.320 14.955 49.520 25.695 ;
      RECT 49.830 1.165 50.030 12.985 ;
      RECT 49.830 13.825 50.030 23.745 ;
      RECT 50.340 1.165 50.540 12.985 ;
      RECT 50.340 14.955 50.540 30.135 ;
      RECT 50.850 1.165 51.050 13.870 ;
      RECT 50.850 13.870 51.360 14.070 ;
      RECT 50.850 14.070 51.050 14.115 ;
      RECT 50.850 14.955 51.050 25.695 ;
      RECT 51.360 1.165 51.560 12.985 ;
      RECT 51.360 13.825 51.560 23.745 ;
      RECT 51.870 1.165 52.070 13.870 ;
      RECT 51.870 13.870 52.890 14.070 ;
      RECT 51.870 14.070 52.070 14.115 ;
      RECT 51.870 14.955 52.070 30.135 ;
      RECT 52.380 1.165 52.580 12.985 ;
      RECT 52.380 14.955 52.580 25.695 ;
      RECT 52.890 1.165 53.090 12.985 ;
      RECT 52.890 13.825 53.090 23.745 ;
      RECT 53.400 1.165 53.600 12.985 ;
      RECT 53.400 14.955 53.600 30.135 ;
      RECT 53.910 1.165 54.110 13.870 ;
      RECT 53.910 13.870 54.420 14.070 ;
      RECT 53.910 14.070 54.110 14.115 ;
      RECT 53.910 14.955 54.110 25.695 ;
      RECT 54.420 1.165 54.620 12.985 ;
      RECT 54.420 13.825 54.620 23.745 ;
      RECT 54.930 1.165 55.130 13.870 ;
      RECT 54.930 13.870 55.950 14.070 ;
      RECT 54.930 14.070 55.130 14.115 ;
      RECT 54.930 14.955 55.130 30.135 ;
      RECT 55.440 14.955 55.640 25.695 ;
      RECT 55.950 13.825 56.150 23.745 ;
    LAYER Metal3 ;
      RECT 8.475 5.400 9.785 5.600 ;
      RECT 10.005 5.810 12.845 6.010 ;
      RECT 10.515 5.400 11.825 5.600 ;
      RECT 13.065 6.220 18.965 6.420 ;
      RECT 13.575 5.810 16.415 6.010 ;
      RECT 14.595 5.400 15.905 5.600 ;
      RECT 16.635 5.400 17.945 5.600 ;
      RECT 19.185 6.630 31.205 6.830 ;
      RECT 19.695 6.220 25.595 6.420 ;
      RECT 20.715 5.400 22.025 5.600 ;
      RECT 22.245 5.810 25.085 6.010 ;
      RECT 22.755 5.400 24.065 5.600 ;
      RECT 25.815 5.810 28.655 6.010 ;
      RECT 26.835 5.400 28.145 5.600 ;
      RECT 28.875 5.400 30.185 5.600 ;
      RECT 31.935 6.630 43.955 6.830 ;
      RECT 32.955 5.400 34.265 5.600 ;
      RECT 34.485 5.810 37.325 6.010 ;
      RECT 34.995 5.400 36.305 5.600 ;
      RECT 37.545 6.220 43.445 6.420 ;
      RECT 38.055 5.810 40.895 6.010 ;
      RECT 39.075 5.400 40.385 5.600 ;
      RECT 41.115 5.400 42.425 5.600 ;
      RECT 44.175 6.220 50.075 6.420 ;
      RECT 45.195 5.400 46.505 5.600 ;
      RECT 46.725 5.810 49.565 6.010 ;
      RECT 47.235 5.400 48.545 5.600 ;
      RECT 50.295 5.810 53.135 6.010 ;
      RECT 51.315 5.400 52.625 5.600 ;
      RECT 53.355 5.400 54.665 5.600 ;
  END
END dac6

END LIBRARY
