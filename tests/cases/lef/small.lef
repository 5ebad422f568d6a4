# A made-up LEF for the area tests
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO made_up_latch
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  # the SIZE line below gives the area
  SIZE 4.600 BY 2.720 ;
  PIN made_up_gate
    DIRECTION INPUT ;
  END made_up_gate
END made_up_latch

MACRO made_up_gate
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.100 0.300 0.400 ;
    END
  END A
END made_up_gate

MACRO made_up_nosize
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END made_up_nosize

END LIBRARY
