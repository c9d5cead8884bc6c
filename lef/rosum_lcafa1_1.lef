# rosum_lcafa1_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_lcafa1_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_lcafa1_1 0 0 ;
  SIZE 11.520 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.025 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.535 1.065 2.245 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1807 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 9.975 0.695 10.185 1.490 ;
    END
  END C
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4787 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.020 2.130 7.315 2.970 ;
        RECT 7.070 0.820 7.315 1.420 ;
        RECT 7.085 0.785 7.315 0.820 ;
        RECT 7.085 1.420 7.315 2.130 ;
        RECT 7.085 2.970 7.315 2.995 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6975 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.910 0.770 11.070 0.785 ;
        RECT 10.910 0.785 11.155 1.370 ;
        RECT 10.910 2.150 11.155 2.995 ;
        RECT 10.910 2.995 11.070 3.090 ;
        RECT 10.925 1.370 11.155 2.150 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 11.520 4.000 ;
        RECT 0.180 2.180 0.340 3.560 ;
        RECT 2.205 2.180 2.365 3.560 ;
        RECT 3.935 2.180 4.095 3.560 ;
        RECT 5.090 2.580 5.250 3.560 ;
        RECT 8.365 2.150 8.525 3.560 ;
        RECT 10.365 2.520 10.525 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 11.520 0.220 ;
        RECT 2.205 0.220 2.365 0.885 ;
        RECT 3.425 0.220 3.585 0.885 ;
        RECT 5.090 0.220 5.250 0.885 ;
        RECT 8.365 0.220 8.525 1.370 ;
        RECT 10.365 0.220 10.525 0.995 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.625 0.340 1.065 ;
      RECT 0.180 1.065 2.620 1.225 ;
      RECT 1.245 1.225 1.405 2.880 ;
      RECT 2.460 1.225 2.620 1.405 ;
      RECT 2.460 1.405 4.400 1.565 ;
      RECT 2.915 0.625 3.075 1.065 ;
      RECT 2.915 1.065 4.095 1.225 ;
      RECT 3.425 1.745 4.740 1.905 ;
      RECT 3.425 1.905 3.585 2.880 ;
      RECT 3.935 0.625 4.095 1.065 ;
      RECT 4.580 0.625 4.740 1.390 ;
      RECT 4.580 1.390 5.505 1.550 ;
      RECT 4.580 1.550 4.740 1.745 ;
      RECT 4.580 1.905 4.740 2.880 ;
      RECT 5.345 1.340 5.505 1.390 ;
      RECT 5.345 1.550 5.505 1.600 ;
      RECT 5.690 0.440 7.590 0.560 ;
      RECT 5.690 0.560 7.540 0.600 ;
      RECT 5.690 0.600 5.850 2.020 ;
      RECT 5.690 2.020 5.960 2.180 ;
      RECT 5.690 2.180 5.850 3.180 ;
      RECT 6.150 2.130 6.410 2.290 ;
      RECT 6.200 1.040 6.360 2.130 ;
      RECT 6.200 2.290 6.360 3.180 ;
      RECT 6.200 3.180 8.185 3.340 ;
      RECT 7.330 0.400 7.590 0.440 ;
      RECT 7.585 2.130 7.845 2.290 ;
      RECT 7.635 1.040 7.795 2.130 ;
      RECT 7.635 2.290 7.795 2.630 ;
      RECT 7.975 1.600 9.145 1.760 ;
      RECT 8.025 1.760 8.185 3.180 ;
      RECT 8.985 0.770 9.145 1.600 ;
      RECT 8.985 1.760 9.145 3.090 ;
      RECT 9.355 1.495 9.705 1.655 ;
      RECT 9.545 0.625 9.705 1.495 ;
      RECT 9.545 1.655 9.705 1.700 ;
      RECT 9.545 1.700 10.680 1.860 ;
      RECT 9.545 1.860 9.705 3.010 ;
      RECT 10.520 1.650 10.680 1.700 ;
      RECT 10.520 1.860 10.680 1.910 ;
  END
END rosum_lcafa1_1

END LIBRARY
