# written by ibkeep gen cells/dom_or8_1/dom_or8_1.spec
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_or8_1
  CLASS CORE ;
  FOREIGN dom_or8_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.820 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.105 4.915 1.445 ;
        RECT 4.745 1.445 4.915 1.785 ;
        RECT 4.745 1.615 4.915 1.955 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 3.825 1.105 3.995 1.445 ;
        RECT 3.595 1.445 3.995 1.615 ;
        RECT 3.365 1.445 3.765 1.615 ;
        RECT 3.825 1.615 3.995 1.955 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.445 7.215 1.955 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.445 5.375 1.955 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.105 5.835 1.445 ;
        RECT 5.665 1.445 5.835 1.785 ;
        RECT 5.665 1.615 5.835 1.955 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 4.285 1.445 4.455 1.955 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.445 6.295 1.955 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.105 6.755 1.445 ;
        RECT 6.585 1.445 6.755 1.785 ;
        RECT 6.585 1.615 6.755 1.955 ;
        RECT 6.585 1.105 6.985 1.275 ;
        RECT 6.815 1.105 7.215 1.275 ;
        RECT 7.045 1.105 7.445 1.275 ;
        RECT 7.275 1.105 7.675 1.275 ;
        RECT 7.505 1.105 7.675 1.445 ;
        RECT 7.505 1.275 7.675 1.615 ;
    END
  END A7
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.355500 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.935 2.615 1.445 ;
        RECT 2.905 1.445 3.075 1.955 ;
        RECT 3.365 1.955 3.535 2.295 ;
        RECT 2.445 1.275 2.845 1.445 ;
        RECT 2.675 1.275 3.075 1.445 ;
        RECT 3.135 1.785 3.535 1.955 ;
        RECT 2.905 1.785 3.305 1.955 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 7.820 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 7.820 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 8.010 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 7.820 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.427600 ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.255 1.695 0.595 ;
        RECT 1.525 1.785 1.695 2.465 ;
        RECT 0.375 0.935 0.775 1.445 ;
        RECT 1.295 0.425 1.695 0.595 ;
        RECT 1.065 0.425 1.465 0.595 ;
        RECT 0.835 0.425 1.235 0.595 ;
        RECT 0.605 0.425 1.005 0.595 ;
        RECT 0.605 0.425 0.775 0.765 ;
        RECT 0.605 0.595 0.775 0.935 ;
        RECT 1.525 1.615 1.695 1.785 ;
        RECT 0.605 1.275 0.775 1.445 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 7.820 0.085 ;
        RECT 0.000 2.635 7.820 2.805 ;
        RECT 2.100 0.000 2.270 0.595 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 3.135 0.000 3.305 0.595 ;
        RECT 3.595 0.255 3.765 0.595 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.515 0.255 4.685 0.595 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 5.435 0.255 5.605 0.595 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 6.355 0.255 6.525 0.595 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 7.275 0.255 7.445 0.595 ;
        RECT 0.375 2.125 0.545 2.465 ;
        RECT 0.950 2.125 1.120 2.720 ;
        RECT 2.100 2.125 2.270 2.720 ;
        RECT 2.675 2.125 2.845 2.465 ;
        RECT 1.065 0.935 1.465 1.445 ;
        RECT 1.755 0.935 2.155 1.445 ;
        RECT 4.055 0.595 4.225 0.935 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.975 0.595 5.145 0.935 ;
        RECT 5.895 0.595 6.065 0.935 ;
        RECT 5.665 0.765 6.065 0.935 ;
        RECT 5.435 0.765 5.835 0.935 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 6.815 0.595 6.985 0.935 ;
        RECT 6.585 0.765 6.985 0.935 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 6.125 0.765 6.525 0.935 ;
        RECT 5.895 0.765 6.295 0.935 ;
        RECT 0.375 1.785 0.545 2.125 ;
        RECT 0.375 1.615 0.545 1.955 ;
        RECT 0.375 1.615 0.775 1.785 ;
        RECT 0.605 1.615 1.005 1.785 ;
        RECT 0.835 1.615 1.235 1.785 ;
        RECT 1.065 1.445 1.235 1.785 ;
        RECT 2.445 2.125 2.845 2.295 ;
        RECT 2.445 1.955 2.615 2.295 ;
        RECT 2.445 1.785 2.615 2.125 ;
        RECT 2.445 1.615 2.615 1.955 ;
        RECT 2.215 1.615 2.615 1.785 ;
        RECT 1.985 1.615 2.385 1.785 ;
        RECT 1.985 1.445 2.155 1.785 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.905 0.765 3.075 1.105 ;
        RECT 2.905 0.935 3.075 1.105 ;
        RECT 1.985 0.935 2.155 1.105 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 1.525 0.765 1.925 0.935 ;
        RECT 2.675 0.425 2.845 0.595 ;
        RECT 3.595 0.425 3.765 0.595 ;
        RECT 4.515 0.425 4.685 0.595 ;
        RECT 5.435 0.425 5.605 0.595 ;
        RECT 6.355 0.425 6.525 0.595 ;
        RECT 7.275 0.425 7.445 0.595 ;
      LAYER met1 ;
        RECT 2.615 0.905 3.135 1.135 ;
        RECT 2.385 0.905 2.905 1.135 ;
        RECT 2.155 0.905 2.675 1.135 ;
        RECT 1.925 0.905 2.445 1.135 ;
        RECT 1.465 1.415 1.755 1.815 ;
        RECT 1.235 1.415 1.755 1.645 ;
        RECT 1.005 1.415 1.525 1.645 ;
        RECT 0.775 1.415 1.295 1.645 ;
        RECT 0.545 1.415 1.065 1.645 ;
        RECT 0.545 1.245 0.835 1.645 ;
        RECT 2.615 0.395 3.135 0.625 ;
        RECT 2.845 0.395 3.365 0.625 ;
        RECT 3.075 0.395 3.595 0.625 ;
        RECT 3.305 0.395 3.825 0.625 ;
        RECT 4.225 0.395 4.745 0.625 ;
        RECT 3.995 0.395 4.515 0.625 ;
        RECT 3.765 0.395 4.285 0.625 ;
        RECT 5.145 0.395 5.665 0.625 ;
        RECT 4.915 0.395 5.435 0.625 ;
        RECT 4.685 0.395 5.205 0.625 ;
        RECT 6.065 0.395 6.585 0.625 ;
        RECT 5.835 0.395 6.355 0.625 ;
        RECT 5.605 0.395 6.125 0.625 ;
        RECT 6.985 0.395 7.505 0.625 ;
        RECT 6.755 0.395 7.275 0.625 ;
        RECT 6.525 0.395 7.045 0.625 ;
  END
END dom_or8_1
END LIBRARY
