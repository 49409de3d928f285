# written by ibkeep gen cells/dom_or8_mk_1/dom_or8_mk_1.spec
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_or8_mk_1
  CLASS CORE ;
  FOREIGN dom_or8_mk_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.660 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.065 1.445 1.235 1.955 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.105 1.695 1.445 ;
        RECT 1.525 1.445 1.695 1.785 ;
        RECT 1.525 1.615 1.695 1.955 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.365 1.105 3.535 1.445 ;
        RECT 3.365 1.445 3.535 1.785 ;
        RECT 3.365 1.615 3.535 1.955 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.445 3.995 1.955 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.905 1.445 3.075 1.955 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.105 0.775 1.445 ;
        RECT 0.375 1.445 0.775 1.615 ;
        RECT 0.145 1.445 0.545 1.615 ;
        RECT 0.145 1.615 0.315 1.955 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 2.445 1.105 2.615 1.445 ;
        RECT 2.445 1.445 2.615 1.785 ;
        RECT 2.445 1.615 2.615 1.955 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 1.985 1.445 2.155 1.955 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.418500 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.105 4.455 1.445 ;
        RECT 4.745 1.445 4.915 1.955 ;
        RECT 5.205 1.105 5.375 1.445 ;
        RECT 6.815 0.765 6.985 1.105 ;
        RECT 4.285 1.275 4.685 1.445 ;
        RECT 4.515 1.275 4.915 1.445 ;
        RECT 4.975 1.105 5.375 1.275 ;
        RECT 4.745 1.105 5.145 1.275 ;
        RECT 6.585 1.105 6.985 1.275 ;
        RECT 6.355 1.105 6.755 1.275 ;
        RECT 6.125 1.105 6.525 1.275 ;
        RECT 6.125 1.105 6.295 1.445 ;
        RECT 6.125 1.275 6.295 1.615 ;
        RECT 6.125 1.445 6.295 1.615 ;
        RECT 5.205 1.445 5.375 1.615 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.660 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 9.660 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 9.850 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 9.660 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.492000 ;
    PORT
      LAYER li1 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 7.735 1.785 7.905 2.465 ;
        RECT 8.655 0.935 9.055 1.445 ;
        RECT 8.425 1.445 8.825 1.615 ;
        RECT 7.505 1.785 7.905 1.955 ;
        RECT 5.895 0.425 6.295 0.595 ;
        RECT 6.125 0.425 6.295 0.765 ;
        RECT 6.125 0.595 6.295 0.935 ;
        RECT 6.125 0.765 6.295 0.935 ;
        RECT 7.045 1.785 7.215 1.955 ;
        RECT 7.045 1.785 7.445 1.955 ;
        RECT 7.275 1.785 7.675 1.955 ;
        RECT 8.195 1.615 8.595 1.785 ;
        RECT 7.965 1.615 8.365 1.785 ;
        RECT 7.965 1.615 8.135 1.955 ;
        RECT 7.735 1.785 8.135 1.955 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 9.660 0.085 ;
        RECT 0.000 2.635 9.660 2.805 ;
        RECT 0.375 0.255 0.545 0.595 ;
        RECT 0.835 0.255 1.005 0.595 ;
        RECT 1.295 0.255 1.465 0.595 ;
        RECT 1.755 0.255 1.925 0.595 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 3.135 0.255 3.305 0.595 ;
        RECT 3.595 0.255 3.765 0.595 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.515 0.000 4.685 0.595 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 5.435 0.000 5.605 0.595 ;
        RECT 6.585 0.255 6.755 0.595 ;
        RECT 7.045 0.255 7.215 0.595 ;
        RECT 6.585 2.125 6.755 2.465 ;
        RECT 7.160 2.125 7.330 2.720 ;
        RECT 8.310 2.125 8.480 2.720 ;
        RECT 8.885 2.125 9.055 2.465 ;
        RECT 5.665 1.445 5.835 1.955 ;
        RECT 7.505 0.935 7.905 1.445 ;
        RECT 7.965 0.425 8.365 0.765 ;
        RECT 0.835 0.595 1.005 0.935 ;
        RECT 0.835 0.765 1.235 0.935 ;
        RECT 1.065 0.765 1.465 0.935 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 1.755 0.595 1.925 0.935 ;
        RECT 2.675 0.595 2.845 0.935 ;
        RECT 2.445 0.765 2.845 0.935 ;
        RECT 2.215 0.765 2.615 0.935 ;
        RECT 1.985 0.765 2.385 0.935 ;
        RECT 1.755 0.765 2.155 0.935 ;
        RECT 3.595 0.595 3.765 0.935 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.675 0.765 3.075 0.935 ;
        RECT 7.045 0.255 7.445 0.425 ;
        RECT 7.275 0.255 7.675 0.425 ;
        RECT 7.505 0.255 7.905 0.425 ;
        RECT 7.735 0.255 8.135 0.425 ;
        RECT 6.355 1.955 6.755 2.125 ;
        RECT 6.125 1.955 6.525 2.125 ;
        RECT 5.895 1.955 6.295 2.125 ;
        RECT 5.665 1.955 6.065 2.125 ;
        RECT 7.735 0.765 8.135 0.935 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 5.435 0.765 5.835 0.935 ;
        RECT 5.665 0.765 5.835 1.105 ;
        RECT 5.665 0.935 5.835 1.275 ;
        RECT 5.665 1.105 5.835 1.445 ;
        RECT 7.275 1.445 7.675 1.615 ;
        RECT 7.045 1.445 7.445 1.615 ;
        RECT 6.815 1.445 7.215 1.615 ;
        RECT 6.585 1.445 6.985 1.615 ;
        RECT 6.585 1.445 6.755 1.785 ;
        RECT 6.585 1.615 6.755 1.955 ;
        RECT 6.585 0.425 6.755 0.595 ;
        RECT 8.655 0.425 8.825 0.595 ;
        RECT 8.655 0.425 9.055 0.595 ;
        RECT 8.885 0.425 9.055 0.765 ;
        RECT 8.885 0.595 9.285 0.765 ;
        RECT 9.115 0.595 9.515 0.765 ;
        RECT 9.345 0.595 9.515 0.935 ;
        RECT 9.345 0.765 9.515 1.105 ;
        RECT 9.345 0.935 9.515 1.275 ;
        RECT 9.345 1.105 9.515 1.445 ;
        RECT 9.345 1.275 9.515 1.615 ;
        RECT 9.345 1.445 9.515 1.785 ;
        RECT 9.115 1.615 9.515 1.785 ;
        RECT 9.115 1.615 9.285 1.955 ;
        RECT 8.885 1.785 9.285 1.955 ;
        RECT 8.885 1.785 9.055 2.125 ;
        RECT 0.375 0.425 0.545 0.595 ;
        RECT 1.295 0.425 1.465 0.595 ;
        RECT 2.215 0.425 2.385 0.595 ;
        RECT 3.135 0.425 3.305 0.595 ;
        RECT 4.055 0.425 4.225 0.595 ;
        RECT 4.975 0.425 5.145 0.595 ;
      LAYER met1 ;
        RECT 5.835 1.415 6.355 1.645 ;
        RECT 5.605 1.415 6.125 1.645 ;
        RECT 5.375 1.415 5.895 1.645 ;
        RECT 5.145 1.415 5.665 1.645 ;
        RECT 6.525 0.395 7.045 0.625 ;
        RECT 6.755 0.395 7.275 0.625 ;
        RECT 6.985 0.395 7.505 0.625 ;
        RECT 7.215 0.395 7.735 0.625 ;
        RECT 7.445 0.395 7.965 0.625 ;
        RECT 7.675 0.395 8.195 0.625 ;
        RECT 7.905 0.395 8.425 0.625 ;
        RECT 8.135 0.395 8.655 0.625 ;
        RECT 8.365 0.395 8.885 0.625 ;
        RECT 0.315 0.395 0.835 0.625 ;
        RECT 0.545 0.395 1.065 0.625 ;
        RECT 0.775 0.395 1.295 0.625 ;
        RECT 1.005 0.395 1.525 0.625 ;
        RECT 1.925 0.395 2.445 0.625 ;
        RECT 1.695 0.395 2.215 0.625 ;
        RECT 1.465 0.395 1.985 0.625 ;
        RECT 2.845 0.395 3.365 0.625 ;
        RECT 2.615 0.395 3.135 0.625 ;
        RECT 2.385 0.395 2.905 0.625 ;
        RECT 3.765 0.395 4.285 0.625 ;
        RECT 3.535 0.395 4.055 0.625 ;
        RECT 3.305 0.395 3.825 0.625 ;
        RECT 4.685 0.395 5.205 0.625 ;
        RECT 4.455 0.395 4.975 0.625 ;
        RECT 4.225 0.395 4.745 0.625 ;
        RECT 6.065 0.735 6.355 1.135 ;
        RECT 6.065 0.905 6.585 1.135 ;
        RECT 6.295 0.905 6.815 1.135 ;
        RECT 6.525 0.905 7.045 1.135 ;
        RECT 6.755 0.905 7.275 1.135 ;
        RECT 6.985 0.905 7.275 1.305 ;
        RECT 6.985 1.075 7.275 1.475 ;
        RECT 6.985 1.245 7.275 1.645 ;
        RECT 6.985 1.415 7.275 1.815 ;
        RECT 6.985 1.585 7.275 1.985 ;
  END
END dom_or8_mk_1
END LIBRARY
