VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO cfgbit
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cfgbit 0 0 ;
  SIZE 6.240 BY 7.560 ;
  SYMMETRY X Y ;
  SITE GlueSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.145 1.670 3.930 1.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 4.390 1.205 4.550 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.300 3.010 2.285 3.170 ;
    END
  END Q_N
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
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 2.160 1.460 2.320 ;
    END
  END WE
  OBS
    LAYER Metal1 ;
      RECT 2.125 0.000 2.285 0.760 ;
      RECT 4.025 0.000 4.185 0.760 ;
      RECT 1.045 0.500 1.205 1.100 ;
      RECT 2.805 0.500 2.965 0.760 ;
      RECT 3.485 0.500 3.645 0.760 ;
      RECT 4.565 0.500 4.725 1.100 ;
      RECT 2.805 0.610 2.965 0.940 ;
      RECT 3.485 0.610 3.645 0.940 ;
      RECT 2.805 0.780 2.965 1.110 ;
      RECT 3.485 0.780 3.645 1.110 ;
      RECT 1.045 0.950 1.205 1.280 ;
      RECT 2.805 0.950 2.965 1.280 ;
      RECT 3.485 0.950 3.645 1.280 ;
      RECT 4.565 0.950 4.725 1.280 ;
      RECT 3.460 1.055 3.670 1.345 ;
      RECT 0.760 1.120 1.205 1.280 ;
      RECT 0.760 1.120 0.920 1.830 ;
      RECT 1.045 1.120 1.460 1.280 ;
      RECT 1.300 1.120 1.715 1.280 ;
      RECT 1.555 1.120 2.000 1.280 ;
      RECT 1.840 1.120 2.285 1.280 ;
      RECT 2.125 1.120 2.625 1.280 ;
      RECT 2.465 1.120 2.625 1.830 ;
      RECT 2.805 1.120 2.965 1.830 ;
      RECT 4.565 1.120 5.010 1.280 ;
      RECT 4.850 1.120 5.180 1.280 ;
      RECT 5.020 1.120 5.350 1.280 ;
      RECT 5.190 1.120 5.520 1.280 ;
      RECT 5.360 1.120 5.520 1.830 ;
      RECT 2.465 1.620 2.625 1.880 ;
      RECT 3.145 1.620 3.305 1.880 ;
      RECT 0.710 1.670 0.970 1.830 ;
      RECT 1.250 1.670 1.510 1.830 ;
      RECT 1.300 1.670 1.460 2.320 ;
      RECT 1.790 1.670 2.050 1.830 ;
      RECT 1.840 1.670 2.000 2.320 ;
      RECT 2.805 1.670 2.965 2.320 ;
      RECT 4.800 1.670 5.060 1.830 ;
      RECT 4.850 1.670 5.010 2.320 ;
      RECT 5.310 1.670 5.570 1.830 ;
      RECT 1.970 2.115 2.130 2.330 ;
      RECT 1.300 2.160 1.460 2.490 ;
      RECT 1.840 2.160 2.000 2.490 ;
      RECT 2.805 2.160 2.965 2.490 ;
      RECT 4.025 2.160 4.470 2.320 ;
      RECT 4.025 2.160 4.185 2.490 ;
      RECT 4.310 2.160 4.725 2.320 ;
      RECT 4.565 2.160 5.010 2.320 ;
      RECT 2.100 2.265 2.310 2.555 ;
      RECT 3.460 2.265 3.670 2.555 ;
      RECT 1.135 2.295 1.300 2.460 ;
      RECT 1.300 2.330 1.460 2.660 ;
      RECT 1.840 2.330 2.285 2.490 ;
      RECT 2.805 2.330 2.965 2.660 ;
      RECT 3.485 2.330 3.645 2.660 ;
      RECT 4.025 2.330 4.185 2.660 ;
      RECT 1.275 2.435 1.485 2.725 ;
      RECT 2.805 2.500 2.965 2.830 ;
      RECT 3.485 2.500 3.645 2.830 ;
      RECT 4.025 2.500 4.185 2.830 ;
      RECT 2.465 2.670 2.965 2.830 ;
      RECT 2.465 2.670 2.625 3.000 ;
      RECT 3.485 2.670 3.645 3.000 ;
      RECT 4.025 2.670 4.185 3.000 ;
      RECT 4.000 2.775 4.210 3.065 ;
      RECT 2.465 2.840 2.625 3.170 ;
      RECT 3.485 2.840 3.645 3.170 ;
      RECT 2.125 3.010 2.625 3.170 ;
      RECT 2.125 3.020 2.285 3.280 ;
      RECT 2.805 3.020 2.965 3.780 ;
      RECT 3.485 3.020 3.645 3.280 ;
      RECT 1.555 3.780 1.715 4.540 ;
      RECT 2.805 3.780 2.965 4.540 ;
      RECT 1.045 4.280 1.205 4.540 ;
      RECT 2.125 4.280 2.285 4.540 ;
      RECT 3.485 4.280 3.645 4.540 ;
      RECT 0.250 4.390 0.580 4.550 ;
      RECT 0.250 4.390 0.410 4.720 ;
      RECT 0.420 4.390 0.750 4.550 ;
      RECT 0.590 4.390 0.920 4.550 ;
      RECT 0.760 4.390 1.205 4.550 ;
      RECT 2.125 4.390 2.285 4.720 ;
      RECT 3.145 4.390 3.645 4.550 ;
      RECT 3.145 4.390 3.305 4.720 ;
      RECT 0.250 4.560 0.410 4.890 ;
      RECT 2.125 4.560 2.285 4.890 ;
      RECT 3.145 4.560 3.305 4.890 ;
      RECT 0.250 4.730 0.410 5.060 ;
      RECT 2.125 4.730 2.285 5.060 ;
      RECT 2.805 4.730 3.305 4.890 ;
      RECT 2.805 4.730 2.965 5.060 ;
      RECT 1.530 4.835 1.740 5.125 ;
      RECT 2.780 4.835 2.990 5.125 ;
      RECT 0.250 4.900 0.410 5.230 ;
      RECT 1.555 4.900 1.715 5.230 ;
      RECT 2.125 4.900 2.285 5.230 ;
      RECT 0.250 5.070 0.410 5.400 ;
      RECT 1.555 5.070 1.715 5.400 ;
      RECT 2.125 5.070 2.285 5.400 ;
      RECT 0.250 5.240 0.410 5.890 ;
      RECT 1.555 5.240 1.715 5.890 ;
      RECT 2.125 5.240 2.285 5.890 ;
      RECT 0.250 5.730 0.410 6.440 ;
      RECT 0.710 5.730 0.970 5.890 ;
      RECT 0.760 5.730 0.920 6.440 ;
      RECT 1.505 5.730 1.765 5.890 ;
      RECT 2.125 5.730 2.625 5.890 ;
      RECT 2.125 5.730 2.285 6.440 ;
      RECT 2.465 5.730 2.965 5.890 ;
      RECT 2.805 5.730 3.305 5.890 ;
      RECT 3.095 5.730 3.355 5.890 ;
      RECT 3.720 5.730 3.980 5.890 ;
      RECT 3.770 5.730 4.185 5.890 ;
      RECT 4.025 5.730 4.470 5.890 ;
      RECT 4.310 5.730 4.725 5.890 ;
      RECT 4.565 5.730 5.010 5.890 ;
      RECT 4.800 5.730 5.060 5.890 ;
      RECT 5.310 5.730 5.570 5.890 ;
      RECT 5.360 5.730 5.520 6.440 ;
      RECT 2.780 6.215 2.990 6.505 ;
      RECT 0.250 6.280 0.410 6.610 ;
      RECT 0.760 6.280 0.920 6.610 ;
      RECT 2.125 6.280 2.285 6.610 ;
      RECT 2.805 6.280 2.965 6.610 ;
      RECT 4.850 6.280 5.180 6.440 ;
      RECT 4.850 6.280 5.010 6.610 ;
      RECT 5.020 6.280 5.350 6.440 ;
      RECT 5.190 6.280 5.520 6.440 ;
      RECT 0.250 6.450 0.410 6.780 ;
      RECT 0.760 6.450 1.205 6.610 ;
      RECT 1.045 6.450 1.460 6.610 ;
      RECT 1.300 6.450 1.715 6.610 ;
      RECT 1.555 6.450 2.000 6.610 ;
      RECT 1.840 6.450 2.285 6.610 ;
      RECT 2.125 6.450 2.285 6.780 ;
      RECT 2.805 6.450 3.305 6.610 ;
      RECT 3.145 6.450 3.305 6.780 ;
      RECT 4.025 6.450 4.470 6.610 ;
      RECT 4.310 6.450 4.725 6.610 ;
      RECT 4.565 6.450 5.010 6.610 ;
      RECT 4.025 6.460 4.185 7.060 ;
      RECT 0.250 6.620 0.410 6.950 ;
      RECT 2.125 6.620 2.285 6.950 ;
      RECT 3.145 6.620 3.305 6.950 ;
      RECT 0.250 6.790 0.580 6.950 ;
      RECT 0.420 6.790 0.750 6.950 ;
      RECT 0.590 6.790 0.920 6.950 ;
      RECT 0.760 6.790 1.205 6.950 ;
      RECT 3.145 6.790 3.645 6.950 ;
      RECT 1.045 6.800 1.205 7.060 ;
      RECT 1.555 6.800 1.715 7.560 ;
      RECT 2.125 6.800 2.285 7.060 ;
      RECT 2.805 6.800 2.965 7.560 ;
      RECT 3.485 6.800 3.645 7.060 ;
    LAYER Metal2 ;
      RECT 3.465 1.055 3.665 1.345 ;
      RECT 3.465 1.100 3.665 1.850 ;
      RECT 3.465 1.650 3.665 2.340 ;
      RECT 3.465 2.140 3.665 2.510 ;
      RECT 2.105 2.265 2.305 2.555 ;
      RECT 3.465 2.265 3.665 2.555 ;
      RECT 2.105 2.310 2.645 2.510 ;
      RECT 2.445 2.310 2.985 2.510 ;
      RECT 2.785 2.310 3.325 2.510 ;
      RECT 3.125 2.310 3.665 2.510 ;
      RECT 1.280 2.435 1.480 2.725 ;
      RECT 1.280 2.480 1.480 2.850 ;
      RECT 1.280 2.650 1.480 3.020 ;
      RECT 4.005 2.775 4.205 3.065 ;
      RECT 1.280 2.820 1.735 3.020 ;
      RECT 1.535 2.820 2.020 3.020 ;
      RECT 1.820 2.820 2.305 3.020 ;
      RECT 2.105 2.820 2.645 3.020 ;
      RECT 2.445 2.820 2.985 3.020 ;
      RECT 2.785 2.820 3.325 3.020 ;
      RECT 3.125 2.820 3.665 3.020 ;
      RECT 3.465 2.820 3.950 3.020 ;
      RECT 3.750 2.820 4.205 3.020 ;
      RECT 1.535 4.835 1.735 5.125 ;
      RECT 2.785 4.835 2.985 5.125 ;
      RECT 1.535 4.880 2.020 5.080 ;
      RECT 1.820 4.880 2.305 5.080 ;
      RECT 2.105 4.880 2.645 5.080 ;
      RECT 2.445 4.880 2.985 5.080 ;
      RECT 2.785 4.880 2.985 5.250 ;
      RECT 2.785 5.050 2.985 5.420 ;
      RECT 2.785 5.220 2.985 5.910 ;
      RECT 2.785 5.710 2.985 6.460 ;
      RECT 2.785 6.215 2.985 6.505 ;
  END
END cfgbit
END LIBRARY
