# written by ibkeep gen cells/dom_a21o_mk_1/dom_a21o_mk_1.spec
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_a21o_mk_1
  CLASS CORE ;
  FOREIGN dom_a21o_mk_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.445 1.695 1.785 ;
        RECT 1.295 1.445 1.695 1.615 ;
        RECT 1.065 1.445 1.465 1.615 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.785 1.235 2.295 ;
        RECT 0.835 1.955 1.235 2.125 ;
        RECT 0.605 1.955 1.005 2.125 ;
        RECT 0.375 1.955 0.775 2.125 ;
        RECT 0.145 1.955 0.545 2.125 ;
        RECT 0.145 1.785 0.315 2.125 ;
        RECT 0.145 1.445 0.315 1.785 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.445 0.775 1.785 ;
        RECT 0.605 1.105 0.775 1.445 ;
    END
  END B1
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.321000 ;
    PORT
      LAYER li1 ;
        RECT 2.215 1.445 2.385 1.785 ;
        RECT 3.825 1.445 3.995 1.955 ;
        RECT 4.285 0.935 4.455 1.445 ;
        RECT 2.215 1.275 2.615 1.445 ;
        RECT 2.445 1.275 2.845 1.445 ;
        RECT 2.675 1.275 3.075 1.445 ;
        RECT 2.905 1.275 3.305 1.445 ;
        RECT 3.135 1.275 3.535 1.445 ;
        RECT 3.365 1.275 3.765 1.445 ;
        RECT 3.595 1.275 3.995 1.445 ;
        RECT 4.055 1.105 4.455 1.275 ;
        RECT 3.825 1.105 4.225 1.275 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 6.900 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 7.090 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 6.900 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.427600 ;
    PORT
      LAYER li1 ;
        RECT 5.205 0.255 5.375 0.595 ;
        RECT 5.205 1.785 5.375 2.465 ;
        RECT 6.125 0.935 6.525 1.445 ;
        RECT 5.205 0.425 5.605 0.595 ;
        RECT 5.435 0.425 5.835 0.595 ;
        RECT 5.665 0.425 6.065 0.595 ;
        RECT 5.895 0.425 6.295 0.595 ;
        RECT 6.125 0.425 6.295 0.765 ;
        RECT 6.125 0.595 6.295 0.935 ;
        RECT 5.205 1.615 5.605 1.785 ;
        RECT 5.435 1.615 5.835 1.785 ;
        RECT 5.665 1.615 6.065 1.785 ;
        RECT 5.895 1.615 6.295 1.785 ;
        RECT 6.125 1.445 6.295 1.785 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 6.900 0.085 ;
        RECT 0.000 2.635 6.900 2.805 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.870 0.255 2.040 0.595 ;
        RECT 2.445 0.255 2.615 0.595 ;
        RECT 3.595 0.000 3.765 0.595 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.630 0.000 4.800 0.595 ;
        RECT 4.055 2.125 4.225 2.465 ;
        RECT 4.630 2.125 4.800 2.720 ;
        RECT 5.780 2.125 5.950 2.720 ;
        RECT 6.355 2.125 6.525 2.465 ;
        RECT 4.745 0.935 5.145 1.445 ;
        RECT 5.435 0.935 5.835 1.445 ;
        RECT 0.375 0.595 0.545 0.935 ;
        RECT 0.375 0.765 0.775 0.935 ;
        RECT 0.605 0.765 1.005 0.935 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.755 0.765 2.155 0.935 ;
        RECT 1.985 0.765 2.155 1.105 ;
        RECT 1.985 0.935 2.155 1.105 ;
        RECT 1.985 1.955 2.155 2.125 ;
        RECT 1.985 1.955 2.385 2.125 ;
        RECT 2.215 1.955 2.615 2.125 ;
        RECT 2.445 1.955 2.845 2.125 ;
        RECT 2.675 1.955 3.075 2.125 ;
        RECT 2.905 1.955 3.305 2.125 ;
        RECT 3.135 1.955 3.535 2.125 ;
        RECT 3.365 1.955 3.535 2.295 ;
        RECT 3.365 2.125 3.765 2.295 ;
        RECT 3.595 2.125 3.995 2.295 ;
        RECT 3.825 2.125 4.225 2.295 ;
        RECT 1.755 0.425 1.925 0.765 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 4.055 2.125 4.455 2.295 ;
        RECT 4.285 1.955 4.455 2.295 ;
        RECT 4.285 1.785 4.455 2.125 ;
        RECT 4.285 1.615 4.455 1.955 ;
        RECT 4.285 1.615 4.685 1.785 ;
        RECT 4.515 1.615 4.915 1.785 ;
        RECT 4.745 1.445 4.915 1.785 ;
        RECT 0.835 0.425 1.005 0.595 ;
        RECT 4.055 0.425 4.225 0.595 ;
        RECT 2.445 0.595 2.845 0.765 ;
        RECT 2.675 0.595 3.075 0.765 ;
        RECT 2.905 0.595 3.305 0.765 ;
        RECT 3.135 0.595 3.305 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 3.365 0.765 3.535 1.105 ;
        RECT 3.365 0.935 3.535 1.105 ;
        RECT 6.355 1.955 6.525 2.125 ;
      LAYER met1 ;
        RECT 1.925 0.905 2.215 1.305 ;
        RECT 1.925 1.075 2.215 1.475 ;
        RECT 1.925 1.245 2.215 1.645 ;
        RECT 1.925 1.415 2.215 1.815 ;
        RECT 1.925 1.585 2.215 1.985 ;
        RECT 1.925 1.755 2.215 2.155 ;
        RECT 0.775 0.395 1.295 0.625 ;
        RECT 1.005 0.395 1.525 0.625 ;
        RECT 1.235 0.395 1.755 0.625 ;
        RECT 1.465 0.395 1.985 0.625 ;
        RECT 1.695 0.395 2.215 0.625 ;
        RECT 1.925 0.395 2.445 0.625 ;
        RECT 2.155 0.395 2.675 0.625 ;
        RECT 2.385 0.395 2.905 0.625 ;
        RECT 2.615 0.395 3.135 0.625 ;
        RECT 2.845 0.395 3.365 0.625 ;
        RECT 3.075 0.395 3.595 0.625 ;
        RECT 3.305 0.395 3.825 0.625 ;
        RECT 3.535 0.395 4.055 0.625 ;
        RECT 3.765 0.395 4.285 0.625 ;
        RECT 3.305 0.905 3.825 1.135 ;
        RECT 3.535 0.905 4.055 1.135 ;
        RECT 3.765 0.905 4.285 1.135 ;
        RECT 3.995 0.905 4.515 1.135 ;
        RECT 4.225 0.905 4.745 1.135 ;
        RECT 4.455 0.905 4.975 1.135 ;
        RECT 4.685 0.905 5.205 1.135 ;
        RECT 4.915 0.905 5.435 1.135 ;
        RECT 5.145 0.905 5.665 1.135 ;
        RECT 5.375 0.905 5.895 1.135 ;
        RECT 5.605 0.905 6.125 1.135 ;
        RECT 5.835 0.905 6.355 1.135 ;
        RECT 6.065 0.905 6.585 1.135 ;
        RECT 6.295 0.905 6.585 1.305 ;
        RECT 6.295 1.075 6.585 1.475 ;
        RECT 6.295 1.245 6.585 1.645 ;
        RECT 6.295 1.415 6.585 1.815 ;
        RECT 6.295 1.585 6.585 1.985 ;
        RECT 6.295 1.755 6.585 2.155 ;
  END
END dom_a21o_mk_1
END LIBRARY
