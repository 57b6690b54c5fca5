# two_lanes.def with every rail fed at both ends
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN two_lanes_both_ends ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 158880 7560 ) ;
COMPONENTS 10 ;
    - delay ucml_dly + FIXED ( 0 0 ) N ;
    - buffer ucml_buf2 + FIXED ( 42240 0 ) N ;
    - polarity ucml_xor2 + FIXED ( 72480 0 ) N ;
    - gate ucml_xor2 + FIXED ( 101280 0 ) N ;
    - select ucml_xor2 + FIXED ( 130080 0 ) N ;
    - delay2 ucml_dly + FIXED ( 0 3780 ) FS ;
    - buffer2 ucml_buf2 + FIXED ( 42240 3780 ) FS ;
    - polarity2 ucml_xor2 + FIXED ( 72480 3780 ) FS ;
    - gate2 ucml_xor2 + FIXED ( 101280 3780 ) FS ;
    - select2 ucml_xor2 + FIXED ( 130080 3780 ) FS ;
END COMPONENTS
PINS 6 ;
    - VDD + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 200 320 )
        + FIXED ( 0 3780 ) N ;
    - VSS + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 200 320 )
        + FIXED ( 0 0 ) N ;
    - VSS2 + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal3 ( 0 -320 ) ( 200 320 )
        + FIXED ( 0 7560 ) N ;
    - VDD_RIGHT + NET VDD + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER Metal3 ( -200 -320 ) ( 0 320 )
        + FIXED ( 158880 3780 ) N ;
    - VSS_RIGHT + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal3 ( -200 -320 ) ( 0 320 )
        + FIXED ( 158880 0 ) N ;
    - VSS2_RIGHT + NET VSS + SPECIAL + DIRECTION INOUT + USE GROUND
      + PORT
        + LAYER Metal3 ( -200 -320 ) ( 0 320 )
        + FIXED ( 158880 7560 ) N ;
END PINS
SPECIALNETS 2 ;
    - VDD ( PIN VDD ) ( * VDD ) + USE POWER ;
    - VSS ( PIN VSS ) ( * VSS ) + USE GROUND ;
END SPECIALNETS
END DESIGN
