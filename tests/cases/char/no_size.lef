# inv_1 without a SIZE statement
VERSION 5.7 ;
MACRO inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
END inv_1
END LIBRARY
