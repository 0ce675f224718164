# fc_ota, written by turquoise-fold views ota with Magic's lef write from build/gds/fc_ota.gds
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fc_ota
  CLASS BLOCK ;
  FOREIGN fc_ota ;
  ORIGIN 2.850 1.980 ;
  SIZE 54.180 BY 58.920 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 45.230 0.270 46.230 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 8.530 0.270 9.530 ;
    END
  END VSS
  PIN INP
    DIRECTION INPUT ;
    ANTENNAGATEAREA 35.559998 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 18.230 4.040 18.490 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    ANTENNAGATEAREA 35.559998 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 18.740 2.640 19.000 ;
    END
  END INN
  PIN OUT
    DIRECTION OUTPUT ;
    ANTENNADIFFAREA 5.156600 ;
    PORT
      LAYER Metal2 ;
        RECT -2.850 56.660 1.940 56.920 ;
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
        RECT 0.000 0.000 51.060 54.855 ;
      LAYER Metal1 ;
        RECT -2.850 -1.980 51.330 56.940 ;
      LAYER Metal2 ;
        RECT 2.150 56.450 51.330 56.940 ;
        RECT -2.570 46.440 51.330 56.450 ;
        RECT 0.480 45.020 51.330 46.440 ;
        RECT -2.570 19.210 51.330 45.020 ;
        RECT 2.850 18.700 51.330 19.210 ;
        RECT 4.250 18.020 51.330 18.700 ;
        RECT -2.570 9.740 51.330 18.020 ;
        RECT 0.480 8.320 51.330 9.740 ;
        RECT -2.570 -1.490 51.330 8.320 ;
        RECT 4.250 -1.980 51.330 -1.490 ;
      LAYER Metal3 ;
        RECT -2.850 -1.980 51.330 56.940 ;
  END
END fc_ota
END LIBRARY

