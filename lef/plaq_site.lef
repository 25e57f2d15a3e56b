VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE plaq_slice
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.460 BY 5.440 ;
END plaq_slice

END LIBRARY
