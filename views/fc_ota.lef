# fc_ota, written by turquoise-fold views ota with Magic's lef write from build/gds/fc_ota.gds
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota ;
  ORIGIN 2.850 1.980 ;
  SIZE 54.180 BY 51.540 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 38.060 0.270 39.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 5.430 0.270 6.430 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    ANTENNAGATEAREA 35.559998 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 12.040 4.040 12.300 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    ANTENNAGATEAREA 35.559998 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 12.550 2.640 12.810 ;
    END
  END INN
  PIN OUT
    DIRECTION OUTPUT ;
    ANTENNADIFFAREA 7.736800 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 49.280 1.940 49.540 ;
    END
  END OUT
  PIN IREF
    DIRECTION INPUT ;
    ANTENNAGATEAREA 124.500000 ;
    ANTENNADIFFAREA 1.577000 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 -1.960 4.040 -1.700 ;
    END
  END IREF
  OBS
      LAYER GatPoly ;
        RECT 0.000 0.000 51.060 47.470 ;
      LAYER Metal1 ;
        RECT -2.850 -1.980 51.330 49.560 ;
      LAYER Metal2 ;
        RECT 2.150 49.070 51.330 49.560 ;
        RECT -2.570 39.270 51.330 49.070 ;
        RECT 0.480 37.850 51.330 39.270 ;
        RECT -2.570 13.020 51.330 37.850 ;
        RECT 2.850 12.510 51.330 13.020 ;
        RECT 4.250 11.830 51.330 12.510 ;
        RECT -2.570 6.640 51.330 11.830 ;
        RECT 0.480 5.220 51.330 6.640 ;
        RECT -2.570 -1.490 51.330 5.220 ;
        RECT 4.250 -1.980 51.330 -1.490 ;
      LAYER Metal3 ;
        RECT -2.850 -1.980 51.330 49.560 ;
  END
END fc_ota
END LIBRARY

