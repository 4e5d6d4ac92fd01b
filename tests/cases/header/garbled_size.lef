MACRO made_up__inv
  CLASS CORE ;
  SIZE 1.380 BY two ;
END made_up__inv
END LIBRARY
