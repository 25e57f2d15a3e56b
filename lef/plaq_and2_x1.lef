VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_and2_x1
  CLASS CORE ;
  FOREIGN plaq_and2_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plaq_slice ;
  PIN A
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.355 3.075 1.705 ;
        RECT 2.905 1.445 3.535 1.615 ;
    END
  END A
  PIN A_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.695 1.615 ;
        RECT 1.525 1.355 1.695 1.705 ;
    END
  END A_N
  PIN B
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.035 1.235 2.385 ;
    END
  END B
  PIN B_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.355 0.775 1.705 ;
    END
  END B_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 2.170 3.250 2.430 5.030 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 2.125 3.535 2.295 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.805 2.845 2.975 ;
    END
  END Y_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 4.140 5.680 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.060 4.140 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 3.060 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.375 0.640 0.545 0.980 ;
      RECT 0.835 -0.085 1.005 0.980 ;
      POLYGON 3.135 0.980 3.135 0.425 1.465 0.425 1.465 0.980 1.295 0.980 1.295 0.255 3.305 0.255 3.305 0.980 ;
      RECT 1.755 0.640 1.925 0.980 ;
      RECT 1.755 3.370 1.925 3.710 ;
      RECT 2.215 0.640 2.385 0.980 ;
      RECT 2.215 3.370 2.385 3.710 ;
      RECT 2.675 0.640 2.845 0.980 ;
      RECT 2.675 3.370 2.845 3.710 ;
      POLYGON 3.765 0.240 3.850 0.240 3.850 0.410 3.510 0.410 3.510 0.240 3.595 0.240 3.595 -0.085 3.765 -0.085 ;
      RECT 3.595 0.640 3.765 0.980 ;
    LAYER met1 ;
      POLYGON 1.725 3.685 1.725 0.955 0.345 0.955 0.345 0.665 1.955 0.665 1.955 3.685 ;
      RECT 2.185 0.240 2.415 0.955 ;
      POLYGON 2.875 3.685 2.645 3.685 2.645 0.665 3.795 0.665 3.795 0.955 2.875 0.955 ;
  END
END plaq_and2_x1

END LIBRARY
