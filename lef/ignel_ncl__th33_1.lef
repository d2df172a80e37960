# ignel_ncl__th33_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th33_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th33_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.955 2.845 2.125 ;
        RECT 2.675 1.275 3.155 1.445 ;
        RECT 2.675 1.445 2.845 1.955 ;
      LAYER met1 ;
        RECT 2.460 1.630 2.615 1.770 ;
        RECT 2.615 1.585 2.905 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 1.905 1.275 2.385 1.445 ;
        RECT 3.135 1.615 3.305 1.955 ;
        RECT 3.135 1.955 3.615 2.125 ;
      LAYER met1 ;
        RECT 2.155 1.245 2.445 1.430 ;
        RECT 2.155 1.430 2.445 1.475 ;
        RECT 2.445 1.290 3.150 1.430 ;
        RECT 3.075 1.585 3.365 1.815 ;
        RECT 3.150 1.290 3.290 1.585 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.955 2.155 2.125 ;
        RECT 3.745 1.275 4.225 1.445 ;
        RECT 4.055 1.445 4.225 2.125 ;
      LAYER met1 ;
        RECT 1.925 1.925 2.215 1.970 ;
        RECT 1.925 1.970 3.995 2.110 ;
        RECT 1.925 2.110 2.215 2.155 ;
        RECT 3.995 1.925 4.285 2.155 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.545 0.765 ;
        RECT 0.145 0.765 0.315 2.295 ;
        RECT 0.145 2.295 0.545 2.465 ;
        RECT 0.315 1.275 1.315 1.445 ;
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
        RECT 0.000 3.315 4.600 3.485 ;
        RECT 0.835 2.635 1.005 3.315 ;
        RECT 4.055 2.635 4.225 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 4.600 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.835 0.085 1.005 0.765 ;
        RECT 4.055 0.085 4.225 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.525 1.955 1.065 2.125 ;
      RECT 1.065 1.615 1.695 1.785 ;
      RECT 1.065 1.785 1.235 2.465 ;
      RECT 1.235 2.295 2.675 2.465 ;
      RECT 1.295 0.435 1.465 0.765 ;
      RECT 1.295 2.635 1.465 2.965 ;
      RECT 1.525 0.935 2.675 1.105 ;
      RECT 1.525 1.105 1.695 1.615 ;
      RECT 1.755 0.435 1.925 0.935 ;
      RECT 1.755 2.465 1.925 2.965 ;
      RECT 2.215 0.435 2.385 0.765 ;
      RECT 2.215 2.635 2.385 2.965 ;
      RECT 2.675 0.435 2.845 1.105 ;
      RECT 2.675 2.295 2.845 2.965 ;
    LAYER met1 ;
      RECT 1.235 0.565 1.525 0.610 ;
      RECT 1.235 0.610 2.155 0.750 ;
      RECT 1.235 0.750 1.525 0.795 ;
      RECT 1.235 2.605 1.525 2.650 ;
      RECT 1.235 2.650 2.155 2.790 ;
      RECT 1.235 2.790 1.525 2.835 ;
      RECT 2.155 0.565 2.445 0.795 ;
      RECT 2.155 2.605 2.445 2.835 ;
    LAYER mcon ;
      RECT 0.145 0.595 0.315 0.765 ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.595 1.465 0.765 ;
      RECT 1.295 2.635 1.465 2.805 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.595 2.385 0.765 ;
      RECT 2.215 1.275 2.385 1.445 ;
      RECT 2.215 2.635 2.385 2.805 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 1.615 2.845 1.785 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 1.615 3.305 1.785 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 1.955 4.225 2.125 ;
      RECT 4.055 3.315 4.225 3.485 ;
  END
END ignel_ncl__th33_1

END LIBRARY
