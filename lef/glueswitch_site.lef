VERSION 5.8 ;
SITE GlueSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.480 BY 7.560 ;
END GlueSite
END LIBRARY
