# rosum_lcafa2_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_lcafa2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_lcafa2_1 0 0 ;
  SIZE 9.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1625 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.5876 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 0.695 7.305 1.490 ;
    END
  END C
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8526 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.645 0.785 5.875 2.995 ;
        RECT 5.680 2.995 5.840 3.030 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.005 0.785 9.235 2.995 ;
        RECT 9.075 0.770 9.235 0.785 ;
        RECT 9.075 2.995 9.235 3.090 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 9.600 4.000 ;
        RECT 0.180 2.110 0.340 3.560 ;
        RECT 1.310 2.180 1.470 3.560 ;
        RECT 2.685 2.180 2.845 3.560 ;
        RECT 4.415 2.180 4.575 3.560 ;
        RECT 7.545 2.580 7.705 3.560 ;
        RECT 8.565 2.150 8.725 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.180 0.220 0.340 0.885 ;
        RECT 2.685 0.220 2.845 0.885 ;
        RECT 3.905 0.220 4.065 0.885 ;
        RECT 7.545 0.220 7.705 0.885 ;
        RECT 8.565 0.220 8.725 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.750 3.220 1.010 3.380 ;
      RECT 0.800 0.625 0.960 3.220 ;
      RECT 1.310 0.625 1.470 1.065 ;
      RECT 1.310 1.065 3.100 1.225 ;
      RECT 1.820 1.225 1.980 2.880 ;
      RECT 2.940 1.225 3.100 1.405 ;
      RECT 2.940 1.405 4.880 1.565 ;
      RECT 3.395 0.625 3.555 1.065 ;
      RECT 3.395 1.065 4.575 1.225 ;
      RECT 3.905 1.745 5.220 1.905 ;
      RECT 3.905 1.905 4.065 2.880 ;
      RECT 4.415 0.625 4.575 1.065 ;
      RECT 5.060 0.735 5.220 1.745 ;
      RECT 5.060 1.905 5.220 2.880 ;
      RECT 5.320 0.400 5.580 0.440 ;
      RECT 5.320 0.440 6.915 0.560 ;
      RECT 5.370 0.560 6.915 0.600 ;
      RECT 6.245 1.160 6.405 3.220 ;
      RECT 6.245 3.220 6.595 3.380 ;
      RECT 6.645 2.020 6.915 2.180 ;
      RECT 6.755 0.600 6.915 2.020 ;
      RECT 6.755 2.180 6.915 3.010 ;
      RECT 8.055 0.625 8.215 1.700 ;
      RECT 8.055 1.700 8.800 1.860 ;
      RECT 8.055 1.860 8.215 3.180 ;
      RECT 8.640 1.650 8.800 1.700 ;
      RECT 8.640 1.860 8.800 1.910 ;
  END
END rosum_lcafa2_1

END LIBRARY
