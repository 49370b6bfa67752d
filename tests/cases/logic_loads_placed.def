# Placed and not routed: fb reaches two cells from its port
VERSION 5.8 ;
DESIGN loads_case ;
UNITS DISTANCE MICRONS 2000 ;
DIEAREA ( 0 0 ) ( 400000 200000 ) ;
COMPONENTS 3 ;
    - root sg13g2_buf_16 + PLACED ( 100000 40000 ) N ;
    - delay sg13g2_dlygate4sd3_1 + PLACED ( 20000 100000 ) FS ;
    - other sg13g2_buf_1 + PLACED ( 300000 150000 ) N ;
END COMPONENTS
PINS 2 ;
    - fb + NET fb + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal2 ( -100 -360 ) ( 100 360 )
        + PLACED ( 60000 0 ) N ;
    - late0 + NET late0 + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -360 -100 ) ( 360 100 )
        + PLACED ( 0 120000 ) N ;
END PINS
NETS 3 ;
    - fb ( PIN fb ) ( root A ) ( delay A ) + USE CLOCK ;
    - late0 ( PIN late0 ) ( other A ) + USE SIGNAL ;
    - orphan ( PIN late0 ) + USE SIGNAL ;
END NETS
END DESIGN
