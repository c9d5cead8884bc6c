# rosum_xor2tg_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_xor2tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_xor2tg_1 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2210 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 1.550 0.610 1.810 ;
        RECT 0.365 1.370 0.595 1.550 ;
        RECT 0.365 1.810 0.595 2.410 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3588 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.790 1.550 2.050 1.810 ;
        RECT 1.805 1.370 2.035 1.550 ;
        RECT 1.805 1.810 2.035 2.410 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.310 1.160 1.570 1.420 ;
        RECT 1.310 2.360 1.570 2.620 ;
        RECT 1.325 1.420 1.555 2.360 ;
        RECT 1.360 0.820 3.800 0.980 ;
        RECT 1.360 0.980 1.520 1.160 ;
        RECT 3.590 1.160 3.850 1.420 ;
        RECT 3.590 2.360 3.850 2.620 ;
        RECT 3.640 0.980 3.800 1.160 ;
        RECT 3.640 1.420 3.800 2.360 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.260 3.140 0.520 3.560 ;
        RECT 2.420 3.140 2.680 3.560 ;
        RECT 4.640 3.140 4.900 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.260 0.220 0.520 0.640 ;
        RECT 2.420 0.220 2.680 0.640 ;
        RECT 4.640 0.220 4.900 0.640 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.800 1.160 1.060 1.420 ;
      RECT 0.800 2.360 1.060 2.620 ;
      RECT 0.850 1.420 1.010 2.360 ;
      RECT 0.850 2.620 1.010 2.800 ;
      RECT 0.850 2.800 4.705 2.960 ;
      RECT 2.310 1.970 2.570 2.020 ;
      RECT 2.310 2.020 3.170 2.180 ;
      RECT 2.310 2.180 2.570 2.230 ;
      RECT 2.960 1.160 3.410 1.420 ;
      RECT 2.960 2.360 3.220 2.620 ;
      RECT 3.010 1.420 3.410 1.810 ;
      RECT 3.010 1.810 3.170 2.020 ;
      RECT 3.010 2.180 3.170 2.360 ;
      RECT 4.100 1.160 4.360 1.420 ;
      RECT 4.100 2.360 4.360 2.620 ;
      RECT 4.150 1.420 4.310 2.360 ;
      RECT 4.495 1.550 4.755 1.810 ;
      RECT 4.545 1.810 4.705 2.800 ;
  END
END rosum_xor2tg_1

END LIBRARY
