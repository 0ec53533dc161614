# inv_1 outline alone
MACRO inv_1
  SIZE 1.380 BY 4.080 ;
END inv_1
