VERSION 5.8 ;

MACRO bad_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 28.8OO BY 16.800 ;
  SITE cml_site ;
END bad_size

END LIBRARY
