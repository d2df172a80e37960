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
    PORT
      LAYER li1 ;
        RECT 0.605 1.875 0.775 2.205 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.555 1.235 2.885 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.515 1.925 0.845 ;
        RECT 1.755 3.235 1.925 3.565 ;
        RECT 1.925 0.595 2.155 0.845 ;
        RECT 1.925 3.235 2.155 3.485 ;
        RECT 1.985 0.845 2.155 3.235 ;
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
      RECT 0.375 3.235 0.545 3.565 ;
      RECT 0.545 3.235 0.775 3.485 ;
      RECT 0.605 2.635 0.775 3.235 ;
      RECT 0.835 0.515 1.005 1.445 ;
      RECT 1.525 1.195 1.695 2.805 ;
    LAYER met1 ;
      RECT 0.545 2.605 0.835 2.650 ;
      RECT 0.545 2.650 1.465 2.790 ;
      RECT 0.545 2.790 0.835 2.835 ;
      RECT 0.775 1.245 1.065 1.290 ;
      RECT 0.775 1.290 1.465 1.430 ;
      RECT 0.775 1.430 1.065 1.475 ;
      RECT 1.465 1.245 1.755 1.475 ;
      RECT 1.465 2.605 1.755 2.835 ;
  END
END ignel_ncl__th12_1

END LIBRARY
