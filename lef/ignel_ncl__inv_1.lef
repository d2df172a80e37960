# ignel_ncl__inv_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__inv_1
  CLASS CORE ;
  FOREIGN ignel_ncl__inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.955 0.855 2.125 ;
      LAYER met1 ;
        RECT 0.390 1.970 0.545 2.110 ;
        RECT 0.545 1.925 0.835 2.155 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.545 0.765 ;
        RECT 0.145 0.765 0.315 2.295 ;
        RECT 0.145 2.295 0.545 2.465 ;
        RECT 0.375 0.435 0.545 0.595 ;
        RECT 0.375 2.465 0.545 2.965 ;
      LAYER met1 ;
        RECT 0.085 0.565 0.375 0.795 ;
        RECT 0.375 0.610 0.530 0.750 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 1.380 3.485 ;
        RECT 0.835 2.635 1.005 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 1.380 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.835 0.085 1.005 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.145 0.595 0.315 0.765 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
  END
END ignel_ncl__inv_1

END LIBRARY
