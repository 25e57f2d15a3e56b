VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_rombit1
  CLASS CORE ;
  FOREIGN plaq_rombit1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plaq_slice ;
  PIN BL
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.640 0.545 0.980 ;
    END
  END BL
  PIN BL_N
    DIRECTION OUTPUT TRISTATE ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.295 0.640 1.695 0.980 ;
    END
  END BL_N
  PIN WL
    ANTENNAGATEAREA 0.0630 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.040 1.235 2.380 ;
    END
  END WL
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 1.840 5.680 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.060 1.840 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 3.060 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      POLYGON 1.320 1.445 1.320 1.615 0.520 1.615 0.520 1.445 0.835 1.445 0.835 -0.085 1.005 -0.085 1.005 1.445 ;
  END
END plaq_rombit1

END LIBRARY
