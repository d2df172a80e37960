# ignel_ncl__th34w2_1: written by python -m ignel views lef; do not edit
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ignel_ncl__th34w2_1
  CLASS CORE ;
  FOREIGN ignel_ncl__th34w2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ignel_ncl ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.315000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.535 2.615 2.465 ;
        RECT 5.205 2.215 5.375 2.545 ;
      LAYER met1 ;
        RECT 2.385 2.265 2.675 2.310 ;
        RECT 2.385 2.310 5.145 2.450 ;
        RECT 2.385 2.450 2.675 2.495 ;
        RECT 5.145 2.265 5.435 2.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.472500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.555 2.155 2.885 ;
        RECT 4.745 1.535 4.915 1.615 ;
        RECT 4.745 1.615 5.665 1.785 ;
        RECT 4.745 1.785 4.915 1.865 ;
        RECT 5.665 1.535 5.835 2.805 ;
      LAYER met1 ;
        RECT 1.925 2.605 2.215 2.650 ;
        RECT 1.925 2.650 5.605 2.790 ;
        RECT 1.925 2.790 2.215 2.835 ;
        RECT 5.605 2.605 5.895 2.835 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.472500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.875 1.695 2.205 ;
        RECT 3.365 1.955 3.535 2.635 ;
        RECT 3.365 2.635 4.285 2.805 ;
        RECT 4.285 2.555 4.455 2.885 ;
        RECT 6.125 2.215 6.295 2.545 ;
      LAYER met1 ;
        RECT 1.465 1.925 1.755 1.970 ;
        RECT 1.465 1.970 6.140 2.110 ;
        RECT 1.465 2.110 1.755 2.155 ;
        RECT 3.305 1.925 3.595 1.970 ;
        RECT 3.305 2.110 3.595 2.155 ;
        RECT 6.065 2.265 6.355 2.495 ;
        RECT 6.140 1.970 6.280 2.265 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.472500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.195 1.235 1.785 ;
        RECT 3.825 1.535 3.995 1.865 ;
        RECT 6.585 1.535 6.755 1.865 ;
      LAYER met1 ;
        RECT 1.005 1.585 1.295 1.630 ;
        RECT 1.005 1.630 6.525 1.770 ;
        RECT 1.005 1.770 1.295 1.815 ;
        RECT 3.765 1.585 4.055 1.630 ;
        RECT 3.765 1.770 4.055 1.815 ;
        RECT 6.525 1.585 6.815 1.815 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.157500 ;
    ANTENNADIFFAREA 0.294000 ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.615 0.545 1.785 ;
        RECT 0.145 1.785 0.315 3.235 ;
        RECT 0.145 3.235 0.545 3.485 ;
        RECT 0.375 0.515 0.545 1.615 ;
        RECT 0.375 3.485 0.545 3.565 ;
        RECT 7.045 2.215 7.215 2.545 ;
        RECT 7.215 2.215 7.445 2.465 ;
        RECT 7.275 1.275 7.445 2.215 ;
      LAYER met1 ;
        RECT 0.315 1.245 0.605 1.290 ;
        RECT 0.315 1.290 7.215 1.430 ;
        RECT 0.315 1.430 0.605 1.475 ;
        RECT 7.215 1.245 7.505 1.475 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 3.995 7.820 4.165 ;
        RECT 0.835 3.235 1.005 3.995 ;
        RECT 7.275 3.235 7.445 3.995 ;
      LAYER met1 ;
        RECT 0.000 3.840 7.820 4.320 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.835 0.085 1.005 0.845 ;
        RECT 5.895 0.085 6.065 0.845 ;
        RECT 6.815 0.085 6.985 0.845 ;
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.605 2.555 0.775 2.885 ;
      RECT 2.215 0.515 2.385 1.105 ;
      RECT 2.675 0.515 2.845 0.845 ;
      RECT 2.675 3.235 2.845 3.565 ;
      RECT 2.845 3.235 3.075 3.485 ;
      RECT 2.905 1.615 3.305 1.785 ;
      RECT 2.905 1.785 3.075 3.235 ;
      RECT 3.135 0.935 3.305 1.615 ;
      RECT 3.595 0.515 3.765 0.845 ;
      RECT 3.595 3.235 3.765 3.565 ;
      RECT 4.055 0.515 4.225 1.105 ;
      RECT 4.515 0.515 4.685 0.845 ;
      RECT 4.975 0.515 5.145 1.105 ;
      RECT 4.975 2.975 5.145 3.565 ;
      RECT 5.435 0.515 5.605 1.105 ;
      RECT 5.435 3.235 5.605 3.565 ;
      RECT 5.895 3.235 6.065 3.565 ;
      RECT 6.355 0.515 6.525 1.105 ;
      RECT 6.355 2.975 6.525 3.565 ;
      RECT 6.815 3.235 6.985 3.565 ;
      RECT 7.275 0.515 7.445 0.845 ;
    LAYER met1 ;
      RECT 0.545 2.605 0.835 2.835 ;
      RECT 0.620 2.835 0.760 2.990 ;
      RECT 0.620 2.990 4.915 3.130 ;
      RECT 2.155 0.905 2.445 0.950 ;
      RECT 2.155 0.950 4.915 1.090 ;
      RECT 2.155 1.090 2.445 1.135 ;
      RECT 2.615 0.565 2.905 0.610 ;
      RECT 2.615 0.610 7.215 0.750 ;
      RECT 2.615 0.750 2.905 0.795 ;
      RECT 2.845 2.945 3.135 2.990 ;
      RECT 2.845 3.130 3.135 3.175 ;
      RECT 3.075 0.905 3.365 0.950 ;
      RECT 3.075 1.090 3.365 1.135 ;
      RECT 3.535 0.565 3.825 0.610 ;
      RECT 3.535 0.750 3.825 0.795 ;
      RECT 3.535 3.285 3.825 3.330 ;
      RECT 3.535 3.330 5.375 3.470 ;
      RECT 3.535 3.470 3.825 3.515 ;
      RECT 3.995 0.905 4.285 0.950 ;
      RECT 3.995 1.090 4.285 1.135 ;
      RECT 4.455 0.565 4.745 0.610 ;
      RECT 4.455 0.750 4.745 0.795 ;
      RECT 4.915 0.905 5.205 1.135 ;
      RECT 4.915 2.945 5.205 3.175 ;
      RECT 5.375 0.905 5.665 0.950 ;
      RECT 5.375 0.950 6.295 1.090 ;
      RECT 5.375 1.090 5.665 1.135 ;
      RECT 5.375 3.285 5.665 3.515 ;
      RECT 5.450 2.990 6.295 3.130 ;
      RECT 5.450 3.130 5.590 3.285 ;
      RECT 5.835 3.285 6.125 3.330 ;
      RECT 5.835 3.330 6.755 3.470 ;
      RECT 5.835 3.470 6.125 3.515 ;
      RECT 6.295 0.905 6.585 1.135 ;
      RECT 6.295 2.945 6.585 3.175 ;
      RECT 6.755 3.285 7.045 3.515 ;
      RECT 7.215 0.565 7.505 0.795 ;
    LAYER mcon ;
      RECT 0.375 -0.085 0.545 0.085 ;
      RECT 0.375 1.275 0.545 1.445 ;
      RECT 0.375 3.995 0.545 4.165 ;
      RECT 0.605 2.635 0.775 2.805 ;
      RECT 0.835 -0.085 1.005 0.085 ;
      RECT 0.835 3.995 1.005 4.165 ;
      RECT 1.065 1.615 1.235 1.785 ;
      RECT 1.295 -0.085 1.465 0.085 ;
      RECT 1.295 3.995 1.465 4.165 ;
      RECT 1.525 1.955 1.695 2.125 ;
      RECT 1.755 -0.085 1.925 0.085 ;
      RECT 1.755 3.995 1.925 4.165 ;
      RECT 1.985 2.635 2.155 2.805 ;
      RECT 2.215 -0.085 2.385 0.085 ;
      RECT 2.215 0.935 2.385 1.105 ;
      RECT 2.215 3.995 2.385 4.165 ;
      RECT 2.445 2.295 2.615 2.465 ;
      RECT 2.675 -0.085 2.845 0.085 ;
      RECT 2.675 0.595 2.845 0.765 ;
      RECT 2.675 3.995 2.845 4.165 ;
      RECT 2.905 2.975 3.075 3.145 ;
      RECT 3.135 -0.085 3.305 0.085 ;
      RECT 3.135 0.935 3.305 1.105 ;
      RECT 3.135 3.995 3.305 4.165 ;
      RECT 3.365 1.955 3.535 2.125 ;
      RECT 3.595 -0.085 3.765 0.085 ;
      RECT 3.595 0.595 3.765 0.765 ;
      RECT 3.595 3.315 3.765 3.485 ;
      RECT 3.595 3.995 3.765 4.165 ;
      RECT 3.825 1.615 3.995 1.785 ;
      RECT 4.055 -0.085 4.225 0.085 ;
      RECT 4.055 0.935 4.225 1.105 ;
      RECT 4.055 3.995 4.225 4.165 ;
      RECT 4.515 -0.085 4.685 0.085 ;
      RECT 4.515 0.595 4.685 0.765 ;
      RECT 4.515 3.995 4.685 4.165 ;
      RECT 4.975 -0.085 5.145 0.085 ;
      RECT 4.975 0.935 5.145 1.105 ;
      RECT 4.975 2.975 5.145 3.145 ;
      RECT 4.975 3.995 5.145 4.165 ;
      RECT 5.205 2.295 5.375 2.465 ;
      RECT 5.435 -0.085 5.605 0.085 ;
      RECT 5.435 0.935 5.605 1.105 ;
      RECT 5.435 3.315 5.605 3.485 ;
      RECT 5.435 3.995 5.605 4.165 ;
      RECT 5.665 2.635 5.835 2.805 ;
      RECT 5.895 -0.085 6.065 0.085 ;
      RECT 5.895 3.315 6.065 3.485 ;
      RECT 5.895 3.995 6.065 4.165 ;
      RECT 6.125 2.295 6.295 2.465 ;
      RECT 6.355 -0.085 6.525 0.085 ;
      RECT 6.355 0.935 6.525 1.105 ;
      RECT 6.355 2.975 6.525 3.145 ;
      RECT 6.355 3.995 6.525 4.165 ;
      RECT 6.585 1.615 6.755 1.785 ;
      RECT 6.815 -0.085 6.985 0.085 ;
      RECT 6.815 3.315 6.985 3.485 ;
      RECT 6.815 3.995 6.985 4.165 ;
      RECT 7.275 -0.085 7.445 0.085 ;
      RECT 7.275 0.595 7.445 0.765 ;
      RECT 7.275 1.275 7.445 1.445 ;
      RECT 7.275 3.995 7.445 4.165 ;
  END
END ignel_ncl__th34w2_1

END LIBRARY
