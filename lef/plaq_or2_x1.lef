VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_or2_x1
  CLASS CORE ;
  FOREIGN plaq_or2_x1 ;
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
        RECT 1.440 2.125 1.780 2.295 ;
    END
  END A
  PIN A_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.360 2.125 2.700 2.295 ;
    END
  END A_N
  PIN B
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.960 1.785 1.300 1.955 ;
    END
  END B
  PIN B_N
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.840 1.785 3.180 1.955 ;
    END
  END B_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 1.940 3.250 2.200 5.030 ;
    END
  END PC
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 2.805 3.845 2.975 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.375 2.465 3.620 2.635 ;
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
      RECT 0.375 3.370 0.545 3.710 ;
      RECT 0.835 -0.085 1.005 0.980 ;
      POLYGON 3.135 4.165 3.135 3.370 3.305 3.370 3.305 4.335 0.835 4.335 0.835 3.370 1.005 3.370 1.005 4.165 ;
      POLYGON 2.675 1.445 2.675 0.640 2.845 0.640 2.845 1.615 1.295 1.615 1.295 1.445 1.755 1.445 1.755 0.640 1.925 0.640 1.925 1.445 ;
      RECT 1.295 0.640 1.465 1.275 ;
      POLYGON 1.925 0.085 2.215 0.085 2.215 -0.085 2.385 -0.085 2.385 0.255 2.240 0.255 2.240 0.410 1.900 0.410 1.900 0.255 1.755 0.255 1.755 -0.085 1.925 -0.085 ;
      RECT 2.215 0.640 2.385 1.275 ;
      RECT 3.135 -0.085 3.305 0.980 ;
      RECT 3.595 0.640 3.765 0.980 ;
      RECT 3.595 3.370 3.765 3.710 ;
    LAYER met1 ;
      POLYGON 0.575 3.685 0.345 3.685 0.345 0.665 1.955 0.665 1.955 0.955 0.575 0.955 ;
      POLYGON 3.565 3.685 3.565 0.955 2.185 0.955 2.185 0.665 3.795 0.665 3.795 3.685 ;
  END
END plaq_or2_x1

END LIBRARY
