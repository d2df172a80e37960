# ignel_ncl__th44_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th44_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th44_1 ;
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
        RECT 3.825 1.535 3.995 2.465 ;
        RECT 4.285 2.215 4.455 2.545 ;
      LAYER met1 ;
        RECT 3.765 2.265 4.055 2.310 ;
        RECT 3.765 2.310 4.225 2.450 ;
        RECT 3.765 2.450 4.055 2.495 ;
        RECT 4.225 2.265 4.515 2.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 3.365 2.215 3.535 2.805 ;
        RECT 4.975 2.295 5.145 2.805 ;
        RECT 5.145 2.295 5.375 2.545 ;
        RECT 5.205 2.215 5.375 2.295 ;
      LAYER met1 ;
        RECT 3.305 2.605 3.595 2.650 ;
        RECT 3.305 2.650 4.915 2.790 ;
        RECT 3.305 2.790 3.595 2.835 ;
        RECT 4.915 2.605 5.205 2.835 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.195 3.075 1.525 ;
        RECT 4.745 1.535 4.915 1.865 ;
        RECT 4.915 1.535 5.145 1.785 ;
        RECT 4.975 1.275 5.145 1.535 ;
      LAYER met1 ;
        RECT 2.845 1.245 3.135 1.290 ;
        RECT 2.845 1.290 4.915 1.430 ;
        RECT 2.845 1.430 3.135 1.475 ;
        RECT 4.915 1.245 5.205 1.475 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.615 2.615 2.885 ;
        RECT 5.665 1.535 5.835 1.865 ;
      LAYER met1 ;
        RECT 2.385 1.585 2.675 1.630 ;
        RECT 2.385 1.630 5.605 1.770 ;
        RECT 2.385 1.770 2.675 1.815 ;
        RECT 5.605 1.585 5.895 1.815 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.835 0.515 1.005 0.845 ;
        RECT 0.835 3.235 1.005 3.565 ;
        RECT 1.005 0.595 1.235 0.845 ;
        RECT 1.005 3.235 1.235 3.485 ;
        RECT 1.065 0.845 1.235 3.235 ;
        RECT 1.985 1.875 2.155 2.205 ;
      LAYER met1 ;
        RECT 1.005 1.925 1.295 1.970 ;
        RECT 1.005 1.970 1.925 2.110 ;
        RECT 1.005 2.110 1.295 2.155 ;
        RECT 1.925 1.925 2.215 2.155 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 6.440 4.165 ;
        RECT 0.375 3.235 0.545 3.995 ;
        RECT 2.215 3.235 2.385 3.995 ;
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
        RECT 0.375 0.085 0.545 0.845 ;
        RECT 2.215 0.085 2.385 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 6.440 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.605 2.555 0.775 2.885 ;
      RECT 1.755 0.515 1.925 1.105 ;
      RECT 1.755 2.975 1.925 3.565 ;
      RECT 2.905 2.635 3.075 3.485 ;
      RECT 4.055 0.515 4.225 0.845 ;
      RECT 4.055 3.235 4.225 3.565 ;
      RECT 4.515 0.515 4.685 1.105 ;
      RECT 4.515 2.975 4.685 3.565 ;
      RECT 4.975 0.515 5.145 0.845 ;
      RECT 4.975 3.235 5.145 3.565 ;
      RECT 5.435 0.515 5.605 1.105 ;
      RECT 5.435 2.975 5.605 3.565 ;
      RECT 5.895 0.515 6.065 0.935 ;
      RECT 5.895 0.935 6.295 1.105 ;
      RECT 5.895 3.235 6.065 3.565 ;
      RECT 6.065 3.235 6.295 3.485 ;
      RECT 6.125 1.105 6.295 3.235 ;
    LAYER met1 ;
      RECT 0.545 2.605 0.835 2.650 ;
      RECT 0.545 2.650 2.845 2.790 ;
      RECT 0.545 2.790 0.835 2.835 ;
      RECT 1.695 0.905 1.985 0.950 ;
      RECT 1.695 0.950 5.375 1.090 ;
      RECT 1.695 1.090 1.985 1.135 ;
      RECT 1.695 2.945 1.985 2.990 ;
      RECT 1.695 2.990 5.375 3.130 ;
      RECT 1.695 3.130 1.985 3.175 ;
      RECT 2.845 2.605 3.135 2.835 ;
      RECT 2.845 3.285 3.135 3.330 ;
      RECT 2.845 3.330 5.835 3.470 ;
      RECT 2.845 3.470 3.135 3.515 ;
      RECT 3.995 0.565 4.285 0.610 ;
      RECT 3.995 0.610 5.835 0.750 ;
      RECT 3.995 0.750 4.285 0.795 ;
      RECT 3.995 3.285 4.285 3.330 ;
      RECT 3.995 3.470 4.285 3.515 ;
      RECT 4.455 0.905 4.745 0.950 ;
      RECT 4.455 1.090 4.745 1.135 ;
      RECT 4.455 2.945 4.745 2.990 ;
      RECT 4.455 3.130 4.745 3.175 ;
      RECT 4.915 0.565 5.205 0.610 ;
      RECT 4.915 0.750 5.205 0.795 ;
      RECT 4.915 3.285 5.205 3.330 ;
      RECT 4.915 3.470 5.205 3.515 ;
      RECT 5.375 0.905 5.665 1.135 ;
      RECT 5.375 2.945 5.665 3.175 ;
      RECT 5.835 0.565 6.125 0.795 ;
      RECT 5.835 3.285 6.125 3.515 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 1.955 1.235 2.125 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 0.935 1.925 1.105 ;
      RECT 1.755 2.975 1.925 3.145 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 1.985 1.955 2.155 2.125 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 3.995 2.385 4.165 ;
      RECT 2.445 1.615 2.615 1.785 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 3.995 2.845 4.165 ;
      RECT 2.905 1.275 3.075 1.445 ;
      RECT 2.905 2.635 3.075 2.805 ;
      RECT 2.905 3.315 3.075 3.485 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 3.995 3.305 4.165 ;
      RECT 3.365 2.635 3.535 2.805 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 3.995 3.765 4.165 ;
      RECT 3.825 2.295 3.995 2.465 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 0.595 4.225 0.765 ;
      RECT 4.055 3.315 4.225 3.485 ;
      RECT 4.055 3.995 4.225 4.165 ;
      RECT 4.285 2.295 4.455 2.465 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 0.935 4.685 1.105 ;
      RECT 4.515 2.975 4.685 3.145 ;
      RECT 4.515 3.995 4.685 4.165 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 0.595 5.145 0.765 ;
      RECT 4.975 1.275 5.145 1.445 ;
      RECT 4.975 2.635 5.145 2.805 ;
      RECT 4.975 3.315 5.145 3.485 ;
      RECT 4.975 3.995 5.145 4.165 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 0.935 5.605 1.105 ;
      RECT 5.435 2.975 5.605 3.145 ;
      RECT 5.435 3.995 5.605 4.165 ;
      RECT 5.665 1.615 5.835 1.785 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 0.595 6.065 0.765 ;
      RECT 5.895 3.315 6.065 3.485 ;
      RECT 5.895 3.995 6.065 4.165 ;
  END
END ignel_ncl__th44_1

END LIBRARY
