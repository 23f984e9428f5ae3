VERSION 5.7 ;

MACRO tap_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t_site ;
END tap_1

END LIBRARY
