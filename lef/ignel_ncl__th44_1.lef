# ignel_ncl__th44_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th44_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th44_1 ;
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
        RECT 3.745 1.275 4.225 1.445 ;
        RECT 4.055 1.445 4.225 1.955 ;
        RECT 4.055 1.955 4.535 2.125 ;
      LAYER met1 ;
        RECT 3.610 1.290 3.765 1.430 ;
        RECT 3.765 1.245 4.055 1.475 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 3.285 1.955 3.765 2.125 ;
        RECT 4.975 1.955 5.455 2.125 ;
      LAYER met1 ;
        RECT 3.535 1.925 3.825 1.970 ;
        RECT 3.535 1.970 4.915 2.110 ;
        RECT 3.535 2.110 3.825 2.155 ;
        RECT 4.915 1.925 5.205 2.155 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 2.825 1.275 3.135 1.445 ;
        RECT 3.135 0.935 4.515 1.105 ;
        RECT 3.135 1.105 3.305 1.445 ;
        RECT 4.515 0.935 4.685 1.275 ;
        RECT 4.515 1.275 4.995 1.445 ;
      LAYER met1 ;
        RECT 2.920 1.290 3.075 1.430 ;
        RECT 3.075 1.245 3.365 1.475 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.381000 ;
    PORT
      LAYER li1 ;
        RECT 2.365 1.955 2.845 2.125 ;
        RECT 2.675 1.615 2.845 1.955 ;
        RECT 4.515 1.615 5.435 1.785 ;
        RECT 5.435 1.275 5.915 1.445 ;
        RECT 5.435 1.445 5.605 1.785 ;
      LAYER met1 ;
        RECT 2.615 1.585 2.905 1.630 ;
        RECT 2.615 1.630 4.455 1.770 ;
        RECT 2.615 1.770 2.905 1.815 ;
        RECT 4.455 1.585 4.745 1.815 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.190500 ;
    ANTENNADIFFAREA 0.355600 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.435 1.005 0.765 ;
        RECT 0.835 1.615 1.235 1.785 ;
        RECT 0.835 1.785 1.005 2.965 ;
        RECT 1.005 0.595 1.235 0.765 ;
        RECT 1.065 0.765 1.235 1.615 ;
        RECT 1.235 1.275 2.235 1.445 ;
      LAYER met1 ;
        RECT 0.620 1.630 0.775 1.770 ;
        RECT 0.775 1.585 1.065 1.815 ;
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
        RECT 2.215 2.635 2.385 3.315 ;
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
        RECT 2.215 0.085 2.385 0.765 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.525 1.275 0.855 1.445 ;
      RECT 0.605 0.935 0.775 1.275 ;
      RECT 1.525 0.595 1.755 0.765 ;
      RECT 1.755 0.435 1.925 0.765 ;
      RECT 1.755 2.295 2.905 2.465 ;
      RECT 1.755 2.465 1.925 2.965 ;
      RECT 1.985 0.935 2.675 1.105 ;
      RECT 2.675 0.255 3.595 0.425 ;
      RECT 2.675 0.425 2.845 1.105 ;
      RECT 2.905 2.295 3.075 2.805 ;
      RECT 3.075 2.635 3.765 2.805 ;
      RECT 3.595 0.255 3.765 0.595 ;
      RECT 3.595 0.595 4.055 0.765 ;
      RECT 4.055 0.435 4.225 0.765 ;
      RECT 4.055 2.295 5.665 2.465 ;
      RECT 4.055 2.465 4.225 2.965 ;
      RECT 4.515 0.435 4.685 0.765 ;
      RECT 4.515 2.635 4.685 2.965 ;
      RECT 4.975 0.435 5.145 0.935 ;
      RECT 4.975 0.935 6.295 1.105 ;
      RECT 4.975 2.465 5.145 2.965 ;
      RECT 5.435 0.435 5.605 0.765 ;
      RECT 5.435 2.635 5.605 2.965 ;
      RECT 5.665 1.955 5.895 2.465 ;
      RECT 5.895 0.435 6.065 0.935 ;
      RECT 5.895 1.615 6.295 1.785 ;
      RECT 5.895 1.785 6.065 2.965 ;
      RECT 6.125 1.105 6.295 1.615 ;
    LAYER met1 ;
      RECT 0.545 0.905 0.835 0.950 ;
      RECT 0.545 0.950 1.925 1.090 ;
      RECT 0.545 1.090 0.835 1.135 ;
      RECT 1.465 0.565 1.755 0.610 ;
      RECT 1.465 0.610 5.375 0.750 ;
      RECT 1.465 0.750 1.755 0.795 ;
      RECT 1.925 0.905 2.215 1.135 ;
      RECT 2.615 0.905 2.905 0.950 ;
      RECT 2.615 0.950 4.915 1.090 ;
      RECT 2.615 1.090 2.905 1.135 ;
      RECT 3.535 2.605 3.825 2.650 ;
      RECT 3.535 2.650 5.375 2.790 ;
      RECT 3.535 2.790 3.825 2.835 ;
      RECT 4.455 0.565 4.745 0.610 ;
      RECT 4.455 0.750 4.745 0.795 ;
      RECT 4.455 2.605 4.745 2.650 ;
      RECT 4.455 2.790 4.745 2.835 ;
      RECT 4.915 0.905 5.205 1.135 ;
      RECT 5.375 0.565 5.665 0.795 ;
      RECT 5.375 2.605 5.665 2.835 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.315 0.545 3.485 ;
      RECT 0.605 0.935 0.775 1.105 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 1.615 1.005 1.785 ;
      RECT 0.835 3.315 1.005 3.485 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.315 1.465 3.485 ;
      RECT 1.525 0.595 1.695 0.765 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.315 1.925 3.485 ;
      RECT 1.985 0.935 2.155 1.105 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 3.315 2.385 3.485 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 0.935 2.845 1.105 ;
      RECT 2.675 1.615 2.845 1.785 ;
      RECT 2.675 3.315 2.845 3.485 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 1.275 3.305 1.445 ;
      RECT 3.135 3.315 3.305 3.485 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 1.955 3.765 2.125 ;
      RECT 3.595 2.635 3.765 2.805 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 3.825 1.275 3.995 1.445 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 3.315 4.225 3.485 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 0.595 4.685 0.765 ;
      RECT 4.515 1.615 4.685 1.785 ;
      RECT 4.515 2.635 4.685 2.805 ;
      RECT 4.515 3.315 4.685 3.485 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 0.935 5.145 1.105 ;
      RECT 4.975 1.955 5.145 2.125 ;
      RECT 4.975 3.315 5.145 3.485 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 0.595 5.605 0.765 ;
      RECT 5.435 2.635 5.605 2.805 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 3.315 6.065 3.485 ;
  END
END ignel_ncl__th44_1

END LIBRARY
