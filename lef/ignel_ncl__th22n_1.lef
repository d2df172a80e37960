# ignel_ncl__th22n_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th22n_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th22n_1 ;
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
        RECT 0.525 1.275 1.235 1.445 ;
        RECT 4.665 1.275 4.995 1.445 ;
      LAYER met1 ;
        RECT 1.005 1.245 1.295 1.290 ;
        RECT 1.005 1.290 4.685 1.430 ;
        RECT 1.005 1.430 1.295 1.475 ;
        RECT 4.685 1.245 4.975 1.475 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.955 1.315 2.125 ;
        RECT 1.065 2.125 1.315 2.295 ;
        RECT 1.065 2.295 1.465 2.465 ;
        RECT 4.975 1.955 5.455 2.125 ;
      LAYER met1 ;
        RECT 1.235 2.265 1.525 2.310 ;
        RECT 1.235 2.310 1.525 2.495 ;
        RECT 1.525 2.310 4.760 2.450 ;
        RECT 4.760 1.970 4.915 2.155 ;
        RECT 4.760 2.155 4.900 2.450 ;
        RECT 4.915 1.925 5.205 2.155 ;
    END
  END B
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.955 3.155 2.125 ;
      LAYER met1 ;
        RECT 2.690 1.970 2.845 2.110 ;
        RECT 2.845 1.925 3.135 2.155 ;
    END
  END RST
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.275 1.925 1.445 ;
        RECT 1.755 1.445 1.925 1.785 ;
        RECT 3.595 0.435 3.765 0.765 ;
        RECT 3.595 2.635 3.765 2.965 ;
        RECT 3.765 0.595 3.995 0.765 ;
        RECT 3.765 2.635 3.995 2.805 ;
        RECT 3.825 0.765 3.995 2.635 ;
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
        RECT 0.000 3.315 6.440 3.485 ;
        RECT 1.295 2.635 1.465 3.315 ;
        RECT 3.135 2.635 3.305 3.315 ;
        RECT 5.895 2.635 6.065 3.315 ;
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
        RECT 3.135 0.085 3.305 0.765 ;
        RECT 5.895 0.085 6.065 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.145 0.935 0.315 1.615 ;
      RECT 0.145 1.615 0.545 1.785 ;
      RECT 0.315 0.935 1.925 1.105 ;
      RECT 0.375 0.435 0.545 0.765 ;
      RECT 0.375 1.785 0.545 2.965 ;
      RECT 0.835 0.435 1.005 0.935 ;
      RECT 1.295 0.435 1.465 0.765 ;
      RECT 1.755 0.435 1.925 0.765 ;
      RECT 1.755 2.635 1.925 2.965 ;
      RECT 1.925 0.595 2.385 0.765 ;
      RECT 2.215 1.275 2.385 2.635 ;
      RECT 2.215 2.635 2.675 2.805 ;
      RECT 2.385 1.275 2.845 1.445 ;
      RECT 2.675 0.435 2.845 1.275 ;
      RECT 2.675 2.295 2.845 2.965 ;
      RECT 2.845 2.295 3.365 2.465 ;
      RECT 3.285 1.275 3.615 1.445 ;
      RECT 3.365 0.935 3.535 1.275 ;
      RECT 3.365 1.955 3.535 2.465 ;
      RECT 4.285 0.935 4.685 1.105 ;
      RECT 4.285 1.105 4.455 2.465 ;
      RECT 4.285 2.465 4.515 2.805 ;
      RECT 4.455 2.295 5.435 2.465 ;
      RECT 4.515 0.435 4.685 0.935 ;
      RECT 4.515 2.465 4.685 2.965 ;
      RECT 4.975 0.595 5.435 0.765 ;
      RECT 4.975 2.635 5.145 2.965 ;
      RECT 5.435 0.435 5.605 0.765 ;
      RECT 5.435 1.275 5.915 1.445 ;
      RECT 5.435 1.445 5.605 1.785 ;
      RECT 5.435 2.295 5.605 2.965 ;
    LAYER met1 ;
      RECT 0.315 0.565 0.605 0.610 ;
      RECT 0.315 0.610 1.235 0.750 ;
      RECT 0.315 0.750 0.605 0.795 ;
      RECT 1.235 0.565 1.525 0.795 ;
      RECT 1.695 0.905 1.985 0.950 ;
      RECT 1.695 0.950 4.225 1.090 ;
      RECT 1.695 1.090 1.985 1.135 ;
      RECT 1.695 2.605 1.985 2.650 ;
      RECT 1.695 2.650 4.915 2.790 ;
      RECT 1.695 2.790 1.985 2.835 ;
      RECT 2.155 0.565 2.445 0.610 ;
      RECT 2.155 0.610 4.915 0.750 ;
      RECT 2.155 0.750 2.445 0.795 ;
      RECT 3.305 0.905 3.595 0.950 ;
      RECT 3.305 1.090 3.595 1.135 ;
      RECT 3.305 1.925 3.595 1.970 ;
      RECT 3.305 1.970 3.595 2.155 ;
      RECT 3.595 1.970 4.300 2.110 ;
      RECT 4.225 0.905 4.515 1.135 ;
      RECT 4.300 1.630 5.375 1.770 ;
      RECT 4.300 1.770 4.440 2.110 ;
      RECT 4.915 0.565 5.205 0.795 ;
      RECT 4.915 2.605 5.205 2.835 ;
      RECT 5.375 1.585 5.665 1.815 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 0.595 0.545 0.765 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.065 1.275 1.235 1.445 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 0.595 1.465 0.765 ;
      RECT 1.295 2.295 1.465 2.465 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 1.615 1.925 1.785 ;
      RECT 1.755 2.635 1.925 2.805 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.595 2.385 0.765 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 2.905 1.955 3.075 2.125 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.365 0.935 3.535 1.105 ;
      RECT 3.365 1.955 3.535 2.125 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.315 4.225 3.485 ;
      RECT 4.285 0.935 4.455 1.105 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 3.315 4.685 3.485 ;
      RECT 4.745 1.275 4.915 1.445 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 0.595 5.145 0.765 ;
      RECT 4.975 1.955 5.145 2.125 ;
      RECT 4.975 2.635 5.145 2.805 ;
      RECT 4.975 3.315 5.145 3.485 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 1.615 5.605 1.785 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 3.315 6.065 3.485 ;
  END
END ignel_ncl__th22n_1

END LIBRARY
