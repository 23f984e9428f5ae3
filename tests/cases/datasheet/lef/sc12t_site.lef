VERSION 5.7 ;

SITE sc12t_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END sc12t_site

END LIBRARY
