VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO rmux4_lr
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rmux4_lr 0 0 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE GlueSite ;
  PIN I0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1224 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.370 0.500 4.530 1.460 ;
        RECT 4.320 1.460 4.580 1.620 ;
        RECT 4.320 2.500 4.580 2.610 ;
        RECT 4.265 2.610 4.580 2.660 ;
        RECT 4.265 2.660 4.530 2.725 ;
        RECT 4.240 2.725 4.530 2.775 ;
        RECT 3.460 2.775 4.275 3.065 ;
        RECT 4.275 2.775 4.530 3.000 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1332 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 0.500 3.335 1.395 ;
        RECT 3.175 1.395 3.905 1.685 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2142 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 0.500 2.680 0.715 ;
        RECT 2.010 0.715 2.865 1.005 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1224 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 0.500 1.035 1.395 ;
        RECT 0.590 1.395 1.475 1.685 ;
    END
  END I3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 1.290 1.830 1.990 ;
        RECT 1.830 1.290 2.915 1.450 ;
        RECT 1.080 1.990 1.830 2.150 ;
        RECT 1.130 2.150 1.290 2.605 ;
        RECT 0.420 2.605 1.290 2.895 ;
    END
  END S0
  PIN S0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.130 1.670 2.390 1.830 ;
        RECT 2.180 1.830 2.340 2.095 ;
        RECT 2.840 1.990 3.050 2.095 ;
        RECT 3.050 1.990 3.100 2.150 ;
        RECT 2.180 2.095 3.050 2.385 ;
    END
  END S0_N
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0468 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 4.495 1.290 4.785 ;
        RECT 0.250 4.560 0.420 4.785 ;
        RECT 0.250 4.785 0.495 4.835 ;
        RECT 0.250 4.835 0.410 5.940 ;
    END
  END S1
  PIN S1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0468 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 6.215 2.170 6.505 ;
        RECT 1.080 6.280 1.315 6.440 ;
    END
  END S1_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4392 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 4.280 3.905 5.175 ;
        RECT 3.175 5.175 3.905 5.465 ;
        RECT 3.175 5.465 3.335 6.610 ;
        RECT 3.335 6.450 3.905 6.610 ;
        RECT 3.745 6.610 3.905 7.060 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.000 7.340 4.800 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.500 0.500 1.540 0.795 ;
      RECT 1.540 0.500 1.660 0.770 ;
      RECT 3.745 0.500 3.865 0.770 ;
      RECT 3.865 0.500 3.905 0.795 ;
      RECT 0.355 0.585 0.645 0.795 ;
      RECT 1.250 0.585 1.500 0.795 ;
      RECT 3.905 0.585 4.155 0.795 ;
      RECT 0.250 0.610 0.355 0.795 ;
      RECT 0.250 0.795 0.410 1.990 ;
      RECT 4.305 1.965 4.370 2.245 ;
      RECT 4.370 1.965 4.595 2.175 ;
      RECT 0.250 1.990 0.800 2.150 ;
      RECT 4.115 1.990 4.305 2.245 ;
      RECT 3.460 2.160 4.115 2.245 ;
      RECT 3.460 2.245 3.670 2.490 ;
      RECT 3.670 2.245 3.725 2.405 ;
      RECT 3.725 2.245 4.275 2.320 ;
      RECT 3.410 2.330 3.460 2.490 ;
      RECT 1.500 2.670 1.660 3.180 ;
      RECT 1.660 2.670 3.100 2.830 ;
      RECT 1.080 3.180 1.660 3.340 ;
      RECT 2.520 3.780 2.680 4.540 ;
      RECT 4.370 3.780 4.530 4.880 ;
      RECT 1.500 4.280 1.660 5.240 ;
      RECT 3.175 4.280 3.335 4.720 ;
      RECT 2.890 4.560 3.175 4.720 ;
      RECT 2.010 4.680 2.170 4.730 ;
      RECT 2.170 4.705 2.405 4.730 ;
      RECT 2.890 4.720 3.050 4.890 ;
      RECT 2.010 4.730 2.170 4.940 ;
      RECT 2.170 4.730 2.405 4.915 ;
      RECT 2.405 4.730 2.890 4.890 ;
      RECT 0.590 5.020 0.750 6.280 ;
      RECT 2.705 5.190 2.865 5.315 ;
      RECT 4.115 5.190 4.275 5.915 ;
      RECT 1.500 5.240 2.705 5.315 ;
      RECT 1.345 5.315 2.865 5.385 ;
      RECT 1.065 5.385 2.705 5.400 ;
      RECT 2.705 5.385 2.865 5.450 ;
      RECT 1.065 5.400 1.355 5.595 ;
      RECT 1.355 5.400 1.660 5.570 ;
      RECT 2.495 5.665 2.705 5.955 ;
      RECT 4.050 5.915 4.340 6.125 ;
      RECT 2.520 5.955 2.680 7.060 ;
      RECT 3.695 6.110 4.050 6.270 ;
      RECT 4.050 6.125 4.275 6.270 ;
      RECT 0.420 6.280 0.750 6.440 ;
      RECT 0.420 6.440 0.580 6.620 ;
      RECT 0.250 6.620 0.580 6.780 ;
      RECT 0.810 6.745 1.100 7.060 ;
      RECT 0.250 6.780 0.410 7.060 ;
      RECT 1.500 6.790 1.660 7.060 ;
      RECT 1.660 6.790 2.220 6.950 ;
      RECT 3.175 6.800 3.335 7.560 ;
    LAYER Metal2 ;
      RECT 0.400 0.545 0.600 0.590 ;
      RECT 1.295 0.545 1.495 0.835 ;
      RECT 3.910 0.545 4.110 0.760 ;
      RECT 0.400 0.590 1.295 0.790 ;
      RECT 3.910 0.760 4.295 0.960 ;
      RECT 0.400 0.790 0.600 0.835 ;
      RECT 4.295 0.930 4.550 1.130 ;
      RECT 4.095 0.960 4.295 1.130 ;
      RECT 4.350 1.130 4.550 2.215 ;
      RECT 2.160 4.665 2.360 4.955 ;
      RECT 2.360 4.710 2.530 4.955 ;
      RECT 2.330 4.955 2.530 5.390 ;
      RECT 1.110 5.345 1.310 5.760 ;
      RECT 2.330 5.390 2.700 5.590 ;
      RECT 0.855 5.560 1.110 5.760 ;
      RECT 2.500 5.590 2.700 5.920 ;
      RECT 0.570 5.710 0.855 5.910 ;
      RECT 2.700 5.710 2.885 5.920 ;
      RECT 0.855 5.760 1.055 5.910 ;
      RECT 4.095 5.875 4.295 5.955 ;
      RECT 0.570 5.910 0.770 6.645 ;
      RECT 2.500 5.920 4.095 5.955 ;
      RECT 2.685 5.955 4.095 6.120 ;
      RECT 4.095 5.955 4.295 6.165 ;
      RECT 0.570 6.645 0.915 6.725 ;
      RECT 0.570 6.725 0.855 6.970 ;
      RECT 0.855 6.725 1.055 7.015 ;
  END
END rmux4_lr
END LIBRARY
