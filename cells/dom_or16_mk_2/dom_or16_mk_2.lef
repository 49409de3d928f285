# written by ibkeep gen cells/dom_or16_mk_2/dom_or16_mk_2.spec
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO dom_or16_mk_2
  CLASS CORE ;
  FOREIGN dom_or16_mk_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.800 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 7.505 1.105 7.675 1.445 ;
        RECT 7.505 1.445 7.675 1.785 ;
        RECT 7.505 1.615 7.675 1.955 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 9.345 1.105 9.515 1.445 ;
        RECT 9.345 1.445 9.515 1.785 ;
        RECT 9.345 1.615 9.515 1.955 ;
    END
  END A1
  PIN A10
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 8.425 1.105 8.595 1.445 ;
        RECT 8.425 1.445 8.595 1.785 ;
        RECT 8.425 1.615 8.595 1.955 ;
    END
  END A10
  PIN A11
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 5.205 1.445 5.375 1.955 ;
    END
  END A11
  PIN A12
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 12.105 1.105 12.275 1.445 ;
        RECT 12.105 1.445 12.275 1.785 ;
        RECT 12.105 1.615 12.275 1.955 ;
    END
  END A12
  PIN A13
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 10.265 1.105 10.435 1.445 ;
        RECT 10.265 1.445 10.435 1.785 ;
        RECT 10.265 1.615 10.435 1.955 ;
    END
  END A13
  PIN A14
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 5.665 1.105 5.835 1.445 ;
        RECT 5.665 1.445 5.835 1.785 ;
        RECT 5.665 1.615 5.835 1.955 ;
    END
  END A14
  PIN A15
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 9.805 1.445 9.975 1.955 ;
    END
  END A15
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.585 1.105 6.755 1.445 ;
        RECT 6.585 1.445 6.755 1.785 ;
        RECT 6.585 1.615 6.755 1.955 ;
    END
  END A2
  PIN A3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 7.045 1.445 7.215 1.955 ;
    END
  END A3
  PIN A4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.445 6.295 1.955 ;
    END
  END A4
  PIN A5
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 10.725 1.445 10.895 1.955 ;
    END
  END A5
  PIN A6
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 11.185 1.105 11.355 1.445 ;
        RECT 11.185 1.445 11.355 1.785 ;
        RECT 11.185 1.615 11.355 1.955 ;
    END
  END A6
  PIN A7
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 7.965 1.445 8.135 1.955 ;
    END
  END A7
  PIN A8
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 11.645 1.445 11.815 1.955 ;
    END
  END A8
  PIN A9
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.097500 ;
    PORT
      LAYER li1 ;
        RECT 8.885 1.445 9.055 1.955 ;
    END
  END A9
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    ANTENNAGATEAREA 0.579000 ;
    PORT
      LAYER li1 ;
        RECT 2.445 0.765 2.615 1.105 ;
        RECT 3.825 1.105 3.995 1.445 ;
        RECT 4.285 1.445 4.455 1.955 ;
        RECT 4.745 1.105 4.915 1.445 ;
        RECT 12.565 1.445 12.735 1.955 ;
        RECT 2.445 0.935 2.615 1.105 ;
        RECT 3.365 1.105 3.535 1.275 ;
        RECT 3.365 1.105 3.765 1.275 ;
        RECT 3.595 1.105 3.995 1.275 ;
        RECT 4.055 1.275 4.455 1.445 ;
        RECT 3.825 1.275 4.225 1.445 ;
        RECT 4.515 1.105 4.915 1.275 ;
        RECT 4.285 1.105 4.685 1.275 ;
        RECT 12.565 1.955 12.735 2.295 ;
        RECT 12.335 2.125 12.735 2.295 ;
        RECT 12.105 2.125 12.505 2.295 ;
        RECT 11.875 2.125 12.275 2.295 ;
        RECT 11.645 2.125 12.045 2.295 ;
        RECT 11.415 2.125 11.815 2.295 ;
        RECT 11.185 2.125 11.585 2.295 ;
        RECT 10.955 2.125 11.355 2.295 ;
        RECT 10.725 2.125 11.125 2.295 ;
        RECT 10.495 2.125 10.895 2.295 ;
        RECT 10.265 2.125 10.665 2.295 ;
        RECT 10.035 2.125 10.435 2.295 ;
        RECT 9.805 2.125 10.205 2.295 ;
        RECT 9.575 2.125 9.975 2.295 ;
        RECT 9.345 2.125 9.745 2.295 ;
        RECT 9.115 2.125 9.515 2.295 ;
        RECT 8.885 2.125 9.285 2.295 ;
        RECT 8.655 2.125 9.055 2.295 ;
        RECT 8.425 2.125 8.825 2.295 ;
        RECT 8.195 2.125 8.595 2.295 ;
        RECT 7.965 2.125 8.365 2.295 ;
        RECT 7.735 2.125 8.135 2.295 ;
        RECT 7.505 2.125 7.905 2.295 ;
        RECT 7.275 2.125 7.675 2.295 ;
        RECT 7.045 2.125 7.445 2.295 ;
        RECT 6.815 2.125 7.215 2.295 ;
        RECT 6.585 2.125 6.985 2.295 ;
        RECT 6.355 2.125 6.755 2.295 ;
        RECT 6.125 2.125 6.525 2.295 ;
        RECT 5.895 2.125 6.295 2.295 ;
        RECT 5.665 2.125 6.065 2.295 ;
        RECT 5.435 2.125 5.835 2.295 ;
        RECT 5.205 2.125 5.605 2.295 ;
        RECT 4.975 2.125 5.375 2.295 ;
        RECT 4.745 2.125 5.145 2.295 ;
        RECT 4.745 1.955 4.915 2.295 ;
        RECT 4.515 1.955 4.915 2.125 ;
        RECT 4.285 1.955 4.685 2.125 ;
    END
  END CLK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 13.800 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 13.800 1.015 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 13.990 2.910 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 13.800 2.960 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    ANTENNADIFFAREA 0.492000 ;
    PORT
      LAYER li1 ;
        RECT 13.255 0.255 13.425 0.595 ;
        RECT 1.525 1.785 1.695 2.465 ;
        RECT 0.605 0.935 1.005 1.445 ;
        RECT 13.255 0.425 13.425 0.595 ;
        RECT 1.525 1.615 1.695 1.785 ;
        RECT 0.835 1.445 1.005 1.785 ;
        RECT 0.835 1.615 1.235 1.785 ;
        RECT 1.065 1.615 1.465 1.785 ;
        RECT 1.295 1.615 1.695 1.785 ;
    END
  END Z
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 13.800 0.085 ;
        RECT 0.000 2.635 13.800 2.805 ;
        RECT 2.215 0.255 2.385 0.595 ;
        RECT 2.675 0.255 2.845 0.595 ;
        RECT 3.595 0.000 3.765 0.595 ;
        RECT 4.055 0.255 4.225 0.595 ;
        RECT 4.515 0.000 4.685 0.595 ;
        RECT 4.975 0.255 5.145 0.595 ;
        RECT 5.435 0.255 5.605 0.595 ;
        RECT 5.895 0.255 6.065 0.595 ;
        RECT 6.355 0.255 6.525 0.595 ;
        RECT 6.815 0.255 6.985 0.595 ;
        RECT 7.275 0.255 7.445 0.595 ;
        RECT 7.735 0.255 7.905 0.595 ;
        RECT 8.195 0.255 8.365 0.595 ;
        RECT 8.655 0.255 8.825 0.595 ;
        RECT 9.115 0.255 9.285 0.595 ;
        RECT 9.575 0.255 9.745 0.595 ;
        RECT 10.035 0.255 10.205 0.595 ;
        RECT 10.495 0.255 10.665 0.595 ;
        RECT 10.955 0.255 11.125 0.595 ;
        RECT 11.415 0.255 11.585 0.595 ;
        RECT 11.875 0.255 12.045 0.595 ;
        RECT 12.335 0.255 12.505 0.595 ;
        RECT 12.795 0.000 12.965 0.595 ;
        RECT 0.375 2.125 0.545 2.465 ;
        RECT 0.950 2.125 1.120 2.720 ;
        RECT 2.100 1.785 2.270 2.720 ;
        RECT 2.675 1.785 2.845 2.465 ;
        RECT 1.295 0.935 1.695 1.445 ;
        RECT 1.525 0.425 1.925 0.765 ;
        RECT 13.025 1.105 13.195 1.445 ;
        RECT 2.675 0.425 3.075 0.595 ;
        RECT 2.905 0.425 3.075 0.765 ;
        RECT 2.905 0.595 3.075 0.935 ;
        RECT 2.905 0.765 3.075 1.105 ;
        RECT 2.905 0.935 3.075 1.275 ;
        RECT 2.905 1.105 3.075 1.445 ;
        RECT 2.675 1.275 3.075 1.445 ;
        RECT 2.675 1.275 2.845 1.615 ;
        RECT 2.675 1.445 2.845 1.785 ;
        RECT 5.435 0.595 5.605 0.935 ;
        RECT 5.435 0.765 5.835 0.935 ;
        RECT 5.665 0.765 6.065 0.935 ;
        RECT 5.895 0.765 6.295 0.935 ;
        RECT 6.125 0.765 6.525 0.935 ;
        RECT 6.355 0.595 6.525 0.935 ;
        RECT 7.275 0.595 7.445 0.935 ;
        RECT 7.045 0.765 7.445 0.935 ;
        RECT 6.815 0.765 7.215 0.935 ;
        RECT 6.585 0.765 6.985 0.935 ;
        RECT 6.355 0.765 6.755 0.935 ;
        RECT 8.195 0.595 8.365 0.935 ;
        RECT 7.965 0.765 8.365 0.935 ;
        RECT 7.735 0.765 8.135 0.935 ;
        RECT 7.505 0.765 7.905 0.935 ;
        RECT 7.275 0.765 7.675 0.935 ;
        RECT 9.115 0.595 9.285 0.935 ;
        RECT 8.885 0.765 9.285 0.935 ;
        RECT 8.655 0.765 9.055 0.935 ;
        RECT 8.425 0.765 8.825 0.935 ;
        RECT 8.195 0.765 8.595 0.935 ;
        RECT 10.035 0.595 10.205 0.935 ;
        RECT 9.805 0.765 10.205 0.935 ;
        RECT 9.575 0.765 9.975 0.935 ;
        RECT 9.345 0.765 9.745 0.935 ;
        RECT 9.115 0.765 9.515 0.935 ;
        RECT 10.955 0.595 11.125 0.935 ;
        RECT 10.725 0.765 11.125 0.935 ;
        RECT 10.495 0.765 10.895 0.935 ;
        RECT 10.265 0.765 10.665 0.935 ;
        RECT 10.035 0.765 10.435 0.935 ;
        RECT 11.875 0.595 12.045 0.935 ;
        RECT 11.645 0.765 12.045 0.935 ;
        RECT 11.415 0.765 11.815 0.935 ;
        RECT 11.185 0.765 11.585 0.935 ;
        RECT 10.955 0.765 11.355 0.935 ;
        RECT 1.295 0.765 1.695 0.935 ;
        RECT 13.025 0.765 13.195 1.105 ;
        RECT 12.795 0.765 13.195 0.935 ;
        RECT 12.565 0.765 12.965 0.935 ;
        RECT 12.335 0.765 12.735 0.935 ;
        RECT 12.105 0.765 12.505 0.935 ;
        RECT 11.875 0.765 12.275 0.935 ;
        RECT 2.445 1.275 2.845 1.445 ;
        RECT 2.215 1.275 2.615 1.445 ;
        RECT 1.985 1.275 2.385 1.445 ;
        RECT 1.755 1.275 2.155 1.445 ;
        RECT 1.525 1.275 1.925 1.445 ;
        RECT 5.205 0.765 5.605 0.935 ;
        RECT 4.975 0.765 5.375 0.935 ;
        RECT 4.745 0.765 5.145 0.935 ;
        RECT 4.515 0.765 4.915 0.935 ;
        RECT 4.285 0.765 4.685 0.935 ;
        RECT 4.055 0.765 4.455 0.935 ;
        RECT 3.825 0.765 4.225 0.935 ;
        RECT 3.595 0.765 3.995 0.935 ;
        RECT 3.365 0.765 3.765 0.935 ;
        RECT 3.135 0.765 3.535 0.935 ;
        RECT 2.905 0.765 3.305 0.935 ;
        RECT 2.215 0.425 2.385 0.595 ;
        RECT 1.065 0.425 1.235 0.595 ;
        RECT 0.835 0.425 1.235 0.595 ;
        RECT 0.605 0.425 1.005 0.595 ;
        RECT 0.375 0.425 0.775 0.595 ;
        RECT 0.375 0.425 0.545 0.765 ;
        RECT 0.145 0.595 0.545 0.765 ;
        RECT 0.145 0.595 0.315 0.935 ;
        RECT 0.145 0.765 0.315 1.105 ;
        RECT 0.145 0.935 0.315 1.275 ;
        RECT 0.145 1.105 0.315 1.445 ;
        RECT 0.145 1.275 0.315 1.615 ;
        RECT 0.145 1.445 0.315 1.785 ;
        RECT 0.145 1.615 0.545 1.785 ;
        RECT 0.375 1.615 0.545 1.955 ;
        RECT 0.375 1.785 0.545 2.125 ;
        RECT 4.055 0.425 4.225 0.595 ;
        RECT 4.975 0.425 5.145 0.595 ;
        RECT 5.895 0.425 6.065 0.595 ;
        RECT 6.815 0.425 6.985 0.595 ;
        RECT 7.735 0.425 7.905 0.595 ;
        RECT 8.655 0.425 8.825 0.595 ;
        RECT 9.575 0.425 9.745 0.595 ;
        RECT 10.495 0.425 10.665 0.595 ;
        RECT 11.415 0.425 11.585 0.595 ;
        RECT 12.335 0.425 12.505 0.595 ;
      LAYER met1 ;
        RECT 1.925 0.395 2.445 0.625 ;
        RECT 1.695 0.395 2.215 0.625 ;
        RECT 1.465 0.395 1.985 0.625 ;
        RECT 1.235 0.395 1.755 0.625 ;
        RECT 1.005 0.395 1.525 0.625 ;
        RECT 3.995 0.395 4.515 0.625 ;
        RECT 4.225 0.395 4.745 0.625 ;
        RECT 4.455 0.395 4.975 0.625 ;
        RECT 4.685 0.395 5.205 0.625 ;
        RECT 5.605 0.395 6.125 0.625 ;
        RECT 5.375 0.395 5.895 0.625 ;
        RECT 5.145 0.395 5.665 0.625 ;
        RECT 6.525 0.395 7.045 0.625 ;
        RECT 6.295 0.395 6.815 0.625 ;
        RECT 6.065 0.395 6.585 0.625 ;
        RECT 7.445 0.395 7.965 0.625 ;
        RECT 7.215 0.395 7.735 0.625 ;
        RECT 6.985 0.395 7.505 0.625 ;
        RECT 8.365 0.395 8.885 0.625 ;
        RECT 8.135 0.395 8.655 0.625 ;
        RECT 7.905 0.395 8.425 0.625 ;
        RECT 9.285 0.395 9.805 0.625 ;
        RECT 9.055 0.395 9.575 0.625 ;
        RECT 8.825 0.395 9.345 0.625 ;
        RECT 10.205 0.395 10.725 0.625 ;
        RECT 9.975 0.395 10.495 0.625 ;
        RECT 9.745 0.395 10.265 0.625 ;
        RECT 11.125 0.395 11.645 0.625 ;
        RECT 10.895 0.395 11.415 0.625 ;
        RECT 10.665 0.395 11.185 0.625 ;
        RECT 12.045 0.395 12.565 0.625 ;
        RECT 11.815 0.395 12.335 0.625 ;
        RECT 11.585 0.395 12.105 0.625 ;
        RECT 2.385 0.905 2.905 1.135 ;
        RECT 2.615 0.905 3.135 1.135 ;
        RECT 2.845 0.905 3.365 1.135 ;
        RECT 3.075 0.905 3.595 1.135 ;
        RECT 3.305 0.905 3.595 1.305 ;
        RECT 12.965 0.395 13.485 0.625 ;
        RECT 12.735 0.395 13.255 0.625 ;
        RECT 12.735 0.395 13.025 0.795 ;
        RECT 12.735 0.565 13.025 0.965 ;
        RECT 12.735 0.735 13.025 1.135 ;
        RECT 12.505 0.905 13.025 1.135 ;
        RECT 12.275 0.905 12.795 1.135 ;
        RECT 12.045 0.905 12.565 1.135 ;
        RECT 11.815 0.905 12.335 1.135 ;
        RECT 11.585 0.905 12.105 1.135 ;
        RECT 11.355 0.905 11.875 1.135 ;
        RECT 11.125 0.905 11.645 1.135 ;
        RECT 10.895 0.905 11.415 1.135 ;
        RECT 10.665 0.905 11.185 1.135 ;
        RECT 10.435 0.905 10.955 1.135 ;
        RECT 10.205 0.905 10.725 1.135 ;
        RECT 9.975 0.905 10.495 1.135 ;
        RECT 9.745 0.905 10.265 1.135 ;
        RECT 9.515 0.905 10.035 1.135 ;
        RECT 9.285 0.905 9.805 1.135 ;
        RECT 9.055 0.905 9.575 1.135 ;
        RECT 8.825 0.905 9.345 1.135 ;
        RECT 8.595 0.905 9.115 1.135 ;
        RECT 8.365 0.905 8.885 1.135 ;
        RECT 8.135 0.905 8.655 1.135 ;
        RECT 7.905 0.905 8.425 1.135 ;
        RECT 7.675 0.905 8.195 1.135 ;
        RECT 7.445 0.905 7.965 1.135 ;
        RECT 7.215 0.905 7.735 1.135 ;
        RECT 6.985 0.905 7.505 1.135 ;
        RECT 6.755 0.905 7.275 1.135 ;
        RECT 6.525 0.905 7.045 1.135 ;
        RECT 6.295 0.905 6.815 1.135 ;
        RECT 6.065 0.905 6.585 1.135 ;
        RECT 5.835 0.905 6.355 1.135 ;
        RECT 5.605 0.905 6.125 1.135 ;
        RECT 5.375 0.905 5.895 1.135 ;
        RECT 5.145 0.905 5.665 1.135 ;
        RECT 4.915 0.905 5.435 1.135 ;
        RECT 4.685 0.905 5.205 1.135 ;
        RECT 4.455 0.905 4.975 1.135 ;
        RECT 4.225 0.905 4.745 1.135 ;
        RECT 3.995 0.905 4.515 1.135 ;
        RECT 3.765 0.905 4.285 1.135 ;
        RECT 3.765 0.905 4.055 1.305 ;
        RECT 3.765 1.075 4.055 1.475 ;
        RECT 3.765 1.245 4.055 1.645 ;
        RECT 3.765 1.415 4.055 1.815 ;
        RECT 3.535 1.585 4.055 1.815 ;
        RECT 3.305 1.585 3.825 1.815 ;
        RECT 3.075 1.585 3.595 1.815 ;
        RECT 2.845 1.585 3.365 1.815 ;
        RECT 2.615 1.585 3.135 1.815 ;
        RECT 2.385 1.585 2.905 1.815 ;
        RECT 2.155 1.585 2.675 1.815 ;
        RECT 1.925 1.585 2.445 1.815 ;
        RECT 1.695 1.585 2.215 1.815 ;
        RECT 1.465 1.585 1.985 1.815 ;
  END
END dom_or16_mk_2
END LIBRARY
