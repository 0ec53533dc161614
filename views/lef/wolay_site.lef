VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE wolay_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END wolay_site

END LIBRARY
