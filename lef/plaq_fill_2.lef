VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_fill_2
  CLASS CORE SPACER ;
  FOREIGN plaq_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE plaq_slice ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 3.060 0.920 5.440 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 3.060 ;
    END
  END VNB
END plaq_fill_2

END LIBRARY
