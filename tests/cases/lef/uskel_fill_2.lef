# Test case for tests/test_views.tcl: outline and pins of uskel_fill_2.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO uskel_fill_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 11.340 ;
  SYMMETRY X Y ;
  SITE uskel_site ;
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.200 0.960 1.680 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.620 0.960 12.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.720 0.960 0.720 ;
    END
  END VSS
END uskel_fill_2

END LIBRARY
