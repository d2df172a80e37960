# ignel_ncl__th22_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th22_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th22_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.535 1.695 1.865 ;
        RECT 3.825 1.535 3.995 1.865 ;
      LAYER met1 ;
        RECT 1.465 1.585 1.755 1.630 ;
        RECT 1.465 1.630 3.765 1.770 ;
        RECT 1.465 1.770 1.755 1.815 ;
        RECT 3.765 1.585 4.055 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.065 2.215 1.235 2.545 ;
        RECT 3.365 2.215 3.535 2.545 ;
      LAYER met1 ;
        RECT 1.005 2.265 1.295 2.310 ;
        RECT 1.005 2.310 3.305 2.450 ;
        RECT 1.005 2.450 1.295 2.495 ;
        RECT 3.305 2.265 3.595 2.495 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.195 0.775 1.525 ;
        RECT 2.445 0.595 2.845 0.845 ;
        RECT 2.445 0.845 2.615 3.235 ;
        RECT 2.445 3.235 2.845 3.485 ;
        RECT 2.675 0.515 2.845 0.595 ;
        RECT 2.675 3.485 2.845 3.565 ;
      LAYER met1 ;
        RECT 0.545 1.245 0.835 1.290 ;
        RECT 0.545 1.290 2.385 1.430 ;
        RECT 0.545 1.430 0.835 1.475 ;
        RECT 2.385 1.245 2.675 1.475 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.600 4.165 ;
        RECT 0.375 3.235 0.545 3.995 ;
        RECT 3.135 3.235 3.305 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.375 0.085 0.545 0.845 ;
        RECT 3.135 0.085 3.305 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.835 0.515 1.005 0.845 ;
      RECT 0.835 3.235 1.005 3.565 ;
      RECT 1.295 0.515 1.465 0.845 ;
      RECT 1.295 2.975 1.465 3.565 ;
      RECT 1.755 0.515 1.925 1.105 ;
      RECT 1.755 3.235 1.925 3.565 ;
      RECT 2.905 1.195 3.075 1.525 ;
      RECT 4.055 0.515 4.225 0.935 ;
      RECT 4.055 0.935 4.455 1.105 ;
      RECT 4.055 3.235 4.225 3.565 ;
      RECT 4.225 3.235 4.455 3.485 ;
      RECT 4.285 1.105 4.455 3.235 ;
    LAYER met1 ;
      RECT 0.775 0.565 1.065 0.795 ;
      RECT 0.775 3.285 1.065 3.330 ;
      RECT 0.775 3.330 1.695 3.470 ;
      RECT 0.775 3.470 1.065 3.515 ;
      RECT 0.850 0.795 0.990 0.950 ;
      RECT 0.850 0.950 1.695 1.090 ;
      RECT 1.235 0.565 1.525 0.610 ;
      RECT 1.235 0.610 3.995 0.750 ;
      RECT 1.235 0.750 1.525 0.795 ;
      RECT 1.235 2.945 1.525 2.990 ;
      RECT 1.235 2.990 4.225 3.130 ;
      RECT 1.235 3.130 1.525 3.175 ;
      RECT 1.695 0.905 1.985 1.135 ;
      RECT 1.695 3.285 1.985 3.515 ;
      RECT 2.845 1.245 3.135 1.290 ;
      RECT 2.845 1.290 4.225 1.430 ;
      RECT 2.845 1.430 3.135 1.475 ;
      RECT 3.995 0.565 4.285 0.795 ;
      RECT 4.225 1.245 4.515 1.475 ;
      RECT 4.225 2.945 4.515 3.175 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 1.275 0.775 1.445 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 0.595 1.005 0.765 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.595 1.465 0.765 ;
      RECT 1.295 2.975 1.465 3.145 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.525 1.615 1.695 1.785 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 3.995 2.385 4.165 ;
      RECT 2.445 1.275 2.615 1.445 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.995 2.845 4.165 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.995 3.305 4.165 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.995 3.765 4.165 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 0.595 4.225 0.765 ;
      RECT 4.055 3.995 4.225 4.165 ;
      RECT 4.285 1.275 4.455 1.445 ;
      RECT 4.285 2.975 4.455 3.145 ;
  END
END ignel_ncl__th22_1

END LIBRARY
