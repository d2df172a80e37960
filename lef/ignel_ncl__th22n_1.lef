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
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 2.295 0.775 2.885 ;
        RECT 4.745 2.215 4.915 2.545 ;
      LAYER met1 ;
        RECT 0.545 2.265 0.835 2.310 ;
        RECT 0.545 2.310 4.685 2.450 ;
        RECT 0.545 2.450 0.835 2.495 ;
        RECT 4.685 2.265 4.975 2.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.875 1.235 2.205 ;
        RECT 5.205 1.535 5.375 1.865 ;
      LAYER met1 ;
        RECT 1.005 1.925 1.295 1.970 ;
        RECT 1.005 1.970 1.295 2.155 ;
        RECT 1.295 1.970 5.220 2.110 ;
        RECT 5.145 1.585 5.435 1.815 ;
        RECT 5.220 1.815 5.360 2.110 ;
    END
  END B
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.275 3.075 2.205 ;
      LAYER met1 ;
        RECT 2.690 1.290 2.845 1.430 ;
        RECT 2.845 1.245 3.135 1.475 ;
    END
  END RST
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 2.555 1.695 2.885 ;
        RECT 1.695 2.555 1.925 2.805 ;
        RECT 1.755 1.615 1.925 2.555 ;
        RECT 3.595 0.515 3.765 0.845 ;
        RECT 3.595 3.235 3.765 3.565 ;
        RECT 3.765 0.595 3.995 0.845 ;
        RECT 3.765 3.235 3.995 3.485 ;
        RECT 3.825 0.845 3.995 3.235 ;
      LAYER met1 ;
        RECT 1.695 1.585 1.985 1.630 ;
        RECT 1.695 1.630 3.765 1.770 ;
        RECT 1.695 1.770 1.985 1.815 ;
        RECT 3.765 1.585 4.055 1.815 ;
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
      RECT 0.145 1.615 0.315 3.235 ;
      RECT 0.145 3.235 0.545 3.485 ;
      RECT 0.375 0.515 0.545 1.105 ;
      RECT 0.375 3.485 0.545 3.565 ;
      RECT 0.605 1.275 1.005 1.445 ;
      RECT 0.605 1.445 0.775 1.785 ;
      RECT 0.835 0.515 1.005 1.275 ;
      RECT 1.295 0.515 1.465 1.105 ;
      RECT 1.755 0.515 1.925 1.105 ;
      RECT 1.755 3.235 1.925 3.565 ;
      RECT 1.925 3.235 2.155 3.485 ;
      RECT 1.985 2.975 2.155 3.235 ;
      RECT 2.445 0.935 2.845 1.105 ;
      RECT 2.445 1.105 2.615 3.235 ;
      RECT 2.445 3.235 2.845 3.485 ;
      RECT 2.675 0.515 2.845 0.935 ;
      RECT 2.675 3.485 2.845 3.565 ;
      RECT 3.365 1.195 3.535 1.525 ;
      RECT 4.285 0.595 4.685 0.845 ;
      RECT 4.285 0.845 4.455 3.235 ;
      RECT 4.285 3.235 4.685 3.485 ;
      RECT 4.515 0.515 4.685 0.595 ;
      RECT 4.515 3.485 4.685 3.565 ;
      RECT 4.975 2.975 5.145 3.565 ;
      RECT 5.435 0.515 5.605 1.105 ;
      RECT 5.435 3.235 5.605 3.565 ;
      RECT 5.665 2.555 5.835 2.885 ;
    LAYER met1 ;
      RECT 0.085 1.585 0.375 1.630 ;
      RECT 0.085 1.630 0.545 1.770 ;
      RECT 0.085 1.770 0.375 1.815 ;
      RECT 0.315 0.905 0.605 0.950 ;
      RECT 0.315 0.950 1.235 1.090 ;
      RECT 0.315 1.090 0.605 1.135 ;
      RECT 0.545 1.585 0.835 1.815 ;
      RECT 0.775 0.565 1.065 0.610 ;
      RECT 0.775 0.610 4.225 0.750 ;
      RECT 0.775 0.750 1.065 0.795 ;
      RECT 1.235 0.905 1.525 1.135 ;
      RECT 1.695 0.905 1.985 0.950 ;
      RECT 1.695 0.950 5.375 1.090 ;
      RECT 1.695 1.090 1.985 1.135 ;
      RECT 1.925 2.945 2.215 2.990 ;
      RECT 1.925 2.990 4.915 3.130 ;
      RECT 1.925 3.130 2.215 3.175 ;
      RECT 2.385 2.605 2.675 2.650 ;
      RECT 2.385 2.650 5.605 2.790 ;
      RECT 2.385 2.790 2.675 2.835 ;
      RECT 3.305 1.245 3.595 1.290 ;
      RECT 3.305 1.290 4.225 1.430 ;
      RECT 3.305 1.430 3.595 1.475 ;
      RECT 4.225 0.565 4.515 0.795 ;
      RECT 4.225 1.245 4.515 1.475 ;
      RECT 4.455 3.285 4.745 3.330 ;
      RECT 4.455 3.330 5.375 3.470 ;
      RECT 4.455 3.470 4.745 3.515 ;
      RECT 4.915 2.945 5.205 3.175 ;
      RECT 5.375 0.905 5.665 1.135 ;
      RECT 5.375 3.285 5.665 3.515 ;
      RECT 5.605 2.605 5.895 2.835 ;
    LAYER mcon ;
      RECT 0.145 1.615 0.315 1.785 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 0.935 0.545 1.105 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 1.615 0.775 1.785 ;
      RECT 0.605 2.295 0.775 2.465 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 0.595 1.005 0.765 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 1.955 1.235 2.125 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.935 1.465 1.105 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 1.615 1.925 1.785 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 1.985 2.975 2.155 3.145 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 3.995 2.385 4.165 ;
      RECT 2.445 2.635 2.615 2.805 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.995 2.845 4.165 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.995 3.305 4.165 ;
      RECT 3.365 1.275 3.535 1.445 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.995 3.765 4.165 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.995 4.225 4.165 ;
      RECT 4.285 0.595 4.455 0.765 ;
      RECT 4.285 1.275 4.455 1.445 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 3.315 4.685 3.485 ;
      RECT 4.515 3.995 4.685 4.165 ;
      RECT 4.745 2.295 4.915 2.465 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 2.975 5.145 3.145 ;
      RECT 4.975 3.995 5.145 4.165 ;
      RECT 5.205 1.615 5.375 1.785 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 0.935 5.605 1.105 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.435 3.995 5.605 4.165 ;
      RECT 5.665 2.635 5.835 2.805 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 3.995 6.065 4.165 ;
  END
END ignel_ncl__th22n_1

END LIBRARY
