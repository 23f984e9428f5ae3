VERSION 5.7 ;

MACRO dfxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t_site ;
END dfxtp_1

END LIBRARY
