VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO pnor8_sl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN pnor8_sl 0 0 ;
  SIZE 4.800 BY 7.560 ;
  SYMMETRY X Y ;
  SITE GlueSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.335 1.290 3.595 1.450 ;
        RECT 3.385 1.290 3.545 1.620 ;
        RECT 3.385 1.395 4.140 1.685 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.250 2.095 3.090 2.385 ;
        RECT 2.540 2.160 2.800 2.320 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.200 4.220 2.460 4.380 ;
        RECT 2.250 4.220 2.410 4.550 ;
        RECT 2.250 4.390 2.410 4.720 ;
        RECT 3.385 4.495 4.140 4.785 ;
        RECT 2.250 4.560 2.580 4.720 ;
        RECT 2.420 4.560 2.750 4.720 ;
        RECT 2.590 4.560 2.920 4.720 ;
        RECT 2.760 4.560 3.090 4.720 ;
        RECT 2.930 4.560 3.320 4.720 ;
        RECT 3.160 4.560 3.545 4.720 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.435 1.120 1.695 1.280 ;
        RECT 1.485 1.120 1.645 1.450 ;
        RECT 1.380 1.205 1.540 1.365 ;
        RECT 1.200 1.290 1.645 1.450 ;
        RECT 1.200 1.290 1.360 1.620 ;
        RECT 0.640 1.395 1.360 1.685 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.120 0.460 1.280 ;
        RECT 0.250 1.120 0.410 1.450 ;
        RECT 0.250 1.290 0.410 1.620 ;
        RECT 0.250 1.460 0.410 1.830 ;
        RECT 0.250 1.670 0.410 1.980 ;
        RECT 0.250 1.820 0.410 2.150 ;
        RECT 0.250 1.990 0.410 2.320 ;
        RECT 0.250 2.160 0.410 2.490 ;
        RECT 0.250 2.330 0.410 2.660 ;
        RECT 0.345 2.385 0.510 2.550 ;
        RECT 0.445 2.435 1.175 2.725 ;
        RECT 0.250 2.500 0.605 2.660 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.385 6.215 4.140 6.505 ;
        RECT 2.930 6.230 3.090 6.490 ;
        RECT 2.930 6.280 3.320 6.440 ;
        RECT 3.160 6.280 3.545 6.440 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.250 5.175 3.090 5.465 ;
        RECT 2.200 5.240 2.460 5.400 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 6.215 2.155 6.505 ;
        RECT 1.485 6.230 1.645 6.490 ;
    END
  END A7
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 5.175 1.360 5.465 ;
        RECT 0.590 5.240 0.850 5.400 ;
    END
  END SL
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.480 1.425 0.795 ;
        RECT 1.200 0.500 1.360 0.760 ;
        RECT 2.250 0.500 2.410 0.760 ;
        RECT 3.980 0.500 4.140 0.760 ;
        RECT 1.135 0.585 1.425 0.795 ;
        RECT 2.185 0.585 2.475 0.795 ;
        RECT 3.320 0.585 3.610 0.795 ;
        RECT 2.250 0.610 2.410 0.940 ;
        RECT 3.385 0.610 3.745 0.770 ;
        RECT 3.585 0.610 3.940 0.770 ;
        RECT 3.780 0.610 4.140 0.770 ;
        RECT 2.250 0.780 2.410 1.110 ;
        RECT 2.250 0.950 2.410 1.280 ;
        RECT 2.250 1.120 2.410 1.450 ;
        RECT 2.250 1.290 2.410 1.620 ;
        RECT 2.250 1.460 2.410 1.830 ;
        RECT 1.740 1.670 2.155 1.830 ;
        RECT 1.740 1.670 1.900 1.980 ;
        RECT 1.995 1.670 2.410 1.830 ;
        RECT 1.740 1.820 1.900 2.150 ;
        RECT 1.740 1.990 1.900 2.320 ;
        RECT 1.740 2.160 1.900 2.490 ;
        RECT 1.740 2.330 1.900 2.660 ;
        RECT 1.740 2.500 1.900 2.830 ;
        RECT 1.740 2.670 1.900 3.000 ;
        RECT 3.385 2.775 4.140 3.065 ;
        RECT 1.740 2.840 2.155 3.000 ;
        RECT 1.740 2.840 1.900 3.170 ;
        RECT 1.995 2.840 2.410 3.000 ;
        RECT 2.250 2.840 2.580 3.000 ;
        RECT 2.420 2.840 2.750 3.000 ;
        RECT 2.590 2.840 2.920 3.000 ;
        RECT 2.760 2.840 3.090 3.000 ;
        RECT 2.930 2.840 3.320 3.000 ;
        RECT 3.160 2.840 3.545 3.000 ;
        RECT 1.740 3.010 1.900 3.340 ;
        RECT 1.690 3.180 1.950 3.340 ;
        RECT 1.200 4.220 1.645 4.380 ;
        RECT 1.485 4.220 1.900 4.380 ;
        RECT 1.690 4.220 1.950 4.380 ;
        RECT 1.740 4.220 1.900 4.550 ;
        RECT 1.200 4.280 1.360 4.540 ;
        RECT 1.740 4.390 1.900 4.720 ;
        RECT 1.740 4.560 1.900 4.890 ;
        RECT 1.740 4.730 1.900 5.060 ;
        RECT 1.740 4.900 1.900 5.230 ;
        RECT 1.740 5.070 1.900 5.400 ;
        RECT 1.740 5.240 1.900 5.570 ;
        RECT 1.740 5.410 1.900 5.740 ;
        RECT 1.740 5.580 1.900 5.890 ;
        RECT 0.825 5.730 1.175 5.890 ;
        RECT 0.825 5.730 0.985 6.100 ;
        RECT 1.015 5.730 1.360 5.890 ;
        RECT 1.200 5.730 1.645 5.890 ;
        RECT 1.485 5.730 1.900 5.890 ;
        RECT 1.740 5.730 2.155 5.890 ;
        RECT 1.995 5.730 2.410 5.890 ;
        RECT 2.250 5.730 2.580 5.890 ;
        RECT 2.420 5.730 2.580 6.100 ;
        RECT 0.825 5.940 0.985 6.270 ;
        RECT 2.420 5.940 2.580 6.270 ;
        RECT 0.825 6.110 0.985 6.440 ;
        RECT 2.420 6.110 2.580 6.440 ;
        RECT 0.825 6.280 0.985 6.610 ;
        RECT 2.420 6.280 2.580 6.610 ;
        RECT 0.825 6.450 0.985 6.780 ;
        RECT 2.420 6.450 2.580 6.780 ;
        RECT 0.825 6.620 0.985 6.950 ;
        RECT 2.420 6.620 2.580 6.950 ;
        RECT 0.825 6.790 1.175 6.950 ;
        RECT 1.015 6.790 1.360 6.950 ;
        RECT 2.250 6.790 2.580 6.950 ;
        RECT 1.200 6.800 1.360 7.060 ;
        RECT 2.250 6.800 2.410 7.060 ;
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
      RECT 0.250 0.000 0.410 0.760 ;
      RECT 1.740 0.000 1.900 0.760 ;
      RECT 2.930 0.000 3.090 0.760 ;
      RECT 0.250 3.780 0.410 4.540 ;
      RECT 0.250 6.800 0.410 7.560 ;
      RECT 1.740 6.800 1.900 7.560 ;
      RECT 2.930 6.800 3.090 7.560 ;
    LAYER Metal2 ;
      RECT 1.180 0.545 1.380 0.835 ;
      RECT 2.230 0.545 2.430 0.835 ;
      RECT 3.365 0.545 3.565 0.835 ;
      RECT 1.180 0.590 1.665 0.790 ;
      RECT 1.465 0.590 1.920 0.790 ;
      RECT 1.720 0.590 2.175 0.790 ;
      RECT 1.975 0.590 2.430 0.790 ;
      RECT 2.230 0.590 2.600 0.790 ;
      RECT 2.400 0.590 2.770 0.790 ;
      RECT 2.570 0.590 2.940 0.790 ;
      RECT 2.740 0.590 3.110 0.790 ;
      RECT 2.910 0.590 3.340 0.790 ;
      RECT 3.140 0.590 3.565 0.790 ;
  END
END pnor8_sl
END LIBRARY
