# The file ends inside COMPONENTS.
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
