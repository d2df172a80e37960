# ignel_ncl__th12_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th12_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th12_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.555 0.775 2.885 ;
      LAYER met1 ;
        RECT 0.545 2.605 0.835 2.835 ;
        RECT 0.835 2.650 0.990 2.790 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.195 1.235 1.525 ;
      LAYER met1 ;
        RECT 1.005 1.245 1.295 1.475 ;
        RECT 1.295 1.290 1.450 1.430 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.515 1.925 0.845 ;
        RECT 1.755 3.235 1.925 3.565 ;
        RECT 1.925 0.595 2.155 0.845 ;
        RECT 1.925 3.235 2.155 3.485 ;
        RECT 1.985 0.845 2.155 3.235 ;
      LAYER met1 ;
        RECT 1.770 0.950 1.925 1.090 ;
        RECT 1.925 0.905 2.215 1.135 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 1.295 3.235 1.465 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.375 0.085 0.545 0.845 ;
        RECT 1.295 0.085 1.465 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.145 1.275 0.315 3.235 ;
      RECT 0.145 3.235 0.545 3.485 ;
      RECT 0.375 3.485 0.545 3.565 ;
      RECT 0.835 0.515 1.005 0.845 ;
      RECT 1.525 1.875 1.695 2.205 ;
    LAYER met1 ;
      RECT 0.085 1.245 0.375 1.475 ;
      RECT 0.085 1.925 0.375 1.970 ;
      RECT 0.085 1.970 1.465 2.110 ;
      RECT 0.085 2.110 0.375 2.155 ;
      RECT 0.160 0.610 0.775 0.750 ;
      RECT 0.160 0.750 0.300 1.245 ;
      RECT 0.775 0.565 1.065 0.795 ;
      RECT 1.465 1.925 1.755 2.155 ;
    LAYER mcon ;
      RECT 0.145 1.275 0.315 1.445 ;
      RECT 0.145 1.955 0.315 2.125 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 0.595 1.005 0.765 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 1.275 1.235 1.445 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.525 1.955 1.695 2.125 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 1.985 0.935 2.155 1.105 ;
  END
END ignel_ncl__th12_1

END LIBRARY
