# rosum_xnor2tg_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_xnor2tg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_xnor2tg_1 0 0 ;
  SIZE 5.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.190 0.400 4.450 0.560 ;
        RECT 4.215 0.560 4.425 1.405 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9114 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 2.130 2.055 2.970 ;
        RECT 1.805 0.785 2.035 2.130 ;
        RECT 1.805 2.970 2.035 2.995 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 5.280 4.000 ;
        RECT 0.180 2.580 0.340 3.560 ;
        RECT 3.815 2.150 3.975 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 5.280 0.220 ;
        RECT 0.180 0.220 0.340 0.885 ;
        RECT 3.815 0.220 3.975 1.370 ;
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
      RECT 1.280 3.180 3.380 3.340 ;
      RECT 2.105 0.400 2.365 0.440 ;
      RECT 2.360 2.130 2.620 2.970 ;
      RECT 2.410 0.820 2.570 1.600 ;
      RECT 2.410 1.600 2.880 1.760 ;
      RECT 2.410 1.760 2.570 2.130 ;
      RECT 3.220 0.770 3.380 3.180 ;
      RECT 3.625 1.600 4.820 1.760 ;
      RECT 4.660 0.770 4.820 1.600 ;
      RECT 4.660 1.760 4.820 3.090 ;
  END
END rosum_xnor2tg_1

END LIBRARY
