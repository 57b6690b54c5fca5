# Two load cells for the strap fixture, each drawing from a 0.48 um VDD pin on Metal3
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO load_a
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 1.28 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.32 0.48 0.96 ;
    END
  END VDD
END load_a

MACRO load_b
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 1.28 ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 0.32 0.48 0.96 ;
    END
  END VDD
END load_b

END LIBRARY
