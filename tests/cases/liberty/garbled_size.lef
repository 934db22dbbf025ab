MACRO efmir_latch_x1
  CLASS CORE ;
  SIZE 4.8OO BY 3.330 ;
END efmir_latch_x1
