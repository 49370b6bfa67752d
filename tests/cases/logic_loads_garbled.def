# A net whose wiring lost its points
VERSION 5.8 ;
DESIGN loads_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 100000 100000 ) ;
COMPONENTS 1 ;
    - root sg13g2_buf_16 + PLACED ( 10000 10000 ) N ;
END COMPONENTS
PINS 1 ;
    - fb + NET fb + DIRECTION INPUT + USE SIGNAL
      + PLACED ( 0 500 ) N ;
END PINS
NETS 1 ;
    - fb ( PIN fb ) ( root A ) + USE CLOCK
      + ROUTED Metal2 ( 500 500 ) ( * 10000
      NEW Metal3 Via2_YX ;
END NETS
END DESIGN
