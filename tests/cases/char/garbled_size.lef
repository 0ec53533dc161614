# inv_1 whose width has a letter O for a zero
VERSION 5.7 ;
MACRO inv_1
  CLASS CORE ;
  SIZE 1.38O BY 4.080 ;
END inv_1
END LIBRARY
