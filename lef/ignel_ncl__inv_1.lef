# ignel_ncl__inv_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__inv_1
  CLASS CORE ;
  FOREIGN ignel_ncl__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.875 0.775 2.205 ;
      LAYER met1 ;
        RECT 0.545 1.925 0.835 2.155 ;
        RECT 0.835 1.970 0.990 2.110 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.545 0.845 ;
        RECT 0.145 0.845 0.315 3.235 ;
        RECT 0.145 3.235 0.545 3.485 ;
        RECT 0.375 0.515 0.545 0.595 ;
        RECT 0.375 3.485 0.545 3.565 ;
      LAYER met1 ;
        RECT 0.085 0.905 0.375 1.135 ;
        RECT 0.375 0.950 0.530 1.090 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.835 3.235 1.005 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.835 0.085 1.005 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.145 0.935 0.315 1.105 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.995 1.005 4.165 ;
  END
END ignel_ncl__inv_1

END LIBRARY
