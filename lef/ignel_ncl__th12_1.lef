# ignel_ncl__th12_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th12_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th12_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.275 0.855 1.445 ;
      LAYER met1 ;
        RECT 0.390 1.290 0.545 1.430 ;
        RECT 0.545 1.245 0.835 1.475 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.955 1.315 2.125 ;
      LAYER met1 ;
        RECT 0.850 1.970 1.005 2.110 ;
        RECT 1.005 1.925 1.295 2.155 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.435 1.925 0.765 ;
        RECT 1.755 1.615 2.155 1.785 ;
        RECT 1.755 1.785 1.925 2.965 ;
        RECT 1.925 0.595 2.155 0.765 ;
        RECT 1.985 0.765 2.155 1.615 ;
      LAYER met1 ;
        RECT 1.540 0.610 1.695 0.750 ;
        RECT 1.695 0.565 1.985 0.795 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 2.300 3.485 ;
        RECT 1.295 2.635 1.465 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 2.300 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 1.295 0.085 1.465 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.145 0.935 1.445 1.105 ;
      RECT 0.145 1.105 0.315 1.615 ;
      RECT 0.145 1.615 0.545 1.785 ;
      RECT 0.375 1.785 0.545 2.965 ;
      RECT 0.835 0.435 1.005 0.935 ;
      RECT 1.445 0.935 1.695 1.275 ;
      RECT 1.445 1.275 1.775 1.445 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.605 1.275 0.775 1.445 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.065 1.955 1.235 2.125 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.595 1.925 0.765 ;
      RECT 1.755 3.315 1.925 3.485 ;
  END
END ignel_ncl__th12_1

END LIBRARY
