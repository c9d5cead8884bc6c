# rosum_lcafa4_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_lcafa4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_lcafa4_1 0 0 ;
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
        RECT 7.575 1.535 7.785 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.535 1.535 8.745 2.245 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4225 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 0.695 1.545 1.490 ;
    END
  END C
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9858 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.765 0.785 2.995 0.820 ;
        RECT 2.765 0.820 3.000 1.420 ;
        RECT 2.765 1.420 2.995 2.130 ;
        RECT 2.765 2.130 3.050 2.970 ;
        RECT 2.765 2.970 2.995 2.995 ;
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
        RECT 0.000 3.560 9.600 4.000 ;
        RECT 0.850 2.520 1.010 3.560 ;
        RECT 4.135 2.150 4.295 3.560 ;
        RECT 5.290 2.180 5.450 3.560 ;
        RECT 7.020 2.180 7.180 3.560 ;
        RECT 8.955 2.180 9.115 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 9.600 0.220 ;
        RECT 0.850 0.220 1.010 0.995 ;
        RECT 4.135 0.220 4.295 1.370 ;
        RECT 5.800 0.220 5.960 0.885 ;
        RECT 7.020 0.220 7.180 0.885 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.775 1.650 0.935 1.700 ;
      RECT 0.775 1.700 1.885 1.860 ;
      RECT 0.775 1.860 0.935 1.910 ;
      RECT 1.725 0.440 3.360 0.560 ;
      RECT 1.725 0.560 3.310 0.600 ;
      RECT 1.725 0.600 1.885 1.700 ;
      RECT 1.725 1.860 1.885 2.020 ;
      RECT 1.725 2.020 1.995 2.180 ;
      RECT 1.725 2.180 1.885 3.010 ;
      RECT 2.185 2.130 2.445 2.290 ;
      RECT 2.235 1.040 2.395 2.130 ;
      RECT 2.235 2.290 2.395 3.180 ;
      RECT 2.235 3.180 3.955 3.340 ;
      RECT 3.100 0.400 3.360 0.440 ;
      RECT 3.355 2.130 3.615 2.290 ;
      RECT 3.405 1.040 3.565 2.130 ;
      RECT 3.405 2.290 3.565 2.630 ;
      RECT 3.745 1.600 4.805 1.745 ;
      RECT 3.745 1.745 5.960 1.760 ;
      RECT 3.795 1.760 3.955 3.180 ;
      RECT 4.645 0.625 4.805 1.600 ;
      RECT 4.645 1.760 5.960 1.905 ;
      RECT 4.645 1.905 4.805 2.880 ;
      RECT 4.985 1.405 6.925 1.565 ;
      RECT 5.290 0.625 5.450 1.065 ;
      RECT 5.290 1.065 6.470 1.225 ;
      RECT 5.800 1.905 5.960 2.880 ;
      RECT 6.310 0.625 6.470 1.065 ;
      RECT 6.765 1.065 9.115 1.225 ;
      RECT 6.765 1.225 6.925 1.405 ;
      RECT 7.975 1.225 8.135 2.880 ;
      RECT 8.955 0.625 9.115 1.065 ;
  END
END rosum_lcafa4_1

END LIBRARY
