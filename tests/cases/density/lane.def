# One lane's MCML row abutted in lane order and fed at its left end only, where ucml_tap will sit.
# ucml_and2 and ucml_mux2 are not drawn yet, so two more ucml_xor2 stand in for them.
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN lane ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 158880 3780 ) ;
COMPONENTS 5 ;
    - delay ucml_dly + FIXED ( 0 0 ) N ;
    - buffer ucml_buf2 + FIXED ( 42240 0 ) N ;
    - polarity ucml_xor2 + FIXED ( 72480 0 ) N ;
    - gate ucml_xor2 + FIXED ( 101280 0 ) N ;
    - select ucml_xor2 + FIXED ( 130080 0 ) N ;
END COMPONENTS
PINS 2 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 200 320 )
        + FIXED ( 0 3780 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 200 320 )
        + FIXED ( 0 0 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND ;
END SPECIALNETS
END DESIGN
