VERSION 5.7 ;

MACRO xor2_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t_site ;
END xor2_1

END LIBRARY
