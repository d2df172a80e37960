# ignel_ncl__th22_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th22_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th22_1 ;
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
        RECT 1.445 1.275 2.155 1.445 ;
        RECT 3.365 1.275 4.075 1.445 ;
      LAYER met1 ;
        RECT 1.925 1.245 2.215 1.290 ;
        RECT 1.925 1.290 3.305 1.430 ;
        RECT 1.925 1.430 2.215 1.475 ;
        RECT 3.305 1.245 3.595 1.475 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.955 2.155 2.125 ;
        RECT 2.905 1.955 3.615 2.125 ;
      LAYER met1 ;
        RECT 1.925 1.925 2.215 1.970 ;
        RECT 1.925 1.970 2.845 2.110 ;
        RECT 1.925 2.110 2.215 2.155 ;
        RECT 2.845 1.925 3.135 2.155 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.275 0.835 1.445 ;
        RECT 0.835 1.275 1.005 1.615 ;
        RECT 0.835 1.615 2.445 1.785 ;
        RECT 2.445 0.595 2.845 0.765 ;
        RECT 2.445 0.765 2.615 2.635 ;
        RECT 2.445 2.635 2.845 2.805 ;
        RECT 2.675 0.435 2.845 0.595 ;
        RECT 2.675 2.805 2.845 2.965 ;
      LAYER met1 ;
        RECT 0.390 1.290 0.545 1.430 ;
        RECT 0.545 1.245 0.835 1.475 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 4.600 3.485 ;
        RECT 0.375 2.635 0.545 3.315 ;
        RECT 3.135 2.635 3.305 3.315 ;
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
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 3.135 0.085 3.305 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.835 0.435 1.005 0.935 ;
      RECT 0.835 0.935 1.755 1.105 ;
      RECT 0.835 2.635 1.005 2.965 ;
      RECT 1.295 0.435 1.465 0.765 ;
      RECT 1.295 2.295 1.465 2.965 ;
      RECT 1.755 0.435 1.925 1.105 ;
      RECT 1.755 2.635 1.925 2.965 ;
      RECT 2.825 1.275 3.155 1.445 ;
      RECT 2.905 0.935 3.155 1.275 ;
      RECT 3.155 0.935 3.595 1.105 ;
      RECT 3.365 2.295 4.055 2.465 ;
      RECT 3.595 0.595 4.455 0.765 ;
      RECT 3.595 0.765 3.765 1.105 ;
      RECT 3.825 1.955 4.455 2.125 ;
      RECT 3.825 2.125 4.225 2.295 ;
      RECT 4.055 0.435 4.225 0.595 ;
      RECT 4.055 2.295 4.225 2.965 ;
      RECT 4.285 0.765 4.455 1.955 ;
    LAYER met1 ;
      RECT 0.775 2.605 1.065 2.650 ;
      RECT 0.775 2.650 1.695 2.790 ;
      RECT 0.775 2.790 1.065 2.835 ;
      RECT 1.235 0.565 1.525 0.610 ;
      RECT 1.235 0.610 3.535 0.750 ;
      RECT 1.235 0.750 1.525 0.795 ;
      RECT 1.235 2.265 1.525 2.310 ;
      RECT 1.235 2.310 3.305 2.450 ;
      RECT 1.235 2.450 1.525 2.495 ;
      RECT 1.695 2.605 1.985 2.835 ;
      RECT 3.305 2.265 3.595 2.495 ;
      RECT 3.535 0.565 3.825 0.795 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.605 1.275 0.775 1.445 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 2.635 1.005 2.805 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.595 1.465 0.765 ;
      RECT 1.295 2.295 1.465 2.465 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 2.635 1.925 2.805 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.985 1.275 2.155 1.445 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 2.905 1.955 3.075 2.125 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.365 1.275 3.535 1.445 ;
      RECT 3.365 2.295 3.535 2.465 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 0.595 3.765 0.765 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.315 4.225 3.485 ;
  END
END ignel_ncl__th22_1

END LIBRARY
