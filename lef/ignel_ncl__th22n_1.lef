# ignel_ncl__th22n_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th22n_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th22n_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.535 0.775 2.125 ;
        RECT 4.745 1.875 4.915 2.205 ;
      LAYER met1 ;
        RECT 0.545 1.925 0.835 1.970 ;
        RECT 0.545 1.970 4.685 2.110 ;
        RECT 0.545 2.110 0.835 2.155 ;
        RECT 4.685 1.925 4.975 2.155 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.615 1.235 2.885 ;
        RECT 5.205 1.195 5.375 1.525 ;
      LAYER met1 ;
        RECT 1.005 1.585 1.295 1.630 ;
        RECT 1.005 1.630 1.295 1.815 ;
        RECT 1.295 1.630 4.760 1.770 ;
        RECT 4.760 1.290 5.145 1.430 ;
        RECT 4.760 1.430 4.900 1.770 ;
        RECT 5.145 1.245 5.435 1.475 ;
    END
  END B
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.195 3.075 1.525 ;
    END
  END RST
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.195 1.695 1.525 ;
        RECT 3.595 0.515 3.765 0.845 ;
        RECT 3.595 3.235 3.765 3.565 ;
        RECT 3.765 0.595 3.995 0.845 ;
        RECT 3.765 3.235 3.995 3.485 ;
        RECT 3.825 0.845 3.995 3.235 ;
      LAYER met1 ;
        RECT 1.465 1.245 1.755 1.290 ;
        RECT 1.465 1.290 3.765 1.430 ;
        RECT 1.465 1.430 1.755 1.475 ;
        RECT 3.765 1.245 4.055 1.475 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.440 4.165 ;
        RECT 1.295 3.235 1.465 3.995 ;
        RECT 3.135 3.235 3.305 3.995 ;
        RECT 5.895 3.235 6.065 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 6.440 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 3.135 0.085 3.305 0.845 ;
        RECT 5.895 0.085 6.065 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.145 1.275 0.315 3.235 ;
      RECT 0.145 3.235 0.545 3.485 ;
      RECT 0.375 0.515 0.545 0.845 ;
      RECT 0.375 3.485 0.545 3.565 ;
      RECT 0.835 0.515 1.005 1.105 ;
      RECT 1.295 0.515 1.465 0.845 ;
      RECT 1.755 0.515 1.925 0.845 ;
      RECT 1.755 2.975 1.925 3.565 ;
      RECT 2.445 0.595 2.845 0.845 ;
      RECT 2.445 0.845 2.615 3.235 ;
      RECT 2.445 3.235 2.845 3.485 ;
      RECT 2.675 0.515 2.845 0.595 ;
      RECT 2.675 3.485 2.845 3.565 ;
      RECT 3.365 2.555 3.535 2.885 ;
      RECT 4.285 0.595 4.685 0.845 ;
      RECT 4.285 0.845 4.455 3.235 ;
      RECT 4.285 3.235 4.685 3.485 ;
      RECT 4.515 0.515 4.685 0.595 ;
      RECT 4.515 3.485 4.685 3.565 ;
      RECT 4.975 2.975 5.145 3.565 ;
      RECT 5.435 0.515 5.605 0.845 ;
      RECT 5.435 3.235 5.605 3.565 ;
      RECT 5.665 2.215 5.835 2.545 ;
    LAYER met1 ;
      RECT 0.085 1.245 0.375 1.290 ;
      RECT 0.085 1.290 0.375 1.475 ;
      RECT 0.085 2.605 0.375 2.650 ;
      RECT 0.085 2.650 4.225 2.790 ;
      RECT 0.085 2.790 0.375 2.835 ;
      RECT 0.315 0.565 0.605 0.610 ;
      RECT 0.315 0.610 1.235 0.750 ;
      RECT 0.315 0.750 0.605 0.795 ;
      RECT 0.375 1.290 0.850 1.430 ;
      RECT 0.775 0.905 1.065 1.135 ;
      RECT 0.850 1.135 0.990 1.430 ;
      RECT 1.235 0.565 1.525 0.795 ;
      RECT 1.695 0.565 1.985 0.795 ;
      RECT 1.695 2.945 1.985 2.990 ;
      RECT 1.695 2.990 4.915 3.130 ;
      RECT 1.695 3.130 1.985 3.175 ;
      RECT 1.985 0.610 2.140 0.795 ;
      RECT 2.000 0.795 2.140 0.950 ;
      RECT 2.000 0.950 5.450 1.090 ;
      RECT 2.385 2.265 2.675 2.310 ;
      RECT 2.385 2.310 5.605 2.450 ;
      RECT 2.385 2.450 2.675 2.495 ;
      RECT 3.305 2.605 3.595 2.650 ;
      RECT 3.305 2.790 3.595 2.835 ;
      RECT 4.225 2.605 4.515 2.835 ;
      RECT 4.455 3.285 4.745 3.330 ;
      RECT 4.455 3.330 5.375 3.470 ;
      RECT 4.455 3.470 4.745 3.515 ;
      RECT 4.915 2.945 5.205 3.175 ;
      RECT 5.375 0.565 5.665 0.795 ;
      RECT 5.375 3.285 5.665 3.515 ;
      RECT 5.450 0.795 5.590 1.090 ;
      RECT 5.605 2.265 5.895 2.495 ;
  END
END ignel_ncl__th22n_1

END LIBRARY
