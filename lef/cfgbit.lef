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
        RECT 2.350 1.460 3.135 1.620 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 1.670 1.205 1.830 ;
    END
  END WE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 4.730 1.205 4.890 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.670 0.440 2.510 0.600 ;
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
      RECT 2.010 0.500 2.170 0.760 ;
      RECT 2.690 0.500 2.850 0.760 ;
      RECT 3.770 0.500 3.930 1.100 ;
      RECT 2.010 0.610 2.170 0.940 ;
      RECT 2.690 0.610 2.850 0.940 ;
      RECT 0.695 0.755 0.985 0.965 ;
      RECT 2.625 0.755 2.915 0.965 ;
      RECT 0.250 0.780 0.665 0.940 ;
      RECT 0.505 0.780 0.920 0.940 ;
      RECT 2.010 0.780 2.170 1.110 ;
      RECT 2.010 0.950 2.170 1.280 ;
      RECT 3.770 0.950 3.930 1.280 ;
      RECT 2.010 1.120 2.170 1.450 ;
      RECT 3.770 1.120 3.930 1.450 ;
      RECT 1.265 1.265 1.555 1.475 ;
      RECT 0.455 1.290 0.715 1.450 ;
      RECT 0.505 1.290 0.665 1.620 ;
      RECT 0.995 1.290 1.255 1.450 ;
      RECT 1.045 1.290 1.490 1.450 ;
      RECT 2.010 1.290 2.170 1.620 ;
      RECT 3.770 1.290 3.930 1.620 ;
      RECT 2.350 1.410 2.510 1.670 ;
      RECT 0.505 1.460 0.665 1.830 ;
      RECT 1.840 1.460 2.170 1.620 ;
      RECT 1.840 1.460 2.000 1.830 ;
      RECT 2.925 1.460 3.185 1.620 ;
      RECT 3.770 1.460 3.930 1.830 ;
      RECT 0.760 1.670 0.920 1.980 ;
      RECT 1.840 1.670 2.000 1.980 ;
      RECT 3.770 1.670 3.930 1.980 ;
      RECT 0.760 1.820 0.920 2.150 ;
      RECT 1.840 1.820 2.000 2.150 ;
      RECT 3.770 1.820 3.930 2.150 ;
      RECT 2.455 1.965 2.745 2.175 ;
      RECT 0.760 1.990 0.920 2.320 ;
      RECT 1.330 1.990 1.660 2.150 ;
      RECT 1.330 1.990 1.490 2.320 ;
      RECT 1.500 1.990 1.830 2.150 ;
      RECT 1.670 1.990 2.000 2.150 ;
      RECT 2.520 1.990 2.680 2.320 ;
      RECT 3.770 1.990 3.930 2.320 ;
      RECT 0.760 2.160 0.920 2.490 ;
      RECT 1.330 2.160 1.490 2.490 ;
      RECT 2.520 2.160 2.680 2.490 ;
      RECT 3.770 2.160 3.930 2.490 ;
      RECT 0.760 2.330 0.920 2.660 ;
      RECT 1.330 2.330 1.490 2.660 ;
      RECT 2.520 2.330 2.680 2.660 ;
      RECT 3.770 2.330 3.930 2.660 ;
      RECT 1.815 2.435 2.025 2.725 ;
      RECT 1.670 2.450 1.830 2.710 ;
      RECT 2.910 2.475 3.200 2.685 ;
      RECT 0.760 2.500 0.920 2.830 ;
      RECT 1.330 2.500 1.490 2.830 ;
      RECT 1.670 2.500 2.000 2.660 ;
      RECT 2.520 2.500 2.680 2.830 ;
      RECT 2.975 2.500 3.135 2.830 ;
      RECT 3.770 2.500 3.930 2.830 ;
      RECT 2.975 2.620 3.135 2.880 ;
      RECT 0.760 2.670 0.920 3.000 ;
      RECT 1.330 2.670 1.490 3.000 ;
      RECT 2.520 2.670 2.680 3.000 ;
      RECT 3.770 2.670 3.930 3.000 ;
      RECT 0.760 2.840 0.920 3.170 ;
      RECT 1.330 2.840 1.490 3.170 ;
      RECT 2.520 2.840 2.680 3.170 ;
      RECT 3.770 2.840 3.930 3.170 ;
      RECT 0.760 3.010 0.920 3.340 ;
      RECT 2.520 3.010 2.850 3.170 ;
      RECT 3.515 3.010 3.930 3.170 ;
      RECT 3.515 3.010 3.675 3.340 ;
      RECT 1.330 3.020 1.490 3.280 ;
      RECT 2.010 3.020 2.170 3.780 ;
      RECT 2.690 3.020 2.850 3.280 ;
      RECT 3.620 3.095 3.780 3.255 ;
      RECT 0.710 3.180 0.970 3.340 ;
      RECT 3.465 3.180 3.725 3.340 ;
      RECT 0.760 3.780 0.920 4.540 ;
      RECT 2.010 3.780 2.170 4.540 ;
      RECT 3.465 4.220 3.725 4.380 ;
      RECT 3.515 4.220 3.675 4.550 ;
      RECT 0.250 4.280 0.410 4.540 ;
      RECT 1.330 4.280 1.490 4.540 ;
      RECT 2.690 4.280 2.850 4.540 ;
      RECT 0.250 4.390 0.410 4.720 ;
      RECT 1.330 4.390 1.660 4.550 ;
      RECT 1.500 4.390 1.660 4.720 ;
      RECT 2.690 4.390 2.850 4.720 ;
      RECT 3.515 4.390 3.675 4.720 ;
      RECT 0.250 4.560 0.410 4.890 ;
      RECT 1.500 4.560 1.660 4.890 ;
      RECT 2.690 4.560 2.850 4.890 ;
      RECT 3.515 4.560 3.675 4.890 ;
      RECT 2.350 4.680 2.510 4.940 ;
      RECT 0.185 4.705 0.475 4.915 ;
      RECT 1.500 4.730 1.830 4.890 ;
      RECT 1.670 4.730 2.000 4.890 ;
      RECT 1.840 4.730 2.170 4.890 ;
      RECT 2.010 4.730 2.340 4.890 ;
      RECT 2.180 4.730 2.510 4.890 ;
      RECT 2.690 4.730 2.850 5.060 ;
      RECT 3.515 4.730 3.675 5.060 ;
      RECT 2.690 4.900 2.850 5.230 ;
      RECT 3.515 4.900 3.675 5.230 ;
      RECT 0.995 5.070 1.255 5.230 ;
      RECT 1.045 5.070 1.205 5.400 ;
      RECT 2.690 5.070 2.850 5.400 ;
      RECT 3.515 5.070 3.675 5.400 ;
      RECT 1.045 5.240 1.205 5.570 ;
      RECT 1.620 5.240 1.880 5.400 ;
      RECT 1.670 5.240 2.000 5.400 ;
      RECT 1.840 5.240 2.170 5.400 ;
      RECT 2.010 5.240 2.340 5.400 ;
      RECT 2.180 5.240 2.510 5.400 ;
      RECT 2.350 5.240 2.680 5.400 ;
      RECT 2.520 5.240 2.850 5.400 ;
      RECT 2.690 5.240 2.850 5.570 ;
      RECT 3.515 5.240 3.675 5.570 ;
      RECT 2.625 5.385 2.915 5.595 ;
      RECT 1.045 5.410 1.205 5.740 ;
      RECT 3.515 5.410 3.675 5.740 ;
      RECT 1.045 5.580 1.205 5.890 ;
      RECT 3.515 5.580 3.675 5.890 ;
      RECT 0.185 5.705 0.475 5.915 ;
      RECT 0.250 5.730 0.410 6.100 ;
      RECT 1.045 5.730 1.490 5.890 ;
      RECT 1.330 5.730 1.660 5.890 ;
      RECT 1.500 5.730 1.830 5.890 ;
      RECT 1.670 5.730 2.000 5.890 ;
      RECT 1.840 5.730 2.170 5.890 ;
      RECT 2.010 5.730 2.340 5.890 ;
      RECT 2.180 5.730 2.340 6.100 ;
      RECT 3.515 5.730 3.675 6.100 ;
      RECT 2.975 5.890 3.135 6.150 ;
      RECT 0.250 5.940 0.410 6.270 ;
      RECT 2.180 5.940 2.510 6.100 ;
      RECT 2.350 5.940 2.680 6.100 ;
      RECT 2.520 5.940 2.850 6.100 ;
      RECT 2.690 5.940 3.135 6.100 ;
      RECT 3.515 5.940 3.675 6.270 ;
      RECT 0.250 6.110 0.410 6.440 ;
      RECT 0.710 6.110 0.970 6.270 ;
      RECT 0.760 6.110 1.205 6.270 ;
      RECT 1.045 6.110 1.490 6.270 ;
      RECT 1.330 6.110 1.660 6.270 ;
      RECT 1.500 6.110 1.830 6.270 ;
      RECT 1.620 6.110 1.880 6.270 ;
      RECT 3.515 6.110 3.675 6.440 ;
      RECT 0.250 6.280 0.410 6.610 ;
      RECT 3.515 6.280 3.675 6.610 ;
      RECT 2.665 6.385 2.875 6.675 ;
      RECT 0.250 6.450 0.410 6.780 ;
      RECT 1.330 6.450 1.660 6.610 ;
      RECT 1.330 6.450 1.490 6.780 ;
      RECT 1.500 6.450 1.830 6.610 ;
      RECT 1.670 6.450 2.000 6.610 ;
      RECT 1.840 6.450 2.170 6.610 ;
      RECT 2.010 6.450 2.340 6.610 ;
      RECT 2.130 6.450 2.390 6.610 ;
      RECT 2.690 6.450 2.850 6.780 ;
      RECT 3.230 6.450 3.675 6.610 ;
      RECT 3.230 6.460 3.390 7.060 ;
      RECT 0.250 6.620 0.410 6.950 ;
      RECT 1.330 6.620 1.490 6.950 ;
      RECT 2.690 6.620 2.850 6.950 ;
      RECT 0.250 6.800 0.410 7.060 ;
      RECT 0.760 6.800 0.920 7.560 ;
      RECT 1.330 6.800 1.490 7.060 ;
      RECT 2.010 6.800 2.170 7.560 ;
      RECT 2.690 6.800 2.850 7.060 ;
    LAYER Metal2 ;
      RECT 0.740 0.715 0.940 1.005 ;
      RECT 2.670 0.715 2.870 1.005 ;
      RECT 0.740 0.760 0.940 1.130 ;
      RECT 2.670 0.760 2.870 1.130 ;
      RECT 0.740 0.930 0.940 1.300 ;
      RECT 2.670 0.930 2.870 1.300 ;
      RECT 0.740 1.100 0.940 1.470 ;
      RECT 2.670 1.100 2.870 1.470 ;
      RECT 1.310 1.225 1.510 1.515 ;
      RECT 0.740 1.270 0.940 1.640 ;
      RECT 1.310 1.270 1.680 1.470 ;
      RECT 1.480 1.270 1.850 1.470 ;
      RECT 1.650 1.270 2.020 1.470 ;
      RECT 1.820 1.270 2.190 1.470 ;
      RECT 1.990 1.270 2.360 1.470 ;
      RECT 2.160 1.270 2.530 1.470 ;
      RECT 2.330 1.270 2.700 1.470 ;
      RECT 2.500 1.270 2.870 1.470 ;
      RECT 2.500 1.270 2.700 1.640 ;
      RECT 0.740 1.440 0.940 1.850 ;
      RECT 2.500 1.440 2.700 1.850 ;
      RECT 0.740 1.650 0.940 2.000 ;
      RECT 2.500 1.650 2.700 2.000 ;
      RECT 0.740 1.800 1.225 2.000 ;
      RECT 1.025 1.800 1.510 2.000 ;
      RECT 1.310 1.800 1.510 2.170 ;
      RECT 2.500 1.800 2.700 2.170 ;
      RECT 2.500 1.925 2.700 2.215 ;
      RECT 1.310 1.970 1.510 2.340 ;
      RECT 1.310 2.140 1.510 2.510 ;
      RECT 1.310 2.310 1.510 2.680 ;
      RECT 1.820 2.435 2.020 2.725 ;
      RECT 2.955 2.435 3.155 2.725 ;
      RECT 1.310 2.480 1.680 2.680 ;
      RECT 1.480 2.480 1.850 2.680 ;
      RECT 1.650 2.480 2.020 2.680 ;
      RECT 1.820 2.480 2.190 2.680 ;
      RECT 1.990 2.480 2.360 2.680 ;
      RECT 2.160 2.480 2.530 2.680 ;
      RECT 2.330 2.480 2.700 2.680 ;
      RECT 2.500 2.480 2.870 2.680 ;
      RECT 2.670 2.480 3.155 2.680 ;
      RECT 0.230 4.665 0.430 4.955 ;
      RECT 0.230 4.710 0.430 5.080 ;
      RECT 0.230 4.880 0.430 5.250 ;
      RECT 0.230 5.050 0.430 5.420 ;
      RECT 0.230 5.220 0.430 5.590 ;
      RECT 2.670 5.345 2.870 5.635 ;
      RECT 0.230 5.390 0.430 5.760 ;
      RECT 2.670 5.390 2.870 5.760 ;
      RECT 0.230 5.560 0.430 5.910 ;
      RECT 2.670 5.560 2.870 5.910 ;
      RECT 0.230 5.665 0.430 5.955 ;
      RECT 2.670 5.710 2.870 6.120 ;
      RECT 2.670 5.920 2.870 6.290 ;
      RECT 2.670 6.090 2.870 6.460 ;
      RECT 2.670 6.260 2.870 6.630 ;
      RECT 2.670 6.385 2.870 6.675 ;
  END
END cfgbit
END LIBRARY
