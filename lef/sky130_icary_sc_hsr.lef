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

END LIBRARY
