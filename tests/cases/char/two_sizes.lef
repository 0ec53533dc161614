# inv_1 with two SIZE statements
VERSION 5.7 ;
MACRO inv_1
  CLASS CORE ;
  SIZE 1.380 BY 4.080 ;
  SIZE 1.840 BY 4.080 ;
END inv_1
END LIBRARY
