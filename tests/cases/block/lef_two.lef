# Another macro
VERSION 5.7 ;
MACRO two_1
  CLASS CORE ;
  SIZE 0.920 BY 4.080 ;
  SITE test_site ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER li1 ;
        RECT 0.100 1.000 0.300 1.200 ;
    END
  END A
END two_1
END LIBRARY
