# ignel_ncl__th23_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th23_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th23_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.440 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 1.905 1.275 2.235 1.445 ;
        RECT 1.985 1.445 2.155 1.785 ;
        RECT 4.205 1.955 4.535 2.125 ;
      LAYER met1 ;
        RECT 1.925 1.585 2.215 1.770 ;
        RECT 1.925 1.770 2.215 1.815 ;
        RECT 2.215 1.630 4.300 1.770 ;
        RECT 4.225 1.925 4.515 2.155 ;
        RECT 4.300 1.630 4.440 1.925 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.571500 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.955 2.695 2.125 ;
        RECT 2.445 1.275 2.615 1.955 ;
        RECT 4.665 1.275 5.915 1.445 ;
      LAYER met1 ;
        RECT 2.385 1.245 2.675 1.290 ;
        RECT 2.385 1.290 4.685 1.430 ;
        RECT 2.385 1.430 2.675 1.475 ;
        RECT 4.685 1.245 4.975 1.475 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.571500 ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.275 4.055 1.445 ;
        RECT 4.055 1.275 4.225 1.785 ;
        RECT 4.225 1.615 5.145 1.785 ;
        RECT 4.975 1.785 5.145 2.125 ;
        RECT 5.145 1.955 5.605 2.125 ;
      LAYER met1 ;
        RECT 5.220 1.970 5.375 2.110 ;
        RECT 5.375 1.925 5.665 2.155 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.435 1.005 1.785 ;
        RECT 0.835 2.295 1.005 2.965 ;
        RECT 3.135 1.955 3.615 2.125 ;
      LAYER met1 ;
        RECT 0.775 1.585 1.065 1.815 ;
        RECT 0.775 2.265 1.065 2.495 ;
        RECT 0.850 1.815 0.990 1.970 ;
        RECT 0.850 1.970 3.075 2.110 ;
        RECT 0.850 2.110 0.990 2.265 ;
        RECT 3.075 1.925 3.365 2.155 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 6.440 3.485 ;
        RECT 0.375 2.635 0.545 3.315 ;
        RECT 3.135 2.635 3.305 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 6.440 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.440 0.085 ;
        RECT 0.375 0.085 0.545 0.765 ;
        RECT 3.595 0.085 3.765 0.765 ;
        RECT 5.435 0.085 5.605 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.525 1.955 1.525 2.125 ;
      RECT 1.525 0.935 1.695 2.635 ;
      RECT 1.525 2.635 2.675 2.805 ;
      RECT 1.695 0.935 4.515 1.105 ;
      RECT 1.755 0.435 1.925 0.935 ;
      RECT 1.755 2.805 1.925 2.965 ;
      RECT 2.215 0.435 2.385 0.765 ;
      RECT 2.675 0.435 2.845 0.935 ;
      RECT 2.675 2.295 4.515 2.465 ;
      RECT 2.675 2.465 2.845 2.805 ;
      RECT 3.135 0.435 3.305 0.765 ;
      RECT 3.595 2.635 3.765 2.965 ;
      RECT 4.055 0.435 4.225 0.765 ;
      RECT 4.055 2.635 4.225 2.965 ;
      RECT 4.515 0.435 4.685 1.105 ;
      RECT 4.515 2.295 4.685 2.965 ;
      RECT 4.975 0.595 5.145 0.935 ;
      RECT 4.975 0.935 5.895 1.105 ;
      RECT 4.975 2.295 5.895 2.465 ;
      RECT 5.435 2.635 5.605 2.965 ;
      RECT 5.895 0.435 6.065 1.105 ;
      RECT 5.895 2.295 6.065 2.965 ;
    LAYER met1 ;
      RECT 2.155 0.565 2.445 0.610 ;
      RECT 2.155 0.610 3.075 0.750 ;
      RECT 2.155 0.750 2.445 0.795 ;
      RECT 3.075 0.565 3.365 0.795 ;
      RECT 3.535 2.605 3.825 2.835 ;
      RECT 3.610 2.310 4.915 2.450 ;
      RECT 3.610 2.450 3.750 2.605 ;
      RECT 3.995 0.565 4.285 0.610 ;
      RECT 3.995 0.610 4.915 0.750 ;
      RECT 3.995 0.750 4.285 0.795 ;
      RECT 3.995 2.605 4.285 2.650 ;
      RECT 3.995 2.650 5.375 2.790 ;
      RECT 3.995 2.790 4.285 2.835 ;
      RECT 4.915 0.565 5.205 0.795 ;
      RECT 4.915 2.265 5.205 2.495 ;
      RECT 5.375 2.605 5.665 2.835 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 1.615 1.005 1.785 ;
      RECT 0.835 2.295 1.005 2.465 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.985 1.615 2.155 1.785 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.595 2.385 0.765 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.445 1.275 2.615 1.445 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 0.595 3.305 0.765 ;
      RECT 3.135 1.955 3.305 2.125 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 2.635 3.765 2.805 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 0.595 4.225 0.765 ;
      RECT 4.055 2.635 4.225 2.805 ;
      RECT 4.055 3.315 4.225 3.485 ;
      RECT 4.285 1.955 4.455 2.125 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 3.315 4.685 3.485 ;
      RECT 4.745 1.275 4.915 1.445 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 0.595 5.145 0.765 ;
      RECT 4.975 2.295 5.145 2.465 ;
      RECT 4.975 3.315 5.145 3.485 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 1.955 5.605 2.125 ;
      RECT 5.435 2.635 5.605 2.805 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 3.315 6.065 3.485 ;
  END
END ignel_ncl__th23_1

END LIBRARY
