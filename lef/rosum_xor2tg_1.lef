# rosum_xor2tg_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_xor2tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_xor2tg_1 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.710 0.400 3.970 0.560 ;
        RECT 3.735 0.560 3.945 1.405 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4225 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.115 0.585 1.825 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9114 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 2.130 2.055 2.970 ;
        RECT 1.805 0.785 2.035 2.130 ;
        RECT 1.805 2.970 2.035 2.995 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.180 2.580 0.340 3.560 ;
        RECT 3.140 2.150 3.300 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.180 0.220 0.340 0.885 ;
        RECT 3.140 0.220 3.300 1.370 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.770 0.440 2.365 0.560 ;
      RECT 0.770 0.560 2.315 0.600 ;
      RECT 0.770 0.600 0.930 2.020 ;
      RECT 0.770 2.020 1.040 2.180 ;
      RECT 0.770 2.180 0.930 3.180 ;
      RECT 1.230 2.130 1.490 2.970 ;
      RECT 1.280 0.820 1.440 2.130 ;
      RECT 1.280 2.970 1.440 3.180 ;
      RECT 1.280 3.180 2.960 3.340 ;
      RECT 2.105 0.400 2.365 0.440 ;
      RECT 2.360 2.130 2.620 2.970 ;
      RECT 2.410 0.820 2.570 2.130 ;
      RECT 2.750 1.600 4.285 1.760 ;
      RECT 2.800 1.760 2.960 3.180 ;
      RECT 4.125 0.770 4.285 1.600 ;
      RECT 4.125 1.760 4.285 3.090 ;
  END
END rosum_xor2tg_1

END LIBRARY
