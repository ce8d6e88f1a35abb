MACRO TIE_TEST
  CLASS CORE ;
  SIZE 0.96 BY 3.36 ;
END TIE_TEST
