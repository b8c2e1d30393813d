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
    PORT
      LAYER Metal1 ;
        RECT 4.370 0.500 4.530 0.760 ;
        RECT 4.370 0.610 4.530 0.940 ;
        RECT 4.370 0.780 4.530 1.110 ;
        RECT 4.370 0.950 4.530 1.280 ;
        RECT 4.370 1.120 4.530 1.450 ;
        RECT 4.370 1.290 4.530 1.620 ;
        RECT 4.320 1.460 4.580 1.620 ;
        RECT 4.320 2.500 4.580 2.660 ;
        RECT 4.370 2.500 4.530 2.830 ;
        RECT 4.265 2.610 4.425 2.775 ;
        RECT 4.370 2.670 4.530 3.000 ;
        RECT 4.240 2.725 4.405 2.890 ;
        RECT 3.460 2.775 4.275 3.065 ;
        RECT 4.115 2.840 4.530 3.000 ;
    END
  END I0
  PIN I1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.175 0.500 3.335 0.760 ;
        RECT 3.175 0.610 3.335 0.940 ;
        RECT 3.175 0.780 3.335 1.110 ;
        RECT 3.175 0.950 3.335 1.280 ;
        RECT 3.175 1.120 3.335 1.450 ;
        RECT 3.175 1.290 3.335 1.620 ;
        RECT 3.175 1.395 3.905 1.685 ;
    END
  END I1
  PIN I2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.520 0.500 2.680 0.760 ;
        RECT 2.520 0.610 2.680 0.940 ;
        RECT 2.010 0.715 2.865 1.005 ;
    END
  END I2
  PIN I3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.875 0.500 1.035 0.760 ;
        RECT 0.875 0.610 1.035 0.940 ;
        RECT 0.875 0.780 1.035 1.110 ;
        RECT 0.875 0.950 1.035 1.280 ;
        RECT 0.875 1.120 1.035 1.450 ;
        RECT 0.875 1.290 1.035 1.620 ;
        RECT 0.590 1.395 1.475 1.685 ;
    END
  END I3
  PIN S0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 1.290 2.000 1.450 ;
        RECT 1.670 1.290 1.830 1.620 ;
        RECT 1.840 1.290 2.170 1.450 ;
        RECT 2.010 1.290 2.340 1.450 ;
        RECT 2.180 1.290 2.510 1.450 ;
        RECT 2.350 1.290 2.680 1.450 ;
        RECT 2.520 1.290 2.865 1.450 ;
        RECT 2.655 1.290 2.915 1.450 ;
        RECT 1.670 1.460 1.830 1.830 ;
        RECT 1.670 1.670 1.830 1.980 ;
        RECT 1.670 1.820 1.830 2.150 ;
        RECT 1.080 1.990 1.340 2.150 ;
        RECT 1.130 1.990 1.475 2.150 ;
        RECT 1.130 1.990 1.290 2.320 ;
        RECT 1.315 1.990 1.660 2.150 ;
        RECT 1.500 1.990 1.830 2.150 ;
        RECT 1.130 2.160 1.290 2.490 ;
        RECT 1.130 2.330 1.290 2.660 ;
        RECT 1.130 2.500 1.290 2.830 ;
        RECT 0.420 2.605 1.290 2.895 ;
    END
  END S0
  PIN S0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.130 1.670 2.390 1.830 ;
        RECT 2.180 1.670 2.340 1.980 ;
        RECT 2.180 1.820 2.340 2.150 ;
        RECT 2.180 1.990 2.340 2.320 ;
        RECT 2.840 1.990 3.100 2.150 ;
        RECT 2.890 1.990 3.050 2.320 ;
        RECT 2.180 2.095 3.050 2.385 ;
    END
  END S0_N
  PIN S1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.420 4.495 1.290 4.785 ;
        RECT 0.250 4.560 0.580 4.720 ;
        RECT 0.250 4.560 0.410 4.890 ;
        RECT 0.335 4.670 0.495 4.835 ;
        RECT 0.250 4.730 0.410 5.060 ;
        RECT 0.250 4.900 0.410 5.230 ;
        RECT 0.250 5.070 0.410 5.400 ;
        RECT 0.250 5.240 0.410 5.570 ;
        RECT 0.250 5.410 0.410 5.740 ;
        RECT 0.250 5.580 0.410 5.890 ;
        RECT 0.250 5.680 0.410 5.940 ;
    END
  END S1
  PIN S1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.315 6.215 2.170 6.505 ;
        RECT 1.080 6.280 1.340 6.440 ;
        RECT 1.130 6.280 1.475 6.440 ;
    END
  END S1_N
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.745 4.280 3.905 4.880 ;
        RECT 3.745 4.730 3.905 5.060 ;
        RECT 3.745 4.900 3.905 5.230 ;
        RECT 3.745 5.070 3.905 5.400 ;
        RECT 3.175 5.175 3.905 5.465 ;
        RECT 3.175 5.240 3.335 5.570 ;
        RECT 3.175 5.410 3.335 5.740 ;
        RECT 3.175 5.580 3.335 5.890 ;
        RECT 3.175 5.730 3.335 6.100 ;
        RECT 3.175 5.940 3.335 6.270 ;
        RECT 3.175 6.110 3.335 6.440 ;
        RECT 3.175 6.280 3.335 6.610 ;
        RECT 3.175 6.450 3.620 6.610 ;
        RECT 3.460 6.450 3.905 6.610 ;
        RECT 3.745 6.450 3.905 6.780 ;
        RECT 3.745 6.620 3.905 6.950 ;
        RECT 3.745 6.800 3.905 7.060 ;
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
      RECT 1.500 0.500 1.660 0.760 ;
      RECT 3.745 0.500 3.905 0.760 ;
      RECT 0.355 0.585 0.645 0.795 ;
      RECT 1.250 0.585 1.540 0.795 ;
      RECT 3.865 0.585 4.155 0.795 ;
      RECT 0.250 0.610 0.580 0.770 ;
      RECT 0.250 0.610 0.410 0.940 ;
      RECT 1.315 0.610 1.660 0.770 ;
      RECT 3.745 0.610 4.090 0.770 ;
      RECT 0.250 0.780 0.410 1.110 ;
      RECT 0.250 0.950 0.410 1.280 ;
      RECT 0.250 1.120 0.410 1.450 ;
      RECT 0.250 1.290 0.410 1.620 ;
      RECT 0.250 1.460 0.410 1.830 ;
      RECT 0.250 1.670 0.410 1.980 ;
      RECT 0.250 1.820 0.410 2.150 ;
      RECT 4.305 1.965 4.595 2.175 ;
      RECT 0.250 1.990 0.580 2.150 ;
      RECT 0.420 1.990 0.750 2.150 ;
      RECT 0.540 1.990 0.800 2.150 ;
      RECT 4.115 1.990 4.530 2.150 ;
      RECT 4.115 1.990 4.275 2.320 ;
      RECT 4.210 2.080 4.370 2.245 ;
      RECT 3.460 2.160 3.905 2.320 ;
      RECT 3.460 2.160 3.620 2.490 ;
      RECT 3.745 2.160 4.090 2.320 ;
      RECT 3.930 2.160 4.275 2.320 ;
      RECT 3.565 2.245 3.725 2.405 ;
      RECT 3.410 2.330 3.670 2.490 ;
      RECT 1.500 2.670 1.830 2.830 ;
      RECT 1.500 2.670 1.660 3.000 ;
      RECT 1.670 2.670 2.000 2.830 ;
      RECT 1.840 2.670 2.170 2.830 ;
      RECT 2.010 2.670 2.340 2.830 ;
      RECT 2.180 2.670 2.510 2.830 ;
      RECT 2.350 2.670 2.680 2.830 ;
      RECT 2.520 2.670 2.865 2.830 ;
      RECT 2.705 2.670 3.050 2.830 ;
      RECT 2.840 2.670 3.100 2.830 ;
      RECT 1.500 2.840 1.660 3.170 ;
      RECT 1.500 3.010 1.660 3.340 ;
      RECT 1.080 3.180 1.340 3.340 ;
      RECT 1.130 3.180 1.475 3.340 ;
      RECT 1.315 3.180 1.660 3.340 ;
      RECT 2.520 3.780 2.680 4.540 ;
      RECT 4.370 3.780 4.530 4.880 ;
      RECT 1.500 4.280 1.660 4.540 ;
      RECT 3.175 4.280 3.335 4.540 ;
      RECT 1.500 4.390 1.660 4.720 ;
      RECT 3.175 4.390 3.335 4.720 ;
      RECT 1.500 4.560 1.660 4.890 ;
      RECT 2.890 4.560 3.335 4.720 ;
      RECT 2.890 4.560 3.050 4.890 ;
      RECT 2.010 4.680 2.170 4.940 ;
      RECT 2.115 4.705 2.405 4.915 ;
      RECT 1.500 4.730 1.660 5.060 ;
      RECT 2.010 4.730 2.340 4.890 ;
      RECT 2.180 4.730 2.510 4.890 ;
      RECT 2.350 4.730 2.680 4.890 ;
      RECT 2.520 4.730 2.865 4.890 ;
      RECT 2.705 4.730 3.050 4.890 ;
      RECT 1.500 4.900 1.660 5.230 ;
      RECT 0.590 5.020 0.750 5.280 ;
      RECT 0.590 5.070 0.750 5.400 ;
      RECT 1.500 5.070 1.660 5.400 ;
      RECT 2.705 5.190 2.865 5.450 ;
      RECT 4.115 5.190 4.275 5.450 ;
      RECT 0.590 5.240 0.750 5.570 ;
      RECT 1.500 5.240 1.830 5.400 ;
      RECT 1.500 5.240 1.660 5.570 ;
      RECT 1.670 5.240 2.000 5.400 ;
      RECT 1.840 5.240 2.170 5.400 ;
      RECT 2.010 5.240 2.340 5.400 ;
      RECT 2.180 5.240 2.510 5.400 ;
      RECT 2.350 5.240 2.680 5.400 ;
      RECT 2.520 5.240 2.865 5.400 ;
      RECT 4.115 5.240 4.275 5.570 ;
      RECT 1.345 5.315 1.510 5.480 ;
      RECT 1.065 5.385 1.355 5.595 ;
      RECT 0.590 5.410 0.750 5.740 ;
      RECT 1.130 5.410 1.475 5.570 ;
      RECT 1.315 5.410 1.660 5.570 ;
      RECT 4.115 5.410 4.275 5.740 ;
      RECT 0.590 5.580 0.750 5.890 ;
      RECT 4.115 5.580 4.275 5.890 ;
      RECT 2.495 5.665 2.705 5.955 ;
      RECT 0.590 5.730 0.750 6.100 ;
      RECT 2.520 5.730 2.680 6.100 ;
      RECT 4.115 5.730 4.275 6.100 ;
      RECT 4.050 5.915 4.340 6.125 ;
      RECT 0.590 5.940 0.750 6.270 ;
      RECT 2.520 5.940 2.680 6.270 ;
      RECT 4.115 5.940 4.275 6.270 ;
      RECT 0.590 6.110 0.750 6.440 ;
      RECT 2.520 6.110 2.680 6.440 ;
      RECT 3.695 6.110 3.955 6.270 ;
      RECT 3.745 6.110 4.090 6.270 ;
      RECT 3.930 6.110 4.275 6.270 ;
      RECT 0.420 6.280 0.750 6.440 ;
      RECT 0.420 6.280 0.580 6.610 ;
      RECT 2.520 6.280 2.680 6.610 ;
      RECT 0.420 6.450 0.580 6.780 ;
      RECT 2.520 6.450 2.680 6.780 ;
      RECT 0.250 6.620 0.580 6.780 ;
      RECT 0.250 6.620 0.410 6.950 ;
      RECT 2.520 6.620 2.680 6.950 ;
      RECT 0.810 6.745 1.100 7.060 ;
      RECT 0.810 6.765 1.100 6.975 ;
      RECT 1.500 6.790 1.830 6.950 ;
      RECT 1.670 6.790 2.000 6.950 ;
      RECT 1.840 6.790 2.170 6.950 ;
      RECT 1.960 6.790 2.220 6.950 ;
      RECT 0.250 6.800 0.410 7.060 ;
      RECT 0.875 6.800 1.035 7.060 ;
      RECT 1.500 6.800 1.660 7.060 ;
      RECT 2.520 6.800 2.680 7.060 ;
      RECT 3.175 6.800 3.335 7.560 ;
    LAYER Metal2 ;
      RECT 0.400 0.545 0.600 0.835 ;
      RECT 1.295 0.545 1.495 0.835 ;
      RECT 3.910 0.545 4.110 0.835 ;
      RECT 0.400 0.590 0.770 0.790 ;
      RECT 0.570 0.590 1.055 0.790 ;
      RECT 0.855 0.590 1.310 0.790 ;
      RECT 1.110 0.590 1.495 0.790 ;
      RECT 3.910 0.590 4.110 0.960 ;
      RECT 3.910 0.760 4.295 0.960 ;
      RECT 4.095 0.760 4.295 1.130 ;
      RECT 4.095 0.930 4.550 1.130 ;
      RECT 4.350 0.930 4.550 1.300 ;
      RECT 4.350 1.100 4.550 1.470 ;
      RECT 4.350 1.270 4.550 1.640 ;
      RECT 4.350 1.440 4.550 1.850 ;
      RECT 4.350 1.650 4.550 2.000 ;
      RECT 4.350 1.800 4.550 2.170 ;
      RECT 4.350 1.925 4.550 2.215 ;
      RECT 2.160 4.665 2.360 4.955 ;
      RECT 2.160 4.710 2.530 4.910 ;
      RECT 2.330 4.710 2.530 5.080 ;
      RECT 2.330 4.880 2.530 5.250 ;
      RECT 2.330 5.050 2.530 5.420 ;
      RECT 2.330 5.220 2.530 5.590 ;
      RECT 1.110 5.345 1.310 5.635 ;
      RECT 1.110 5.390 1.310 5.760 ;
      RECT 2.330 5.390 2.700 5.590 ;
      RECT 2.500 5.390 2.700 5.760 ;
      RECT 0.855 5.560 1.310 5.760 ;
      RECT 0.855 5.560 1.055 5.910 ;
      RECT 2.500 5.560 2.700 5.910 ;
      RECT 2.500 5.665 2.700 5.955 ;
      RECT 0.570 5.710 1.055 5.910 ;
      RECT 0.570 5.710 0.770 6.120 ;
      RECT 2.500 5.710 2.885 5.910 ;
      RECT 2.685 5.710 2.885 6.120 ;
      RECT 4.095 5.875 4.295 6.165 ;
      RECT 0.570 5.920 0.770 6.290 ;
      RECT 2.685 5.920 3.070 6.120 ;
      RECT 2.870 5.920 3.355 6.120 ;
      RECT 3.155 5.920 3.640 6.120 ;
      RECT 3.440 5.920 3.925 6.120 ;
      RECT 3.725 5.920 4.110 6.120 ;
      RECT 3.910 5.920 4.295 6.120 ;
      RECT 0.570 6.090 0.770 6.460 ;
      RECT 0.570 6.260 0.770 6.630 ;
      RECT 0.570 6.430 0.770 6.800 ;
      RECT 0.570 6.600 0.770 6.970 ;
      RECT 0.710 6.645 0.915 6.850 ;
      RECT 0.855 6.725 1.055 7.015 ;
      RECT 0.570 6.770 1.055 6.970 ;
  END
END rmux4_lr
END LIBRARY
