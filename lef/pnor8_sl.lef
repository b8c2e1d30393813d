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
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.335 1.290 3.385 1.450 ;
        RECT 3.385 1.290 3.595 1.395 ;
        RECT 3.385 1.395 4.140 1.685 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.250 2.095 3.090 2.385 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.200 4.220 2.460 4.380 ;
        RECT 2.250 4.380 2.410 4.720 ;
        RECT 3.385 4.495 4.140 4.785 ;
        RECT 2.410 4.560 3.385 4.720 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.435 1.120 1.695 1.205 ;
        RECT 1.380 1.205 1.645 1.290 ;
        RECT 1.645 1.205 1.695 1.280 ;
        RECT 1.200 1.290 1.360 1.395 ;
        RECT 1.360 1.290 1.645 1.450 ;
        RECT 0.640 1.395 1.360 1.685 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.120 0.460 1.280 ;
        RECT 0.250 1.280 0.410 2.385 ;
        RECT 0.250 2.385 0.510 2.435 ;
        RECT 0.250 2.435 0.445 2.660 ;
        RECT 0.445 2.435 1.175 2.725 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.385 6.215 4.140 6.505 ;
        RECT 2.930 6.230 3.090 6.490 ;
        RECT 3.090 6.280 3.385 6.440 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.250 5.175 3.090 5.465 ;
        RECT 2.200 5.240 2.250 5.400 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0546 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.200 6.215 2.155 6.505 ;
    END
  END A7
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1590 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.640 5.175 1.360 5.465 ;
        RECT 0.590 5.240 0.640 5.400 ;
    END
  END SL
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.3800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.135 0.480 1.425 0.795 ;
        RECT 2.250 0.500 2.410 1.670 ;
        RECT 3.980 0.500 4.140 0.770 ;
        RECT 2.185 0.585 2.250 0.795 ;
        RECT 2.410 0.585 2.475 0.795 ;
        RECT 3.320 0.585 3.610 0.610 ;
        RECT 3.320 0.610 3.610 0.795 ;
        RECT 3.610 0.610 3.980 0.770 ;
        RECT 1.740 1.670 2.410 1.830 ;
        RECT 1.740 1.830 1.900 3.180 ;
        RECT 3.385 2.775 4.140 3.065 ;
        RECT 1.900 2.840 3.385 3.000 ;
        RECT 1.690 3.180 1.950 3.340 ;
        RECT 1.200 4.220 1.950 4.380 ;
        RECT 1.200 4.380 1.360 4.540 ;
        RECT 1.740 4.380 1.900 5.730 ;
        RECT 0.825 5.730 2.420 5.890 ;
        RECT 2.420 5.730 2.580 6.790 ;
        RECT 0.825 5.890 0.985 6.790 ;
        RECT 0.825 6.790 1.200 6.950 ;
        RECT 1.200 6.790 1.360 7.060 ;
        RECT 2.250 6.790 2.410 7.060 ;
        RECT 2.410 6.790 2.580 6.950 ;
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
      RECT 1.180 0.545 1.380 0.590 ;
      RECT 2.230 0.545 2.430 0.590 ;
      RECT 3.365 0.545 3.565 0.835 ;
      RECT 1.180 0.590 3.365 0.790 ;
      RECT 1.180 0.790 1.380 0.835 ;
      RECT 2.230 0.790 2.430 0.835 ;
  END
END pnor8_sl
END LIBRARY
