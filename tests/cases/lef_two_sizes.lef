MACRO hush__inv_1
  CLASS CORE ;
  SIZE 1.440 BY 4.070 ;
  SIZE 0.960 BY 4.070 ;
END hush__inv_1
