# Test case for tests/test_views.tcl: outline of uskel_dlat_2, at a test width.
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;
MACRO uskel_dlat_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 11.340 ;
  SYMMETRY X Y ;
  SITE uskel_site ;
END uskel_dlat_2

END LIBRARY
