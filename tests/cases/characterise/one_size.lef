VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO one_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN one_size 0 0 ;
  SIZE 28.800 BY 16.800 ;
  SYMMETRY X Y ;
  SITE cml_site ;
END one_size

END LIBRARY
