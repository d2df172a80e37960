# ignel_ncl__fill_4: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__fill_4
  CLASS CORE SPACER ;
  FOREIGN ignel_ncl__fill_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 1.840 3.485 ;
      LAYER met1 ;
        RECT 0.000 3.160 1.840 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.840 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.315 1.465 3.485 ;
  END
END ignel_ncl__fill_4

END LIBRARY
