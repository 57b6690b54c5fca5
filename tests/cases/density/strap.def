# One 0.64 um Metal3 strap, 100 um long, fed at its left end, with loads at 40 um and 80 um
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN strap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 -1000 ) ( 100000 1000 ) ;
COMPONENTS 2 ;
    - near load_a + FIXED ( 39760 -640 ) N ;
    - far load_b + FIXED ( 79760 -640 ) N ;
END COMPONENTS
PINS 1 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 20 320 )
        + FIXED ( 0 0 ) N ;
END PINS
SPECIALNETS 1 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER
      + ROUTED Metal3 640 + SHAPE STRIPE ( 0 0 ) ( 100000 0 ) ;
END SPECIALNETS
END DESIGN
