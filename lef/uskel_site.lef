# Written by tcl/build.tcl from tcl/template.tcl.
VERSION 5.7 ;

SITE uskel_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 11.34 ;
END uskel_site

END LIBRARY
