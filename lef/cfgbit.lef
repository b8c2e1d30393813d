VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cfgbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cfgbit 0 0 ;
  SIZE 4.320 BY 7.560 ;
  SYMMETRY X Y ;
  SITE GlueSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.350 1.670 2.680 1.830 ;
        RECT 2.350 1.670 2.510 1.980 ;
        RECT 2.470 1.670 2.730 1.830 ;
        RECT 2.350 1.820 2.510 2.150 ;
        RECT 2.350 1.990 2.510 2.320 ;
        RECT 2.350 2.095 3.135 2.385 ;
        RECT 2.350 2.160 2.510 2.490 ;
        RECT 2.350 2.330 2.510 2.660 ;
        RECT 2.350 2.500 2.510 2.830 ;
        RECT 2.350 2.620 2.510 2.880 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.290 0.715 1.450 ;
        RECT 0.505 1.290 0.665 1.620 ;
        RECT 0.505 1.460 0.665 1.830 ;
        RECT 0.505 1.670 0.665 1.980 ;
        RECT 0.505 1.820 0.665 2.150 ;
        RECT 0.505 1.990 0.665 2.320 ;
        RECT 0.630 2.045 0.795 2.210 ;
        RECT 0.760 2.095 1.490 2.385 ;
        RECT 0.505 2.160 0.920 2.320 ;
        RECT 0.760 2.160 0.920 2.490 ;
        RECT 0.760 2.330 0.920 2.660 ;
        RECT 0.760 2.500 0.920 2.830 ;
        RECT 0.760 2.670 0.920 3.000 ;
        RECT 0.760 2.840 0.920 3.170 ;
        RECT 0.760 3.010 0.920 3.340 ;
        RECT 0.710 3.180 0.970 3.340 ;
        RECT 0.995 5.730 1.255 5.890 ;
        RECT 1.045 5.730 1.490 5.890 ;
        RECT 1.330 5.730 1.660 5.890 ;
        RECT 1.500 5.730 1.830 5.890 ;
        RECT 1.670 5.730 2.000 5.890 ;
        RECT 1.840 5.730 2.170 5.890 ;
        RECT 2.010 5.730 2.340 5.890 ;
        RECT 2.180 5.730 2.510 5.890 ;
        RECT 2.350 5.730 2.680 5.890 ;
        RECT 2.520 5.730 2.850 5.890 ;
        RECT 2.690 5.730 2.850 6.100 ;
        RECT 2.690 5.940 2.850 6.270 ;
        RECT 2.690 6.110 3.135 6.270 ;
        RECT 2.925 6.110 3.185 6.270 ;
    END
  END WE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 4.280 0.410 4.540 ;
        RECT 0.250 4.390 0.410 4.720 ;
        RECT 0.250 4.560 0.410 4.890 ;
        RECT 0.250 4.730 0.410 5.060 ;
        RECT 0.250 4.900 0.410 5.230 ;
        RECT 0.250 5.070 0.410 5.400 ;
        RECT 0.760 5.175 1.490 5.465 ;
        RECT 0.250 5.240 0.665 5.400 ;
        RECT 0.250 5.240 0.410 5.570 ;
        RECT 0.505 5.240 0.920 5.400 ;
        RECT 0.250 5.410 0.410 5.740 ;
        RECT 0.250 5.580 0.410 5.890 ;
        RECT 0.185 5.705 0.475 5.915 ;
        RECT 0.185 6.595 0.475 6.805 ;
        RECT 0.250 6.620 0.410 6.950 ;
        RECT 0.250 6.800 0.410 7.060 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 0.500 2.170 0.760 ;
        RECT 2.010 0.610 2.170 0.940 ;
        RECT 2.010 0.780 2.170 1.110 ;
        RECT 1.670 0.885 2.510 1.175 ;
        RECT 1.840 0.950 2.000 1.280 ;
        RECT 1.840 1.120 2.000 1.450 ;
        RECT 1.840 1.290 2.000 1.620 ;
        RECT 1.840 1.460 2.000 1.830 ;
        RECT 1.840 1.670 2.000 1.980 ;
        RECT 1.840 1.820 2.000 2.150 ;
        RECT 1.840 1.990 2.000 2.320 ;
        RECT 1.840 2.160 2.000 2.490 ;
        RECT 1.840 2.330 2.000 2.660 ;
        RECT 1.840 2.500 2.000 2.830 ;
        RECT 1.500 2.670 1.830 2.830 ;
        RECT 1.500 2.670 1.660 3.000 ;
        RECT 1.670 2.670 2.000 2.830 ;
        RECT 1.500 2.840 1.660 3.170 ;
        RECT 1.330 3.010 1.660 3.170 ;
        RECT 1.330 3.020 1.490 3.280 ;
    END
  END Q_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.000 7.340 4.320 7.780 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.330 0.000 1.490 0.760 ;
      RECT 3.230 0.000 3.390 0.760 ;
      RECT 0.250 0.500 0.410 1.100 ;
      RECT 2.690 0.500 2.850 0.760 ;
      RECT 3.770 0.500 3.930 1.100 ;
      RECT 2.690 0.610 2.850 0.940 ;
      RECT 2.690 0.780 2.850 1.110 ;
      RECT 0.250 0.950 0.665 1.110 ;
      RECT 0.505 0.950 0.920 1.110 ;
      RECT 0.760 0.950 1.205 1.110 ;
      RECT 1.045 0.950 1.490 1.110 ;
      RECT 1.330 0.950 1.490 1.280 ;
      RECT 2.690 0.950 3.135 1.110 ;
      RECT 2.975 0.950 3.390 1.110 ;
      RECT 3.230 0.950 3.390 1.280 ;
      RECT 3.770 0.950 3.930 1.280 ;
      RECT 1.330 1.120 1.490 1.450 ;
      RECT 3.230 1.120 3.390 1.450 ;
      RECT 3.770 1.120 3.930 1.450 ;
      RECT 1.330 1.290 1.490 1.620 ;
      RECT 3.230 1.290 3.390 1.620 ;
      RECT 3.770 1.290 3.930 1.620 ;
      RECT 1.415 1.355 1.575 1.515 ;
      RECT 1.500 1.410 1.660 1.670 ;
      RECT 3.165 1.435 3.455 1.645 ;
      RECT 1.330 1.460 1.660 1.620 ;
      RECT 3.770 1.460 3.930 1.830 ;
      RECT 3.770 1.670 3.930 1.980 ;
      RECT 3.770 1.820 3.930 2.150 ;
      RECT 3.770 1.990 3.930 2.320 ;
      RECT 3.770 2.160 3.930 2.490 ;
      RECT 3.770 2.330 3.930 2.660 ;
      RECT 0.200 2.500 0.460 2.660 ;
      RECT 0.250 2.500 0.410 2.830 ;
      RECT 3.770 2.500 3.930 2.830 ;
      RECT 0.250 2.670 0.410 3.000 ;
      RECT 3.770 2.670 3.930 3.000 ;
      RECT 0.250 2.840 0.410 3.170 ;
      RECT 3.770 2.840 3.930 3.170 ;
      RECT 0.185 2.985 0.475 3.195 ;
      RECT 2.910 2.985 3.200 3.195 ;
      RECT 2.690 3.010 3.135 3.170 ;
      RECT 3.515 3.010 3.930 3.170 ;
      RECT 3.515 3.010 3.675 3.340 ;
      RECT 2.010 3.020 2.170 3.780 ;
      RECT 2.690 3.020 2.850 3.280 ;
      RECT 3.620 3.095 3.780 3.255 ;
      RECT 2.800 3.100 2.960 3.265 ;
      RECT 3.465 3.180 3.725 3.340 ;
      RECT 0.760 3.780 0.920 4.540 ;
      RECT 2.010 3.780 2.170 4.540 ;
      RECT 3.465 4.220 3.725 4.380 ;
      RECT 3.515 4.220 3.675 4.550 ;
      RECT 1.330 4.280 1.490 4.540 ;
      RECT 2.690 4.280 2.850 4.540 ;
      RECT 1.435 4.365 1.725 4.575 ;
      RECT 1.330 4.390 1.660 4.550 ;
      RECT 2.350 4.390 2.680 4.550 ;
      RECT 2.350 4.390 2.510 4.720 ;
      RECT 2.520 4.390 2.850 4.550 ;
      RECT 3.515 4.390 3.675 4.720 ;
      RECT 2.350 4.560 2.510 4.890 ;
      RECT 3.515 4.560 3.675 4.890 ;
      RECT 1.840 4.730 2.170 4.890 ;
      RECT 1.840 4.730 2.000 5.060 ;
      RECT 2.010 4.730 2.340 4.890 ;
      RECT 2.180 4.730 2.510 4.890 ;
      RECT 2.690 4.730 3.135 4.890 ;
      RECT 2.690 4.730 2.850 5.060 ;
      RECT 2.925 4.730 3.185 4.890 ;
      RECT 3.515 4.730 3.675 5.060 ;
      RECT 1.840 4.900 2.000 5.230 ;
      RECT 2.690 4.900 2.850 5.230 ;
      RECT 3.515 4.900 3.675 5.230 ;
      RECT 1.755 4.965 1.915 5.125 ;
      RECT 1.670 5.020 1.830 5.280 ;
      RECT 1.670 5.070 2.000 5.230 ;
      RECT 2.350 5.070 2.680 5.230 ;
      RECT 2.350 5.070 2.510 5.400 ;
      RECT 2.520 5.070 2.850 5.230 ;
      RECT 3.515 5.070 3.675 5.400 ;
      RECT 2.285 5.215 2.575 5.425 ;
      RECT 2.300 5.240 2.560 5.400 ;
      RECT 3.515 5.240 3.675 5.570 ;
      RECT 3.515 5.410 3.675 5.740 ;
      RECT 3.515 5.580 3.675 5.890 ;
      RECT 3.515 5.730 3.675 6.100 ;
      RECT 3.515 5.940 3.675 6.270 ;
      RECT 0.455 6.110 0.715 6.270 ;
      RECT 0.505 6.110 0.920 6.270 ;
      RECT 0.760 6.110 1.205 6.270 ;
      RECT 1.045 6.110 1.490 6.270 ;
      RECT 1.330 6.110 1.660 6.270 ;
      RECT 1.500 6.110 1.830 6.270 ;
      RECT 1.620 6.110 1.880 6.270 ;
      RECT 1.670 6.110 2.000 6.270 ;
      RECT 1.840 6.110 2.000 6.440 ;
      RECT 3.515 6.110 3.675 6.440 ;
      RECT 1.840 6.280 2.170 6.440 ;
      RECT 2.010 6.280 2.340 6.440 ;
      RECT 2.180 6.280 2.510 6.440 ;
      RECT 2.350 6.280 2.510 6.610 ;
      RECT 3.515 6.280 3.675 6.610 ;
      RECT 2.350 6.450 2.510 6.780 ;
      RECT 3.230 6.450 3.675 6.610 ;
      RECT 3.230 6.460 3.390 7.060 ;
      RECT 1.435 6.595 1.725 6.805 ;
      RECT 1.330 6.620 1.660 6.780 ;
      RECT 1.330 6.620 1.490 6.950 ;
      RECT 2.350 6.620 2.510 6.950 ;
      RECT 2.350 6.790 2.680 6.950 ;
      RECT 2.520 6.790 2.850 6.950 ;
      RECT 0.760 6.800 0.920 7.560 ;
      RECT 1.330 6.800 1.490 7.060 ;
      RECT 2.010 6.800 2.170 7.560 ;
      RECT 2.690 6.800 2.850 7.060 ;
    LAYER Metal2 ;
      RECT 3.210 1.395 3.410 1.685 ;
      RECT 3.210 1.440 3.695 1.640 ;
      RECT 3.495 1.440 3.950 1.640 ;
      RECT 3.750 1.440 3.950 1.850 ;
      RECT 3.750 1.650 3.950 2.000 ;
      RECT 3.750 1.800 3.950 2.170 ;
      RECT 3.750 1.970 3.950 2.340 ;
      RECT 3.750 2.140 3.950 2.510 ;
      RECT 3.750 2.310 3.950 2.680 ;
      RECT 3.750 2.480 3.950 2.850 ;
      RECT 3.495 2.650 3.950 2.850 ;
      RECT 3.495 2.650 3.695 3.020 ;
      RECT 2.955 2.820 3.410 3.020 ;
      RECT 2.955 2.820 3.155 3.190 ;
      RECT 3.210 2.820 3.695 3.020 ;
      RECT 0.230 2.945 0.430 3.235 ;
      RECT 2.955 2.945 3.155 3.235 ;
      RECT 0.230 2.990 0.685 3.190 ;
      RECT 0.485 2.990 0.940 3.190 ;
      RECT 0.740 2.990 1.225 3.190 ;
      RECT 1.025 2.990 1.510 3.190 ;
      RECT 1.310 2.990 1.680 3.190 ;
      RECT 1.480 2.990 1.850 3.190 ;
      RECT 1.650 2.990 2.020 3.190 ;
      RECT 1.820 2.990 2.190 3.190 ;
      RECT 1.990 2.990 2.360 3.190 ;
      RECT 2.160 2.990 2.530 3.190 ;
      RECT 2.330 2.990 2.700 3.190 ;
      RECT 2.500 2.990 2.870 3.190 ;
      RECT 2.670 2.990 3.155 3.190 ;
      RECT 1.480 4.325 1.680 4.615 ;
      RECT 1.480 4.370 1.680 4.740 ;
      RECT 1.480 4.540 1.850 4.740 ;
      RECT 1.650 4.540 1.850 4.910 ;
      RECT 1.650 4.710 2.020 4.910 ;
      RECT 1.820 4.710 2.190 4.910 ;
      RECT 1.990 4.710 2.190 5.080 ;
      RECT 1.990 4.880 2.190 5.250 ;
      RECT 1.990 5.050 2.190 5.420 ;
      RECT 2.160 5.095 2.360 5.300 ;
      RECT 2.330 5.175 2.530 5.465 ;
      RECT 1.990 5.220 2.360 5.420 ;
      RECT 1.990 5.220 2.190 5.590 ;
      RECT 2.160 5.220 2.530 5.420 ;
      RECT 2.160 5.340 2.360 5.545 ;
      RECT 1.990 5.390 2.190 5.760 ;
      RECT 1.990 5.560 2.190 5.910 ;
      RECT 0.230 5.665 0.430 5.955 ;
      RECT 0.230 5.710 0.430 6.120 ;
      RECT 1.820 5.710 2.190 5.910 ;
      RECT 1.820 5.710 2.020 6.120 ;
      RECT 0.230 5.920 0.430 6.290 ;
      RECT 1.480 5.920 1.850 6.120 ;
      RECT 1.480 5.920 1.680 6.290 ;
      RECT 1.650 5.920 2.020 6.120 ;
      RECT 0.230 6.090 0.430 6.460 ;
      RECT 1.480 6.090 1.680 6.460 ;
      RECT 0.230 6.260 0.430 6.630 ;
      RECT 1.480 6.260 1.680 6.630 ;
      RECT 0.230 6.430 0.430 6.800 ;
      RECT 1.480 6.430 1.680 6.800 ;
      RECT 0.230 6.555 0.430 6.845 ;
      RECT 1.480 6.555 1.680 6.845 ;
  END
END cfgbit
END LIBRARY
