# ignel_ncl site: written by python -m ignel views site; do not edit
VERSION 5.7 ;
SITE ignel_ncl
  SYMMETRY X Y ;
  CLASS CORE ;
  SIZE 0.460 BY 3.400 ;
END ignel_ncl

END LIBRARY
