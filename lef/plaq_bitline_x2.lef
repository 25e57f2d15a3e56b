VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_bitline_x2
  CLASS CORE ;
  FOREIGN plaq_bitline_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plaq_slice ;
  PIN BL
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.125 2.615 2.295 ;
    END
  END BL
  PIN BL_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.805 2.615 2.975 ;
    END
  END BL_N
  PIN PC
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 1.250 3.250 1.510 5.030 ;
    END
  END PC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.760 5.680 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.060 2.760 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 3.060 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.835 0.565 1.005 0.905 ;
      RECT 0.835 3.580 1.005 3.920 ;
      RECT 1.295 -0.085 1.465 0.905 ;
      RECT 1.295 3.580 1.465 3.920 ;
      RECT 1.755 0.565 1.925 0.905 ;
      RECT 1.755 3.580 1.925 3.920 ;
    LAYER met1 ;
      RECT 0.805 0.590 1.035 3.895 ;
      RECT 1.725 0.590 1.955 3.895 ;
  END
END plaq_bitline_x2

END LIBRARY
