# Test case for tests/test_views.tcl: outline and pins of uskel_bias.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO uskel_bias
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 11.340 ;
  SYMMETRY X Y ;
  SITE uskel_site ;
  PIN IREF
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 2.400 0.340 9.600 ;
    END
  END IREF
  PIN VBN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.200 7.680 1.680 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.620 7.680 12.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.720 7.680 0.720 ;
    END
  END VSS
END uskel_bias

END LIBRARY
