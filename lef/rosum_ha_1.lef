# rosum_ha_1.lef, written by python -m rosum.layout from the cell's stick description.
# Do not edit: rebuild with the generator.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rosum_ha_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rosum_ha_1 0 0 ;
  SIZE 7.680 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.535 3.465 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3614 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 2.245 ;
    END
  END B
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.8928 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.085 0.785 7.340 1.150 ;
        RECT 7.085 1.150 7.315 2.150 ;
        RECT 7.085 2.150 7.340 2.995 ;
        RECT 7.180 0.550 7.340 0.785 ;
        RECT 7.180 2.995 7.340 3.090 ;
    END
  END SUM
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.9486 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 0.785 0.595 2.995 ;
        RECT 0.420 0.550 0.580 0.785 ;
        RECT 0.420 2.995 0.580 3.090 ;
    END
  END COUT
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 7.680 4.000 ;
        RECT 1.100 2.150 1.260 3.560 ;
        RECT 1.620 2.180 1.780 3.560 ;
        RECT 3.645 2.180 3.805 3.560 ;
        RECT 5.375 2.180 5.535 3.560 ;
        RECT 6.530 2.150 6.690 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.680 0.220 ;
        RECT 1.100 0.220 1.260 1.150 ;
        RECT 3.645 0.220 3.805 0.885 ;
        RECT 4.865 0.220 5.025 0.885 ;
        RECT 6.530 0.220 6.690 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.795 1.600 1.620 1.760 ;
      RECT 1.460 1.065 4.060 1.225 ;
      RECT 1.460 1.225 1.620 1.600 ;
      RECT 1.620 0.625 1.780 1.065 ;
      RECT 2.685 1.225 2.845 2.880 ;
      RECT 3.900 1.225 4.060 1.405 ;
      RECT 3.900 1.405 5.840 1.565 ;
      RECT 4.355 0.625 4.515 1.065 ;
      RECT 4.355 1.065 5.535 1.225 ;
      RECT 4.865 1.745 6.180 1.905 ;
      RECT 4.865 1.905 5.025 2.880 ;
      RECT 5.375 0.625 5.535 1.065 ;
      RECT 6.020 0.625 6.180 1.390 ;
      RECT 6.020 1.390 6.895 1.550 ;
      RECT 6.020 1.550 6.180 1.745 ;
      RECT 6.020 1.905 6.180 2.880 ;
  END
END rosum_ha_1

END LIBRARY
