# Test case of tests/test_kit_comparison.py
VERSION 5.8 ;

MACRO hv_pair_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.000 BY 2.000 ;
  PIN A
    DIRECTION INPUT ;
  END A
END hv_pair_a

END LIBRARY
