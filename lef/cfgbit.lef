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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1612 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.350 1.670 2.730 1.830 ;
        RECT 2.350 1.830 2.510 2.095 ;
        RECT 2.350 2.095 3.135 2.385 ;
        RECT 2.350 2.385 2.510 2.880 ;
    END
  END D
  PIN WE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1664 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.455 1.290 0.715 1.450 ;
        RECT 0.505 1.450 0.665 2.045 ;
        RECT 0.505 2.045 0.795 2.095 ;
        RECT 0.505 2.095 0.760 2.320 ;
        RECT 0.760 2.095 1.490 2.385 ;
        RECT 0.760 2.385 0.920 3.180 ;
        RECT 0.710 3.180 0.970 3.340 ;
        RECT 0.995 5.730 2.690 5.890 ;
        RECT 2.690 5.730 2.850 6.110 ;
        RECT 2.690 6.110 3.185 6.270 ;
    END
  END WE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2550 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.250 4.280 0.410 5.705 ;
        RECT 0.760 5.175 1.490 5.465 ;
        RECT 0.410 5.240 0.760 5.400 ;
        RECT 0.185 5.705 0.475 5.915 ;
        RECT 0.185 6.595 0.475 6.805 ;
        RECT 0.250 6.805 0.410 7.060 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3187 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.010 0.500 2.170 0.885 ;
        RECT 1.670 0.885 2.510 1.175 ;
        RECT 1.840 1.175 2.000 2.670 ;
        RECT 1.500 2.670 1.660 3.010 ;
        RECT 1.660 2.670 2.000 2.830 ;
        RECT 1.330 3.010 1.490 3.280 ;
        RECT 1.490 3.010 1.660 3.170 ;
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
      RECT 0.250 0.500 0.410 1.110 ;
      RECT 2.690 0.500 2.850 0.950 ;
      RECT 3.770 0.500 3.930 3.010 ;
      RECT 0.410 0.950 1.330 1.110 ;
      RECT 1.330 0.950 1.490 1.355 ;
      RECT 2.690 0.950 3.230 1.110 ;
      RECT 3.230 0.950 3.390 1.435 ;
      RECT 1.330 1.355 1.575 1.620 ;
      RECT 1.575 1.410 1.660 1.620 ;
      RECT 3.165 1.435 3.455 1.645 ;
      RECT 1.500 1.620 1.660 1.670 ;
      RECT 0.200 2.500 0.460 2.660 ;
      RECT 0.250 2.660 0.410 2.985 ;
      RECT 0.185 2.985 0.475 3.195 ;
      RECT 2.910 2.985 2.960 3.265 ;
      RECT 2.960 2.985 3.200 3.195 ;
      RECT 2.690 3.010 2.850 3.280 ;
      RECT 2.850 3.010 2.910 3.265 ;
      RECT 3.515 3.010 3.780 3.180 ;
      RECT 3.780 3.010 3.930 3.170 ;
      RECT 2.010 3.020 2.170 4.540 ;
      RECT 3.465 3.180 3.780 3.255 ;
      RECT 3.465 3.255 3.725 3.340 ;
      RECT 0.760 3.780 0.920 4.540 ;
      RECT 3.465 4.220 3.725 4.380 ;
      RECT 1.330 4.280 1.435 4.550 ;
      RECT 1.435 4.280 1.490 4.575 ;
      RECT 2.690 4.280 2.850 4.550 ;
      RECT 1.490 4.365 1.725 4.575 ;
      RECT 3.515 4.380 3.675 6.450 ;
      RECT 2.350 4.390 2.510 4.890 ;
      RECT 2.510 4.390 2.690 4.550 ;
      RECT 1.840 4.730 2.350 4.890 ;
      RECT 2.690 4.730 3.185 4.890 ;
      RECT 1.840 4.890 2.000 4.965 ;
      RECT 2.690 4.890 2.850 5.230 ;
      RECT 1.755 4.965 1.830 5.280 ;
      RECT 1.830 4.965 2.000 5.230 ;
      RECT 1.670 5.020 1.755 5.280 ;
      RECT 2.350 5.070 2.575 5.215 ;
      RECT 2.575 5.070 2.690 5.230 ;
      RECT 2.285 5.215 2.575 5.425 ;
      RECT 0.455 6.110 1.840 6.270 ;
      RECT 1.840 6.110 2.000 6.440 ;
      RECT 2.000 6.280 2.350 6.440 ;
      RECT 2.350 6.280 2.510 6.790 ;
      RECT 3.230 6.450 3.675 6.610 ;
      RECT 1.435 6.595 1.490 7.060 ;
      RECT 1.490 6.595 1.725 6.805 ;
      RECT 3.230 6.610 3.390 7.060 ;
      RECT 1.330 6.620 1.435 7.060 ;
      RECT 2.350 6.790 2.690 6.950 ;
      RECT 2.690 6.790 2.850 7.060 ;
      RECT 0.760 6.800 0.920 7.560 ;
      RECT 2.010 6.800 2.170 7.560 ;
    LAYER Metal2 ;
      RECT 3.210 1.395 3.410 1.640 ;
      RECT 3.410 1.440 3.950 1.640 ;
      RECT 3.210 1.640 3.410 1.685 ;
      RECT 3.750 1.640 3.950 2.850 ;
      RECT 3.495 2.650 3.750 2.850 ;
      RECT 2.955 2.820 3.155 3.235 ;
      RECT 3.155 2.820 3.495 3.020 ;
      RECT 3.495 2.850 3.695 3.020 ;
      RECT 0.230 2.945 0.430 2.990 ;
      RECT 0.230 2.990 2.955 3.190 ;
      RECT 0.230 3.190 0.430 3.235 ;
      RECT 1.480 4.325 1.680 4.540 ;
      RECT 1.480 4.540 1.850 4.740 ;
      RECT 1.850 4.710 2.190 4.910 ;
      RECT 1.650 4.740 1.850 4.910 ;
      RECT 1.990 4.910 2.190 5.710 ;
      RECT 2.190 5.095 2.360 5.545 ;
      RECT 2.360 5.175 2.530 5.465 ;
      RECT 0.230 5.665 0.430 6.845 ;
      RECT 1.820 5.710 2.190 5.910 ;
      RECT 1.820 5.910 2.020 6.120 ;
      RECT 1.480 5.920 1.820 6.120 ;
      RECT 1.480 6.120 1.680 6.845 ;
  END
END cfgbit
END LIBRARY
