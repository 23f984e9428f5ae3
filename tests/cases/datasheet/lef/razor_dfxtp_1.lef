VERSION 5.7 ;

MACRO razor_dfxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 25.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t_site ;
END razor_dfxtp_1

END LIBRARY
