# ignel_ncl__fill_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__fill_1
  CLASS CORE SPACER ;
  FOREIGN ignel_ncl__fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.160 0.460 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
END ignel_ncl__fill_1

END LIBRARY
