VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rmux4_tg
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rmux4_tg 0 0 ;
  SIZE 6.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE GlueSite ;
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3485 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.565 4.280 4.725 4.495 ;
        RECT 4.725 4.390 4.935 4.445 ;
        RECT 4.725 4.445 5.040 4.495 ;
        RECT 4.565 4.495 4.980 4.550 ;
        RECT 4.980 4.495 5.690 4.785 ;
        RECT 4.775 4.550 4.980 4.720 ;
        RECT 5.530 4.785 5.690 5.730 ;
        RECT 5.530 5.730 5.860 5.890 ;
        RECT 5.700 5.890 5.860 7.060 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4145 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 4.280 3.135 4.560 ;
        RECT 3.135 4.390 3.315 4.560 ;
        RECT 2.975 4.560 3.495 4.665 ;
        RECT 2.795 4.665 3.675 4.955 ;
        RECT 3.335 4.955 3.495 6.790 ;
        RECT 3.335 6.790 4.055 6.950 ;
        RECT 4.055 6.790 4.215 7.060 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3575 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.895 4.280 2.055 4.550 ;
        RECT 2.055 4.390 2.595 4.550 ;
        RECT 2.435 4.550 2.595 5.875 ;
        RECT 2.255 5.875 3.135 6.165 ;
        RECT 2.975 6.165 3.135 7.060 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 4.280 0.410 4.495 ;
        RECT 0.410 4.390 0.610 4.495 ;
        RECT 0.250 4.495 0.450 4.785 ;
        RECT 0.450 4.495 1.185 4.785 ;
        RECT 0.250 4.785 0.410 6.790 ;
        RECT 0.250 6.790 0.645 6.950 ;
        RECT 0.645 6.790 0.805 6.960 ;
        RECT 1.385 6.800 1.545 7.120 ;
        RECT 0.645 6.960 1.385 7.120 ;
    END
  END I3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.435 5.475 4.600 5.515 ;
        RECT 4.435 5.515 4.565 5.805 ;
        RECT 4.565 5.515 5.350 5.805 ;
        RECT 4.310 5.530 4.435 5.790 ;
        RECT 4.435 5.805 4.600 5.845 ;
    END
  END S0
  PIN S0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2080 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 5.070 1.055 5.230 ;
        RECT 3.695 5.190 3.785 5.450 ;
        RECT 3.785 5.190 3.855 5.505 ;
        RECT 0.645 5.230 0.805 5.665 ;
        RECT 3.855 5.240 4.035 5.505 ;
        RECT 3.875 5.505 4.035 6.255 ;
        RECT 0.645 5.665 1.365 5.955 ;
        RECT 1.025 5.955 1.185 6.425 ;
        RECT 3.810 6.255 4.100 6.465 ;
        RECT 5.360 6.400 5.520 6.595 ;
        RECT 0.960 6.425 1.250 6.635 ;
        RECT 2.385 6.450 2.645 6.605 ;
        RECT 5.190 6.450 5.360 6.595 ;
        RECT 5.125 6.595 5.520 6.660 ;
        RECT 2.330 6.605 2.700 6.770 ;
        RECT 5.125 6.660 5.415 6.805 ;
        RECT 2.370 6.770 2.660 6.975 ;
    END
  END S0_N
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 1.055 1.365 1.345 ;
        RECT 1.640 1.070 1.800 1.330 ;
        RECT 1.365 1.120 1.640 1.280 ;
    END
  END S1
  PIN S1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1040 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.385 0.950 2.645 1.110 ;
        RECT 2.435 1.110 2.595 1.460 ;
        RECT 2.255 1.460 2.415 1.755 ;
        RECT 2.415 1.460 2.595 1.620 ;
        RECT 1.640 1.755 2.415 2.045 ;
        RECT 0.845 1.820 1.640 1.980 ;
        RECT 0.845 1.980 1.005 2.710 ;
    END
  END S1_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.055 0.500 4.215 0.715 ;
        RECT 3.335 0.715 4.215 1.005 ;
        RECT 3.410 1.005 3.780 1.145 ;
        RECT 4.055 1.005 4.215 1.100 ;
        RECT 3.465 1.145 3.725 1.280 ;
        RECT 3.515 1.940 3.675 2.320 ;
        RECT 3.675 2.160 4.055 2.320 ;
        RECT 4.055 2.160 4.215 2.330 ;
        RECT 4.055 2.330 4.310 2.490 ;
        RECT 4.310 2.330 4.470 2.670 ;
        RECT 4.310 2.670 4.725 2.830 ;
        RECT 4.565 2.830 4.725 3.280 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 6.240 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 6.240 0.220 ;
        RECT 0.000 7.340 6.240 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 4.565 0.000 4.725 0.760 ;
      RECT 1.830 0.480 2.120 0.795 ;
      RECT 1.385 0.500 1.545 0.770 ;
      RECT 2.975 0.500 3.135 1.460 ;
      RECT 5.700 0.500 5.860 1.450 ;
      RECT 0.250 0.610 1.385 0.770 ;
      RECT 0.250 0.770 0.410 3.010 ;
      RECT 4.915 0.925 5.205 1.135 ;
      RECT 5.205 0.950 5.400 1.110 ;
      RECT 5.360 1.290 5.700 1.450 ;
      RECT 5.360 1.450 5.520 2.605 ;
      RECT 2.975 1.460 3.875 1.620 ;
      RECT 3.875 1.460 4.035 1.980 ;
      RECT 4.725 1.460 5.360 1.620 ;
      RECT 2.975 1.620 3.135 1.670 ;
      RECT 2.795 1.670 2.955 1.980 ;
      RECT 2.955 1.670 3.135 1.830 ;
      RECT 2.615 1.820 2.795 1.980 ;
      RECT 4.035 1.820 4.565 1.980 ;
      RECT 4.565 1.820 4.725 2.150 ;
      RECT 2.615 1.980 2.775 2.330 ;
      RECT 4.725 1.990 5.140 2.150 ;
      RECT 4.980 2.150 5.140 3.180 ;
      RECT 2.075 2.330 2.235 2.670 ;
      RECT 2.235 2.330 2.775 2.490 ;
      RECT 1.360 2.435 1.570 2.725 ;
      RECT 3.090 2.475 3.380 2.685 ;
      RECT 3.380 2.500 3.725 2.660 ;
      RECT 5.335 2.605 5.545 2.895 ;
      RECT 1.895 2.670 2.235 2.830 ;
      RECT 1.385 2.725 1.545 3.280 ;
      RECT 1.895 2.830 2.055 3.280 ;
      RECT 3.490 2.945 3.700 3.235 ;
      RECT 0.780 2.985 1.070 3.195 ;
      RECT 2.370 2.985 2.660 3.195 ;
      RECT 0.250 3.010 0.780 3.170 ;
      RECT 2.975 3.010 3.490 3.170 ;
      RECT 4.055 3.020 4.215 3.780 ;
      RECT 0.250 3.170 0.410 3.280 ;
      RECT 2.975 3.170 3.135 3.280 ;
      RECT 4.980 3.180 5.400 3.340 ;
      RECT 2.385 3.195 2.645 3.340 ;
      RECT 1.385 4.280 1.545 4.730 ;
      RECT 4.055 4.280 4.215 4.890 ;
      RECT 1.385 4.730 1.640 4.890 ;
      RECT 1.640 4.730 1.800 4.900 ;
      RECT 4.215 4.730 4.310 4.890 ;
      RECT 4.310 4.730 4.470 4.900 ;
      RECT 2.075 4.850 2.235 5.110 ;
      RECT 1.640 4.900 2.075 5.060 ;
      RECT 4.310 4.900 4.565 5.060 ;
      RECT 4.565 4.900 4.725 5.070 ;
      RECT 5.190 5.020 5.350 5.280 ;
      RECT 1.640 5.060 1.800 6.110 ;
      RECT 4.565 5.070 5.190 5.230 ;
      RECT 1.640 6.110 2.055 6.270 ;
      RECT 4.725 6.110 4.985 6.270 ;
      RECT 1.895 6.270 2.055 7.060 ;
      RECT 4.775 6.270 4.935 6.790 ;
      RECT 4.565 6.790 4.725 7.060 ;
      RECT 4.725 6.790 4.935 6.950 ;
    LAYER Metal2 ;
      RECT 1.875 0.545 2.075 1.300 ;
      RECT 4.960 0.885 5.160 1.850 ;
      RECT 2.075 1.100 2.795 1.270 ;
      RECT 2.075 1.270 2.975 1.300 ;
      RECT 2.595 1.300 2.975 1.440 ;
      RECT 2.595 1.440 3.155 1.470 ;
      RECT 2.775 1.470 2.955 1.640 ;
      RECT 2.955 1.470 3.155 1.650 ;
      RECT 2.955 1.650 3.155 2.435 ;
      RECT 3.155 1.650 4.960 1.850 ;
      RECT 1.365 2.435 1.565 2.480 ;
      RECT 2.955 2.435 3.135 2.680 ;
      RECT 3.135 2.435 3.335 2.725 ;
      RECT 1.365 2.480 2.955 2.680 ;
      RECT 5.340 2.605 5.540 2.895 ;
      RECT 5.170 2.650 5.340 2.895 ;
      RECT 1.365 2.680 1.565 2.725 ;
      RECT 5.170 2.895 5.370 3.190 ;
      RECT 0.825 2.945 1.025 2.990 ;
      RECT 2.415 2.945 2.615 3.235 ;
      RECT 3.495 2.945 3.695 2.990 ;
      RECT 0.825 2.990 2.415 3.190 ;
      RECT 3.495 2.990 3.695 3.235 ;
      RECT 3.695 2.990 5.170 3.190 ;
      RECT 0.825 3.190 1.025 3.235 ;
      RECT 3.855 6.215 4.055 6.600 ;
      RECT 1.005 6.385 1.205 6.600 ;
      RECT 1.205 6.430 1.820 6.600 ;
      RECT 5.170 6.555 5.370 6.630 ;
      RECT 1.005 6.600 5.170 6.630 ;
      RECT 1.005 6.630 1.205 6.675 ;
      RECT 1.620 6.630 5.170 6.800 ;
      RECT 5.170 6.630 5.370 6.845 ;
      RECT 2.415 6.800 2.615 7.015 ;
  END
END rmux4_tg
END LIBRARY
