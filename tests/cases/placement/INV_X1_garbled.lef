VERSION 5.7 ;
MACRO INV_X1
  CLASS CORE ;
  SIZE 1.440 BY ;
  SITE retally_site
