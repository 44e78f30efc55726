# Test case of tests/test_kit_comparison.py
VERSION 5.8 ;

MACRO kit_inv
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.000 BY 2.000 ;
  PIN A
    DIRECTION INPUT ;
  END A
END kit_inv

END LIBRARY
