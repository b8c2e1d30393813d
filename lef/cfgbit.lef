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
        RECT 0.250 4.220 1.205 4.380 ;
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
      RECT 1.530 1.055 1.740 1.345 ;
      RECT 2.100 1.055 2.310 1.345 ;
      RECT 3.460 1.055 3.670 1.345 ;
      RECT 1.045 1.120 1.460 1.280 ;
      RECT 1.300 1.120 1.715 1.280 ;
      RECT 2.125 1.120 2.285 1.830 ;
      RECT 2.805 1.120 2.965 1.830 ;
      RECT 4.565 1.120 5.010 1.280 ;
      RECT 4.850 1.120 5.010 1.830 ;
      RECT 2.465 1.620 2.625 1.880 ;
      RECT 3.145 1.620 3.305 1.880 ;
      RECT 0.540 1.670 0.800 1.830 ;
      RECT 0.590 1.670 0.920 1.830 ;
      RECT 0.760 1.670 1.205 1.830 ;
      RECT 1.045 1.670 1.460 1.830 ;
      RECT 1.250 1.670 1.510 1.830 ;
      RECT 1.790 1.670 2.050 1.830 ;
      RECT 1.840 1.670 2.285 1.830 ;
      RECT 2.465 1.670 2.625 2.320 ;
      RECT 2.805 1.670 2.965 2.320 ;
      RECT 3.145 1.670 3.645 1.830 ;
      RECT 3.485 1.670 3.930 1.830 ;
      RECT 3.720 1.670 3.980 1.830 ;
      RECT 3.770 1.670 4.185 1.830 ;
      RECT 4.025 1.670 4.470 1.830 ;
      RECT 4.260 1.670 4.520 1.830 ;
      RECT 4.800 1.670 5.060 1.830 ;
      RECT 5.310 1.670 5.570 1.830 ;
      RECT 5.360 1.670 5.520 2.320 ;
      RECT 1.530 2.095 1.740 2.385 ;
      RECT 3.460 2.095 3.670 2.385 ;
      RECT 1.555 2.160 2.000 2.320 ;
      RECT 1.840 2.160 2.285 2.320 ;
      RECT 2.125 2.160 2.625 2.320 ;
      RECT 2.125 2.160 2.285 2.490 ;
      RECT 2.805 2.160 2.965 2.490 ;
      RECT 3.485 2.160 3.645 2.490 ;
      RECT 4.025 2.160 4.470 2.320 ;
      RECT 4.025 2.160 4.185 2.490 ;
      RECT 4.310 2.160 4.725 2.320 ;
      RECT 4.565 2.160 5.010 2.320 ;
      RECT 4.850 2.160 5.180 2.320 ;
      RECT 5.020 2.160 5.350 2.320 ;
      RECT 5.190 2.160 5.520 2.320 ;
      RECT 2.100 2.265 2.310 2.555 ;
      RECT 2.805 2.330 2.965 2.660 ;
      RECT 3.485 2.330 3.645 2.660 ;
      RECT 4.025 2.330 4.185 2.660 ;
      RECT 2.805 2.500 2.965 2.830 ;
      RECT 3.485 2.500 3.645 2.830 ;
      RECT 4.025 2.500 4.185 2.830 ;
      RECT 4.000 2.605 4.210 2.895 ;
      RECT 2.465 2.670 2.965 2.830 ;
      RECT 2.465 2.670 2.625 3.000 ;
      RECT 3.485 2.670 3.645 3.000 ;
      RECT 2.465 2.840 2.625 3.170 ;
      RECT 3.485 2.840 3.645 3.170 ;
      RECT 2.125 3.010 2.625 3.170 ;
      RECT 2.125 3.020 2.285 3.280 ;
      RECT 2.805 3.020 2.965 3.780 ;
      RECT 3.485 3.020 3.645 3.280 ;
      RECT 1.555 3.780 1.715 4.540 ;
      RECT 2.805 3.780 2.965 4.540 ;
      RECT 1.045 4.280 1.205 4.540 ;
      RECT 2.040 4.280 2.310 4.615 ;
      RECT 2.125 4.280 2.285 4.540 ;
      RECT 3.485 4.280 3.645 4.540 ;
      RECT 2.100 4.325 2.310 4.615 ;
      RECT 1.045 4.390 1.205 4.720 ;
      RECT 3.145 4.390 3.645 4.550 ;
      RECT 3.145 4.390 3.305 4.720 ;
      RECT 1.045 4.560 1.205 4.890 ;
      RECT 3.145 4.560 3.305 4.890 ;
      RECT 0.565 4.665 0.775 4.955 ;
      RECT 0.590 4.730 0.750 5.060 ;
      RECT 1.045 4.730 1.205 5.060 ;
      RECT 2.465 4.730 2.965 4.890 ;
      RECT 2.465 4.730 2.625 5.060 ;
      RECT 2.805 4.730 3.305 4.890 ;
      RECT 0.590 4.900 0.750 5.230 ;
      RECT 1.045 4.900 1.205 5.230 ;
      RECT 2.465 4.900 2.625 5.230 ;
      RECT 0.590 5.070 0.750 5.400 ;
      RECT 1.045 5.070 1.205 5.400 ;
      RECT 2.465 5.070 2.625 5.400 ;
      RECT 1.020 5.175 1.230 5.465 ;
      RECT 3.120 5.175 3.330 5.465 ;
      RECT 0.590 5.240 0.750 5.890 ;
      RECT 2.465 5.240 2.625 5.890 ;
      RECT 3.145 5.240 3.645 5.400 ;
      RECT 3.485 5.240 3.930 5.400 ;
      RECT 3.770 5.240 3.930 5.890 ;
      RECT 5.310 5.605 5.570 5.955 ;
      RECT 3.095 5.665 3.355 6.015 ;
      RECT 3.120 5.665 3.330 5.955 ;
      RECT 5.335 5.665 5.545 5.955 ;
      RECT 0.540 5.730 0.800 5.890 ;
      RECT 1.250 5.730 1.510 5.890 ;
      RECT 1.300 5.730 1.715 5.890 ;
      RECT 1.555 5.730 2.000 5.890 ;
      RECT 1.840 5.730 2.285 5.890 ;
      RECT 2.125 5.730 2.625 5.890 ;
      RECT 2.415 5.730 2.675 5.890 ;
      RECT 2.465 5.730 2.625 6.440 ;
      RECT 3.095 5.730 3.355 5.890 ;
      RECT 3.720 5.730 3.980 5.890 ;
      RECT 4.800 5.730 5.060 5.890 ;
      RECT 4.850 5.730 5.010 6.440 ;
      RECT 5.310 5.730 5.570 5.890 ;
      RECT 1.020 6.215 1.230 6.505 ;
      RECT 1.045 6.280 1.205 6.610 ;
      RECT 2.465 6.280 2.625 6.610 ;
      RECT 4.850 6.280 5.010 6.610 ;
      RECT 1.045 6.450 1.205 6.780 ;
      RECT 2.465 6.450 2.965 6.610 ;
      RECT 2.805 6.450 3.305 6.610 ;
      RECT 3.145 6.450 3.305 6.780 ;
      RECT 4.025 6.450 4.470 6.610 ;
      RECT 4.310 6.450 4.725 6.610 ;
      RECT 4.565 6.450 5.010 6.610 ;
      RECT 4.025 6.460 4.185 7.060 ;
      RECT 1.045 6.620 1.205 6.950 ;
      RECT 3.145 6.620 3.305 6.950 ;
      RECT 2.040 6.725 2.310 7.060 ;
      RECT 2.100 6.725 2.310 7.015 ;
      RECT 3.145 6.790 3.645 6.950 ;
      RECT 1.045 6.800 1.205 7.060 ;
      RECT 1.555 6.800 1.715 7.560 ;
      RECT 2.125 6.800 2.285 7.060 ;
      RECT 2.805 6.800 2.965 7.560 ;
      RECT 3.485 6.800 3.645 7.060 ;
    LAYER Metal2 ;
      RECT 1.535 1.055 1.735 1.345 ;
      RECT 2.105 1.055 2.305 1.345 ;
      RECT 3.465 1.055 3.665 1.345 ;
      RECT 1.535 1.100 1.735 1.850 ;
      RECT 2.105 1.100 2.645 1.300 ;
      RECT 2.445 1.100 2.985 1.300 ;
      RECT 2.785 1.100 3.325 1.300 ;
      RECT 3.125 1.100 3.665 1.300 ;
      RECT 3.465 1.100 3.665 1.850 ;
      RECT 1.535 1.650 1.735 2.340 ;
      RECT 3.465 1.650 3.665 2.340 ;
      RECT 1.535 2.095 1.735 2.385 ;
      RECT 3.465 2.095 3.665 2.385 ;
      RECT 2.105 2.265 2.305 2.555 ;
      RECT 2.105 2.310 2.305 2.680 ;
      RECT 2.105 2.480 2.305 2.850 ;
      RECT 4.005 2.605 4.205 2.895 ;
      RECT 2.105 2.650 2.645 2.850 ;
      RECT 2.445 2.650 2.985 2.850 ;
      RECT 2.785 2.650 3.325 2.850 ;
      RECT 3.125 2.650 3.665 2.850 ;
      RECT 3.465 2.650 3.950 2.850 ;
      RECT 3.750 2.650 4.205 2.850 ;
      RECT 2.105 4.325 2.305 4.615 ;
      RECT 2.105 4.370 2.645 4.570 ;
      RECT 2.445 4.370 2.985 4.570 ;
      RECT 2.785 4.370 3.325 4.570 ;
      RECT 3.125 4.370 3.665 4.570 ;
      RECT 3.465 4.370 3.950 4.570 ;
      RECT 3.750 4.370 3.950 4.740 ;
      RECT 3.750 4.540 3.950 4.910 ;
      RECT 0.570 4.665 0.770 4.955 ;
      RECT 0.570 4.710 0.940 4.910 ;
      RECT 0.740 4.710 1.225 4.910 ;
      RECT 1.025 4.710 1.480 4.910 ;
      RECT 1.280 4.710 1.735 4.910 ;
      RECT 1.535 4.710 1.735 5.080 ;
      RECT 3.750 4.710 3.950 5.080 ;
      RECT 1.535 4.880 1.735 5.250 ;
      RECT 3.750 4.880 3.950 5.250 ;
      RECT 1.535 5.050 1.735 5.420 ;
      RECT 3.750 5.050 3.950 5.420 ;
      RECT 1.025 5.175 1.225 5.465 ;
      RECT 3.125 5.175 3.325 5.465 ;
      RECT 1.025 5.220 1.225 5.910 ;
      RECT 1.535 5.220 2.020 5.420 ;
      RECT 1.820 5.220 2.305 5.420 ;
      RECT 2.105 5.220 2.645 5.420 ;
      RECT 2.445 5.220 2.985 5.420 ;
      RECT 2.785 5.220 3.325 5.420 ;
      RECT 3.750 5.220 3.950 5.910 ;
      RECT 5.340 5.665 5.540 5.955 ;
      RECT 1.025 5.710 1.225 6.460 ;
      RECT 3.080 5.710 3.370 5.910 ;
      RECT 3.125 5.710 3.665 5.910 ;
      RECT 3.125 5.710 3.325 6.460 ;
      RECT 3.465 5.710 3.950 5.910 ;
      RECT 3.750 5.710 4.205 5.910 ;
      RECT 4.005 5.710 4.490 5.910 ;
      RECT 4.290 5.710 4.745 5.910 ;
      RECT 4.545 5.710 5.030 5.910 ;
      RECT 4.830 5.710 5.200 5.910 ;
      RECT 5.000 5.710 5.370 5.910 ;
      RECT 5.170 5.710 5.540 5.910 ;
      RECT 1.025 6.215 1.225 6.505 ;
      RECT 3.125 6.260 3.325 6.630 ;
      RECT 3.125 6.430 3.325 6.800 ;
      RECT 3.125 6.600 3.325 6.970 ;
      RECT 2.105 6.725 2.305 7.015 ;
      RECT 2.105 6.770 2.645 6.970 ;
      RECT 2.445 6.770 2.985 6.970 ;
      RECT 2.785 6.770 3.325 6.970 ;
  END
END cfgbit
END LIBRARY
