VERSION 5.7 ;
MACRO INV_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.36 ;
  SITE retally_site ;
END INV_X1
END LIBRARY
