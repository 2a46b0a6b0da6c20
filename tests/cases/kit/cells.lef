VERSION 5.7 ;
  BUSBITCHARS "[]" ;

SITE unitcase
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unitcase

MACRO paceline_case__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 2.720 ;
  SITE unitcase ;
  PIN A
    DIRECTION INPUT ;
  END A
END paceline_case__inv_1

MACRO paceline_case__nosize_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unitcase ;
END paceline_case__nosize_1

MACRO paceline_case__garbled_1
  CLASS CORE ;
  SIZE 1.840 BY two ;
END paceline_case__garbled_1

MACRO paceline_case__unclosed_1
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;

END LIBRARY
