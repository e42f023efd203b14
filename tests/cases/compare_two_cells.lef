VERSION 5.7 ;
MACRO cell_a
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END cell_a
MACRO cell_b
  CLASS CORE ;
  SIZE 2.4 BY 7.56 ;
END cell_b
MACRO cell_garbled
  CLASS CORE ;
  SIZE 2.4 BY ;
END cell_garbled
END LIBRARY
