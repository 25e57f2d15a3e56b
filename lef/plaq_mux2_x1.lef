VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_mux2_x1
  CLASS CORE ;
  FOREIGN plaq_mux2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plaq_slice ;
  PIN A0
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.480 1.785 2.240 1.955 ;
    END
  END A0
  PIN A0_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.460 2.805 2.155 2.975 ;
    END
  END A0_N
  PIN A1
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.365 2.805 4.060 2.975 ;
    END
  END A1
  PIN A1_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.280 1.785 4.040 1.955 ;
    END
  END A1_N
  PIN S
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.785 5.185 1.955 ;
    END
  END S
  PIN S_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.335 1.785 0.775 1.955 ;
    END
  END S_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 2.630 3.250 2.890 5.030 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 2.125 4.540 2.295 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.980 2.465 4.225 2.635 ;
    END
  END Y_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.060 5.520 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 3.060 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 1.755 0.980 1.755 0.425 0.545 0.425 0.545 0.980 0.375 0.980 0.375 0.255 1.925 0.255 1.925 0.980 ;
      RECT 0.835 0.640 1.005 0.980 ;
      POLYGON 4.515 4.165 4.515 3.370 4.685 3.370 4.685 4.335 0.835 4.335 0.835 3.370 1.005 3.370 1.005 4.165 ;
      POLYGON 0.980 1.615 0.980 1.445 2.215 1.445 2.215 0.640 2.385 0.640 2.385 1.615 ;
      RECT 1.295 0.640 1.465 0.980 ;
      RECT 1.295 3.370 1.465 3.710 ;
      POLYGON 4.540 1.445 4.540 1.615 3.135 1.615 3.135 0.640 3.305 0.640 3.305 1.445 ;
      POLYGON 4.975 0.980 4.975 0.425 3.765 0.425 3.765 0.980 3.595 0.980 3.595 0.255 5.145 0.255 5.145 0.980 ;
      RECT 4.055 0.640 4.225 0.980 ;
      RECT 4.055 3.370 4.225 3.710 ;
      RECT 4.515 0.640 4.685 0.980 ;
    LAYER met1 ;
      RECT 0.805 0.240 1.035 0.955 ;
      RECT 1.265 0.665 1.495 3.685 ;
      RECT 4.025 0.665 4.255 3.685 ;
      RECT 4.485 0.240 4.715 0.955 ;
  END
END plaq_mux2_x1

END LIBRARY
