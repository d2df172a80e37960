# ignel_ncl__fill_2: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__fill_2
  CLASS CORE SPACER ;
  FOREIGN ignel_ncl__fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 0.920 3.485 ;
      LAYER met1 ;
        RECT 0.000 3.160 0.920 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 0.920 0.085 ;
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
  END
END ignel_ncl__fill_2

END LIBRARY
