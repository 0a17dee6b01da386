MACRO hush__inv_1
  CLASS CORE ;
  SIZE 1.44O BY 4.070 ;
END hush__inv_1
