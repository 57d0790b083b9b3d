VERSION 5.7 ;
MACRO ab_test_buffer
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
END ab_test_buffer
MACRO ab_test_stuck
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
END ab_test_stuck
MACRO ab_test_slow
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
END ab_test_slow
MACRO ab_test_garbled
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
END ab_test_garbled
MACRO ab_test_missing
  CLASS CORE ;
  SIZE 0.96 BY 3.33 ;
END ab_test_missing
END LIBRARY
MACRO ab_test_latch
  CLASS CORE ;
  SIZE 1.92 BY 3.33 ;
END ab_test_latch
