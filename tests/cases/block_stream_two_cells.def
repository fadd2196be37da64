VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN mini ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 3330 ) ;
COMPONENTS 2 ;
    - u1 ecrl_buf_1 + PLACED ( 0 0 ) N ;
    - t1 ecrl_tap + PLACED ( 4320 0 ) N ;
END COMPONENTS
END DESIGN
