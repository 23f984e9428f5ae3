VERSION 5.7 ;

MACRO dlxtp_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE sc12t_site ;
END dlxtp_1

END LIBRARY
