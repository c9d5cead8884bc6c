# rosum_fa_2.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_fa_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_fa_2 0 0 ;
  SIZE 17.760 BY 3.780 ;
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
        RECT 15.735 1.345 15.945 2.255 ;
    END
  END C
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8649 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 16.685 0.785 16.915 2.995 ;
        RECT 16.720 0.770 16.880 0.785 ;
        RECT 16.720 2.995 16.880 3.090 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6460 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.125 0.985 6.355 2.665 ;
        RECT 6.160 0.790 6.320 0.985 ;
        RECT 6.160 2.665 6.320 3.030 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.760 4.000 ;
        RECT 0.180 2.180 0.340 3.560 ;
        RECT 2.205 2.180 2.365 3.560 ;
        RECT 3.935 2.180 4.095 3.560 ;
        RECT 5.650 2.090 5.810 3.560 ;
        RECT 6.670 2.090 6.830 3.560 ;
        RECT 10.940 2.080 11.100 3.560 ;
        RECT 14.680 2.180 14.840 3.560 ;
        RECT 16.125 2.520 16.285 3.560 ;
        RECT 17.230 2.150 17.390 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.760 0.220 ;
        RECT 2.205 0.220 2.365 0.885 ;
        RECT 3.425 0.220 3.585 0.885 ;
        RECT 5.650 0.220 5.810 1.390 ;
        RECT 6.670 0.220 6.830 1.390 ;
        RECT 10.940 0.220 11.100 1.360 ;
        RECT 14.680 0.220 14.840 1.295 ;
        RECT 16.125 0.220 16.285 1.295 ;
        RECT 17.230 0.220 17.390 1.370 ;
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
      RECT 3.935 0.670 4.095 1.065 ;
      RECT 4.580 0.720 4.740 1.745 ;
      RECT 4.580 1.905 4.740 2.320 ;
      RECT 4.580 2.320 5.240 2.480 ;
      RECT 4.580 2.480 4.740 2.880 ;
      RECT 6.545 1.600 7.480 1.760 ;
      RECT 7.320 0.440 9.165 0.600 ;
      RECT 7.320 0.600 7.480 1.600 ;
      RECT 7.670 0.790 7.830 3.180 ;
      RECT 7.670 3.180 9.730 3.340 ;
      RECT 8.020 2.370 8.600 2.530 ;
      RECT 8.440 1.160 8.600 2.370 ;
      RECT 9.005 0.600 9.165 2.340 ;
      RECT 9.570 1.020 9.730 3.180 ;
      RECT 9.960 1.020 10.590 1.180 ;
      RECT 9.960 1.920 10.590 2.080 ;
      RECT 10.010 1.180 10.170 1.920 ;
      RECT 10.430 1.180 10.590 1.920 ;
      RECT 10.430 2.080 10.590 2.680 ;
      RECT 11.450 1.020 12.080 1.180 ;
      RECT 11.450 1.180 11.610 1.920 ;
      RECT 11.450 1.920 12.080 2.080 ;
      RECT 11.450 2.080 11.610 2.680 ;
      RECT 11.870 1.180 12.030 1.920 ;
      RECT 12.310 1.020 12.470 3.180 ;
      RECT 12.310 3.180 14.500 3.340 ;
      RECT 12.875 0.440 14.050 0.600 ;
      RECT 12.875 0.600 13.035 2.340 ;
      RECT 13.440 1.160 13.600 1.670 ;
      RECT 13.440 1.670 14.110 1.830 ;
      RECT 13.440 1.830 13.600 2.340 ;
      RECT 13.950 1.020 14.110 1.670 ;
      RECT 13.950 1.830 14.110 2.380 ;
      RECT 14.290 1.670 15.350 1.830 ;
      RECT 14.340 1.830 14.500 3.180 ;
      RECT 15.190 1.020 15.350 1.670 ;
      RECT 15.190 1.830 15.350 3.180 ;
  END
END rosum_fa_2

END LIBRARY
