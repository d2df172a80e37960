# ignel_ncl__inv_4: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__inv_4
  CLASS CORE ;
  FOREIGN ignel_ncl__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.762000 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.955 1.755 2.125 ;
        RECT 0.835 1.275 1.315 1.445 ;
        RECT 0.835 1.445 1.005 1.955 ;
        RECT 1.755 1.275 2.235 1.445 ;
        RECT 1.755 1.445 1.925 2.125 ;
      LAYER met1 ;
        RECT 0.390 1.970 0.545 2.110 ;
        RECT 0.545 1.925 0.835 2.155 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.787400 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.435 1.005 0.935 ;
        RECT 0.835 0.935 2.385 1.105 ;
        RECT 0.835 2.295 2.215 2.465 ;
        RECT 0.835 2.465 1.005 2.965 ;
        RECT 1.755 0.435 1.925 0.935 ;
        RECT 1.755 2.465 1.925 2.965 ;
        RECT 2.215 1.615 2.385 2.465 ;
      LAYER met1 ;
        RECT 2.155 0.905 2.445 1.135 ;
        RECT 2.155 1.585 2.445 1.815 ;
        RECT 2.230 1.135 2.370 1.585 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 2.760 3.485 ;
        RECT 0.375 2.635 0.545 3.315 ;
        RECT 1.295 2.635 1.465 3.315 ;
        RECT 2.215 2.635 2.385 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 2.760 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 1.295 0.085 1.465 0.765 ;
        RECT 2.215 0.085 2.385 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.935 2.385 1.105 ;
      RECT 2.215 1.615 2.385 1.785 ;
      RECT 2.215 3.315 2.385 3.485 ;
  END
END ignel_ncl__inv_4

END LIBRARY
