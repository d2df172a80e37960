# ignel_ncl__th34w2_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th34w2_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th34w2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 3.400 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.955 3.595 2.125 ;
        RECT 3.595 1.615 3.765 2.125 ;
        RECT 4.975 1.615 5.145 1.955 ;
        RECT 4.975 1.955 5.455 2.125 ;
      LAYER met1 ;
        RECT 3.535 1.585 3.825 1.630 ;
        RECT 3.535 1.630 4.915 1.770 ;
        RECT 3.535 1.770 3.825 1.815 ;
        RECT 4.915 1.585 5.205 1.815 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.571500 ;
    PORT
      LAYER li1 ;
        RECT 1.905 1.275 2.235 1.445 ;
        RECT 4.515 1.275 5.915 1.445 ;
      LAYER met1 ;
        RECT 1.925 1.245 2.215 1.290 ;
        RECT 1.925 1.290 4.455 1.430 ;
        RECT 1.925 1.430 2.215 1.475 ;
        RECT 4.455 1.245 4.745 1.475 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.571500 ;
    PORT
      LAYER li1 ;
        RECT 1.445 1.955 1.925 2.125 ;
        RECT 4.205 1.955 4.535 2.125 ;
        RECT 5.895 1.955 6.375 2.125 ;
      LAYER met1 ;
        RECT 1.695 1.925 1.985 1.970 ;
        RECT 1.695 1.970 5.835 2.110 ;
        RECT 1.695 2.110 1.985 2.155 ;
        RECT 4.225 1.925 4.515 1.970 ;
        RECT 4.225 2.110 4.515 2.155 ;
        RECT 5.835 1.925 6.125 2.155 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.571500 ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.275 1.315 1.445 ;
        RECT 1.065 0.935 2.675 1.105 ;
        RECT 1.065 1.105 1.315 1.275 ;
        RECT 2.675 0.935 2.845 1.445 ;
        RECT 2.845 1.275 4.075 1.445 ;
        RECT 6.355 1.275 6.835 1.445 ;
      LAYER met1 ;
        RECT 2.615 0.905 2.905 1.090 ;
        RECT 2.615 1.090 2.905 1.135 ;
        RECT 2.905 0.950 4.990 1.090 ;
        RECT 4.990 0.950 5.130 1.290 ;
        RECT 4.990 1.290 6.295 1.430 ;
        RECT 6.295 1.245 6.585 1.475 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.595 0.545 0.765 ;
        RECT 0.145 0.765 0.315 2.295 ;
        RECT 0.145 2.295 2.845 2.465 ;
        RECT 0.375 0.435 0.545 0.595 ;
        RECT 0.375 2.465 0.545 2.965 ;
        RECT 6.815 1.955 7.295 2.125 ;
      LAYER met1 ;
        RECT 2.615 2.265 2.905 2.310 ;
        RECT 2.615 2.310 2.905 2.495 ;
        RECT 2.905 2.310 6.370 2.450 ;
        RECT 6.370 1.970 6.755 2.110 ;
        RECT 6.370 2.110 6.510 2.450 ;
        RECT 6.755 1.925 7.045 2.155 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.315 7.820 3.485 ;
        RECT 0.835 2.635 1.005 3.315 ;
        RECT 7.275 2.635 7.445 3.315 ;
      LAYER met1 ;
        RECT 0.000 3.160 7.820 3.640 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.835 0.085 1.005 0.765 ;
        RECT 5.895 0.085 6.065 0.765 ;
        RECT 6.815 0.085 6.985 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.525 1.955 1.005 2.125 ;
      RECT 1.295 2.635 3.135 2.805 ;
      RECT 1.525 0.595 2.215 0.765 ;
      RECT 2.215 0.435 2.385 0.765 ;
      RECT 2.675 0.255 3.595 0.425 ;
      RECT 2.675 0.425 2.845 0.765 ;
      RECT 2.675 2.805 2.845 2.965 ;
      RECT 3.135 0.595 3.305 0.935 ;
      RECT 3.135 0.935 4.975 1.105 ;
      RECT 3.135 2.295 4.055 2.465 ;
      RECT 3.135 2.465 3.305 2.805 ;
      RECT 3.595 0.255 3.765 0.765 ;
      RECT 3.595 2.635 3.765 2.965 ;
      RECT 4.055 0.435 4.225 0.935 ;
      RECT 4.055 2.295 4.225 2.635 ;
      RECT 4.055 2.635 4.975 2.805 ;
      RECT 4.515 0.435 4.685 0.765 ;
      RECT 4.975 0.435 5.145 1.105 ;
      RECT 4.975 2.635 5.145 2.965 ;
      RECT 5.435 0.435 5.605 0.935 ;
      RECT 5.435 0.935 6.355 1.105 ;
      RECT 5.435 2.295 6.355 2.465 ;
      RECT 5.435 2.465 5.605 2.965 ;
      RECT 5.895 2.635 6.065 2.965 ;
      RECT 6.355 0.435 6.525 1.105 ;
      RECT 6.355 2.295 6.525 2.965 ;
      RECT 6.815 2.635 6.985 2.965 ;
      RECT 7.275 0.435 7.445 0.765 ;
    LAYER met1 ;
      RECT 0.775 1.925 1.065 1.970 ;
      RECT 0.775 1.970 1.310 2.110 ;
      RECT 0.775 2.110 1.065 2.155 ;
      RECT 1.235 2.605 1.525 2.835 ;
      RECT 1.310 0.950 1.680 1.090 ;
      RECT 1.310 1.090 1.450 2.605 ;
      RECT 1.465 0.565 1.755 0.795 ;
      RECT 1.540 0.795 1.680 0.950 ;
      RECT 2.155 0.565 2.445 0.610 ;
      RECT 2.155 0.610 3.075 0.750 ;
      RECT 2.155 0.750 2.445 0.795 ;
      RECT 3.075 0.565 3.365 0.795 ;
      RECT 3.535 0.565 3.825 0.610 ;
      RECT 3.535 0.610 7.215 0.750 ;
      RECT 3.535 0.750 3.825 0.795 ;
      RECT 3.535 2.605 3.825 2.650 ;
      RECT 3.535 2.650 5.375 2.790 ;
      RECT 3.535 2.790 3.825 2.835 ;
      RECT 4.455 0.565 4.745 0.610 ;
      RECT 4.455 0.750 4.745 0.795 ;
      RECT 5.375 2.605 5.665 2.835 ;
      RECT 5.835 2.605 6.125 2.650 ;
      RECT 5.835 2.650 6.755 2.790 ;
      RECT 5.835 2.790 6.125 2.835 ;
      RECT 6.755 2.605 7.045 2.835 ;
      RECT 7.215 0.565 7.505 0.795 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 1.955 1.005 2.125 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 2.635 1.465 2.805 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.525 0.595 1.695 0.765 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 1.955 1.925 2.125 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.985 1.275 2.155 1.445 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.595 2.385 0.765 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 0.935 2.845 1.105 ;
      RECT 2.675 2.295 2.845 2.465 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 0.595 3.305 0.765 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 0.595 3.765 0.765 ;
      RECT 3.595 1.615 3.765 1.785 ;
      RECT 3.595 2.635 3.765 2.805 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.315 4.225 3.485 ;
      RECT 4.285 1.955 4.455 2.125 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 0.595 4.685 0.765 ;
      RECT 4.515 1.275 4.685 1.445 ;
      RECT 4.515 3.315 4.685 3.485 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 1.615 5.145 1.785 ;
      RECT 4.975 3.315 5.145 3.485 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 2.635 5.605 2.805 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 1.955 6.065 2.125 ;
      RECT 5.895 2.635 6.065 2.805 ;
      RECT 5.895 3.315 6.065 3.485 ;
      RECT 6.355 -0.085 6.525 0.085 ;
      RECT 6.355 1.275 6.525 1.445 ;
      RECT 6.355 3.315 6.525 3.485 ;
      RECT 6.815 -0.085 6.985 0.085 ;
      RECT 6.815 1.955 6.985 2.125 ;
      RECT 6.815 2.635 6.985 2.805 ;
      RECT 6.815 3.315 6.985 3.485 ;
      RECT 7.275 -0.085 7.445 0.085 ;
      RECT 7.275 0.595 7.445 0.765 ;
      RECT 7.275 3.315 7.445 3.485 ;
  END
END ignel_ncl__th34w2_1

END LIBRARY
