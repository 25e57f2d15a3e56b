# The landing on u0 lies 5 nm right of its crossing.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN access_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 20000 ) ;
COMPONENTS 3 ;
    - u0 plaq_buf_x1 + PLACED ( 4600 5440 ) N ;
    - u1 plaq_buf_x1 + PLACED ( 4600 10880 ) FS ;
    - f0 plaq_fill_1 + PLACED ( 7360 5440 ) N ;
END COMPONENTS
NETS 2 ;
    - n0 ( u0 A_N ) + USE SIGNAL
      + ROUTED met1 ( 4835 6970 ) ( 3000 * )
      NEW li1 ( 4835 6970 ) L1M1_PR_MR ;
    - n1 ( u1 Y_N ) + USE SIGNAL
      + ROUTED met1 ( 7130 13430 ) ( 9000 * )
      NEW li1 ( 7130 13430 ) L1M1_PR_MR ;
END NETS
END DESIGN
