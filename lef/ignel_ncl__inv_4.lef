# ignel_ncl__inv_4: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__inv_4
  CLASS CORE ;
  FOREIGN ignel_ncl__inv_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.630000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.875 0.775 2.805 ;
        RECT 1.065 2.555 1.235 2.885 ;
        RECT 1.525 1.875 1.695 2.205 ;
        RECT 1.695 1.875 1.925 2.125 ;
        RECT 1.755 1.275 1.985 1.525 ;
        RECT 1.755 1.525 1.925 1.875 ;
        RECT 1.985 1.195 2.155 1.525 ;
      LAYER met1 ;
        RECT 0.545 1.925 0.835 1.970 ;
        RECT 0.545 1.970 1.465 2.110 ;
        RECT 0.545 2.110 0.835 2.155 ;
        RECT 0.545 2.605 0.835 2.650 ;
        RECT 0.545 2.650 1.005 2.790 ;
        RECT 0.545 2.790 0.835 2.835 ;
        RECT 1.005 2.605 1.295 2.835 ;
        RECT 1.465 1.925 1.755 2.155 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.651000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.515 1.005 0.845 ;
        RECT 0.835 3.235 1.005 3.565 ;
        RECT 1.755 0.515 1.925 0.845 ;
        RECT 1.755 2.635 1.925 3.565 ;
        RECT 2.215 1.955 2.385 2.805 ;
      LAYER met1 ;
        RECT 0.775 0.565 1.065 0.610 ;
        RECT 0.775 0.610 2.230 0.750 ;
        RECT 0.775 0.750 1.065 0.795 ;
        RECT 0.775 3.285 1.065 3.330 ;
        RECT 0.775 3.330 1.695 3.470 ;
        RECT 0.775 3.470 1.065 3.515 ;
        RECT 1.695 0.565 1.985 0.610 ;
        RECT 1.695 0.750 1.985 0.795 ;
        RECT 1.695 2.605 1.985 2.650 ;
        RECT 1.695 2.650 2.155 2.790 ;
        RECT 1.695 2.790 1.985 2.835 ;
        RECT 1.695 3.285 1.985 3.515 ;
        RECT 2.155 1.925 2.445 2.155 ;
        RECT 2.155 2.605 2.445 2.835 ;
        RECT 2.230 0.610 2.370 1.925 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.375 3.235 0.545 3.995 ;
        RECT 1.295 3.235 1.465 3.995 ;
        RECT 2.215 3.235 2.385 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.375 0.085 0.545 0.845 ;
        RECT 1.295 0.085 1.465 0.845 ;
        RECT 2.215 0.085 2.385 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  OBS
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 1.955 0.775 2.125 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 0.595 1.005 0.765 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 2.635 1.235 2.805 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.525 1.955 1.695 2.125 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.595 1.925 0.765 ;
      RECT 1.755 2.635 1.925 2.805 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 1.955 2.385 2.125 ;
      RECT 2.215 2.635 2.385 2.805 ;
      RECT 2.215 3.995 2.385 4.165 ;
  END
END ignel_ncl__inv_4

END LIBRARY
