# sky130_icary_sc_hsr -- ICARY retention/standby cells on sky130 hs rows (site unit 0.48 x 3.33).
# Written by Magic `lef write` (scripts/lef.tcl, `make lef`) from build/gds/<cell>.mag; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO sky130_icary_sc_hsr__tapkapwrvgnd_1
  CLASS CORE WELLTAP ;
  FOREIGN sky130_icary_sc_hsr__tapkapwrvgnd_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.070 2.880 0.410 2.945 ;
        RECT 0.000 2.400 0.480 2.880 ;
    END
  END KAPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 0.480 3.415 ;
        RECT 0.155 2.945 0.325 3.015 ;
        RECT 0.085 2.400 0.395 2.945 ;
        RECT 0.155 2.165 0.325 2.400 ;
        RECT 0.155 0.085 0.325 1.150 ;
        RECT 0.000 -0.085 0.480 0.085 ;
      LAYER met1 ;
        RECT 0.070 2.400 0.410 2.945 ;
  END
END sky130_icary_sc_hsr__tapkapwrvgnd_1

MACRO sky130_icary_sc_hsr__bufkapwr_2
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__bufkapwr_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 3.360 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 3.360 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 3.550 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.360 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 3.360 2.880 ;
    END
  END KAPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.520800 ;
    PORT
      LAYER li1 ;
        RECT 2.245 0.405 2.415 2.905 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 3.360 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 0.955 0.405 1.125 2.905 ;
        RECT 1.815 1.895 1.985 2.905 ;
        RECT 2.675 1.895 2.845 2.905 ;
        RECT 1.475 1.310 1.645 1.640 ;
        RECT 1.815 0.085 1.985 1.075 ;
        RECT 2.675 0.085 2.845 1.075 ;
        RECT 0.000 -0.085 3.360 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.770 2.400 2.030 2.720 ;
        RECT 2.630 2.400 2.890 2.720 ;
        RECT 0.895 1.360 1.705 1.590 ;
  END
END sky130_icary_sc_hsr__bufkapwr_2

MACRO sky130_icary_sc_hsr__bufkapwr_4
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__bufkapwr_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 4.800 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 4.800 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.990 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 4.800 2.880 ;
    END
  END KAPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.041600 ;
    PORT
      LAYER met1 ;
        RECT 2.615 1.360 3.765 1.590 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 4.800 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 0.955 0.405 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 2.245 1.895 2.415 2.905 ;
        RECT 1.905 1.310 2.075 1.640 ;
        RECT 1.385 0.085 1.555 1.075 ;
        RECT 2.245 0.085 2.415 1.075 ;
        RECT 2.675 0.405 2.845 2.905 ;
        RECT 3.105 1.895 3.275 2.905 ;
        RECT 3.105 0.085 3.275 1.075 ;
        RECT 3.535 0.405 3.705 2.905 ;
        RECT 3.965 1.895 4.135 2.905 ;
        RECT 3.965 0.085 4.135 1.075 ;
        RECT 0.000 -0.085 4.800 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.200 2.400 2.460 2.720 ;
        RECT 3.060 2.400 3.320 2.720 ;
        RECT 3.920 2.400 4.180 2.720 ;
        RECT 0.895 1.360 2.135 1.590 ;
  END
END sky130_icary_sc_hsr__bufkapwr_4

MACRO sky130_icary_sc_hsr__bufkapwr_8
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__bufkapwr_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 7.200 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 7.200 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 7.390 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 7.200 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 7.200 2.880 ;
    END
  END KAPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.116000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 2.083200 ;
    PORT
      LAYER met1 ;
        RECT 3.475 1.360 6.345 1.590 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 7.200 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 0.955 0.405 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 1.385 0.085 1.555 1.075 ;
        RECT 1.815 0.405 1.985 2.905 ;
        RECT 2.245 1.895 2.415 2.905 ;
        RECT 3.105 1.895 3.275 2.905 ;
        RECT 2.765 1.310 2.935 1.640 ;
        RECT 2.245 0.085 2.415 1.075 ;
        RECT 3.105 0.085 3.275 1.075 ;
        RECT 3.535 0.405 3.705 2.905 ;
        RECT 3.965 1.895 4.135 2.905 ;
        RECT 3.965 0.085 4.135 1.075 ;
        RECT 4.395 0.405 4.565 2.905 ;
        RECT 4.825 1.895 4.995 2.905 ;
        RECT 4.825 0.085 4.995 1.075 ;
        RECT 5.255 0.405 5.425 2.905 ;
        RECT 5.685 1.895 5.855 2.905 ;
        RECT 5.685 0.085 5.855 1.075 ;
        RECT 6.115 0.405 6.285 2.905 ;
        RECT 6.545 1.895 6.715 2.905 ;
        RECT 6.545 0.085 6.715 1.075 ;
        RECT 0.000 -0.085 7.200 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.200 2.400 2.460 2.720 ;
        RECT 3.060 2.400 3.320 2.720 ;
        RECT 3.920 2.400 4.180 2.720 ;
        RECT 4.780 2.400 5.040 2.720 ;
        RECT 5.640 2.400 5.900 2.720 ;
        RECT 6.500 2.400 6.760 2.720 ;
        RECT 0.895 1.360 2.995 1.590 ;
  END
END sky130_icary_sc_hsr__bufkapwr_8

MACRO sky130_icary_sc_hsr__iso0n_1
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__iso0n_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.030 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 3.840 2.880 ;
    END
  END KAPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END A
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 1.725 0.385 1.895 2.260 ;
    END
  END SLEEP_B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.405 3.205 2.905 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.390 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 2.605 1.895 2.775 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 1.385 0.405 1.555 1.560 ;
        RECT 2.265 1.310 2.435 1.640 ;
        RECT 2.605 0.085 2.775 1.075 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.560 2.400 2.820 2.720 ;
        RECT 0.895 1.360 2.495 1.590 ;
  END
END sky130_icary_sc_hsr__iso0n_1

MACRO sky130_icary_sc_hsr__iso1p_1
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__iso1p_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.030 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.840 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 3.840 2.880 ;
    END
  END KAPWR
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END A
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 1.725 0.385 1.895 2.260 ;
    END
  END SLEEP
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 3.035 0.405 3.205 2.905 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 3.840 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 0.955 0.405 1.125 1.560 ;
        RECT 1.385 1.390 1.555 2.905 ;
        RECT 2.605 1.895 2.775 2.905 ;
        RECT 2.265 1.310 2.435 1.640 ;
        RECT 1.385 0.085 1.555 1.075 ;
        RECT 2.605 0.085 2.775 1.075 ;
        RECT 0.000 -0.085 3.840 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 2.560 2.400 2.820 2.720 ;
        RECT 0.895 1.360 2.495 1.590 ;
  END
END sky130_icary_sc_hsr__iso1p_1

MACRO sky130_icary_sc_hsr__tiehi_1
  CLASS CORE TIEHIGH ;
  FOREIGN sky130_icary_sc_hsr__tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.880 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 2.880 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 3.070 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 2.880 2.880 ;
    END
  END KAPWR
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.111000 ;
    ANTENNADIFFAREA 0.319200 ;
    PORT
      LAYER met1 ;
        RECT 0.895 0.990 1.705 1.220 ;
    END
  END HI
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.185 1.310 0.355 1.640 ;
        RECT 0.955 1.020 1.125 2.905 ;
        RECT 1.475 1.020 1.645 1.640 ;
        RECT 1.815 0.085 1.985 1.075 ;
        RECT 2.245 0.405 2.415 1.560 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 0.125 1.360 2.475 1.590 ;
  END
END sky130_icary_sc_hsr__tiehi_1

MACRO sky130_icary_sc_hsr__tielo_1
  CLASS CORE TIELOW ;
  FOREIGN sky130_icary_sc_hsr__tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.880 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 2.880 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 3.070 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 2.880 2.880 ;
    END
  END KAPWR
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.168000 ;
    ANTENNADIFFAREA 0.210900 ;
    PORT
      LAYER met1 ;
        RECT 0.125 1.360 2.475 1.590 ;
    END
  END LO
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 0.185 0.385 0.355 2.260 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.020 1.125 2.905 ;
        RECT 1.475 1.020 1.645 1.640 ;
        RECT 1.815 0.085 1.985 1.075 ;
        RECT 2.245 0.405 2.415 1.560 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 0.895 0.990 1.705 1.220 ;
  END
END sky130_icary_sc_hsr__tielo_1

MACRO sky130_icary_sc_hsr__hvthdr_4
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__hvthdr_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.880 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 2.880 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 3.070 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 2.880 2.880 ;
    END
  END KAPWR
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.672000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END SLEEP
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 2.880 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.895 1.125 3.245 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 1.815 1.895 1.985 3.245 ;
        RECT 2.245 1.895 2.415 2.905 ;
        RECT 0.000 -0.085 2.880 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.200 2.400 2.460 2.720 ;
  END
END sky130_icary_sc_hsr__hvthdr_4

MACRO sky130_icary_sc_hsr__hvthdr_8
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__hvthdr_8 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.800 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 4.800 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 4.800 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.990 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.800 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 4.800 2.880 ;
    END
  END KAPWR
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.344000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END SLEEP
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 4.800 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.895 1.125 3.245 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 1.815 1.895 1.985 3.245 ;
        RECT 2.245 1.895 2.415 2.905 ;
        RECT 2.675 1.895 2.845 3.245 ;
        RECT 3.105 1.895 3.275 2.905 ;
        RECT 3.535 1.895 3.705 3.245 ;
        RECT 3.965 1.895 4.135 2.905 ;
        RECT 0.000 -0.085 4.800 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.200 2.400 2.460 2.720 ;
        RECT 3.060 2.400 3.320 2.720 ;
        RECT 3.920 2.400 4.180 2.720 ;
  END
END sky130_icary_sc_hsr__hvthdr_8

MACRO sky130_icary_sc_hsr__hvthdr_16
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__hvthdr_16 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.160 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 8.160 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 8.160 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 8.350 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.160 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 8.160 2.880 ;
    END
  END KAPWR
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.688000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END SLEEP
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 8.160 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.895 1.125 3.245 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 1.815 1.895 1.985 3.245 ;
        RECT 2.245 1.895 2.415 2.905 ;
        RECT 2.675 1.895 2.845 3.245 ;
        RECT 3.105 1.895 3.275 2.905 ;
        RECT 3.535 1.895 3.705 3.245 ;
        RECT 3.965 1.895 4.135 2.905 ;
        RECT 4.395 1.895 4.565 3.245 ;
        RECT 4.825 1.895 4.995 2.905 ;
        RECT 5.255 1.895 5.425 3.245 ;
        RECT 5.685 1.895 5.855 2.905 ;
        RECT 6.115 1.895 6.285 3.245 ;
        RECT 6.545 1.895 6.715 2.905 ;
        RECT 6.975 1.895 7.145 3.245 ;
        RECT 7.405 1.895 7.575 2.905 ;
        RECT 0.000 -0.085 8.160 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.200 2.400 2.460 2.720 ;
        RECT 3.060 2.400 3.320 2.720 ;
        RECT 3.920 2.400 4.180 2.720 ;
        RECT 4.780 2.400 5.040 2.720 ;
        RECT 5.640 2.400 5.900 2.720 ;
        RECT 6.500 2.400 6.760 2.720 ;
        RECT 7.360 2.400 7.620 2.720 ;
  END
END sky130_icary_sc_hsr__hvthdr_16

MACRO sky130_icary_sc_hsr__srdfxtp_1
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__srdfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 23.520 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 23.520 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 23.520 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 23.710 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 23.520 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 23.520 2.880 ;
    END
  END KAPWR
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER li1 ;
        RECT 4.845 0.385 5.015 2.260 ;
    END
  END D
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 1.725 0.385 1.895 2.260 ;
    END
  END SLEEP_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 22.685 0.405 22.855 2.905 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 23.520 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.390 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 2.605 1.895 2.775 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 1.385 0.405 1.555 1.560 ;
        RECT 2.265 1.310 2.435 1.640 ;
        RECT 2.605 0.085 2.775 1.075 ;
        RECT 3.035 0.405 3.205 2.905 ;
        RECT 3.895 1.895 4.065 3.245 ;
        RECT 3.555 1.310 3.725 1.640 ;
        RECT 3.895 0.085 4.065 1.075 ;
        RECT 4.325 0.405 4.495 2.905 ;
        RECT 5.185 0.405 5.355 2.905 ;
        RECT 5.615 1.895 5.785 3.245 ;
        RECT 5.615 0.085 5.785 1.075 ;
        RECT 6.045 1.020 6.215 2.905 ;
        RECT 6.475 1.895 6.645 3.245 ;
        RECT 6.815 1.310 6.985 1.640 ;
        RECT 7.355 1.310 7.525 1.930 ;
        RECT 7.695 1.895 7.865 3.245 ;
        RECT 6.475 0.405 6.645 1.190 ;
        RECT 7.695 0.085 7.865 1.075 ;
        RECT 8.125 0.605 8.295 2.905 ;
        RECT 8.555 1.895 8.725 3.245 ;
        RECT 9.775 1.895 9.945 3.245 ;
        RECT 8.895 1.310 9.065 1.640 ;
        RECT 8.555 0.405 8.725 1.075 ;
        RECT 9.435 1.020 9.605 1.640 ;
        RECT 10.205 1.390 10.375 2.905 ;
        RECT 10.635 1.895 10.805 3.245 ;
        RECT 11.855 1.895 12.025 3.245 ;
        RECT 9.775 0.085 9.945 1.075 ;
        RECT 10.635 0.405 10.805 1.560 ;
        RECT 10.975 0.975 11.145 1.640 ;
        RECT 11.515 0.605 11.685 1.640 ;
        RECT 11.855 0.085 12.025 1.075 ;
        RECT 12.285 0.975 12.455 2.905 ;
        RECT 12.715 1.895 12.885 3.245 ;
        RECT 13.935 1.895 14.105 2.905 ;
        RECT 13.055 1.310 13.225 1.640 ;
        RECT 13.595 1.310 13.765 1.640 ;
        RECT 12.715 0.405 12.885 1.145 ;
        RECT 13.935 0.085 14.105 1.075 ;
        RECT 14.365 0.605 14.535 2.905 ;
        RECT 14.795 1.895 14.965 2.905 ;
        RECT 16.015 1.895 16.185 2.905 ;
        RECT 15.135 1.310 15.305 1.640 ;
        RECT 14.795 0.405 14.965 1.075 ;
        RECT 15.675 0.975 15.845 1.640 ;
        RECT 16.015 0.085 16.185 1.075 ;
        RECT 16.445 0.975 16.615 2.905 ;
        RECT 16.875 1.895 17.045 2.905 ;
        RECT 18.095 1.885 18.265 2.645 ;
        RECT 17.215 1.310 17.385 1.640 ;
        RECT 16.875 0.405 17.045 1.145 ;
        RECT 17.755 0.605 17.925 1.640 ;
        RECT 18.095 0.085 18.265 0.745 ;
        RECT 18.525 0.605 18.695 2.215 ;
        RECT 18.955 1.885 19.125 2.645 ;
        RECT 20.175 1.885 20.345 2.645 ;
        RECT 19.295 1.310 19.465 1.640 ;
        RECT 19.835 0.975 20.005 1.640 ;
        RECT 20.605 1.390 20.775 2.215 ;
        RECT 21.035 1.885 21.205 2.645 ;
        RECT 22.255 1.895 22.425 3.245 ;
        RECT 18.955 0.415 19.125 0.775 ;
        RECT 20.175 0.085 20.345 0.745 ;
        RECT 21.035 0.415 21.205 1.560 ;
        RECT 21.375 0.605 21.545 1.640 ;
        RECT 21.915 1.310 22.085 1.640 ;
        RECT 22.255 0.085 22.425 1.075 ;
        RECT 0.000 -0.085 23.520 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.560 2.400 2.820 2.720 ;
        RECT 13.890 2.400 14.150 2.720 ;
        RECT 14.750 2.400 15.010 2.720 ;
        RECT 15.970 2.400 16.230 2.720 ;
        RECT 16.830 2.400 17.090 2.720 ;
        RECT 18.050 2.400 18.310 2.720 ;
        RECT 18.910 2.400 19.170 2.720 ;
        RECT 20.130 2.400 20.390 2.720 ;
        RECT 20.990 2.400 21.250 2.720 ;
        RECT 5.125 1.730 7.585 1.960 ;
        RECT 0.895 1.360 2.495 1.590 ;
        RECT 2.990 1.315 3.250 1.635 ;
        RECT 3.510 1.315 3.770 1.635 ;
        RECT 4.265 1.360 9.125 1.590 ;
        RECT 10.145 1.360 13.825 1.590 ;
        RECT 15.090 1.315 15.350 1.635 ;
        RECT 17.170 1.315 17.430 1.635 ;
        RECT 19.235 1.360 22.145 1.590 ;
        RECT 5.985 0.990 9.665 1.220 ;
        RECT 10.915 0.945 15.905 1.175 ;
        RECT 16.385 0.945 20.065 1.175 ;
        RECT 8.065 0.575 11.745 0.805 ;
        RECT 14.305 0.575 17.985 0.805 ;
        RECT 18.465 0.575 21.605 0.805 ;
      LAYER met2 ;
        RECT 2.960 1.345 17.460 1.605 ;
  END
END sky130_icary_sc_hsr__srdfxtp_1

MACRO sky130_icary_sc_hsr__srdfrtp_1
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__srdfrtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 29.280 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 29.280 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 29.280 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 29.470 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 29.280 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 29.280 2.880 ;
    END
  END KAPWR
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER li1 ;
        RECT 4.845 0.385 5.015 2.260 ;
    END
  END D
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER met2 ;
        RECT 1.650 1.345 27.570 1.605 ;
    END
  END SLEEP_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 28.635 0.405 28.805 2.905 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER met1 ;
        RECT 13.535 1.745 15.115 1.975 ;
    END
  END RESET_B
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 29.280 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 0.955 0.975 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 1.385 0.405 1.555 1.145 ;
        RECT 1.725 0.385 1.895 2.260 ;
        RECT 2.605 1.895 2.775 2.905 ;
        RECT 2.265 0.975 2.435 1.640 ;
        RECT 2.605 0.085 2.775 1.075 ;
        RECT 3.035 0.405 3.205 2.905 ;
        RECT 3.895 1.895 4.065 3.245 ;
        RECT 3.555 0.990 3.725 1.640 ;
        RECT 3.895 0.085 4.065 1.075 ;
        RECT 4.325 0.405 4.495 2.905 ;
        RECT 5.185 0.405 5.355 2.905 ;
        RECT 5.615 1.895 5.785 3.245 ;
        RECT 5.615 0.085 5.785 1.075 ;
        RECT 6.045 1.020 6.215 2.905 ;
        RECT 6.475 1.895 6.645 3.245 ;
        RECT 6.815 1.310 6.985 1.640 ;
        RECT 7.355 1.310 7.525 1.930 ;
        RECT 7.695 1.895 7.865 3.245 ;
        RECT 6.475 0.405 6.645 1.190 ;
        RECT 7.695 0.085 7.865 1.075 ;
        RECT 8.125 0.650 8.295 2.905 ;
        RECT 8.555 1.895 8.725 3.245 ;
        RECT 9.775 1.895 9.945 3.245 ;
        RECT 8.895 1.310 9.065 1.640 ;
        RECT 8.555 0.405 8.725 1.075 ;
        RECT 9.435 1.020 9.605 1.640 ;
        RECT 9.775 0.085 9.945 1.075 ;
        RECT 10.205 1.035 10.375 2.905 ;
        RECT 10.635 1.895 10.805 3.245 ;
        RECT 11.855 1.895 12.025 3.245 ;
        RECT 10.975 1.310 11.145 1.640 ;
        RECT 10.635 0.405 10.805 1.205 ;
        RECT 11.515 0.650 11.685 1.640 ;
        RECT 12.285 1.405 12.455 2.905 ;
        RECT 12.715 1.895 12.885 3.245 ;
        RECT 11.855 0.085 12.025 1.075 ;
        RECT 12.715 0.405 12.885 1.075 ;
        RECT 13.055 1.035 13.225 1.640 ;
        RECT 13.595 0.385 13.765 2.260 ;
        RECT 13.935 1.895 14.105 3.245 ;
        RECT 13.935 0.405 14.105 1.075 ;
        RECT 14.365 0.405 14.535 2.905 ;
        RECT 14.885 1.310 15.055 1.945 ;
        RECT 15.225 1.895 15.395 3.245 ;
        RECT 15.225 0.085 15.395 1.075 ;
        RECT 15.655 0.405 15.825 2.905 ;
        RECT 16.515 1.895 16.685 2.905 ;
        RECT 16.175 1.035 16.345 1.640 ;
        RECT 16.515 0.085 16.685 1.075 ;
        RECT 16.945 0.575 17.115 2.905 ;
        RECT 17.375 1.895 17.545 2.905 ;
        RECT 18.595 1.895 18.765 2.905 ;
        RECT 17.375 0.405 17.545 1.075 ;
        RECT 17.715 0.990 17.885 1.640 ;
        RECT 18.255 1.310 18.425 1.640 ;
        RECT 19.025 1.405 19.195 2.905 ;
        RECT 19.455 1.895 19.625 2.905 ;
        RECT 20.675 1.885 20.845 2.645 ;
        RECT 18.595 0.085 18.765 1.075 ;
        RECT 19.455 0.405 19.625 1.575 ;
        RECT 19.795 0.990 19.965 1.640 ;
        RECT 20.335 0.575 20.505 1.640 ;
        RECT 20.675 0.085 20.845 0.745 ;
        RECT 21.105 0.605 21.275 2.215 ;
        RECT 21.535 1.885 21.705 2.645 ;
        RECT 22.755 1.885 22.925 2.645 ;
        RECT 21.875 0.975 22.045 1.640 ;
        RECT 22.415 1.310 22.585 1.640 ;
        RECT 23.185 0.975 23.355 2.215 ;
        RECT 23.615 1.885 23.785 2.645 ;
        RECT 24.835 1.885 25.005 2.645 ;
        RECT 21.535 0.415 21.705 0.775 ;
        RECT 22.755 0.085 22.925 0.780 ;
        RECT 23.615 0.450 23.785 1.560 ;
        RECT 23.955 0.605 24.125 1.640 ;
        RECT 24.495 0.605 24.665 1.640 ;
        RECT 24.835 0.450 25.005 1.560 ;
        RECT 25.265 0.450 25.435 2.215 ;
        RECT 25.785 1.310 25.955 1.945 ;
        RECT 26.125 1.895 26.295 2.905 ;
        RECT 26.125 0.085 26.295 1.075 ;
        RECT 26.555 0.605 26.725 2.905 ;
        RECT 26.985 1.895 27.155 2.905 ;
        RECT 28.205 1.895 28.375 3.245 ;
        RECT 27.325 1.310 27.495 1.640 ;
        RECT 26.985 0.405 27.155 1.075 ;
        RECT 27.865 0.975 28.035 1.640 ;
        RECT 28.205 0.085 28.375 1.075 ;
        RECT 0.000 -0.085 29.280 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.560 2.400 2.820 2.720 ;
        RECT 16.470 2.400 16.730 2.720 ;
        RECT 17.330 2.400 17.590 2.720 ;
        RECT 18.550 2.400 18.810 2.720 ;
        RECT 19.410 2.400 19.670 2.720 ;
        RECT 20.630 2.400 20.890 2.720 ;
        RECT 21.490 2.400 21.750 2.720 ;
        RECT 22.710 2.400 22.970 2.720 ;
        RECT 23.570 2.400 23.830 2.720 ;
        RECT 24.790 2.400 25.050 2.720 ;
        RECT 26.080 2.400 26.340 2.720 ;
        RECT 26.940 2.400 27.200 2.720 ;
        RECT 5.125 1.730 7.585 1.960 ;
        RECT 15.595 1.745 26.015 1.975 ;
        RECT 1.680 1.315 1.940 1.635 ;
        RECT 4.265 1.360 9.125 1.590 ;
        RECT 10.915 1.375 18.485 1.605 ;
        RECT 18.965 1.375 22.645 1.605 ;
        RECT 23.555 1.360 25.065 1.590 ;
        RECT 27.280 1.315 27.540 1.635 ;
        RECT 0.895 0.945 2.495 1.175 ;
        RECT 2.990 0.915 3.250 1.235 ;
        RECT 3.510 0.915 3.770 1.235 ;
        RECT 5.985 0.990 9.665 1.220 ;
        RECT 10.145 1.005 16.405 1.235 ;
        RECT 17.670 0.915 17.930 1.235 ;
        RECT 19.750 0.915 20.010 1.235 ;
        RECT 21.815 0.945 28.095 1.175 ;
        RECT 8.065 0.620 11.745 0.850 ;
        RECT 12.655 0.635 14.165 0.865 ;
        RECT 16.885 0.545 20.565 0.775 ;
        RECT 21.045 0.575 24.185 0.805 ;
        RECT 24.435 0.575 27.215 0.805 ;
      LAYER met2 ;
        RECT 2.960 0.945 20.040 1.205 ;
  END
END sky130_icary_sc_hsr__srdfrtp_1

MACRO sky130_icary_sc_hsr__srlfdfxtp_1
  CLASS CORE ;
  FOREIGN sky130_icary_sc_hsr__srlfdfxtp_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 26.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 26.400 0.245 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 26.400 3.575 ;
    END
  END VPWR
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 26.590 3.520 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 26.400 0.245 ;
    END
  END VNB
  PIN KAPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met2 ;
        RECT 0.000 2.400 26.400 2.880 ;
    END
  END KAPWR
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 0.185 0.385 0.355 2.260 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.558000 ;
    PORT
      LAYER li1 ;
        RECT 4.845 0.385 5.015 2.260 ;
    END
  END D
  PIN SLEEP_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.279000 ;
    PORT
      LAYER li1 ;
        RECT 1.725 0.385 1.895 2.260 ;
    END
  END SLEEP_B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.530100 ;
    PORT
      LAYER li1 ;
        RECT 25.265 0.405 25.435 2.905 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.000 3.245 26.400 3.415 ;
        RECT 0.525 1.895 0.695 2.905 ;
        RECT 0.955 1.390 1.125 2.905 ;
        RECT 1.385 1.895 1.555 2.905 ;
        RECT 2.605 1.895 2.775 2.905 ;
        RECT 0.525 0.085 0.695 1.075 ;
        RECT 1.385 0.405 1.555 1.560 ;
        RECT 2.265 1.310 2.435 1.640 ;
        RECT 2.605 0.085 2.775 1.075 ;
        RECT 3.035 0.405 3.205 2.905 ;
        RECT 3.555 1.310 3.725 1.975 ;
        RECT 3.895 1.895 4.065 3.245 ;
        RECT 3.895 0.085 4.065 1.075 ;
        RECT 4.325 0.405 4.495 2.905 ;
        RECT 5.185 0.405 5.355 2.905 ;
        RECT 5.615 1.895 5.785 3.245 ;
        RECT 5.615 0.085 5.785 1.075 ;
        RECT 6.045 0.605 6.215 2.905 ;
        RECT 6.475 1.895 6.645 3.245 ;
        RECT 7.695 1.895 7.865 3.245 ;
        RECT 6.475 0.405 6.645 1.075 ;
        RECT 6.815 0.975 6.985 1.640 ;
        RECT 7.355 1.310 7.525 1.640 ;
        RECT 8.125 1.390 8.295 2.905 ;
        RECT 8.555 1.895 8.725 3.245 ;
        RECT 9.775 1.895 9.945 3.245 ;
        RECT 7.695 0.085 7.865 1.075 ;
        RECT 8.555 0.405 8.725 1.560 ;
        RECT 8.895 0.975 9.065 1.640 ;
        RECT 9.435 0.605 9.605 1.640 ;
        RECT 9.775 0.085 9.945 1.075 ;
        RECT 10.205 0.575 10.375 2.905 ;
        RECT 10.635 1.895 10.805 3.245 ;
        RECT 11.855 1.895 12.025 3.245 ;
        RECT 10.635 0.405 10.805 1.075 ;
        RECT 10.975 0.975 11.145 1.640 ;
        RECT 11.515 1.310 11.685 1.640 ;
        RECT 11.855 0.085 12.025 1.075 ;
        RECT 12.285 0.975 12.455 2.905 ;
        RECT 12.715 1.895 12.885 3.245 ;
        RECT 13.935 1.895 14.105 2.905 ;
        RECT 12.715 0.405 12.885 1.145 ;
        RECT 13.055 0.575 13.225 1.640 ;
        RECT 13.595 0.975 13.765 1.640 ;
        RECT 13.935 0.085 14.105 1.075 ;
        RECT 14.365 0.990 14.535 2.905 ;
        RECT 14.795 1.895 14.965 2.905 ;
        RECT 15.135 1.310 15.305 1.975 ;
        RECT 16.015 1.895 16.185 2.905 ;
        RECT 14.795 0.405 14.965 1.160 ;
        RECT 15.675 0.575 15.845 1.640 ;
        RECT 16.445 1.390 16.615 2.905 ;
        RECT 16.875 1.895 17.045 2.905 ;
        RECT 16.015 0.085 16.185 1.075 ;
        RECT 16.875 0.405 17.045 1.560 ;
        RECT 17.215 1.310 17.385 1.975 ;
        RECT 18.095 1.805 18.265 2.545 ;
        RECT 18.525 1.875 18.695 2.645 ;
        RECT 19.385 1.805 19.555 2.545 ;
        RECT 19.815 1.875 19.985 2.645 ;
        RECT 20.675 1.885 20.845 2.645 ;
        RECT 17.755 0.990 17.925 1.640 ;
        RECT 19.045 0.975 19.215 1.640 ;
        RECT 20.335 1.310 20.505 1.640 ;
        RECT 21.105 0.975 21.275 2.215 ;
        RECT 21.535 1.885 21.705 2.645 ;
        RECT 21.875 1.310 22.045 1.640 ;
        RECT 19.385 0.415 19.555 0.745 ;
        RECT 19.815 0.085 19.985 0.745 ;
        RECT 20.675 0.085 20.845 0.745 ;
        RECT 21.535 0.415 21.705 1.145 ;
        RECT 22.415 0.975 22.585 1.640 ;
        RECT 22.755 0.415 22.925 2.545 ;
        RECT 23.185 1.805 23.355 2.545 ;
        RECT 23.615 1.405 23.785 2.545 ;
        RECT 24.835 1.895 25.005 3.245 ;
        RECT 23.955 0.990 24.125 1.640 ;
        RECT 24.495 1.310 24.665 1.640 ;
        RECT 23.615 0.415 23.785 0.745 ;
        RECT 24.835 0.085 25.005 1.075 ;
        RECT 0.000 -0.085 26.400 0.085 ;
      LAYER met1 ;
        RECT 0.480 2.400 0.740 2.720 ;
        RECT 1.340 2.400 1.600 2.720 ;
        RECT 2.560 2.400 2.820 2.720 ;
        RECT 13.890 2.400 14.150 2.720 ;
        RECT 14.750 2.400 15.010 2.720 ;
        RECT 15.970 2.400 16.230 2.720 ;
        RECT 16.830 2.400 17.090 2.720 ;
        RECT 18.480 2.400 18.740 2.720 ;
        RECT 19.770 2.400 20.030 2.720 ;
        RECT 20.630 2.400 20.890 2.720 ;
        RECT 21.490 2.400 21.750 2.720 ;
        RECT 2.975 1.775 17.445 2.005 ;
        RECT 18.035 1.775 23.415 2.005 ;
        RECT 0.895 1.360 2.495 1.590 ;
        RECT 5.125 1.360 7.585 1.590 ;
        RECT 8.080 1.315 8.340 1.635 ;
        RECT 8.510 1.315 8.770 1.635 ;
        RECT 11.470 1.315 11.730 1.635 ;
        RECT 16.400 1.315 16.660 1.635 ;
        RECT 16.830 1.315 17.090 1.635 ;
        RECT 20.290 1.315 20.550 1.635 ;
        RECT 21.815 1.375 24.725 1.605 ;
        RECT 4.265 0.945 9.125 1.175 ;
        RECT 10.915 0.945 13.825 1.175 ;
        RECT 14.320 0.915 14.580 1.235 ;
        RECT 14.750 0.915 15.010 1.235 ;
        RECT 17.710 0.915 17.970 1.235 ;
        RECT 18.985 0.945 22.645 1.175 ;
        RECT 23.910 0.915 24.170 1.235 ;
        RECT 5.985 0.575 9.665 0.805 ;
        RECT 10.145 0.545 15.905 0.775 ;
        RECT 19.325 0.545 23.845 0.775 ;
      LAYER met2 ;
        RECT 8.050 1.345 11.760 1.605 ;
        RECT 16.370 1.345 20.580 1.605 ;
        RECT 14.290 0.945 24.200 1.205 ;
  END
END sky130_icary_sc_hsr__srlfdfxtp_1

END LIBRARY
