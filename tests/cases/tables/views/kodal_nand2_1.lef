VERSION 5.7 ;
MACRO kodal_nand2_1
  CLASS CORE ;
  SIZE 11.040 BY 5.440 ;
END kodal_nand2_1
END LIBRARY
