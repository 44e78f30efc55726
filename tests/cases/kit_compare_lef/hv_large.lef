# Test case of tests/test_kit_comparison.py
VERSION 5.8 ;

MACRO hv_large
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 4.000 ;
  PIN A
    DIRECTION INPUT ;
  END A
END hv_large

END LIBRARY
