VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_rom16
  CLASS BLOCK ;
  FOREIGN plaq_rom16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 39.100 BY 103.360 ;
  SYMMETRY X Y ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 19.465 96.305 20.095 96.475 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 22.225 96.305 22.855 96.475 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 24.985 96.305 25.615 96.475 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 27.745 96.305 28.375 96.475 ;
    END
  END A3
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 17.625 96.305 18.255 96.475 ;
    END
  END A0_N
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 20.385 96.305 21.015 96.475 ;
    END
  END A1_N
  PIN A2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 23.145 96.305 23.775 96.475 ;
    END
  END A2_N
  PIN A3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 25.905 96.305 26.535 96.475 ;
    END
  END A3_N
  PIN D0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 20.995 2.210 21.325 3.210 ;
    END
  END D0
  PIN D1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 24.675 2.210 25.005 3.210 ;
    END
  END D1
  PIN D2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 28.355 2.210 28.685 3.210 ;
    END
  END D2
  PIN D3
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.035 2.210 32.365 3.210 ;
    END
  END D3
  PIN D0_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 21.915 2.890 22.245 3.890 ;
    END
  END D0_N
  PIN D1_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 25.595 2.890 25.925 3.890 ;
    END
  END D1_N
  PIN D2_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 29.275 2.890 29.605 3.890 ;
    END
  END D2_N
  PIN D3_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER met3 ;
        RECT 32.955 2.890 33.285 3.890 ;
    END
  END D3_N
  PIN pc0
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met4 ;
        RECT 35.600 100.370 35.930 101.535 ;
    END
  END pc0
  PIN pc1
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met4 ;
        RECT 36.290 100.830 36.620 101.995 ;
    END
  END pc1
  PIN pc2
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met4 ;
        RECT 36.980 101.290 37.310 102.455 ;
    END
  END pc2
  PIN pc3
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met4 ;
        RECT 37.670 101.750 38.000 102.915 ;
    END
  END pc3
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met4 ;
        RECT 0.295 96.920 0.625 97.920 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met4 ;
        RECT 38.475 102.360 38.805 103.360 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.375 -0.085 38.725 96.165 ;
      RECT 0.375 96.165 17.485 96.615 ;
      RECT 18.395 96.165 19.325 96.615 ;
      RECT 20.235 96.165 20.245 96.615 ;
      RECT 21.155 96.165 22.085 96.615 ;
      RECT 22.995 96.165 23.005 96.615 ;
      RECT 23.915 96.165 24.845 96.615 ;
      RECT 25.755 96.165 25.765 96.615 ;
      RECT 26.675 96.165 27.605 96.615 ;
      RECT 28.515 96.165 38.725 96.615 ;
      RECT 0.375 96.615 38.725 103.445 ;
    LAYER met1 ;
      RECT 0.000 -0.240 39.100 103.600 ;
    LAYER met2 ;
      RECT 0.000 -0.140 39.100 103.500 ;
    LAYER met3 ;
      RECT 0.270 -0.365 38.830 2.070 ;
      RECT 21.465 2.070 24.535 2.750 ;
      RECT 25.145 2.070 28.215 2.750 ;
      RECT 28.825 2.070 31.895 2.750 ;
      RECT 32.505 2.070 38.830 2.750 ;
      RECT 0.270 2.070 20.855 3.350 ;
      RECT 21.465 2.750 21.775 3.350 ;
      RECT 22.385 2.750 24.535 3.350 ;
      RECT 25.145 2.750 25.455 3.350 ;
      RECT 26.065 2.750 28.215 3.350 ;
      RECT 28.825 2.750 29.135 3.350 ;
      RECT 29.745 2.750 31.895 3.350 ;
      RECT 32.505 2.750 32.815 3.350 ;
      RECT 0.270 3.350 21.775 4.030 ;
      RECT 22.385 3.350 25.455 4.030 ;
      RECT 26.065 3.350 29.135 4.030 ;
      RECT 29.745 3.350 32.815 4.030 ;
      RECT 33.425 2.750 38.830 4.030 ;
      RECT 0.270 4.030 38.830 103.725 ;
    LAYER met4 ;
      RECT 0.295 -0.165 38.805 96.780 ;
      RECT 0.765 96.780 38.805 98.060 ;
      RECT 0.295 98.060 38.805 100.230 ;
      RECT 36.070 100.230 38.805 100.690 ;
      RECT 36.760 100.690 38.805 101.150 ;
      RECT 37.450 101.150 38.805 101.610 ;
      RECT 0.295 100.230 35.460 101.675 ;
      RECT 36.070 100.690 36.150 101.675 ;
      RECT 0.295 101.675 36.150 102.135 ;
      RECT 36.760 101.150 36.840 102.135 ;
      RECT 38.140 101.610 38.805 102.220 ;
      RECT 0.295 102.135 36.840 102.595 ;
      RECT 37.450 101.610 37.530 102.595 ;
      RECT 0.295 102.595 37.530 103.055 ;
      RECT 38.140 102.220 38.335 103.055 ;
      RECT 0.295 103.055 38.335 103.500 ;
      RECT 0.295 103.500 38.805 103.525 ;
  END
END plaq_rom16

END LIBRARY
