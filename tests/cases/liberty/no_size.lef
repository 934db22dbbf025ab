MACRO efmir_latch_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE unit ;
END efmir_latch_x1
