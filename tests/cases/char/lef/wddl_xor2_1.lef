# wddl_xor2_1 outline alone
MACRO wddl_xor2_1
  SIZE 11.040 BY 4.080 ;
END wddl_xor2_1
