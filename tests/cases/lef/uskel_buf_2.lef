# Test case for tests/test_views.tcl: outline and pins of uskel_buf_2.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO uskel_buf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.560 BY 11.340 ;
  SYMMETRY X Y ;
  SITE uskel_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.140 2.400 0.340 9.600 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.620 2.400 0.820 9.600 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.340 2.400 7.540 9.600 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.820 2.400 8.020 9.600 ;
    END
  END Y_N
  PIN VBN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 1.200 10.560 1.680 ;
    END
  END VBN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 10.620 10.560 12.060 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.720 10.560 0.720 ;
    END
  END VSS
END uskel_buf_2

END LIBRARY
