VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN aon_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 4800 10080 ) ;
COMPONENTS 1 ;
    - u1 gestep_inv_1 + FIXED ( 1920 5040 ) N ;
END COMPONENTS
PINS 1 ;
    - a + NET a + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 0 ) ( 100 200 )
        + FIXED ( 2400 0 ) N ;
END PINS
NETS 1 ;
    - a ( PIN a ) ( u1 A ) + USE SIGNAL ;
END NETS
END DESIGN
