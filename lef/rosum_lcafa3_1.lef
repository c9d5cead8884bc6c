# rosum_lcafa3_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_lcafa3_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_lcafa3_1 0 0 ;
  SIZE 10.560 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 1.535 8.745 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 1.535 9.705 2.245 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.6032 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 0.695 2.505 1.490 ;
    END
  END C
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.725 0.785 3.955 0.820 ;
        RECT 3.725 0.820 3.960 1.420 ;
        RECT 3.725 1.420 3.955 2.130 ;
        RECT 3.725 2.130 4.010 2.970 ;
        RECT 3.725 2.970 3.955 2.995 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.340 0.770 0.500 0.785 ;
        RECT 0.340 0.785 0.595 1.370 ;
        RECT 0.340 2.150 0.595 2.995 ;
        RECT 0.340 2.995 0.500 3.090 ;
        RECT 0.365 1.370 0.595 2.150 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.560 4.000 ;
        RECT 0.850 2.150 1.010 3.560 ;
        RECT 1.870 2.580 2.030 3.560 ;
        RECT 3.145 0.870 3.405 1.370 ;
        RECT 3.195 1.370 3.355 3.560 ;
        RECT 5.095 2.150 5.255 3.560 ;
        RECT 6.250 2.180 6.410 3.560 ;
        RECT 7.980 2.180 8.140 3.560 ;
        RECT 9.915 2.180 10.075 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.560 0.220 ;
        RECT 0.850 0.220 1.010 1.370 ;
        RECT 1.870 0.220 2.030 0.885 ;
        RECT 5.095 0.220 5.255 1.370 ;
        RECT 6.760 0.220 6.920 0.885 ;
        RECT 7.980 0.220 8.140 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 1.650 0.935 1.700 ;
      RECT 0.775 1.700 1.520 1.860 ;
      RECT 0.775 1.860 0.935 1.910 ;
      RECT 1.360 0.625 1.520 1.700 ;
      RECT 1.360 1.860 1.520 3.180 ;
      RECT 2.685 0.440 4.320 0.560 ;
      RECT 2.685 0.560 4.270 0.600 ;
      RECT 2.685 0.600 2.845 2.020 ;
      RECT 2.685 2.020 2.955 2.180 ;
      RECT 2.685 2.180 2.845 3.010 ;
      RECT 4.060 0.400 4.320 0.440 ;
      RECT 4.315 2.130 4.575 2.290 ;
      RECT 4.365 1.040 4.525 2.130 ;
      RECT 4.365 2.290 4.525 2.630 ;
      RECT 4.705 1.600 5.765 1.745 ;
      RECT 4.705 1.745 6.920 1.760 ;
      RECT 5.605 0.625 5.765 1.600 ;
      RECT 5.605 1.760 6.920 1.905 ;
      RECT 5.605 1.905 5.765 2.880 ;
      RECT 5.945 1.405 7.885 1.565 ;
      RECT 6.250 0.625 6.410 1.065 ;
      RECT 6.250 1.065 7.430 1.225 ;
      RECT 6.760 1.905 6.920 2.880 ;
      RECT 7.270 0.625 7.430 1.065 ;
      RECT 7.725 1.065 10.075 1.225 ;
      RECT 7.725 1.225 7.885 1.405 ;
      RECT 8.935 1.225 9.095 2.880 ;
      RECT 9.915 0.625 10.075 1.065 ;
  END
END rosum_lcafa3_1

END LIBRARY
