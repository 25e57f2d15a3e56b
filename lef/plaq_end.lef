VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO plaq_end
  CLASS ENDCAP PRE ;
  FOREIGN plaq_end ;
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
  OBS
    LAYER li1 ;
      RECT 0.375 -0.085 0.545 0.690 ;
      RECT 0.375 4.735 0.545 5.525 ;
  END
END plaq_end

END LIBRARY
