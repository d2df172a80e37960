# ignel_ncl__th33_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th33_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th33_1 ;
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
        RECT 2.445 1.195 2.615 1.525 ;
        RECT 2.615 1.275 2.845 1.525 ;
        RECT 2.675 1.525 2.845 2.215 ;
        RECT 2.675 2.215 3.075 2.465 ;
        RECT 2.905 2.465 3.075 2.545 ;
      LAYER met1 ;
        RECT 2.460 1.630 2.615 1.770 ;
        RECT 2.615 1.585 2.905 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.215 2.155 2.545 ;
        RECT 2.155 2.215 2.385 2.465 ;
        RECT 2.215 1.955 2.385 2.215 ;
        RECT 3.365 1.535 3.535 1.865 ;
      LAYER met1 ;
        RECT 2.155 1.925 2.445 1.970 ;
        RECT 2.155 1.970 2.445 2.155 ;
        RECT 2.445 1.970 3.380 2.110 ;
        RECT 3.305 1.585 3.595 1.815 ;
        RECT 3.380 1.815 3.520 2.110 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.535 1.695 2.465 ;
        RECT 3.825 2.215 3.995 2.545 ;
      LAYER met1 ;
        RECT 1.465 2.265 1.755 2.310 ;
        RECT 1.465 2.310 3.765 2.450 ;
        RECT 1.465 2.450 1.755 2.495 ;
        RECT 3.765 2.265 4.055 2.495 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.545 0.845 ;
        RECT 0.145 0.845 0.315 3.235 ;
        RECT 0.145 3.235 0.545 3.485 ;
        RECT 0.375 0.515 0.545 0.595 ;
        RECT 0.375 3.485 0.545 3.565 ;
        RECT 1.065 2.215 1.235 2.545 ;
      LAYER met1 ;
        RECT 0.085 2.265 0.375 2.310 ;
        RECT 0.085 2.310 1.005 2.450 ;
        RECT 0.085 2.450 0.375 2.495 ;
        RECT 1.005 2.265 1.295 2.495 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 4.600 4.165 ;
        RECT 0.835 3.235 1.005 3.995 ;
        RECT 4.055 3.235 4.225 3.995 ;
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
        RECT 0.835 0.085 1.005 0.845 ;
        RECT 4.055 0.085 4.225 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.605 1.195 0.775 2.805 ;
      RECT 1.295 0.515 1.465 0.845 ;
      RECT 1.295 2.975 1.465 3.565 ;
      RECT 1.755 0.515 1.925 1.105 ;
      RECT 1.755 3.235 1.925 3.565 ;
      RECT 2.215 0.515 2.385 0.845 ;
      RECT 2.215 2.975 2.385 3.565 ;
      RECT 2.675 0.515 2.845 0.845 ;
      RECT 2.675 3.235 2.845 3.565 ;
    LAYER met1 ;
      RECT 0.545 1.245 0.835 1.475 ;
      RECT 0.545 2.605 0.835 2.650 ;
      RECT 0.545 2.650 0.990 2.835 ;
      RECT 0.620 0.950 2.690 1.090 ;
      RECT 0.620 1.090 0.760 1.245 ;
      RECT 0.850 2.835 0.990 3.330 ;
      RECT 0.850 3.330 2.615 3.470 ;
      RECT 1.235 0.565 1.525 0.610 ;
      RECT 1.235 0.610 2.155 0.750 ;
      RECT 1.235 0.750 1.525 0.795 ;
      RECT 1.235 2.945 1.525 2.990 ;
      RECT 1.235 2.990 2.155 3.130 ;
      RECT 1.235 3.130 1.525 3.175 ;
      RECT 1.695 0.905 1.985 0.950 ;
      RECT 1.695 1.090 1.985 1.135 ;
      RECT 1.695 3.285 1.985 3.330 ;
      RECT 1.695 3.470 1.985 3.515 ;
      RECT 2.155 0.565 2.445 0.795 ;
      RECT 2.155 2.945 2.445 3.175 ;
      RECT 2.615 0.565 2.905 0.795 ;
      RECT 2.615 3.285 2.905 3.515 ;
      RECT 2.690 0.795 2.830 1.090 ;
    LAYER mcon ;
      RECT 0.145 2.295 0.315 2.465 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 1.275 0.775 1.445 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 2.295 1.235 2.465 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.595 1.465 0.765 ;
      RECT 1.295 2.975 1.465 3.145 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.525 2.295 1.695 2.465 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.595 2.385 0.765 ;
      RECT 2.215 1.955 2.385 2.125 ;
      RECT 2.215 2.975 2.385 3.145 ;
      RECT 2.215 3.995 2.385 4.165 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 0.595 2.845 0.765 ;
      RECT 2.675 1.615 2.845 1.785 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 2.675 3.995 2.845 4.165 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.995 3.305 4.165 ;
      RECT 3.365 1.615 3.535 1.785 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.995 3.765 4.165 ;
      RECT 3.825 2.295 3.995 2.465 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.995 4.225 4.165 ;
  END
END ignel_ncl__th33_1

END LIBRARY
