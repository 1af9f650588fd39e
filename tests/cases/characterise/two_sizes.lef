VERSION 5.8 ;

MACRO two_sizes
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 28.800 BY 16.800 ;
  SITE cml_site ;
END two_sizes

MACRO two_sizes_copy
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 14.400 BY 16.800 ;
  SITE cml_site ;
END two_sizes_copy

END LIBRARY
